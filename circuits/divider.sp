* Switched Colpitts divider

* Bit 3 adds capacitance to the emitter half of the Colpitts divider as well as units to the bank,
* so that at the low codes the divider's share of the tank, and the core's negative conductance,
* stay large.
.subckt divider e1p e1n b3 dvdd gnd

* bit driver and off-state bias
* The switch's gates take their own inverter, so that the bit line from the logic carries two
* small inputs only, and the en step that the gates couple back lands on a stiff driver.
XI3 b3n b3 dvdd gnd sg13g2_inv_1
XI3D b3d b3n dvdd gnd sg13g2_inv_4
XRBH3 b3n b3m gnd rppd w=0.5u l=75u b=0        ; 40 kohm, 15 uA from dvdd while the bit is off
XRBL3 b3m gnd gnd rppd w=0.5u l=75u b=0        ; 40 kohm, equal half gives dvdd / 2
XCB3 b3m gnd cap_cmim w=18u l=18u              ; 0.5 pF, holds the bias while the switch nodes recharge

* switched unit
* A capacitor pair across the emitters with the switch between them, so that the switch's
* junctions load only the emitters and never the tank.
XCP e1p xp cap_cmim w=34u l=34u                 ; 1.73 pF, with bit 3's three bank units about eight bank steps
XCN e1n xn cap_cmim w=34u l=34u
XMS xp b3d xn gnd sg13_lv_nmos w=300u l=0.13u ng=100 as=55p ad=55p ps=405u pd=405u    ; 3 um fingers, about 2 ohm, no wider because its junctions lift the in-phase loop gain
* When en rises the emitters fall by about 0.6 V from their disabled level, and the capacitors
* carry that step onto the switch nodes. The bias resistors bring an off unit's nodes back within
* about 40 ns, and the pull-downs hold an on unit's nodes near gnd against the step.
XRP xp b3m gnd rhigh w=0.5u l=6.66u b=0        ; 20 kohm, far above the capacitors' reactance
XRN xn b3m gnd rhigh w=0.5u l=6.66u b=0
XMDP xp b3d gnd gnd sg13_lv_nmos w=36u l=0.13u ng=12 as=5.8p ad=4.6p ps=50u pd=40u     ; on-state pull-down
XMDN xn b3d gnd gnd sg13_lv_nmos w=36u l=0.13u ng=12 as=5.8p ad=4.6p ps=50u pd=40u

.ends divider
