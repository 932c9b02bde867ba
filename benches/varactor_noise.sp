Varactor bias FM noise
.include circuits/vco.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Keep the default sparse solver, since KLU breaks .noise. The bench solves the whole operating
* point seven times, and with the extracted core a later one failed at fast_hot on a singular
* diode base node, so every node gets 1 Tohm to ground.
.option sparse rshunt=1e12

* supplies through their package resistance
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.1
Vdvdd dvdd_src 0 {vlogic}
Rdvdd dvdd_src dvdd 0.1

* enable and band code 8 through the logic's output cells
Ven en_src 0 {vlogic}
Ren en_src en 100
Vb3 b3_src 0 {vlogic}
Rb3 b3_src b3_in 100
Vb0 b0_src 0 0
Rb0 b0_src b0_in 100
XD0 b0 b0_in dvdd 0 sg13g2_buf_1
XD1 b1 b0_in dvdd 0 sg13g2_buf_1
XD2 b2 b0_in dvdd 0 sg13g2_buf_1
XD3 b3 b3_in dvdd 0 sg13g2_buf_1

* tuning voltage through the loop filter's 1 kohm
* The resistor makes no noise here, because the loop filter's noise belongs to the PLL's budget.
Vtune vt_src 0 0.75
Rtune vt_src vtune 1k noisy=0

* the circuit and its output loads
* The analog top level at its enabled operating point feeds the varactor, so the tank's own
* common-mode noise reaches the gates as it does in the product.
X1 avdd dvdd 0 en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog
XLP lo_p 0 cap_cmim w=5.8u l=5.8u
XLN lo_n 0 cap_cmim w=5.8u l=5.8u
XLD div_out 0 cap_cmim w=3.6u l=3.6u

* copy for the capacitance slopes, at the tank's level from the operating point
* Driven at 5.5 GHz, it gives each section's capacitance slope against its gate voltage, which
* the post script turns with the densities into the FM term at 1 MHz.
Vtc vtc_src 0 0.75
Rtc vtc_src vtc 1k noisy=0
Vp p 0 dc 1.2 ac 0.5
Vn n 0 dc 1.2 ac -0.5
XV p n vtc avdd 0 varactor

* probe currents into each section's bias node, zero except while a slope is taken
Iprb1 0 xv.vb1 dc 0
Iprb2 0 xv.vb2 dc 0
Iprb3 0 xv.vb3 dc 0

* mean gate voltage of each section against vtune, and its negative for the pair sums
* The dependent sources only observe and make no noise.
Ea1 cma1 0 x1.xvar.gp1 vtune 0.5
Ec1 cm1 cma1 x1.xvar.gn1 vtune 0.5
Eg1 ncm1 0 cm1 0 -1
Ea2 cma2 0 x1.xvar.gp2 vtune 0.5
Ec2 cm2 cma2 x1.xvar.gn2 vtune 0.5
Eg2 ncm2 0 cm2 0 -1
Ea3 cma3 0 x1.xvar.gp3 vtune 0.5
Ec3 cm3 cma3 x1.xvar.gn3 vtune 0.5
Eg3 ncm3 0 cm3 0 -1

* copy of the gate resistors for their noise
* Extraction renumbers the varactor's devices, so the check that its gate resistors make noise
* reads an equal resistor outside the cell. Alone on its node, it shows its own thermal noise
* there, and 1 uA through it gives its value.
Irg 0 rg dc 1u
XRg rg 0 0 rhigh w=0.5u l=10.6u b=0

* noise reference input, unloaded
Vnin nin 0 dc 0 ac 1

.control
echo "varactor_noise: operating point"
op
let rgohm = v(rg)/1e-6
set rgohm = "$&rgohm"
let tank = 0.5*v(x1.tp) + 0.5*v(x1.tn)
set tank = "$&tank"
alter vp dc = $tank
alter vn dc = $tank
echo "varactor_noise: copy at the tank level of $tank V"

* Each slope is a central difference over about 20 mV of gate voltage. A 2 nA trial sets the
* probe current, because the bias nodes' resistance differs by a factor of ten between sections.
foreach sec 1 2 3
  echo "varactor_noise: slope of section $sec"
  op
  let g0 = 0.5*v(xv.gp$sec) + 0.5*v(xv.gn$sec)
  set g0 = "$&g0"
  alter iprb$sec dc = 2n
  op
  let vtry = 0.5*v(xv.gp$sec) + 0.5*v(xv.gn$sec)
  let ip = 2e-11/abs(vtry - $g0)
  set ip = "$&ip"
  alter iprb$sec dc = $ip
  op
  let vplus = 0.5*v(xv.gp$sec) + 0.5*v(xv.gn$sec)
  set vplus = "$&vplus"
  ac lin 1 5.5g 5.5g
  let cplus = imag(-i(vp))/(2*pi*5.5g)
  set cplus = "$&cplus"
  alter iprb$sec dc = -$ip
  op
  let vminus = 0.5*v(xv.gp$sec) + 0.5*v(xv.gn$sec)
  set vminus = "$&vminus"
  ac lin 1 5.5g 5.5g
  let cminus = imag(-i(vp))/(2*pi*5.5g)
  set cminus = "$&cminus"
  alter iprb$sec dc = 0
  let slope = ($cplus - $cminus)/($vminus - $vplus)
  set slope$sec = "$&slope"
end

* Densities of each section's mean gate voltage, then of each pair's sum, which gives the
* correlation between sections.
echo "varactor_noise: noise of section 1"
noise v(cm1) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set noise1 = "$&dens"
destroy
echo "varactor_noise: noise of section 2"
noise v(cm2) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set noise2 = "$&dens"
destroy
echo "varactor_noise: noise of section 3"
noise v(cm3) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set noise3 = "$&dens"
destroy
noise v(cm1, ncm2) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set noise12 = "$&dens"
destroy
noise v(cm1, ncm3) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set noise13 = "$&dens"
destroy
noise v(cm2, ncm3) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set noise23 = "$&dens"
destroy

echo "varactor_noise: noise of the gate resistor's copy"
noise v(rg) vnin lin 1 1meg 1meg 1
let dens = onoise_spectrum
set rg = "$&dens"
destroy

* Leave the figures unprinted unless the gate resistor's copy made noise. The post script checks
* the rest.
if $rg > 0
  echo "sections = 3"
  echo "slope1 = $slope1"
  echo "slope2 = $slope2"
  echo "slope3 = $slope3"
  echo "noise1 = $noise1"
  echo "noise2 = $noise2"
  echo "noise3 = $noise3"
  echo "noise12 = $noise12"
  echo "noise13 = $noise13"
  echo "noise23 = $noise23"
  echo "rg = $rg"
  echo "rg_ohm = $rgohm"
else
  echo "varactor_noise: the gate resistor's copy made no noise, so no figure is given"
end
* swept densities for the datasheet's phase-noise curve
* A noise run leaves its integrated plot current, so each write steps back to the densities.
echo "varactor_noise: swept noise from 10 kHz to 10 MHz"
noise v(cm1) vnin dec 10 10k 10meg
setplot previous
write varactor_noise_1.raw onoise_spectrum
destroy all
noise v(cm2) vnin dec 10 10k 10meg
setplot previous
write varactor_noise_2.raw onoise_spectrum
destroy all
noise v(cm3) vnin dec 10 10k 10meg
setplot previous
write varactor_noise_3.raw onoise_spectrum
destroy all
noise v(cm1, ncm2) vnin dec 10 10k 10meg
setplot previous
write varactor_noise_12.raw onoise_spectrum
destroy all
noise v(cm1, ncm3) vnin dec 10 10k 10meg
setplot previous
write varactor_noise_13.raw onoise_spectrum
destroy all
noise v(cm2, ncm3) vnin dec 10 10k 10meg
setplot previous
write varactor_noise_23.raw onoise_spectrum
destroy all
.endc
.end
