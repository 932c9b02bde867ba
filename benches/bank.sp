Bank capacitance and Q
.include circuits/bank.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdvdd dvdd 0 {vlogic}
Vhi hi_src 0 {vlogic}
Rhi hi_src hi 100
Rlo lo 0 100

* one copy a code, bits tied high or low through 100 ohm
* Each copy is driven differentially around the tank's DC level.
Vp0 p0 0 dc 1.2 ac 0.5
Vn0 n0 0 dc 1.2 ac -0.5
X0 p0 n0 lo lo lo lo dvdd 0 bank
Vp1 p1 0 dc 1.2 ac 0.5
Vn1 n1 0 dc 1.2 ac -0.5
X1 p1 n1 hi lo lo lo dvdd 0 bank
Vp2 p2 0 dc 1.2 ac 0.5
Vn2 n2 0 dc 1.2 ac -0.5
X2 p2 n2 lo hi lo lo dvdd 0 bank
Vp3 p3 0 dc 1.2 ac 0.5
Vn3 n3 0 dc 1.2 ac -0.5
X3 p3 n3 hi hi lo lo dvdd 0 bank
Vp4 p4 0 dc 1.2 ac 0.5
Vn4 n4 0 dc 1.2 ac -0.5
X4 p4 n4 lo lo hi lo dvdd 0 bank
Vp5 p5 0 dc 1.2 ac 0.5
Vn5 n5 0 dc 1.2 ac -0.5
X5 p5 n5 hi lo hi lo dvdd 0 bank
Vp6 p6 0 dc 1.2 ac 0.5
Vn6 n6 0 dc 1.2 ac -0.5
X6 p6 n6 lo hi hi lo dvdd 0 bank
Vp7 p7 0 dc 1.2 ac 0.5
Vn7 n7 0 dc 1.2 ac -0.5
X7 p7 n7 hi hi hi lo dvdd 0 bank
Vp8 p8 0 dc 1.2 ac 0.5
Vn8 n8 0 dc 1.2 ac -0.5
X8 p8 n8 lo lo lo hi dvdd 0 bank
Vp9 p9 0 dc 1.2 ac 0.5
Vn9 n9 0 dc 1.2 ac -0.5
X9 p9 n9 hi lo lo hi dvdd 0 bank
Vp10 p10 0 dc 1.2 ac 0.5
Vn10 n10 0 dc 1.2 ac -0.5
X10 p10 n10 lo hi lo hi dvdd 0 bank
Vp11 p11 0 dc 1.2 ac 0.5
Vn11 n11 0 dc 1.2 ac -0.5
X11 p11 n11 hi hi lo hi dvdd 0 bank
Vp12 p12 0 dc 1.2 ac 0.5
Vn12 n12 0 dc 1.2 ac -0.5
X12 p12 n12 lo lo hi hi dvdd 0 bank
Vp13 p13 0 dc 1.2 ac 0.5
Vn13 n13 0 dc 1.2 ac -0.5
X13 p13 n13 hi lo hi hi dvdd 0 bank
Vp14 p14 0 dc 1.2 ac 0.5
Vn14 n14 0 dc 1.2 ac -0.5
X14 p14 n14 lo hi hi hi dvdd 0 bank
Vp15 p15 0 dc 1.2 ac 0.5
Vn15 n15 0 dc 1.2 ac -0.5
X15 p15 n15 hi hi hi hi dvdd 0 bank

.control
* each copy's admittance, from which the post script takes its capacitance and Q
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
write bank.raw y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15
.endc
.end
