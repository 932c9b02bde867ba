Varactor capacitance and Q
* Twelve copies of the varactor, at vtune from 0.2 to 1.3 V in 0.1 V steps, driven differentially
* at 5.5 GHz around the tank's DC level. The post script takes each copy's capacitance and Q.
.include circuits/varactor.sp

Vavdd avdd 0 {vdd}

* one copy a tuning voltage, each through the loop filter's 1 kohm
Vt0 t0_src 0 0.2
Rt0 t0_src t0 1k
Vp0 p0 0 dc 1.2 ac 0.5
Vn0 n0 0 dc 1.2 ac -0.5
X0 p0 n0 t0 avdd 0 varactor
Vt1 t1_src 0 0.3
Rt1 t1_src t1 1k
Vp1 p1 0 dc 1.2 ac 0.5
Vn1 n1 0 dc 1.2 ac -0.5
X1 p1 n1 t1 avdd 0 varactor
Vt2 t2_src 0 0.4
Rt2 t2_src t2 1k
Vp2 p2 0 dc 1.2 ac 0.5
Vn2 n2 0 dc 1.2 ac -0.5
X2 p2 n2 t2 avdd 0 varactor
Vt3 t3_src 0 0.5
Rt3 t3_src t3 1k
Vp3 p3 0 dc 1.2 ac 0.5
Vn3 n3 0 dc 1.2 ac -0.5
X3 p3 n3 t3 avdd 0 varactor
Vt4 t4_src 0 0.6
Rt4 t4_src t4 1k
Vp4 p4 0 dc 1.2 ac 0.5
Vn4 n4 0 dc 1.2 ac -0.5
X4 p4 n4 t4 avdd 0 varactor
Vt5 t5_src 0 0.7
Rt5 t5_src t5 1k
Vp5 p5 0 dc 1.2 ac 0.5
Vn5 n5 0 dc 1.2 ac -0.5
X5 p5 n5 t5 avdd 0 varactor
Vt6 t6_src 0 0.8
Rt6 t6_src t6 1k
Vp6 p6 0 dc 1.2 ac 0.5
Vn6 n6 0 dc 1.2 ac -0.5
X6 p6 n6 t6 avdd 0 varactor
Vt7 t7_src 0 0.9
Rt7 t7_src t7 1k
Vp7 p7 0 dc 1.2 ac 0.5
Vn7 n7 0 dc 1.2 ac -0.5
X7 p7 n7 t7 avdd 0 varactor
Vt8 t8_src 0 1.0
Rt8 t8_src t8 1k
Vp8 p8 0 dc 1.2 ac 0.5
Vn8 n8 0 dc 1.2 ac -0.5
X8 p8 n8 t8 avdd 0 varactor
Vt9 t9_src 0 1.1
Rt9 t9_src t9 1k
Vp9 p9 0 dc 1.2 ac 0.5
Vn9 n9 0 dc 1.2 ac -0.5
X9 p9 n9 t9 avdd 0 varactor
Vt10 t10_src 0 1.2
Rt10 t10_src t10 1k
Vp10 p10 0 dc 1.2 ac 0.5
Vn10 n10 0 dc 1.2 ac -0.5
X10 p10 n10 t10 avdd 0 varactor
Vt11 t11_src 0 1.3
Rt11 t11_src t11 1k
Vp11 p11 0 dc 1.2 ac 0.5
Vn11 n11 0 dc 1.2 ac -0.5
X11 p11 n11 t11 avdd 0 varactor

.control
ac lin 1 5.5g 5.5g
let y0 = -i(vp0)
let y1 = -i(vp1)
let y2 = -i(vp2)
let y3 = -i(vp3)
let y4 = -i(vp4)
let y5 = -i(vp5)
let y6 = -i(vp6)
let y7 = -i(vp7)
let y8 = -i(vp8)
let y9 = -i(vp9)
let y10 = -i(vp10)
let y11 = -i(vp11)
write varactor.raw y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11
.endc
.end
