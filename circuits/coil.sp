* VCO tank coil model

* The kit has no inductor model and the coil is drawn outside the core, so
* ideal inductors model it. The coil has no ground pin, so its substrate
* capacitance returns to the global node 0. The halves are designed for any
* coupling k from 0 up. Benches of the in-phase mode and the centre-tap loop
* set k = 0, the worst case, and k = 0.5 is the nominal value.
.subckt coil tp tn ct k=0.5 csub=20f

* half windings, 0.930 nH differential
Lp tp xp {0.465n/(1+k)}
Ln xn tn {0.465n/(1+k)}
Kpn Lp Ln {max(k,1e-6)}

* series loss, 1.61 ohm a half for Q = 10 at 5.5 GHz and 27 C
* The loss takes the temperature coefficient of the kit's aluminium wire model and no process
* corner, as a coil has. A kit resistor would bring a poly or silicide corner.
Rp xp ct 1.607 tc1=3.53e-3
Rn xn ct 1.607 tc1=3.53e-3

* substrate capacitance, estimated
XCsp tp 0 cparasitic c={csub}
XCsn tn 0 cparasitic c={csub}
.ends coil
