CCNF core low-frequency noise

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/divider.sp

* Two copies of the core at the same operating point, each fed by its own copy
* of the bias block as in the product. In the held copy the base of each Q3 is
* tied to its own emitter node F at its operating Vbe, which removes the
* centre-tap loop and nothing else. A tie to ground would turn Q3 into a
* common-base stage that latches.

* Keep the default sparse solver, since KLU breaks .noise.
.option sparse

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vlogic}
Ven enin 0 {vlogic}

* CCNF core, code 0 stand-in across the tank
XRena enin ena 0 rppd w=1u l=3u b=0
XBa avdd dvdd 0 ena idpa idna ibufa iprea icva bias
Xa avdd 0 ena tpa tna cta cpa cna idpa idna e1pa e1na core
XDa e1pad e1nad 0 dvdd 0 divider
LDaP e1pa e1pad 21.4p
LDaN e1na e1nad 21.4p
Xcoila tpa tna cta coil
XCta tpa tna cap_cmim w=13.1u l=13.1u
XCpa cpa 0 cap_cmim w=4u l=4u
XCna cna 0 cap_cmim w=4u l=4u

* held core
XRenb enin enb 0 rppd w=1u l=3u b=0
XBb avdd dvdd 0 enb idpb idnb ibufb ipreb icvb bias
Xb avdd 0 enb tpb tnb ctb cpb cnb idpb idnb e1pb e1nb core
XDb e1pbd e1nbd 0 dvdd 0 divider
LDbP e1pb e1pbd 21.4p
LDbN e1nb e1nbd 21.4p
Xcoilb tpb tnb ctb coil
XCtb tpb tnb cap_cmim w=13.1u l=13.1u
XCpb cpb 0 cap_cmim w=4u l=4u
XCnb cnb 0 cap_cmim w=4u l=4u
Vholdp idpb xb.fp dc 0.8
Vholdn idnb xb.fn dc 0.8

* bias outputs into their usual levels
Vbufa ibufa 0 0.8
Vprea iprea 0 0.8
Vcva icva 0 0.6
Vbufb ibufb 0 0.8
Vpreb ipreb 0 0.8
Vcvb icvb 0 0.6

* copy of Rf1 for its value
* Device probes do not survive extraction, so Rf1's resistance is read from
* an equal resistor outside the core at 1 mA.
Irf1 0 rf1 dc 1m
XRf1 rf1 0 0 rppd w=40u l=3.58u b=0

* noise reference input, unloaded
Vnin nin 0 dc 0 ac 1

* Sum the two Rf1 voltages for the common-mode emitter current. The
* dependent sources only observe and make no noise.
Ecm1 cm1 0 e1pb xb.tapp 0.5
Ecm2 cm2 cm1 e1nb xb.tapn 0.5

.control
echo "noise: operating point of the CCNF core"
op
let vbe3p = v(idpa) - v(xa.fp)
let vbe3n = v(idna) - v(xa.fn)
set vbe3p = "$&vbe3p"
set vbe3n = "$&vbe3n"
let rf1 = v(rf1)/1m
echo "rf1_ohm = $&rf1"

* Match the held copy's mean emitter current to the CCNF copy's by a secant
* search on a shift common to both hold voltages. The coil joins the two
* tank nodes, so the holds set only the common level, and under mismatch the
* halves' split stays each copy's own. A rise of Vbe3 lowers I_E1 by about
* 20 %/V, which sets the first step.
echo "noise: held copy from Vbe3 = $vbe3p V"
let t = v(e1pa) - v(xa.tapp) + v(e1na) - v(xa.tapn)
set ecnf = "$&t"
set shift0 = 0
alter vholdp dc = $vbe3p
alter vholdn dc = $vbe3n
op
let t = (v(e1pb) - v(xb.tapp) + v(e1nb) - v(xb.tapn))/$ecnf - 1
set r0 = "$&t"
set r1 = "$r0"
let t = 0.05*($r0)
set shift1 = "$&t"
repeat 4
  let t = $vbe3p + ($shift1)
  alter vholdp dc = $&t
  let t = $vbe3n + ($shift1)
  alter vholdn dc = $&t
  op
  let t = (v(e1pb) - v(xb.tapp) + v(e1nb) - v(xb.tapn))/$ecnf - 1
  set r1 = "$&t"
  let t = ($r1) - ($r0)
  if abs(t) > 1e-9
    let t = ($shift1) - ($r1)*(($shift1) - ($shift0))/(($r1) - ($r0))
    set shift0 = "$shift1"
    set r0 = "$r1"
    set shift1 = "$&t"
  end
end
let t = 100*abs($r1)
echo "noise: held copy at Vbe3 = $vbe3p V shifted by $shift0 V"
echo "held_ie1_error_pct = $&t"

* Emitter current is read as the voltage across Rf1 at 10 kHz, where Cf and
* C1 carry nothing. Each run keeps every device's share, so that the post
* script can take out Rf1's own noise, which appears there without flowing.
echo "noise: CCNF core at 10 kHz"
noise v(e1pa, xa.tapp) vnin lin 1 10k 10k 1
write noise_ccnf.raw
echo "noise: held core at 10 kHz"
noise v(e1pb, xb.tapp) vnin lin 1 10k 10k 1
write noise_held.raw
noise v(e1nb, xb.tapn) vnin lin 1 10k 10k 1
write noise_held_n.raw
echo "noise: held core, common mode of both halves"
noise v(cm2) vnin lin 1 10k 10k 1
write noise_cm.raw
.endc
.end
