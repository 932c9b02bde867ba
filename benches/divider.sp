Switched divider capacitance and Q
.include circuits/divider.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdvdd dvdd 0 {vlogic}
Vhi hi_src 0 {vlogic}
Rhi hi_src hi 100
Rlo lo 0 100

* one copy with bit 3 off and one with it on, at the emitters' level of about 0.45 V
* Each copy is driven across the emitters.
Vep0 ep0 0 dc 0.45 ac 0.5
Ven0 en0 0 dc 0.45 ac -0.5
XD0 ep0 en0 lo dvdd 0 divider
Vep1 ep1 0 dc 0.45 ac 0.5
Ven1 en1 0 dc 0.45 ac -0.5
XD1 ep1 en1 hi dvdd 0 divider

.control
* each copy's admittance across the emitters
ac lin 1 5.5g 5.5g
let d0 = -i(vep0)
let d1 = -i(vep1)
write divider.raw d0 d1
.endc
.end
