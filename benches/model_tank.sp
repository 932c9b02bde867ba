Tank transient for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/vco.sp

* code and tuning voltage, set by the model script for each run
.param code = 8
.param vt = 0.75
.param ten = 1n
* en high from the operating point on, so the bias is settled at time zero
* A start from en low still drifts by 0.4% at 40 ns while the bias block's filters charge.
.param en0 = 1
.param toff = 1
.param ton = 2
.include $ROOT/benches/supplies.inc

* band code, held, through the logic's output resistance
Vb0 b0_src 0 {vlogic * codebit(code, 0)}
Vb1 b1_src 0 {vlogic * codebit(code, 1)}
Vb2 b2_src 0 {vlogic * codebit(code, 2)}
Vb3 b3_src 0 {vlogic * codebit(code, 3)}
Rb0 b0_src b0 100
Rb1 b1_src b1 100
Rb2 b2_src b2 100
Rb3 b3_src b3 100

* the circuit
X1 avdd dvdd 0 en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog

* large kick across the tank, about 0.4 V
* It puts the tank near its running amplitude at once. The frequency still rises slowly after 10 ns,
* by 0.12% up to 119 ns at code 8 and typical in a 300 ns run of the pll_tank bench, so the runs
* read about 0.1% low. The model script times the runs at 0.75 V from 10 to 16 ns and traces the
* divider's delay in the code 8 run.
Ikick x1.tn x1.tp pwl(0 0 1n 0 1.005n 10m 1.045n 10m 1.05n 0)

.save v(x1.tp) v(x1.tn) v(lo_p) v(lo_n) v(div_out)
.save v(x1.xpre.s1p) v(x1.xpre.s1n) v(x1.xpre.s2p) v(x1.xpre.s2n)
.save v(x1.xpre.s3p) v(x1.xpre.s3n) v(x1.pp) v(x1.pn)

.control
tran 2p 16n 0 4p
write model_tank.raw
.endc
.end
