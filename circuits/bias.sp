* Bias currents
.subckt bias avdd dvdd gnd en idp idn ibuf ipre icv

* resistor-set reference, 50 uA at typical
XMR pg pg avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.4p ad=5.4p ps=24u pd=24u    ; diode, low overdrive leaves headroom at the outputs
XRR pg rs gnd rppd w=1u l=36u b=0                  ; 9.4 kohm sets (avdd - Vsg) / R
XME rs en gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=3.4p ps=14u pd=14u    ; enable, a thick-oxide device because rs rises to avdd when off

* shut-off
* With en low the pull-up holds every mirror gate at avdd, so no output leaks into a stopped block.
XMU pg en avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u      ; off at en high, since avdd - en is below its threshold

* core diode feed
* D's current comes through resistors, not mirror outputs. Any noise current in I_D reaches the core's
* emitter current about twelve times larger, and the PMOS mirror's flicker noise at 10 kHz cancelled
* the whole CCNF suppression. The switch sits in deep triode, wide so that its own flicker is small.
XSD dsw rs avdd avdd sg13_hv_pmos w=80u l=0.45u ng=8 as=14p ad=14p ps=96u pd=96u  ; on with rs near ground, off with rs at avdd
XRD1 dsw idp gnd rppd w=2u l=80u b=0               ; 10 kohm, 50 uA into D at typical
XRD2 dsw idn gnd rppd w=2u l=80u b=0

* mirror outputs, one reference unit is 50 uA
XMC1 icv pg avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.4p ad=5.4p ps=24u pd=24u   ; 50 uA, cml2cmos
XMB1 ibuf pg avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.4p ad=5.4p ps=24u pd=24u  ; 100 uA, buffer, two units
XMB2 ibuf pg avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.4p ad=5.4p ps=24u pd=24u
XMP1 ipre pg avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.4p ad=5.4p ps=24u pd=24u  ; 100 uA, prescaler, two units
XMP2 ipre pg avdd avdd sg13_hv_pmos w=20u l=1u ng=4 as=5.4p ad=5.4p ps=24u pd=24u

* decoupling and wire loads
XCG pg avdd cap_cmim w=10u l=10u                   ; 150 fF, keeps supply ripple off the mirror gates
XCW1 idp gnd cparasitic c=10f
XCW2 idn gnd cparasitic c=10f
XCW3 ibuf gnd cparasitic c=20f
XCW4 ipre gnd cparasitic c=20f
XCW5 icv gnd cparasitic c=20f
.ends bias
