One search step of the whole VCO
.include circuits/vco.sp
.include circuits/band_cal.sp

* the logic's first search step, from en low through start-up to the band lines after the decision
.param code = 8
.param vt = 0.75
.param man = 0
.param ten = 5n
.param en0 = 0
.param toff = 1
.param ton = 2
.include benches/vco_bench.inc

* target, set by the bench script
* The search always tries code 8 first, so the bench script runs this deck twice side by side with
* targets of its own, one that the count meets, so bit 3 is kept, and one that it misses, so bit 3
* is dropped. It judges both against the tank's own cycles.
.param target = 29
Vt0 t0_src 0 {vlogic * codebit(target, 0)}
Vt1 t1_src 0 {vlogic * codebit(target, 1)}
Vt2 t2_src 0 {vlogic * codebit(target, 2)}
Vt3 t3_src 0 {vlogic * codebit(target, 3)}
Vt4 t4_src 0 {vlogic * codebit(target, 4)}
Vt5 t5_src 0 {vlogic * codebit(target, 5)}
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

.save v(x1.xa.tp) v(x1.xa.tn) v(en) v(ref_clk) v(dvdd)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
.save v(b0) v(b1) v(b2) v(b3)
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)

.control
* The logic's bridges make ngspice cut trtol to 1, which doubles the steps; its events are far
* slower than the carrier, so the usual 7 is restored.
set xtrtol=7
* The count returns at about 353 ns and the band lines change one reference cycle later, at
* about 378 ns, so the run ends at 390 ns.
tran 2p 390n 0 4p
write compare.raw
.endc
.end
