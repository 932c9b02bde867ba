Start-up of the whole VCO
.include circuits/vco.sp
.include circuits/band_cal.sp
* every npn and lv device, which the post script checks disabled before en rises and running after
.include $ROOT/build/saves/vco.inc

* the logic holds code 8 in manual mode from en low and reads the count back
.param code = 8
.param vt = 0.75
.param man = 1
.param ten = 5n
.param en0 = 0
.param toff = 1
.param ton = 2
.include benches/vco_bench.inc

* target 34 counts, unused in manual mode
Vt0 t0 0 0
Vt1 t1 0 {vlogic}
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vlogic}
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0

* The post script times the envelope, reads the first count and takes the supply current with
* the code held.
.save v(x1.xa.tp) v(x1.xa.tn) v(lo_p) v(lo_n) v(en) v(ref_clk) v(div_out) v(dvdd) i(vavdd) i(vdvdd)
.save v(b0) v(b1) v(b2) v(b3) v(cal_busy) v(cal_done) v(cal_error)
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)

.control
* The logic's bridges make ngspice cut trtol to 1, which doubles the steps; its events are far
* slower than the carrier, so the usual 7 is restored.
set xtrtol=7
tran 2p 370n 0 4p
write startup.raw
.endc
.end
