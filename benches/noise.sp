CCNF core low-frequency noise

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/coil.sp

* Two copies of the core at the same operating point. In the held copy the
* base of each Q3 is tied to its own emitter node F at its operating Vbe,
* which removes the centre-tap loop and nothing else. A tie to ground would
* turn Q3 into a common-base stage that latches.

* Keep the default sparse solver, since KLU breaks .noise.
.option sparse

Vavdd avdd 0 {vdd}
Ven enin 0 {vlogic}

* CCNF core, code 0 stand-in across the tank
XRena enin ena 0 rppd w=1u l=3u b=0
XRfpa avdd idpa 0 rppd w=2u l=80u b=0
XRfna avdd idna 0 rppd w=2u l=80u b=0
Xa avdd 0 ena tpa tna cta cpa cna idpa idna core
Xcoila tpa tna cta coil
XCta tpa tna cap_cmim w=13.1u l=13.1u
XCpa cpa 0 cap_cmim w=4u l=4u
XCna cna 0 cap_cmim w=4u l=4u

* held core
XRenb enin enb 0 rppd w=1u l=3u b=0
XRfpb avdd idpb 0 rppd w=2u l=80u b=0
XRfnb avdd idnb 0 rppd w=2u l=80u b=0
Xb avdd 0 enb tpb tnb ctb cpb cnb idpb idnb core
Xcoilb tpb tnb ctb coil
XCtb tpb tnb cap_cmim w=13.1u l=13.1u
XCpb cpb 0 cap_cmim w=4u l=4u
XCnb cnb 0 cap_cmim w=4u l=4u
Vholdp idpb xb.fp dc 0.8
Vholdn idnb xb.fn dc 0.8

* noise reference input, unloaded
Vnin nin 0 dc 0 ac 1

* Sum the two Rf1 voltages for the common-mode emitter current. The
* dependent sources only observe and make no noise.
Ecm1 cm1 0 xb.e1p xb.tapp 0.5
Ecm2 cm2 cm1 xb.e1n xb.tapn 0.5

.control
echo "noise: operating point of the CCNF core"
op
let vbe3p = v(idpa) - v(xa.fp)
let vbe3n = v(idna) - v(xa.fn)
set vbe3p = "$&vbe3p"
set vbe3n = "$&vbe3n"

echo "noise: held copy at Vbe3 = $vbe3p V"
alter vholdp dc = $vbe3p
alter vholdn dc = $vbe3n
op
let ratio = (v(xb.e1p) - v(xb.tapp))/(v(xa.e1p) - v(xa.tapp))
let ie1err = 100*abs(ratio - 1)
let ie1 = -(@q.xa.xq1p.qnpn13g2[ie] + @q.xa.xq1p2.qnpn13g2[ie])
let rf1 = (v(xa.e1p) - v(xa.tapp))/ie1
set ie1err = "$&ie1err"
set rf1 = "$&rf1"

* Emitter current is read as the voltage across Rf1 at 10 kHz, where Cf and
* C1 carry nothing. Rf1's own thermal noise appears in that voltage without
* flowing, so its contribution is removed. Its small true share goes with it.
echo "noise: CCNF core at 10 kHz"
noise v(xa.e1p, xa.tapp) vnin lin 1 10k 10k 1
let sa = onoise_spectrum^2 - onoise_n.xa.xrf1p.nr1^2
let poly = onoise_n.xa.xrf2p.nr1*onoise_n.xa.xrct.nr1
set sa = "$&sa"
set poly = "$&poly"

echo "noise: held core at 10 kHz"
noise v(xb.e1p, xb.tapp) vnin lin 1 10k 10k 1
let sb = onoise_spectrum^2 - onoise_n.xb.xrf1p.nr1^2
let poly = $poly*onoise_n.xb.xrct.nr1
set sb = "$&sb"
set poly = "$&poly"

echo "noise: held core, common mode of both halves"
noise v(cm2) vnin lin 1 10k 10k 1
let sc = onoise_spectrum^2 - onoise_n.xb.xrf1p.nr1^2 - onoise_n.xb.xrf1n.nr1^2

let ia = 1e12*sqrt($sa)/$rf1
let ib = 1e12*sqrt($sb)/$rf1
let ic = 1e12*sqrt(sc)/$rf1

* Leave the densities unprinted unless the poly resistors made noise. The post script turns
* them into the suppression and the common-mode share.
if $poly > 0
  echo "held_ie1_error_pct = $ie1err"
  echo "ie1_noise_pa = $&ia"
  echo "held_ie1_noise_pa = $&ib"
  echo "held_cm_noise_pa = $&ic"
else
  echo "noise: the rppd resistors made no noise, so no figure is given"
end
.endc
.end
