* CCNF Colpitts core

.subckt core avdd gnd en tp tn ct cp cn idp idn e1p e1n

* p half
XQ1p cp tp e1p gnd npn13G2 Nx=8              $ two Nx=8 share 3.4 mA for low rbb and flicker
XQ1p2 cp tp e1p gnd npn13G2 Nx=8             $ second half of Q1
XC1p tp e1p cap_cmim w=35u l=35u             $ 1.84 pF upper half of the divider, as Cpi is only 80 fF
XCfp e1p cj cap_cmim w=35u l=35u             $ 1.84 pF Cf, with C1 a 460 fF differential divider
XRf1p e1p tapp gnd rppd w=40u l=3.58u b=0    $ 25 ohm, with Rt the emitter load at the carrier
XRf2p tapp fp gnd rppd w=120u l=14.5u b=0    $ 32 ohm sense, wide to cut its 1/f noise
XCbp tapp fp cap_cmim w=36.5u l=36.5u        $ 2.0 pF, keeps the carrier off D and Q3
XRtp fp foot gnd rppd w=40u l=5.19u b=0      $ 35 ohm tail, low enough to leave Rct the drop that the loop gain needs at 1.425 V
XQ3p tp idp fp gnd npn13G2 Nx=2              $ 0.1 mA feedback device, Nx=2 for low rbb
XDp1 idp idp tapp gnd npn13G2 Nx=10          $ D is 6 x Nx=10, 30 times the area of Q3
XDp2 idp idp tapp gnd npn13G2 Nx=10
XDp3 idp idp tapp gnd npn13G2 Nx=10
XDp4 idp idp tapp gnd npn13G2 Nx=10
XDp5 idp idp tapp gnd npn13G2 Nx=10
XDp6 idp idp tapp gnd npn13G2 Nx=10
XCdp idp tapp cap_cmim w=20u l=20u           $ 0.6 pF across D, so Q3's base follows the tap at the carrier
XRcp avdd cp gnd rppd w=10u l=1.65u b=0      $ 50 ohm pick-off for the buffer

* n half, sized as the p half
XQ1n cn tn e1n gnd npn13G2 Nx=8
XQ1n2 cn tn e1n gnd npn13G2 Nx=8
XC1n tn e1n cap_cmim w=35u l=35u
XCfn e1n cj cap_cmim w=35u l=35u
XRf1n e1n tapn gnd rppd w=40u l=3.58u b=0
XRf2n tapn fn gnd rppd w=120u l=14.5u b=0
XCbn tapn fn cap_cmim w=36.5u l=36.5u
XRtn fn foot gnd rppd w=40u l=5.19u b=0
XQ3n tn idn fn gnd npn13G2 Nx=2
XDn1 idn idn tapn gnd npn13G2 Nx=10
XDn2 idn idn tapn gnd npn13G2 Nx=10
XDn3 idn idn tapn gnd npn13G2 Nx=10
XDn4 idn idn tapn gnd npn13G2 Nx=10
XDn5 idn idn tapn gnd npn13G2 Nx=10
XDn6 idn idn tapn gnd npn13G2 Nx=10
XCdn idn tapn cap_cmim w=20u l=20u
XRcn avdd cn gnd rppd w=10u l=1.65u b=0

* The two Cf meet at cj rather than ground, so that only the differential
* mode sees the Colpitts negative resistance. Rj gives cj its DC path.
XRj cj gnd gnd rhigh w=0.5u l=6.66u b=0      $ 20 kohm, far above the reactance of Cf

* centre tap and footer
XRct avdd ct gnd rppd w=4u l=22.8u b=0       $ 1.5 kohm, 0.3 V drop sets the loop gain
XCct ct gnd cap_cmim w=35u l=35u             $ 1.84 pF, dominant pole, loop crossing 80 to 100 MHz
XMf foot en gnd gnd sg13_lv_nmos w=200u l=0.13u ng=20 as=48p ad=48p ps=220u pd=220u $ about 25 mV at 9 mA

.ends core
