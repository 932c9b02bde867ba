* CML divide-by-16 prescaler

.subckt prescaler avdd dvdd gnd ip in ipre outp outn
* The chain runs from dvdd, so no sg13_lv terminal pair can exceed dvdd when
* the tails are off. avdd is not used inside.

* tail bias
* ipre sits one resistor drop above the diode's Vgs and biases every tail
* and the clock pairs of stages 2 to 4, which leaves 0.07 to 0.23 V on the
* tails from slow_cold to fast_hot. The tails sit at the edge of saturation
* and carry 70 to 95% of their mirror ratio. A larger drop would push the
* clock pairs into triode at fast_hot, and a smaller one starves the tails at
* slow_cold, where the bias block also delivers about 30% less.
XRs ipre nb gnd rppd w=1u l=14.3u b=0 $ 3.8 kOhm, 0.38 V at 100 uA
XMb nb nb gnd gnd sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28e-12 ad=6.08e-12 ps=43.64e-6 pd=35.04e-6 $ 4u fingers like every tail, long for matching
XCb nb gnd cap_cmim w=18u l=18u $ 0.5 pF holds the tail gates against clock kickback
XCr ipre gnd cap_cmim w=18u l=18u $ 0.5 pF keeps the clock bias quiet

* input coupling and first clock bias
* Each clock gate is biased from its own input through Rs and from dvdd
* through Ru, and a sink mirrored from nb pulls it down to its running level
* of about 0.71 V, as ipre would. With en low the sinks are off and no path
* reaches gnd, so the inputs and the clock gates rest at dvdd and draw no
* current. When en rises, the buffer's outputs fall by about 0.7 V while ipre
* is still rising, and the gates follow them down from dvdd. An input biased
* from ipre alone was pulled to -0.6 V there, 1.5 V below the clock pair's
* drain. The gates carry 0.31 of the input's DC level, so the buffer's level
* moves them little.
XCip ip ck1p cap_cmim w=14u l=14u $ 300 fF, about nine times the clock pair gate
XCin in ck1n cap_cmim w=14u l=14u $ 300 fF, about nine times the clock pair gate
XRsp ip ck1p gnd rppd w=0.5u l=57.9u b=0 $ 30.7 kOhm, with Ru a 9.4 kOhm source, corner near 50 MHz
XRsn in ck1n gnd rppd w=0.5u l=57.9u b=0 $ 30.7 kOhm, with Ru a 9.4 kOhm source, corner near 50 MHz
XRup dvdd ck1p gnd rppd w=0.5u l=25.5u b=0 $ 13.5 kOhm, 0.69 of dvdd
XRun dvdd ck1n gnd rppd w=0.5u l=25.5u b=0 $ 13.5 kOhm, 0.69 of dvdd
XMsp ck1p nb gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6 $ 25 uA, 0.24 V below the divider, small to spare the input
XMsn ck1n nb gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6 $ 25 uA, 0.24 V below the divider, small to spare the input
XCwp ck1p gnd cparasitic c=5f
XCwn ck1n gnd cparasitic c=5f

* stage 1, 7 GHz clock, 64 tail fingers
XL1m dvdd gnd ck1p ck1n s1n s1p m1p m1n nb latch wd=14u wx=10u wc=24u nt=64 rw=2u lr=5.5u cw=3f $ 750 Ohm loads, 0.6 V swing, divides to 7 GHz at slow_cold
XL1s dvdd gnd ck1n ck1p m1p m1n s1p s1n nb latch wd=14u wx=10u wc=24u nt=64 rw=2u lr=5.5u cw=3f $ 750 Ohm loads, 0.6 V swing, divides to 7 GHz at slow_cold

* stage coupling
* Each later clock pair is AC-coupled and biased from ipre like the first.
* Fed directly at the output common mode, its tail falls into triode and the
* pair stops steering, so the stage runs free near 3 GHz.
XCc2p s1p ck2p cap_cmim w=10u l=10u $ 150 fF, about twelve times the clock pair gate
XCc2n s1n ck2n cap_cmim w=10u l=10u $ 150 fF, about twelve times the clock pair gate
XRc2p ck2p ipre gnd rppd w=0.5u l=38u b=0 $ 20 kOhm, corner near 50 MHz
XRc2n ck2n ipre gnd rppd w=0.5u l=38u b=0 $ 20 kOhm, corner near 50 MHz
XCc3p s2p ck3p cap_cmim w=8u l=8u $ 100 fF, about ten times the clock pair gate
XCc3n s2n ck3n cap_cmim w=8u l=8u $ 100 fF, about ten times the clock pair gate
XRc3p ck3p ipre gnd rppd w=0.5u l=38u b=0 $ 20 kOhm, corner near 80 MHz
XRc3n ck3n ipre gnd rppd w=0.5u l=38u b=0 $ 20 kOhm, corner near 80 MHz
XCc4p s3p ck4p cap_cmim w=8u l=8u $ 100 fF, about ten times the clock pair gate
XCc4n s3n ck4n cap_cmim w=8u l=8u $ 100 fF, about ten times the clock pair gate
XRc4p ck4p ipre gnd rppd w=0.5u l=77u b=0 $ 40 kOhm, droop under 15% on an 875 MHz clock
XRc4n ck4n ipre gnd rppd w=0.5u l=77u b=0 $ 40 kOhm, droop under 15% on an 875 MHz clock

* stage 2, 32 tail fingers
XL2m dvdd gnd ck2p ck2n s2n s2p m2p m2n nb latch wd=12u wx=8u wc=8u nt=32 rw=1u lr=7u cw=3f $ 1.9 kOhm loads, wide pairs keep gm/I up at fast_hot, a small clock pair spares stage 1
XL2s dvdd gnd ck2n ck2p m2p m2n s2p s2n nb latch wd=12u wx=8u wc=8u nt=32 rw=1u lr=7u cw=3f $ 1.9 kOhm loads, wide pairs keep gm/I up at fast_hot, a small clock pair spares stage 1

* stage 3, 12 tail fingers
XL3m dvdd gnd ck3p ck3n s3n s3p m3p m3n nb latch wd=6u wx=4u wc=6u nt=12 rw=1u lr=17.4u cw=3f $ 4.6 kOhm loads, 150 uA by ratio is ample at 1.75 GHz
XL3s dvdd gnd ck3n ck3p m3p m3n s3p s3n nb latch wd=6u wx=4u wc=6u nt=12 rw=1u lr=17.4u cw=3f $ 4.6 kOhm loads, 150 uA by ratio is ample at 1.75 GHz

* stage 4, 12 tail fingers
XL4m dvdd gnd ck4p ck4n outn outp m4p m4n nb latch wd=6u wx=4u wc=6u nt=12 rw=1u lr=17.4u cw=3f $ as stage 3, the slave also drives cml2cmos
XL4s dvdd gnd ck4n ck4p m4p m4n outp outn nb latch wd=6u wx=4u wc=6u nt=12 rw=1u lr=17.4u cw=3f $ as stage 3, the slave also drives cml2cmos
.ends prescaler
