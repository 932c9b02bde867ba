* CML to CMOS converter

.subckt cml2cmos avdd dvdd gnd inp inn icv out
* A symmetrical OTA steers the tail current into a push-pull output, so the
* output reaches both rails although the input pair shares the CML common mode.
* avdd is not used inside.

* bias diode and tail
XMb icv icv gnd gnd sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6 $ 50 uA, long for mirror matching
XMt tail icv gnd gnd sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12e-12 ad=1.52e-12 ps=14.12e-6 pd=9.52e-6 $ twice the diode, 100 uA

* bias line filter
* The bias block's mirror kicks icv about 50 mV below gnd when en rises, while the detector's
* drain kd still sits at dvdd. This capacitor halves the kick. Without it that pair reached 1.31 V
* at fast_hot.
XCi icv gnd cap_cmim w=8u l=8u $ 100 fF

* input pair
XM1 pa inp tail gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ switches 100 uA fully on 0.4 V of drive
XM2 pb inn tail gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ switches 100 uA fully on 0.4 V of drive

* pmos mirrors
XP1 pa pa dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ diode, low swing on the input pair drain
XP2 pb pb dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ diode, low swing on the input pair drain
XP3 amp pa dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ pull-up copy of the inp branch
XP4 nd pb dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-6 pd=6.68e-6 $ feeds the pull-down mirror

* nmos mirror
XN1 nd nd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ diode, pull-down copy of the inn branch
XN2 amp nd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ matches the pull-up strength

* output inverters
XI1p ob amp dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ trip point near dvdd/2
XI1n ob amp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ trip point near dvdd/2
XI2p out ob dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ sized for 20 fF and one stdcell input
XI2n out ob gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ sized for 20 fF and one stdcell input

* disable clamp
* With icv off the OTA output floats, so a detector on the bias line pulls it
* low. This keeps out defined and the inverters free of crowbar current.
XMd kd icv gnd gnd sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ sinks several uA once icv is up
XPd kd gnd dvdd dvdd sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051e-12 ad=0.051e-12 ps=0.98e-6 pd=0.98e-6 $ long weak pull-up, under 1 uA
XMc amp kd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ small, adds little load on amp

* wire loads
XCa amp gnd cparasitic c=2f
XCo out gnd cparasitic c=5f
.ends cml2cmos
