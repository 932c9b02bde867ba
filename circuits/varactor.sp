* Tuning varactor
.subckt varactor tp tn vtune avdd gnd

* gate bias near a quarter of avdd
* The kit's lv PMOS has a p+ gate, so its C-V step sits where the gate is one threshold below the
* well. A gate bias of about 0.35 V puts that step at vtune = 0.75 V, mid-range.
XRB1 avdd vb gnd rppd w=0.5u l=65u b=0        ; 34 kohm, divider draws about 34 uA
XRB2 vb gnd gnd rppd w=0.5u l=19u b=0         ; 10 kohm, vb = 0.34 V at 1.5 V
XCB vb gnd cap_cmim w=20u l=20u               ; 0.6 pF, keeps divider noise off the gates

* ac coupling from the tank
XCCP tp gp cap_cmim w=28u l=28u               ; 1.2 pF, about 4.5 times the varactor so the range survives
XCCN tn gn cap_cmim w=28u l=28u
XRGP vb gp gnd rppd w=0.5u l=14u b=0          ; 7.5 kohm, noise below -118 dBc/Hz at 1 MHz
XRGN vb gn gnd rppd w=0.5u l=14u b=0

* varactor pair, well tied to source and drain on vtune
* The well's junction to substrate then hangs on the quiet control node, not on the tank.
XMVP vtune gp vtune vtune sg13_lv_pmos w=44u l=0.5u ng=44 as=10.6p ad=10.6p ps=88.7u pd=88.7u   ; 22 um2, 3 LSB of range
XMVN vtune gn vtune vtune sg13_lv_pmos w=44u l=0.5u ng=44 as=10.6p ad=10.6p ps=88.7u pd=88.7u

* wire loads
XCWP tp gnd cparasitic c=4f
XCWN tn gnd cparasitic c=4f
XCWT vtune gnd cparasitic c=10f
.ends varactor
