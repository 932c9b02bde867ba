* Band bank

.subckt bank tp tn b0 b1 b2 b3 dvdd gnd
* The bank is written flat, because extraction flattens a drawn block and the save lists and stress
* checks name each unit's nodes. Unit j of bit k carries the suffix <k>_<j> on its seven devices
* and on its nets xp<k>_<j> and xn<k>_<j>. A layout script counts each bit's units by its switches
* XMS<k>_<j>, so keep the names regular and every unit equal to unit 0_0.

* bit drivers
XI0 b0n b0 dvdd gnd sg13g2_inv_1
XI1 b1n b1 dvdd gnd sg13g2_inv_1
XI2 b2n b2 dvdd gnd sg13g2_inv_1
XI3 b3n b3 dvdd gnd sg13g2_inv_1

* off-state bias, one network a bit with the sizes of bit 0
* An off switch's nodes sit at half of dvdd, so the junctions stay reverse biased through a 0.3 V
* swing and the gate never sees more than about 0.9 V. An on switch's nodes sit at ground.
XRBH0 b0n b0m gnd rppd w=0.5u l=75u b=0        ; 40 kohm, 15 uA from dvdd while the bit is off
XRBL0 b0m gnd gnd rppd w=0.5u l=75u b=0        ; 40 kohm, equal half gives dvdd / 2
XCB0 b0m gnd cap_cmim w=6u l=6u                ; 55 fF, holds the bias against switching kicks
XRBH1 b1n b1m gnd rppd w=0.5u l=75u b=0
XRBL1 b1m gnd gnd rppd w=0.5u l=75u b=0
XCB1 b1m gnd cap_cmim w=6u l=6u
XRBH2 b2n b2m gnd rppd w=0.5u l=75u b=0
XRBL2 b2m gnd gnd rppd w=0.5u l=75u b=0
XCB2 b2m gnd cap_cmim w=6u l=6u
XRBH3 b3n b3m gnd rppd w=0.5u l=75u b=0
XRBL3 b3m gnd gnd rppd w=0.5u l=75u b=0
XCB3 b3m gnd cap_cmim w=6u l=6u

* bit 0, one unit, whose sizes every unit repeats
* A unit is a capacitor pair across the tank with its switch, bias resistors and on-state
* pull-downs.
XCP0_0 tp xp0_0 cap_cmim w=7.55u l=7.55u          ; 86 fF, 32 fF differential step after the off switch's share
XCN0_0 tn xn0_0 cap_cmim w=7.55u l=7.55u
XMS0_0 xp0_0 b0 xn0_0 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u    ; 3 um fingers, Q of 40 with dvdd at 1.14 V and 85 C
XRP0_0 xp0_0 b0m gnd rhigh w=0.5u l=40u b=0       ; 110 kohm, sets the node level without loading the tank
XRN0_0 xn0_0 b0m gnd rhigh w=0.5u l=40u b=0
* When en rises, the tank's common mode falls by about 0.4 V within 0.2 ns and the unit capacitors
* carry that step onto the switch nodes. Through the 110 kohm bias alone an on switch's nodes fell
* 0.3 V below gnd, which put dvdd plus 0.3 V across its gate. The on-state pull-downs XMDP and
* XMDN hold an on unit's nodes within about 30 mV of gnd instead. They add about 0.5 fF of off
* capacitance a unit.
XMDP0_0 xp0_0 b0 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u    ; two fingers on one drain, for little off capacitance
XMDN0_0 xn0_0 b0 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* bit 1, two units
XCP1_0 tp xp1_0 cap_cmim w=7.55u l=7.55u
XCN1_0 tn xn1_0 cap_cmim w=7.55u l=7.55u
XMS1_0 xp1_0 b1 xn1_0 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP1_0 xp1_0 b1m gnd rhigh w=0.5u l=40u b=0
XRN1_0 xn1_0 b1m gnd rhigh w=0.5u l=40u b=0
XMDP1_0 xp1_0 b1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN1_0 xn1_0 b1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCP1_1 tp xp1_1 cap_cmim w=7.55u l=7.55u
XCN1_1 tn xn1_1 cap_cmim w=7.55u l=7.55u
XMS1_1 xp1_1 b1 xn1_1 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP1_1 xp1_1 b1m gnd rhigh w=0.5u l=40u b=0
XRN1_1 xn1_1 b1m gnd rhigh w=0.5u l=40u b=0
XMDP1_1 xp1_1 b1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN1_1 xn1_1 b1 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* bit 2, four units
XCP2_0 tp xp2_0 cap_cmim w=7.55u l=7.55u
XCN2_0 tn xn2_0 cap_cmim w=7.55u l=7.55u
XMS2_0 xp2_0 b2 xn2_0 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP2_0 xp2_0 b2m gnd rhigh w=0.5u l=40u b=0
XRN2_0 xn2_0 b2m gnd rhigh w=0.5u l=40u b=0
XMDP2_0 xp2_0 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN2_0 xn2_0 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCP2_1 tp xp2_1 cap_cmim w=7.55u l=7.55u
XCN2_1 tn xn2_1 cap_cmim w=7.55u l=7.55u
XMS2_1 xp2_1 b2 xn2_1 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP2_1 xp2_1 b2m gnd rhigh w=0.5u l=40u b=0
XRN2_1 xn2_1 b2m gnd rhigh w=0.5u l=40u b=0
XMDP2_1 xp2_1 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN2_1 xn2_1 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCP2_2 tp xp2_2 cap_cmim w=7.55u l=7.55u
XCN2_2 tn xn2_2 cap_cmim w=7.55u l=7.55u
XMS2_2 xp2_2 b2 xn2_2 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP2_2 xp2_2 b2m gnd rhigh w=0.5u l=40u b=0
XRN2_2 xn2_2 b2m gnd rhigh w=0.5u l=40u b=0
XMDP2_2 xp2_2 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN2_2 xn2_2 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCP2_3 tp xp2_3 cap_cmim w=7.55u l=7.55u
XCN2_3 tn xn2_3 cap_cmim w=7.55u l=7.55u
XMS2_3 xp2_3 b2 xn2_3 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP2_3 xp2_3 b2m gnd rhigh w=0.5u l=40u b=0
XRN2_3 xn2_3 b2m gnd rhigh w=0.5u l=40u b=0
XMDP2_3 xp2_3 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN2_3 xn2_3 b2 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* bit 3, three units
* Bit 3 adds the rest of its eight steps through the core's switched divider, which keeps the
* divider's share of the tank large at the low codes.
XCP3_0 tp xp3_0 cap_cmim w=7.55u l=7.55u
XCN3_0 tn xn3_0 cap_cmim w=7.55u l=7.55u
XMS3_0 xp3_0 b3 xn3_0 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP3_0 xp3_0 b3m gnd rhigh w=0.5u l=40u b=0
XRN3_0 xn3_0 b3m gnd rhigh w=0.5u l=40u b=0
XMDP3_0 xp3_0 b3 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN3_0 xn3_0 b3 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCP3_1 tp xp3_1 cap_cmim w=7.55u l=7.55u
XCN3_1 tn xn3_1 cap_cmim w=7.55u l=7.55u
XMS3_1 xp3_1 b3 xn3_1 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP3_1 xp3_1 b3m gnd rhigh w=0.5u l=40u b=0
XRN3_1 xn3_1 b3m gnd rhigh w=0.5u l=40u b=0
XMDP3_1 xp3_1 b3 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN3_1 xn3_1 b3 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XCP3_2 tp xp3_2 cap_cmim w=7.55u l=7.55u
XCN3_2 tn xn3_2 cap_cmim w=7.55u l=7.55u
XMS3_2 xp3_2 b3 xn3_2 gnd sg13_lv_nmos w=54u l=0.13u ng=18 as=10.0p ad=10.0p ps=73u pd=73u
XRP3_2 xp3_2 b3m gnd rhigh w=0.5u l=40u b=0
XRN3_2 xn3_2 b3m gnd rhigh w=0.5u l=40u b=0
XMDP3_2 xp3_2 b3 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMDN3_2 xn3_2 b3 gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
.ends bank
