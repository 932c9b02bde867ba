Tank loaded Q for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param vtank = 1.2
.param qcode = 8
.param cx = 0.5p
.func codebit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vlogic}

* band code through 100 ohm
Vb0 b0_src 0 {vlogic * codebit(qcode, 0)}
Vb1 b1_src 0 {vlogic * codebit(qcode, 1)}
Vb2 b2_src 0 {vlogic * codebit(qcode, 2)}
Vb3 b3_src 0 {vlogic * codebit(qcode, 3)}
Rb0 b0_src b0 100
Rb1 b1_src b1 100
Rb2 b2_src b2 100
Rb3 b3_src b3 100

* tuning voltage through the loop filter's 1 kohm
Vtune vt_src 0 0.75
Rtune vt_src vtune 1k

* the tank, its centre tap at the running level
* The core's loss and its negative resistance cannot be told apart at an operating point, so its
* transistors and resistors are left out. The rest of its capacitance stands in as a lossless
* capacitor that the script sizes so that the tank peaks at the model's frequency.
Vct ct 0 {vtank}
XCOIL tp tn ct coil
XBANK tp tn b0 b1 b2 b3 dvdd 0 bank
XVAR tp tn vtune avdd 0 varactor
XWTP tp 0 cparasitic c=12f
XWTN tn 0 cparasitic c=12f
XCX tp tn cparasitic c={cx}

* Colpitts divider as in the core, with the switched divider on the emitters
* The emitters swing by C1 over C1 and C2 of the tank's voltage, as in the oscillating core, so
* the divider's switch loads the tank as it does there. They take their DC level through 1 Gohm.
XC1P tp ep cap_cmim w=35u l=35u
XC1N tn en cap_cmim w=35u l=35u
XCFP ep cj cap_cmim w=35u l=35u
XCFN en cj cap_cmim w=35u l=35u
XRJ cj 0 0 rhigh w=0.5u l=6.66u b=0
REP ep 0 1g
REN en 0 1g
LDP ep epd 21.4p
LDN en end 21.4p
XDIV epd end b3 dvdd 0 divider

* differential test current
* The script takes the loaded Q from the impedance's half-power width and the parallel resistance
* from its peak.
Idrive tn tp dc 0 ac 1

.control
echo "model_q: tank impedance from 3 to 9 GHz"
ac lin 1201 3g 9g
let z = v(tp) - v(tn)
write model_q.raw z
.endc
.end
