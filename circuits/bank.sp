* Band bank
.subckt bank tp tn b0 b1 b2 b3 dvdd gnd

* bit drivers and off-state bias
XI0 b0n b0 dvdd gnd sg13g2_inv_1
XI1 b1n b1 dvdd gnd sg13g2_inv_1
XI2 b2n b2 dvdd gnd sg13g2_inv_1
XI3 b3n b3 dvdd gnd sg13g2_inv_1
XBB0 b0n b0m gnd bank_bias
XBB1 b1n b1m gnd bank_bias
XBB2 b2n b2m gnd bank_bias
XBB3 b3n b3m gnd bank_bias

* binary units, one for bit 0 up to eight for bit 3
XU00 tp tn b0 b0m gnd bank_unit
XU10 tp tn b1 b1m gnd bank_unit
XU11 tp tn b1 b1m gnd bank_unit
XU20 tp tn b2 b2m gnd bank_unit
XU21 tp tn b2 b2m gnd bank_unit
XU22 tp tn b2 b2m gnd bank_unit
XU23 tp tn b2 b2m gnd bank_unit
XU30 tp tn b3 b3m gnd bank_unit
XU31 tp tn b3 b3m gnd bank_unit
XU32 tp tn b3 b3m gnd bank_unit
XU33 tp tn b3 b3m gnd bank_unit
XU34 tp tn b3 b3m gnd bank_unit
XU35 tp tn b3 b3m gnd bank_unit
XU36 tp tn b3 b3m gnd bank_unit
XU37 tp tn b3 b3m gnd bank_unit
.ends bank

* Off-state bias of one bit
* An off switch's nodes sit at half of dvdd, so the junctions stay reverse biased through a 0.3 V
* swing and the gate never sees more than about 0.9 V. An on switch's nodes sit at ground.
.subckt bank_bias bn mid gnd
XR1 bn mid gnd rppd w=0.5u l=75u b=0        ; 40 kohm, 15 uA from dvdd while the bit is off
XR2 mid gnd gnd rppd w=0.5u l=75u b=0          ; 40 kohm, equal half gives dvdd / 2
XC1 mid gnd cap_cmim w=6u l=6u                 ; 55 fF, holds the bias against switching kicks
.ends bank_bias

* One switched unit
.subckt bank_unit tp tn b bias gnd
XCP tp xp cap_cmim w=7.55u l=7.55u             ; 86 fF, 32 fF differential step after the off switch's share
XCN tn xn cap_cmim w=7.55u l=7.55u
XMS xp b xn gnd sg13_lv_nmos w=48u l=0.13u ng=16 as=8.9p ad=8.9p ps=65u pd=65u    ; 3 um fingers, Q of 40 at code 15 with dvdd at 1.14 V
XRP xp bias gnd rhigh w=0.5u l=40u b=0        ; 110 kohm, sets the node level without loading the tank
XRN xn bias gnd rhigh w=0.5u l=40u b=0

* on-state pull-downs
* When en rises, the tank's common mode falls by about 0.4 V within 0.2 ns and the unit capacitors
* carry that step onto the switch nodes. Through the 110 kohm bias alone an on switch's nodes fell
* 0.3 V below gnd, which put dvdd plus 0.3 V across its gate. These small switches hold an on
* unit's nodes within about 30 mV of gnd instead. They add about 0.5 fF of off capacitance a unit.
XMDP xp b gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u    ; two fingers on one drain, for little off capacitance
XMDN xn b gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
.ends bank_unit
