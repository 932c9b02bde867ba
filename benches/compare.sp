Two search steps of the whole VCO
* The logic's first two search steps on transistors at a 4-cycle window. The target keeps the
* first bit (code 8) and then rises so that the second step (code 12) drops its bit, each at least
* 3 counts from the count expected at typical. The post script judges both against the tank.
.include circuits/vco.sp
.include circuits/band_cal.sp
.include $ROOT/build/saves/vco.inc

.param code = 8
.param vt = 0.75
.param man = 0
.param ten = 5n
.param en0 = 0
.param toff = 1
.param ton = 2
.include benches/vco_bench.inc

* targets before and after the first decision
.param target1 = 29
.param target2 = 35
.param tswitch = 460n
Vt0 t0_src 0 pwl(0 {vlogic * codebit(target1, 0)} {tswitch} {vlogic * codebit(target1, 0)} {tswitch + 50p} {vlogic * codebit(target2, 0)})
Vt1 t1_src 0 pwl(0 {vlogic * codebit(target1, 1)} {tswitch} {vlogic * codebit(target1, 1)} {tswitch + 50p} {vlogic * codebit(target2, 1)})
Vt2 t2_src 0 pwl(0 {vlogic * codebit(target1, 2)} {tswitch} {vlogic * codebit(target1, 2)} {tswitch + 50p} {vlogic * codebit(target2, 2)})
Vt3 t3_src 0 pwl(0 {vlogic * codebit(target1, 3)} {tswitch} {vlogic * codebit(target1, 3)} {tswitch + 50p} {vlogic * codebit(target2, 3)})
Vt4 t4_src 0 pwl(0 {vlogic * codebit(target1, 4)} {tswitch} {vlogic * codebit(target1, 4)} {tswitch + 50p} {vlogic * codebit(target2, 4)})
Vt5 t5_src 0 pwl(0 {vlogic * codebit(target1, 5)} {tswitch} {vlogic * codebit(target1, 5)} {tswitch + 50p} {vlogic * codebit(target2, 5)})
Rt0 t0_src t0 100
Rt1 t1_src t1 100
Rt2 t2_src t2 100
Rt3 t3_src t3 100
Rt4 t4_src t4 100
Rt5 t5_src t5 100
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0

.save v(x1.xa.tp) v(x1.xa.tn) v(en) v(ref_clk) v(div_out) v(dvdd)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
.save v(b0) v(b1) v(b2) v(b3) v(cal_busy) v(cal_done) v(cal_error)
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)

.control
* The logic's bridges make ngspice cut trtol to 1, which doubles the steps; its events are far
* slower than the carrier, so the usual 7 is restored.
set xtrtol=7
tran 2p 640n 0 4p
write compare.raw
.endc
.end
