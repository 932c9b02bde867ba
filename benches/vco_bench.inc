* Whole-circuit bench fixture
* Shared by the startup, band and compare benches. A deck sets the parameters code, vt, man,
* ten and en0 (1 holds en high before ten) and the target bits before it includes this file.

* supplies through their package resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.1
Vdvdd dvdd_src 0 {vlogic}
Rdvdd dvdd_src dvdd 0.1

* controls through their source impedance, 50 ps edges
* The reset pulse comes after time zero because the co-simulation passes on only the logic's
* output changes, and a reset from time zero would leave the band lines at code 0.
Ven en_src 0 pwl(0 {en0 * vlogic} {ten} {en0 * vlogic} {ten + 50p} {vlogic})
Ren en_src en 100
Vrst rst_src 0 pwl(0 {vlogic} 0.3n {vlogic} 0.35n 0 1n 0 1.05n {vlogic})
Rrst rst_src rst_n 100
Vclk clk_src 0 pulse(0 {vlogic} 2.5n 50p 50p 12.45n 25n)
Rclk clk_src ref_clk 50
Vtune vt_src 0 {vt}
Rtune vt_src vtune 1k
Vman man_src 0 {man * vlogic}
Rman man_src manual 100
Vmc0 mc0_src 0 {vlogic * floor(code - 2 * floor(code / 2))}
Vmc1 mc1_src 0 {vlogic * floor(code / 2 - 2 * floor(code / 4))}
Vmc2 mc2_src 0 {vlogic * floor(code / 4 - 2 * floor(code / 8))}
Vmc3 mc3_src 0 {vlogic * floor(code / 8)}
Rmc0 mc0_src mc0 100
Rmc1 mc1_src mc1 100
Rmc2 mc2_src mc2 100
Rmc3 mc3_src mc3 100

* loads on the outputs
XLP lo_p 0 cap_cmim w=5.8u l=5.8u               ; 50 fF, the stated LO load a side
XLN lo_n 0 cap_cmim w=5.8u l=5.8u
XLD div_out 0 cap_cmim w=3.6u l=3.6u            ; 20 fF, the PLL's divider input and wiring

* the circuit
* Static configuration pins are tied to the rails: window 4 cycles, wait 2, settle 2.
X1 avdd dvdd 0 en vtune ref_clk rst_n 0 manual mc0 mc1 mc2 mc3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 dvdd 0 0 0 dvdd 0 0 0 0 0 dvdd 0 0
+ lo_p lo_n div_out b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cal_busy cal_done cal_error vco

* seeded start-up kick
* ngspice has no transient noise, so a charge of one kT/C rms draw (at 300 K) is put across the tank
* right after en rises; the seed sets its size and sign.
.param ctank = 0.85p
.param vkick = {sqrt(1.38e-23 * 300 / ctank) * agauss(0, 1, 1)}
Ikick x1.xa.tn x1.xa.tp pwl(0 0 {ten + 0.5n} 0 {ten + 0.505n} {vkick * ctank / 10p} {ten + 0.515n} {vkick * ctank / 10p} {ten + 0.52n} 0)
