* Supplies, controls and loads of the whole-circuit benches

* bit of a code, for the code and target pins
.func codebit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

* supplies through their package resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.1
Vdvdd dvdd_src 0 {vlogic}
Rdvdd dvdd_src dvdd 0.1

* enable and tuning through their source impedance, 50 ps edges
* The deck sets vt, ten, en0, toff and ton before it includes this file. en0 = 1 holds en high
* before ten, and en falls at toff and rises again at ton.
Ven en_src 0 pwl(0 {en0 * vlogic} {ten} {en0 * vlogic} {ten + 50p} {vlogic} {toff} {vlogic} {toff + 50p} 0
+ {ton} 0 {ton + 50p} {vlogic})
Ren en_src en 100
Vtune vt_src 0 {vt}
Rtune vt_src vtune 1k

* loads on the outputs
XLP lo_p 0 cap_cmim w=5.8u l=5.8u               ; 50 fF, the stated LO load a side
XLN lo_n 0 cap_cmim w=5.8u l=5.8u
XLD div_out 0 cap_cmim w=3.6u l=3.6u            ; 20 fF, the PLL's divider input and wiring

* seeded start-up kick
* ngspice has no transient noise, so a charge of one kT/C rms draw (at 300 K) is put across the tank
* right after en rises; the seed sets its size and sign. The deck places the source.
.param ctank = 0.85p
.param vkick = {sqrt(1.38e-23 * 300 / ctank) * agauss(0, 1, 1)}
.param ikick = {vkick * ctank / 10p}
