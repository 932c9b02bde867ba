CCNF core start-up margin and operating point

.include $ROOT/circuits/core.sp
.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/divider.sp

* The start-up margin is the ratio of the core's negative conductance to the
* tank's loss at the resonance, from small-signal admittances. The core's
* share is the whole circuit's admittance less that of the same tank alone.
* The coil coupling is set to its lowest design value, which is the worst
* case for the in-phase mode.
.param kmin=0
.param vt_lo=0.2 vt_hi=1.3

* The real bank and varactor load the tank at code 0 with vtune at its low end and at code 15
* with vtune at its high end, so that the margin sees their loss at the two band edges.

* tank at code 0, vtune low
.subckt tank0 tp tn dvdd avdd
XB tp tn 0 0 0 0 dvdd 0 bank
Vt vts 0 {vt_lo}
XRt vts vt 0 rppd w=2u l=3.8u b=0
XV tp tn vt avdd 0 varactor
.ends tank0

* tank at code 15, vtune high
.subckt tank15 tp tn dvdd avdd
XR0 dvdd b0 0 rppd w=1u l=3u b=0
XR1 dvdd b1 0 rppd w=1u l=3u b=0
XR2 dvdd b2 0 rppd w=1u l=3u b=0
XR3 dvdd b3 0 rppd w=1u l=3u b=0
XB tp tn b0 b1 b2 b3 dvdd 0 bank
Vt vts 0 {vt_hi}
XRt vts vt 0 rppd w=2u l=3.8u b=0
XV tp tn vt avdd 0 varactor
.ends tank15

* varactor supply, apart from the core's
Vavddt avddt 0 {vdd}

* Core at code 0 with its own supply and bias block, which the disabled
* operating point turns off. The bias block has a supply of its own, so that
* the core's current is read alone.
Vavdd0 avdd0 0 {vdd}
Vdvdd0 dvdd0 0 {vlogic}
Ven0 enin0 0 {vlogic}
XRen0 enin0 en0 0 rppd w=1u l=3u b=0
Vbias0 avddb0 0 {vdd}
XB0 avddb0 dvdd0 0 en0 idp0 idn0 ibuf0 ipre0 icv0 bias
Vbuf0 ibuf0 0 0.8
Vpre0 ipre0 0 0.8
Vcv0 icv0 0 0.6
X0 avdd0 0 en0 tp0 tn0 ct0 cp0 cn0 idp0 idn0 e1p0 e1n0 core
XD0 e1p0d e1n0d 0 dvdd0 0 divider
LD0P e1p0 e1p0d 21.4p
LD0N e1n0 e1n0d 21.4p
Xcoil0 tp0 tn0 ct0 coil k={kmin}
Xtank0 tp0 tn0 dvdd0 avddt tank0
XCp0 cp0 0 cap_cmim w=4u l=4u
XCn0 cn0 0 cap_cmim w=4u l=4u
Idm0 tn0 tp0 dc 0 ac 1
Icp0 0 tp0 dc 0 ac 0
Icn0 0 tn0 dc 0 ac 0

* core at code 15
Vavdd15 avdd15 0 {vdd}
Vdvdd15 dvdd15 0 {vlogic}
Ven15 enin15 0 {vlogic}
XRen15 enin15 en15 0 rppd w=1u l=3u b=0
XB15 avdd15 dvdd15 0 en15 idp15 idn15 ibuf15 ipre15 icv15 bias
Vbuf15 ibuf15 0 0.8
Vpre15 ipre15 0 0.8
Vcv15 icv15 0 0.6
X15 avdd15 0 en15 tp15 tn15 ct15 cp15 cn15 idp15 idn15 e1p15 e1n15 core
XR3 dvdd15 b3x 0 rppd w=1u l=3u b=0
XD15 e1p15d e1n15d b3x dvdd15 0 divider
LD15P e1p15 e1p15d 21.4p
LD15N e1n15 e1n15d 21.4p
Xcoil15 tp15 tn15 ct15 coil k={kmin}
Xtank15 tp15 tn15 dvdd15 avddt tank15
XCp15 cp15 0 cap_cmim w=4u l=4u
XCn15 cn15 0 cap_cmim w=4u l=4u
Idm15 tn15 tp15 dc 0 ac 1
Icp15 0 tp15 dc 0 ac 0
Icn15 0 tn15 dc 0 ac 0

* copy of Rf1 for its value
* Device probes do not survive extraction, so I_E1 is read across Rf1, whose
* resistance comes from an equal resistor outside the core at 1 mA.
Irf1 0 rf1 dc 1m
XRf1 rf1 0 0 rppd w=40u l=3.58u b=0

* the same tanks alone
* Each centre tap follows its core's tap through 100 kohm and is held by 5 pF at the carrier, so
* that the varactor sees the same tank level as with the core.
XRta ct0 cta 0 rhigh w=0.5u l=33.8u b=0
XCta cta 0 cap_cmim w=65u l=65u
Xcoila tpa tna cta coil k={kmin}
Xtanka tpa tna dvdd0 avddt tank0
Idma tna tpa dc 0 ac 1
Icpa 0 tpa dc 0 ac 0
Icna 0 tna dc 0 ac 0
XRtb ct15 ctb 0 rhigh w=0.5u l=33.8u b=0
XCtb ctb 0 cap_cmim w=65u l=65u
Xcoilb tpb tnb ctb coil k={kmin}
Xtankb tpb tnb dvdd15 avddt tank15
Idmb tnb tpb dc 0 ac 1
Icpb 0 tpb dc 0 ac 0
Icnb 0 tnb dc 0 ac 0

* divider replica at code 15
* One half of the Colpitts divider with bit 3 on, C1 above the emitter and Cf beside the divider's
* unit capacitor below it, so that its series capacitance Cs comes out at this corner's capacitor
* values. The bench's own 1 Gohm resistors give the floating plates their DC level.
Ics 0 cs1 dc 0 ac 1
XCsa cs1 cs2 cap_cmim w=35u l=35u
XCsb cs2 0 cap_cmim w=35u l=35u
XCsc cs2 0 cap_cmim w=34u l=34u
Rcs1 cs1 0 1g
Rcs2 cs2 0 1g

.control
echo "margin: operating point, enabled"
op
let ie1 = (v(e1p0) - v(x0.tapp))/v(rf1)
let core = -1000*i(vavdd0)

* largest Vce of Q1, Q3 and D, both halves
let va = v(cp0) - v(e1p0)
let vb = v(cn0) - v(e1n0)
let vce = (va + vb + abs(va - vb))/2
let va = v(tp0) - v(x0.fp)
let vce = (va + vce + abs(va - vce))/2
let va = v(tn0) - v(x0.fn)
let vce = (va + vce + abs(va - vce))/2
let va = v(idp0) - v(x0.tapp)
let vce = (va + vce + abs(va - vce))/2
let va = v(idn0) - v(x0.tapn)
let vce = (va + vce + abs(va - vce))/2

* footer terminal pairs, gate and drain against source and bulk at gnd
let va = abs(v(x0.foot) - v(en0))
let vb = abs(v(x0.foot))
let lv = (va + vb + abs(va - vb))/2
let va = abs(v(en0))
let lv = (va + lv + abs(va - lv))/2
set ie1 = "$&ie1"
set core = "$&core"
set vce = "$&vce"
set lv = "$&lv"

* The post script finds each resonance, where the susceptance rises through zero, and takes the
* ratio of the core's negative conductance to the tank's loss there.
echo "margin: differential admittance, 3 to 9 GHz"
ac lin 601 3g 9g
let ydiff0 = 1/(v(tp0) - v(tn0))
let ytank0 = 1/(v(tpa) - v(tna))
let ydiff15 = 1/(v(tp15) - v(tn15))
let ytank15 = 1/(v(tpb) - v(tnb))
let ycs = 1/v(cs1)
write margin_diff.raw ydiff0 ytank0 ydiff15 ytank15 ycs

echo "margin: in-phase admittance, 0.1 to 40 GHz"
alter @idm0[acmag] = 0
alter @idm15[acmag] = 0
alter @idma[acmag] = 0
alter @idmb[acmag] = 0
alter @icp0[acmag] = 1
alter @icn0[acmag] = 1
alter @icp15[acmag] = 1
alter @icn15[acmag] = 1
alter @ics[acmag] = 0
alter @icpa[acmag] = 1
alter @icna[acmag] = 1
alter @icpb[acmag] = 1
alter @icnb[acmag] = 1
ac dec 40 100meg 40g
let ycm0 = 1/v(tp0)
let ytankcm0 = 1/v(tpa)
let ycm15 = 1/v(tp15)
let ytankcm15 = 1/v(tpb)
write margin_cm.raw ycm0 ytankcm0 ycm15 ytankcm15

echo "margin: operating point, disabled"
alter ven0 dc = 0
op
let vce = $vce
let lv = $lv
let va = v(cp0) - v(e1p0)
let vce = (va + vce + abs(va - vce))/2
let va = v(tp0) - v(x0.fp)
let vce = (va + vce + abs(va - vce))/2
let va = abs(v(x0.foot) - v(en0))
let lv = (va + lv + abs(va - lv))/2
let va = abs(v(x0.foot))
let lv = (va + lv + abs(va - lv))/2

echo "ie1_ma = $ie1"
echo "core_ma = $core"
echo "vce_max_v = $&vce"
echo "lv_peak_v = $&lv"
.endc
.end
