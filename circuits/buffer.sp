* Emitter-follower buffer
.subckt buffer avdd gnd ip in lo_p lo_n ibuf

* mirror reference
XQR ibuf ibuf er gnd npn13G2 Nx=1              ; diode for the 100 uA reference
XRR er gnd gnd rppd w=2u l=3.5u b=0           ; 500 ohm, 50 mV of degeneration for matching

* followers
XQFP avdd ip lo_p gnd npn13G2 Nx=2            ; 1.2 mA, near the peak of fT for two emitters
XQFN avdd in lo_n gnd npn13G2 Nx=2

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
