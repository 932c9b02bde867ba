Varactor at the running amplitude for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* tank's running DC level, amplitude and frequency, as the tank transients found them
.param vtank = 1.2
.param amp = 0.4
.param fosc = 5.5g

Vavdd avdd 0 {vdd}

* one copy a tuning voltage, each through the loop filter's 1 kohm
* Each copy is driven differentially by a sine of the tank's running amplitude.
Vt0 t0_src 0 0.2
Rt0 t0_src t0 1k
Vp0 p0 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn0 n0 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X0 p0 n0 t0 avdd 0 varactor
Vt1 t1_src 0 0.3
Rt1 t1_src t1 1k
Vp1 p1 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn1 n1 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X1 p1 n1 t1 avdd 0 varactor
Vt2 t2_src 0 0.4
Rt2 t2_src t2 1k
Vp2 p2 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn2 n2 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X2 p2 n2 t2 avdd 0 varactor
Vt3 t3_src 0 0.5
Rt3 t3_src t3 1k
Vp3 p3 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn3 n3 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X3 p3 n3 t3 avdd 0 varactor
Vt4 t4_src 0 0.6
Rt4 t4_src t4 1k
Vp4 p4 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn4 n4 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X4 p4 n4 t4 avdd 0 varactor
Vt5 t5_src 0 0.7
Rt5 t5_src t5 1k
Vp5 p5 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn5 n5 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X5 p5 n5 t5 avdd 0 varactor
Vt6 t6_src 0 0.8
Rt6 t6_src t6 1k
Vp6 p6 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn6 n6 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X6 p6 n6 t6 avdd 0 varactor
Vt7 t7_src 0 0.9
Rt7 t7_src t7 1k
Vp7 p7 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn7 n7 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X7 p7 n7 t7 avdd 0 varactor
Vt8 t8_src 0 1.0
Rt8 t8_src t8 1k
Vp8 p8 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn8 n8 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X8 p8 n8 t8 avdd 0 varactor
Vt9 t9_src 0 1.1
Rt9 t9_src t9 1k
Vp9 p9 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn9 n9 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X9 p9 n9 t9 avdd 0 varactor
Vt10 t10_src 0 1.2
Rt10 t10_src t10 1k
Vp10 p10 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn10 n10 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X10 p10 n10 t10 avdd 0 varactor
Vt11 t11_src 0 1.3
Rt11 t11_src t11 1k
Vp11 p11 0 dc {vtank} sin({vtank} {amp / 2} {fosc})
Vn11 n11 0 dc {vtank} sin({vtank} {-amp / 2} {fosc})
X11 p11 n11 t11 avdd 0 varactor

.control
* The model script takes each copy's capacitance from the fundamental of its current, which is
* what sets the oscillator's frequency, where a small-signal run would miss the averaging of the
* C-V curve over the swing.
echo "model_varactor: twelve tuning voltages at the running amplitude"
tran 1p 1.6n 0 1p
write model_varactor.raw v(p0) v(n0) i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11)
.endc
.end
