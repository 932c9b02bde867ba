Enable toggled while the VCO runs
.include circuits/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* every npn and lv device, which the post script checks over the whole record
.include $ROOT/build/saves/vco_analog.inc

.param code = 15
.param vt = 1.3
* en rises, falls while the tank oscillates and rises again
.param ten = 1n
.param en0 = 0
.param toff = 25n
.param ton = 40n

.include benches/supplies.inc

* band code through the logic's output cells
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

* start-up kicks across the tank, after each rise of en
Ikick x1.tn x1.tp pwl(0 0 {ten + 0.5n} 0 {ten + 0.505n} {ikick} {ten + 0.515n} {ikick} {ten + 0.52n} 0
+ {ton + 0.5n} 0 {ton + 0.505n} {-ikick} {ton + 0.515n} {-ikick} {ton + 0.52n} 0)

* The post script times the second start.
.save v(x1.tp) v(x1.tn) v(lo_p) v(lo_n) v(en) v(dvdd)

.control
* code 15 with vtune at 1.3 V, then code 0 with vtune at 0.2 V
tran 2p 70n 0 4p
write toggle_15_1.3.raw
destroy all
alterparam code = 0
alterparam vt = 0.2
reset
tran 2p 70n 0 4p
write toggle_0_0.2.raw
destroy all
.endc
.end
