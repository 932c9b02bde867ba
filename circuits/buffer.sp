* Emitter-follower buffer
.subckt buffer avdd gnd ip in lo_p lo_n ibuf

* mirror reference
XQR ibuf ibuf er gnd npn13G2 Nx=1              ; diode for the 100 uA reference
XRR er gnd gnd rppd w=2u l=3.5u b=0           ; 500 ohm, 50 mV of degeneration for matching

* shared follower collector
* The followers' collectors sit one DC drop below avdd, so that at the trough of the start-up
* overshoot no follower sees more than its collector-to-emitter limit at the fast-cold-high
* crossing. The capacitor holds the node whatever the instantaneous current, which falls at each
* trough, and the two followers' currents in antiphase leave it little ripple. The base rises at
* most 0.13 V above this node, far short of saturating the followers.
XRC avdd vcf gnd rppd w=20u l=3.3u b=0         ; 46 ohm, 0.07 to 0.11 V below avdd at the followers' 1.6 to 2.4 mA
XCC vcf gnd cap_cmim w=52u l=52u                ; 4 pF, 4 ohm at the second harmonic

* followers
XQFP vcf ip lo_p gnd npn13G2 Nx=2             ; 1.2 mA, near the peak of fT for two emitters
XQFN vcf in lo_n gnd npn13G2 Nx=2

* sinks, 12 reference emitters a side
* The followers sit on mirrors, never on bare resistors, so with en low the emitters float up
* and no npn sees more than its collector-to-emitter limit.
XQSP1 lo_p ibuf esp gnd npn13G2 Nx=4
XQSP2 lo_p ibuf esp gnd npn13G2 Nx=4
XQSP3 lo_p ibuf esp gnd npn13G2 Nx=4
XRSP esp gnd gnd rppd w=8u l=1.2u b=0         ; 42 ohm, the reference's 500 ohm over 12
XQSN1 lo_n ibuf esn gnd npn13G2 Nx=4
XQSN2 lo_n ibuf esn gnd npn13G2 Nx=4
XQSN3 lo_n ibuf esn gnd npn13G2 Nx=4
XRSN esn gnd gnd rppd w=8u l=1.2u b=0

* wire loads
XCWP lo_p gnd cparasitic c=8f
XCWN lo_n gnd cparasitic c=8f
XCWI ibuf gnd cparasitic c=5f
.ends buffer
