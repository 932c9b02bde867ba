Varactor thin-oxide stress
.include circuits/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* code 0, where the tank swings most
.param code = 0
.param vt = 0.2
.param ten = 1n
.param en0 = 0
.param toff = 1
.param ton = 2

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

* start-up kick across the tank
Ikick x1.tn x1.tp pwl(0 0 {ten + 0.5n} 0 {ten + 0.505n} {ikick} {ten + 0.515n} {ikick} {ten + 0.52n} 0)

* every node of the varactor's own devices
* The post script takes the largest terminal-pair voltage of each section's own sg13_lv devices.
.save v(vtune) v(x1.tp) v(x1.tn) v(en) v(x1.xvar.vts)
.save v(x1.xvar.gp1) v(x1.xvar.gn1) v(x1.xvar.vb1)
.save v(x1.xvar.gp2) v(x1.xvar.gn2) v(x1.xvar.vb2) v(x1.xvar.y2)
.save v(x1.xvar.gp3) v(x1.xvar.gn3) v(x1.xvar.vb3) v(x1.xvar.y3)

.control
* Each run starts with en low, steps en at 1 ns and lasts 50 ns, so it holds the disabled state, the
* en kick with the start-up overshoot, and the steady swing.
alterparam vt = 0.2
reset
tran 2p 50n 0 4p
write stress_0.2.raw
destroy all
alterparam vt = 0.75
reset
tran 2p 50n 0 4p
write stress_0.75.raw
destroy all
alterparam vt = 1.3
reset
tran 2p 50n 0 4p
write stress_1.3.raw
destroy all
.endc
.end
