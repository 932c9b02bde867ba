Band edges of the whole VCO
.include circuits/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* every lv device and npn, for the post script's checks
.include $ROOT/build/saves/vco_analog.inc

.param code = 0
.param vt = 0.2
.param ten = 1n
.param en0 = 0
.param toff = 1
.param ton = 2

.include benches/supplies.inc

* band code through the logic's own output cells
Vb0 b0_src 0 {vlogic * codebit(code, 0)}
Vb1 b1_src 0 {vlogic * codebit(code, 1)}
Vb2 b2_src 0 {vlogic * codebit(code, 2)}
Vb3 b3_src 0 {vlogic * codebit(code, 3)}
Rb0 b0_src b0_in 100
Rb1 b1_src b1_in 100
Rb2 b2_src b2_in 100
Rb3 b3_src b3_in 100
XD0 b0 b0_in dvdd 0 sg13g2_buf_1
XD1 b1 b1_in dvdd 0 sg13g2_buf_1
XD2 b2 b2_in dvdd 0 sg13g2_buf_1
XD3 b3 b3_in dvdd 0 sg13g2_buf_1

* the analog top level
X1 avdd dvdd 0 en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog

* start-up kick across the tank
Ikick x1.tn x1.tp pwl(0 0 {ten + 0.5n} 0 {ten + 0.505n} {ikick} {ten + 0.515n} {ikick} {ten + 0.52n} 0)

* The post script times each run's frequency and swing and takes the core's average emitter
* current.
.save v(x1.tp) v(x1.tn) v(lo_p) v(lo_n) v(en) v(div_out)
.save v(x1.e1p) v(x1.e1n) v(x1.xcore.tapp) v(x1.xcore.tapn)

.control
* disabled state
op
write band_off.raw
destroy all

* enabled DC state, no oscillation in an operating point
alterparam en0 = 1
reset
op
write band_dc.raw
destroy all
alterparam en0 = 0

* four band-edge runs, codes 0 and 15 at both tuning ends
alterparam code = 0
alterparam vt = 0.2
reset
tran 2p 60n 0 4p
write band_0_0.2.raw
destroy all
alterparam code = 0
alterparam vt = 1.3
reset
tran 2p 60n 0 4p
write band_0_1.3.raw
destroy all
alterparam code = 15
alterparam vt = 0.2
reset
tran 2p 60n 0 4p
write band_15_0.2.raw
destroy all
alterparam code = 15
alterparam vt = 1.3
reset
tran 2p 60n 0 4p
write band_15_1.3.raw
destroy all
.endc
.end
