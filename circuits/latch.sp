* CML D-latch

.subckt latch vdd gnd ck ckb d db q qb nb wd=6u wx=4u wc=6u nt=12 rw=1u lr=17.4u cw=3f
* The prescaler sets the sizes of each stage. The tail is nt fingers of
* 4u/0.5u, the finger of the bias diode, so each finger mirrors 12.5 uA.

* loads
XRq vdd q gnd rppd w={rw} l={lr} b=0 $ lr sets the swing with the tail current
XRqb vdd qb gnd rppd w={rw} l={lr} b=0 $ lr sets the swing with the tail current

* sample pair
XM1 qb d ns gnd sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*wd+0.68e-6} pd={2*wd+0.68e-6} $ minimum length for speed
XM2 q db ns gnd sg13_lv_nmos w={wd} l=0.13u ng=1 as={wd*0.34e-6} ad={wd*0.34e-6} ps={2*wd+0.68e-6} pd={2*wd+0.68e-6} $ minimum length for speed

* hold pair
XM3 qb q nh gnd sg13_lv_nmos w={wx} l=0.13u ng=1 as={wx*0.34e-6} ad={wx*0.34e-6} ps={2*wx+0.68e-6} pd={2*wx+0.68e-6} $ about 0.7 of wd, bistable at fast_hot yet quick to overwrite
XM4 q qb nh gnd sg13_lv_nmos w={wx} l=0.13u ng=1 as={wx*0.34e-6} ad={wx*0.34e-6} ps={2*wx+0.68e-6} pd={2*wx+0.68e-6} $ about 0.7 of wd, bistable at fast_hot yet quick to overwrite

* clock pair
XM5 ns ck tl gnd sg13_lv_nmos w={wc} l=0.13u ng=1 as={wc*0.34e-6} ad={wc*0.34e-6} ps={2*wc+0.68e-6} pd={2*wc+0.68e-6} $ low overdrive, so a small clock steers the tail
XM6 nh ckb tl gnd sg13_lv_nmos w={wc} l=0.13u ng=1 as={wc*0.34e-6} ad={wc*0.34e-6} ps={2*wc+0.68e-6} pd={2*wc+0.68e-6} $ low overdrive, so a small clock steers the tail

* tail mirror
XM7 tl nb gnd gnd sg13_lv_nmos w={nt*4e-6} l=0.5u ng={nt} as={4e-6*(0.68e-6+(nt-2)/2*0.38e-6)} ad={nt*0.76e-12} ps={2*(4e-6*(1+nt/2)+0.68e-6+(nt-2)/2*0.38e-6)} pd={nt*4.38e-6} $ long for matching, nt must be even

* wire loads
XCq q gnd cparasitic c={cw}
XCqb qb gnd cparasitic c={cw}
XCt tl gnd cparasitic c=2f
.ends latch
