Band edges of the whole VCO
* Codes 0 and 15 at both tuning ends on the analog top level, the band code driven through the
* logic's own output cells. The post script times each run's frequency and swing, and checks every
* lv device and npn and the core's average emitter current in the saved nodes.
.include circuits/vco.sp
.include circuits/band_cal.sp
.include $ROOT/build/saves/vco_analog.inc

.param code = 0
.param vt = 0.2
.param ten = 1n
.param en0 = 0

* supplies through their package resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.1
Vdvdd dvdd_src 0 {vlogic}
Rdvdd dvdd_src dvdd 0.1

* controls through their source impedance, 50 ps edges
Ven en_src 0 pwl(0 {en0 * vlogic} {ten} {en0 * vlogic} {ten + 50p} {vlogic})
Ren en_src en 100
Vtune vt_src 0 {vt}
Rtune vt_src vtune 1k

* band code through the logic's output cells
Vb0 b0_src 0 {vlogic * floor(code - 2 * floor(code / 2))}
Vb1 b1_src 0 {vlogic * floor(code / 2 - 2 * floor(code / 4))}
Vb2 b2_src 0 {vlogic * floor(code / 4 - 2 * floor(code / 8))}
Vb3 b3_src 0 {vlogic * floor(code / 8)}
Rb0 b0_src b0_in 100
Rb1 b1_src b1_in 100
Rb2 b2_src b2_in 100
Rb3 b3_src b3_in 100
XD0 b0 b0_in dvdd 0 sg13g2_buf_1
XD1 b1 b1_in dvdd 0 sg13g2_buf_1
XD2 b2 b2_in dvdd 0 sg13g2_buf_1
XD3 b3 b3_in dvdd 0 sg13g2_buf_1

* loads on the outputs
XLP lo_p 0 cap_cmim w=5.8u l=5.8u               ; 50 fF, the stated LO load a side
XLN lo_n 0 cap_cmim w=5.8u l=5.8u
XLD div_out 0 cap_cmim w=3.6u l=3.6u            ; 20 fF, the PLL's divider input and wiring
X1 avdd dvdd 0 en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog

* seeded start-up kick
* ngspice has no transient noise, so a charge of one kT/C rms draw (at 300 K) is put across the tank
* right after en rises; the seed sets its size and sign.
.param ctank = 0.85p
.param vkick = {sqrt(1.38e-23 * 300 / ctank) * agauss(0, 1, 1)}
Ikick x1.tn x1.tp pwl(0 0 {ten + 0.5n} 0 {ten + 0.505n} {vkick * ctank / 10p} {ten + 0.515n} {vkick * ctank / 10p} {ten + 0.52n} 0)

.save v(x1.tp) v(x1.tn) v(lo_p) v(lo_n) v(en) v(div_out)
.save v(x1.xcore.e1p) v(x1.xcore.e1n) v(x1.xcore.tapp) v(x1.xcore.tapn)

.control
* disabled state
op
write band_off.raw
destroy all

* enabled DC state, no oscillation in an operating point
alterparam en0 = 1
reset
op
write band_dc.raw
destroy all
alterparam en0 = 0

* four band-edge runs
alterparam code = 0
alterparam vt = 0.2
reset
tran 2p 60n 0 4p
write band_0_0.2.raw
destroy all
alterparam code = 0
alterparam vt = 1.3
reset
tran 2p 60n 0 4p
write band_0_1.3.raw
destroy all
alterparam code = 15
alterparam vt = 0.2
reset
tran 2p 60n 0 4p
write band_15_0.2.raw
destroy all
alterparam code = 15
alterparam vt = 1.3
reset
tran 2p 60n 0 4p
write band_15_1.3.raw
destroy all
.endc
.end
