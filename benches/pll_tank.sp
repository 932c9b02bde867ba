Running frequency at one band code
.include circuits/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param code = 5
.param vt = 0.75
.param ten = 1n
.param en0 = 1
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

* the circuit
X1 avdd dvdd 0 en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog

* large kick across the tank, about 0.4 V
* With en high from the operating point, the run starts near its running state. The post script
* times the tank over the run's last stretch and checks that the stretch is flat.
Ikick x1.tn x1.tp pwl(0 0 1n 0 1.005n 10m 1.045n 10m 1.05n 0)

.save v(x1.tp) v(x1.tn)

.control
tran 2p 300n 0 4p
write pll_tank.raw
.endc
.end
