Varactor capacitance, Q and tuning gain
.include circuits/varactor.sp

Vavdd avdd 0 {vdd}

* one copy a tuning voltage, each through the loop filter's 1 kohm
* Each copy is driven differentially around the tank's DC level.
Vt0 t0_src 0 0.20
Rt0 t0_src t0 1k
Vp0 p0 0 dc 1.2 ac 0.5
Vn0 n0 0 dc 1.2 ac -0.5
X0 p0 n0 t0 avdd 0 varactor
Vt1 t1_src 0 0.25
Rt1 t1_src t1 1k
Vp1 p1 0 dc 1.2 ac 0.5
Vn1 n1 0 dc 1.2 ac -0.5
X1 p1 n1 t1 avdd 0 varactor
Vt2 t2_src 0 0.30
Rt2 t2_src t2 1k
Vp2 p2 0 dc 1.2 ac 0.5
Vn2 n2 0 dc 1.2 ac -0.5
X2 p2 n2 t2 avdd 0 varactor
Vt3 t3_src 0 0.35
Rt3 t3_src t3 1k
Vp3 p3 0 dc 1.2 ac 0.5
Vn3 n3 0 dc 1.2 ac -0.5
X3 p3 n3 t3 avdd 0 varactor
Vt4 t4_src 0 0.40
Rt4 t4_src t4 1k
Vp4 p4 0 dc 1.2 ac 0.5
Vn4 n4 0 dc 1.2 ac -0.5
X4 p4 n4 t4 avdd 0 varactor
Vt5 t5_src 0 0.45
Rt5 t5_src t5 1k
Vp5 p5 0 dc 1.2 ac 0.5
Vn5 n5 0 dc 1.2 ac -0.5
X5 p5 n5 t5 avdd 0 varactor
Vt6 t6_src 0 0.50
Rt6 t6_src t6 1k
Vp6 p6 0 dc 1.2 ac 0.5
Vn6 n6 0 dc 1.2 ac -0.5
X6 p6 n6 t6 avdd 0 varactor
Vt7 t7_src 0 0.55
Rt7 t7_src t7 1k
Vp7 p7 0 dc 1.2 ac 0.5
Vn7 n7 0 dc 1.2 ac -0.5
X7 p7 n7 t7 avdd 0 varactor
Vt8 t8_src 0 0.60
Rt8 t8_src t8 1k
Vp8 p8 0 dc 1.2 ac 0.5
Vn8 n8 0 dc 1.2 ac -0.5
X8 p8 n8 t8 avdd 0 varactor
Vt9 t9_src 0 0.65
Rt9 t9_src t9 1k
Vp9 p9 0 dc 1.2 ac 0.5
Vn9 n9 0 dc 1.2 ac -0.5
X9 p9 n9 t9 avdd 0 varactor
Vt10 t10_src 0 0.70
Rt10 t10_src t10 1k
Vp10 p10 0 dc 1.2 ac 0.5
Vn10 n10 0 dc 1.2 ac -0.5
X10 p10 n10 t10 avdd 0 varactor
Vt11 t11_src 0 0.75
Rt11 t11_src t11 1k
Vp11 p11 0 dc 1.2 ac 0.5
Vn11 n11 0 dc 1.2 ac -0.5
X11 p11 n11 t11 avdd 0 varactor
Vt12 t12_src 0 0.80
Rt12 t12_src t12 1k
Vp12 p12 0 dc 1.2 ac 0.5
Vn12 n12 0 dc 1.2 ac -0.5
X12 p12 n12 t12 avdd 0 varactor
Vt13 t13_src 0 0.85
Rt13 t13_src t13 1k
Vp13 p13 0 dc 1.2 ac 0.5
Vn13 n13 0 dc 1.2 ac -0.5
X13 p13 n13 t13 avdd 0 varactor
Vt14 t14_src 0 0.90
Rt14 t14_src t14 1k
Vp14 p14 0 dc 1.2 ac 0.5
Vn14 n14 0 dc 1.2 ac -0.5
X14 p14 n14 t14 avdd 0 varactor
Vt15 t15_src 0 0.95
Rt15 t15_src t15 1k
Vp15 p15 0 dc 1.2 ac 0.5
Vn15 n15 0 dc 1.2 ac -0.5
X15 p15 n15 t15 avdd 0 varactor
Vt16 t16_src 0 1.00
Rt16 t16_src t16 1k
Vp16 p16 0 dc 1.2 ac 0.5
Vn16 n16 0 dc 1.2 ac -0.5
X16 p16 n16 t16 avdd 0 varactor
Vt17 t17_src 0 1.05
Rt17 t17_src t17 1k
Vp17 p17 0 dc 1.2 ac 0.5
Vn17 n17 0 dc 1.2 ac -0.5
X17 p17 n17 t17 avdd 0 varactor
Vt18 t18_src 0 1.10
Rt18 t18_src t18 1k
Vp18 p18 0 dc 1.2 ac 0.5
Vn18 n18 0 dc 1.2 ac -0.5
X18 p18 n18 t18 avdd 0 varactor
Vt19 t19_src 0 1.15
Rt19 t19_src t19 1k
Vp19 p19 0 dc 1.2 ac 0.5
Vn19 n19 0 dc 1.2 ac -0.5
X19 p19 n19 t19 avdd 0 varactor
Vt20 t20_src 0 1.20
Rt20 t20_src t20 1k
Vp20 p20 0 dc 1.2 ac 0.5
Vn20 n20 0 dc 1.2 ac -0.5
X20 p20 n20 t20 avdd 0 varactor
Vt21 t21_src 0 1.25
Rt21 t21_src t21 1k
Vp21 p21 0 dc 1.2 ac 0.5
Vn21 n21 0 dc 1.2 ac -0.5
X21 p21 n21 t21 avdd 0 varactor
Vt22 t22_src 0 1.30
Rt22 t22_src t22 1k
Vp22 p22 0 dc 1.2 ac 0.5
Vn22 n22 0 dc 1.2 ac -0.5
X22 p22 n22 t22 avdd 0 varactor

.control
* each copy's admittance, from which the post script takes its capacitance and Q, the tuning gain
* at 0.75 V and over the range, and the least step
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
let y12 = -i(vp12)
let y13 = -i(vp13)
let y14 = -i(vp14)
let y15 = -i(vp15)
let y16 = -i(vp16)
let y17 = -i(vp17)
let y18 = -i(vp18)
let y19 = -i(vp19)
let y20 = -i(vp20)
let y21 = -i(vp21)
let y22 = -i(vp22)
write varactor.raw y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 y16 y17 y18 y19 y20 y21 y22
.endc
.end
