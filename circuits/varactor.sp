* Tuning varactor

.subckt varactor tp tn vtune avdd gnd
* Three sections of sg13_lv PMOS pairs, each AC-coupled to the tank and biased from its own
* filtered node, with staggered gate biases so that the C-V steps fall near 0.35, 0.6 and 0.9 V of
* vtune at typical.

* tank common-mode sense for the bias dividers of sections 2 and 3
* Their gate biases follow the tank's DC level, so that the step of about 0.4 V when en rises moves
* each gate bias by about as much as the coupling capacitors move the gates. 100 kohm loads the
* tank about a thousand times less than its own loss and adds about 1 fF a side.
XRSP tp vcm gnd rhigh w=0.5u l=33.8u b=0          ; 100 kohm
XRSN tn vcm gnd rhigh w=0.5u l=33.8u b=0

* filtered copy of vtune for the gate shunts
* Each shunt's gate sits against the grounded bulk, so it must never see more than vtune's own
* 1.3 V. The filter keeps the gate kicks that the varactor couples onto vtune off the shunts.
XRTS vtune vts gnd rhigh w=0.5u l=67.6u b=0        ; 200 kohm
XCTS vts gnd cap_cmim w=18u l=18u                 ; 0.5 pF, 100 ns

* section 1, step near 0.35 V
* Gate bias from ground. Above about 0.6 V of vtune the follower lifts the bias node, so the gate
* sits at most 0.65 to 0.8 V below vtune, and the charge that the en step kicks off the gates is
* restored from avdd rather than from the filter capacitor alone.
XCCP1 tp gp1 cap_cmim w=37.7u l=37.7u            ; 2.1 pF, 13 times the device at its largest, keeps the range
XCCN1 tn gn1 cap_cmim w=37.7u l=37.7u
XRGP1 vb1 gp1 gnd rhigh w=0.5u l=10.6u b=0        ; 31 kohm, the least that keeps Q at 20 at fast_hot
XRGN1 vb1 gn1 gnd rhigh w=0.5u l=10.6u b=0
* The well, source and drain of every varactor device sit on vtune. The devices use the kit's RF
* mode, whose channel and well resistances give them a Q of 4 to 9 at 5.5 GHz. The quasi-static
* mode shows no channel loss and overstates the tank's Q. The channel is 0.25 um long, because at
* 0.5 um the Q is only 2 to 3, and shorter channels lose range to the fixed overlap capacitance.
XMVP1 vtune gp1 vtune vtune sg13_lv_pmos w=16.1u l=0.25u ng=16 as=3.36p ad=3.06p ps=24.8u pd=22.2u rfmode=1    ; 1 um fingers, tapered with the other sections for a flat tuning gain
XMVN1 vtune gn1 vtune vtune sg13_lv_pmos w=16.1u l=0.25u ng=16 as=3.36p ad=3.06p ps=24.8u pd=22.2u rfmode=1    ; 1 um fingers, tapered with the other sections for a flat tuning gain
* The shunt's channel opens as vtune rises, where the devices' capacitance is large and the Q has
* room, and brings the gates back to their bias after the en kick faster than the resistors alone.
* Its inversion charge also adds a few fF at the top of the range.
XMSP1 gp1 vts vb1 gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=1.5u pd=1.5u      ; gate shunt
XMSN1 gn1 vts vb1 gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=1.5u pd=1.5u
* Start-up clamps on the gates of sections 1 and 2 stop the gates falling far below their bias.
* About 9 ns after en rises, the tank's common mode falls by about 0.4 V while the start-up swing
* is still near twice its final size. The coupling capacitors carry that fall onto the gates at
* once, and the gate resistors return them to their bias only in about 50 ns, so at 1.3 V of
* vtune and -40 C the gate troughs reached 1.35 V below vtune and the shunts' gates. Each clamp is
* a diode-connected lv NMOS from the bias node to its gate. It stays off at the running swing,
* whose troughs sit 0.3 to 0.45 V below the bias, so it adds no loss. It adds about 5.6 fF of fixed
* capacitance to the varactor, which lowers both band edges by about 0.3%.
XMCP1 gp1 vb1 vb1 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; start-up clamp, 8 um for the mA that the dip needs, gate node on the middle diffusion
XMCN1 gn1 vb1 vb1 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRB1 vb1 gnd gnd rhigh w=0.5u l=1015u b=0         ; 3 Mohm
XCF1 vb1 gnd cap_cmim w=73u l=73u                 ; 8 pF, holds the bias against the en kick
XMF1 avdd vtune vb1 gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u        ; follower

* section 2, step near 0.6 V
* The replica PMOS takes one lv threshold off the bias, so the step moves less when the threshold
* moves with process and temperature. CF2 makes the capacitive share of the bias node match its
* resistive share of the tank's level, about 0.28, so the en step leaves no slow tail here.
XCCP2 tp gp2 cap_cmim w=37.7u l=37.7u
XCCN2 tn gn2 cap_cmim w=37.7u l=37.7u
XRGP2 vb2 gp2 gnd rhigh w=0.5u l=10.6u b=0
XRGN2 vb2 gn2 gnd rhigh w=0.5u l=10.6u b=0
XMVP2 vtune gp2 vtune vtune sg13_lv_pmos w=15.0u l=0.25u ng=15 as=3.00p ad=3.00p ps=22.0u pd=22.0u rfmode=1    ; 1 um fingers, tapered with the other sections for a flat tuning gain
XMVN2 vtune gn2 vtune vtune sg13_lv_pmos w=15.0u l=0.25u ng=15 as=3.00p ad=3.00p ps=22.0u pd=22.0u rfmode=1    ; 1 um fingers, tapered with the other sections for a flat tuning gain
XMSP2 gp2 vts vb2 gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=1.5u pd=1.5u
XMSN2 gn2 vts vb2 gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=1.5u pd=1.5u
XMCP2 gp2 vb2 vb2 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; start-up clamp, 8 um for the mA that the dip needs, gate node on the middle diffusion
XMCN2 gn2 vb2 vb2 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XRA2 vcm y2 gnd rhigh w=0.5u l=575u b=0           ; 1.7 Mohm
XMR2 vb2 vb2 y2 y2 sg13_lv_pmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=2.5u pd=2.5u              ; replica
XRB2 vb2 gnd gnd rhigh w=0.5u l=270.6u b=0        ; 0.8 Mohm, about 0.22 V at typical
XCF2 vb2 gnd cap_cmim w=85u l=85u                 ; 10.8 pF
XMF2 avdd vtune vb2 gnd sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u         ; wide follower, the most stressed section

* section 3, step near 0.9 V
XCCP3 tp gp3 cap_cmim w=37.7u l=37.7u
XCCN3 tn gn3 cap_cmim w=37.7u l=37.7u
XRGP3 vb3 gp3 gnd rhigh w=0.5u l=10.6u b=0
XRGN3 vb3 gn3 gnd rhigh w=0.5u l=10.6u b=0
XMVP3 vtune gp3 vtune vtune sg13_lv_pmos w=13.2u l=0.25u ng=13 as=2.66p ad=2.66p ps=19.5u pd=19.5u rfmode=1    ; 1 um fingers, tapered with the other sections for a flat tuning gain
XMVN3 vtune gn3 vtune vtune sg13_lv_pmos w=13.2u l=0.25u ng=13 as=2.66p ad=2.66p ps=19.5u pd=19.5u rfmode=1    ; 1 um fingers, tapered with the other sections for a flat tuning gain
XMSP3 gp3 vts vb3 gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=1.5u pd=1.5u
XMSN3 gn3 vts vb3 gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.12p ad=0.12p ps=1.5u pd=1.5u
XRA3 vcm y3 gnd rhigh w=0.5u l=744u b=0           ; 2.2 Mohm
XMR3 vb3 vb3 y3 y3 sg13_lv_pmos w=1u l=2u ng=1 as=0.24p ad=0.24p ps=2.5u pd=2.5u
XRB3 vb3 gnd gnd rhigh w=0.5u l=1657u b=0         ; 4.9 Mohm, about 0.5 V at typical
XCF3 vb3 gnd cap_cmim w=41u l=41u                 ; 2.5 pF, matched share of about 0.6
XMF3 avdd vtune vb3 gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends varactor
