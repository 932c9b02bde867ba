Core noise for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/vco.sp

* Keep the default sparse solver, since KLU breaks .noise.
.option sparse rshunt=1e12

* band code, set by the model script
.param qcode = 8
.func codebit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

* supplies through their package resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.1
Vdvdd dvdd_src 0 {vlogic}
Rdvdd dvdd_src dvdd 0.1

* enable, band code and tuning through their source impedance
Ven en_src 0 {vlogic}
Ren en_src en 100
Vb0 b0_src 0 {vlogic * codebit(qcode, 0)}
Vb1 b1_src 0 {vlogic * codebit(qcode, 1)}
Vb2 b2_src 0 {vlogic * codebit(qcode, 2)}
Vb3 b3_src 0 {vlogic * codebit(qcode, 3)}
Rb0 b0_src b0 100
Rb1 b1_src b1 100
Rb2 b2_src b2 100
Rb3 b3_src b3 100
* The loop filter's resistor makes no noise here, because it belongs to the PLL's budget.
Vtune vt_src 0 0.75
Rtune vt_src vtune 1k noisy=0

* the circuit and its output loads
X1 avdd dvdd 0 en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog
XLP lo_p 0 cap_cmim w=5.8u l=5.8u
XLN lo_n 0 cap_cmim w=5.8u l=5.8u
XLD div_out 0 cap_cmim w=3.6u l=3.6u

* noise reference input, unloaded
Vnin nin 0 dc 0 ac 1

.control
* enabled operating point
* Both noise runs linearise the circuit at rest, so the noise factor leaves out the core's
* switching.
echo "model_noise: operating point"
op
let rf1 = v(x1.e1p) - v(x1.xcore.tapp)
* Q1's emitter-current noise, read across the upper sense resistor, for the core's flicker corner
echo "model_noise: emitter current noise from 100 Hz to 1 GHz"
noise v(x1.e1p, x1.xcore.tapp) vnin dec 10 100 1g 1
setplot noise1
write model_noise_ie.raw
* tank's differential noise, where the model script sets the tank's own loss against all the
* rest for the noise factor
echo "model_noise: tank noise from 4.5 to 7.5 GHz"
noise v(x1.tp, x1.tn) vnin lin 61 4.5g 7.5g 1
setplot noise3
write model_noise_tank.raw
.endc
.end
