* Whole-circuit bench fixture with the logic
.include benches/supplies.inc

* logic controls through their source impedance, 50 ps edges
* The deck sets man and code, and vt, ten and en0 for the supplies, before it includes this file.
* The reset pulse comes after time zero because the co-simulation passes on only the logic's
* output changes, and a reset from time zero would leave the band lines at code 0.
Vrst rst_src 0 pwl(0 {vlogic} 0.3n {vlogic} 0.35n 0 1n 0 1.05n {vlogic})
Rrst rst_src rst_n 100
Vclk clk_src 0 pulse(0 {vlogic} 2.5n 50p 50p 12.45n 25n)
Rclk clk_src ref_clk 50
Vman man_src 0 {man * vlogic}
Rman man_src manual 100
Vmc0 mc0_src 0 {vlogic * codebit(code, 0)}
Vmc1 mc1_src 0 {vlogic * codebit(code, 1)}
Vmc2 mc2_src 0 {vlogic * codebit(code, 2)}
Vmc3 mc3_src 0 {vlogic * codebit(code, 3)}
Rmc0 mc0_src mc0 100
Rmc1 mc1_src mc1 100
Rmc2 mc2_src mc2 100
Rmc3 mc3_src mc3 100

* the circuit
* Static configuration pins are tied to the rails: window 4 cycles, wait 2, settle 2. The deck
* drives the target bits t0 to t11.
X1 avdd dvdd 0 en vtune ref_clk rst_n 0 manual mc0 mc1 mc2 mc3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 0 dvdd 0 0 0 dvdd 0 0 0 0 0 dvdd 0 0
+ lo_p lo_n div_out b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cal_busy cal_done cal_error vco

* start-up kick across the tank
Ikick x1.xa.tn x1.xa.tp pwl(0 0 {ten + 0.5n} 0 {ten + 0.505n} {ikick} {ten + 0.515n} {ikick} {ten + 0.52n} 0)
