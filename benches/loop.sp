CCNF loop gain

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/divider.sp

* The loop gain is taken at the centre tap by Blackman's relation,
* T = Zheld/Zclosed - 1, where Zclosed is the impedance from ct to ground and
* Zheld is the same with the loop opened. The loop is opened by holding the
* base of each Q3 to its own emitter node F at its operating Vbe. Shorting ct
* opens the loop as well, so the short-circuit return ratio is zero.

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vlogic}
Ven enin 0 {vlogic}

* Closed loop. The stand-in sits across the tank, which leaves the loop the
* least common-mode capacitance and so the least phase margin. The coil has
* its lowest coupling.
XRena enin ena 0 rppd w=1u l=3u b=0
XBa avdd dvdd 0 ena idpa idna ibufa iprea icva bias
Xa avdd 0 ena tpa tna cta cpa cna idpa idna e1pa e1na core
XDa e1pad e1nad 0 dvdd 0 divider
LDaP e1pa e1pad 21.4p
LDaN e1na e1nad 21.4p
Xcoila tpa tna cta coil k=0
XCta tpa tna cap_cmim w=13.1u l=13.1u
XCpa cpa 0 cap_cmim w=4u l=4u
XCna cna 0 cap_cmim w=4u l=4u
Ia 0 cta dc 0 ac 1

* held open
XRenb enin enb 0 rppd w=1u l=3u b=0
XBb avdd dvdd 0 enb idpb idnb ibufb ipreb icvb bias
Xb avdd 0 enb tpb tnb ctb cpb cnb idpb idnb e1pb e1nb core
XDb e1pbd e1nbd 0 dvdd 0 divider
LDbP e1pb e1pbd 21.4p
LDbN e1nb e1nbd 21.4p
Xcoilb tpb tnb ctb coil k=0
XCtb tpb tnb cap_cmim w=13.1u l=13.1u
XCpb cpb 0 cap_cmim w=4u l=4u
XCnb cnb 0 cap_cmim w=4u l=4u
Ib 0 ctb dc 0 ac 1
Vholdp idpb xb.fp dc 0.8
Vholdn idnb xb.fn dc 0.8

* bias outputs into their usual levels
Vbufa ibufa 0 0.8
Vprea iprea 0 0.8
Vcva icva 0 0.6
Vbufb ibufb 0 0.8
Vpreb ipreb 0 0.8
Vcvb icvb 0 0.6

.control
echo "loop: operating point"
op
let vbe3p = v(idpa) - v(xa.fp)
let vbe3n = v(idna) - v(xa.fn)
set vbe3p = "$&vbe3p"
set vbe3n = "$&vbe3n"
alter vholdp dc = $vbe3p
alter vholdn dc = $vbe3n

echo "loop: centre-tap impedance, 10 kHz to 10 GHz"
ac dec 50 10k 10g
let t = v(ctb)/v(cta) - 1
let tmag = abs(t)
let tdb = 20*log10(tmag)
let tph = 180/pi*cph(t)
meas ac tlow find tdb at=10k
meas ac phlow find tph at=10k
meas ac fcross when tmag=1 fall=1
meas ac phcross find tph at=fcross
let pm = 180 + phcross
let ugf = fcross/1e6

* The loop must be negative feedback at low frequency.
if abs(phlow) < 10
  echo "loop_gain_db = $&tlow"
  echo "ugf_mhz = $&ugf"
  echo "phase_margin_deg = $&pm"
else
  echo "loop: low-frequency phase is $&phlow degrees, not a negative feedback loop"
end
.endc
.end
