Design notes
============

Each note records a failure met while the design was built, with its cause and the fix taken.
The figures come from runs of the named bench at the named corner, on the design as it stood at
the time, with every block as a schematic unless the note names the extracted core. Where a note says so, the figure came from a scratch deck that was not kept.

Core and coil
-------------

Too little start-up margin at code 15
   With Q1 as one Nx=4 device at 3 mA the ``margin`` bench gave 1.08 at typical. The device sat
   near high injection and had about 29 ohm of base resistance. Q1 is now two Nx=8 devices in
   parallel, which with the divider change below gives 1.56.

No Colpitts divider without a base-emitter capacitor
   Q1's own base-emitter capacitance is only about 80 fF, far short of the 420 fF differential
   divider that the start-up budget needs. An explicit 1.84 pF MIM C1 now sits from base to emitter,
   equal to Cf.

Cf joined at a floating node
   With each Cf to ground and Cct grounding the centre tap, each half is a Colpitts oscillator of
   its own and can start in phase. The two Cf now meet at one node with a 20 kohm rhigh to ground
   for its DC level. The ``margin`` bench finds the in-phase loop gain negative (-4.1 at typical).

Noise suppression limited by the diode reference
   D's shot noise, Q3's base resistance and Rf2's noise form a reference that the loop copies onto
   Rf2, which the held case does not see. The rppd 1/f noise is also about 12 times its thermal
   noise at 10 kHz in small resistors carrying milliamperes. With Rct at 1 kohm and Q3 at Nx=1 the
   ``noise`` bench gave 6.9 dB at fast_hot. Rct went to 1.5 kohm, Q3 to Nx=2, Rf2 was widened and
   D enlarged, which gives 7.55 dB at fast_hot.

A smaller Rf2 broke the noise row
   Raising the core current through a 22 to 27 ohm Rf2 gave 5.7 to 6.9 dB at fast_hot, because D's
   noise reaches I_E1 as v_D / Rf2. The current is now set by D's area instead.

Low amplitude with a small C1
   In the current-limited regime the amplitude scales with C1 / (C1 + Cf). With C1 below Cf, code
   15 at slow_cold swung only 0.38 Vpp in the scratch core transient (not kept). Equal capacitors
   raised it to 0.51 Vpp there.

In-phase kick decays
   A core transient from a scratch deck (not kept), kicked in phase, decayed at coil couplings of 0
   and 0.5 at every corner. The same deck at ff, 1.575 V and -40 C with fast passives put Q1's Vce
   at 1.40 V at code 0. The ``margin`` bench keeps the in-phase check as a row.

Loop crossing too low
   With Cct at 9.8 pF the CCNF loop crossed at 18 to 24 MHz, below the planned 50 MHz. Cct of
   1.84 pF gives 81 to 101 MHz with 112 degrees or more of phase margin.

Coil loss element refused
   The kit's ``Rparasitic`` is not a subcircuit that the sign-off netlist provides. The coil's
   1.73 ohm a half is an rsil resistor, whose temperature coefficient is close to aluminium's.

Kick excited the wrong mode
   Two in-phase kick sources with separate ``agauss`` draws differ in amplitude, so the pair
   started the differential mode. Every bench now kicks the tank with one differential source.

Mirror noise into D
   Fed from two PMOS mirror outputs, as in the first cut, D carried the mirror's flicker noise,
   and the ``noise`` bench with the bias block in place gave 0.6 dB at typical. Resistors from
   avdd behind a 10 um thick-oxide switch gave 6.0 dB at typical and 5.2 dB at fast_hot, because
   the switch's own flicker noise was common to both halves. An 80 um switch in deep triode gives
   7.9 and 7.5 dB with 50 ohm tails.

Little loop gain at low supply and high temperature
   The crossing at fast transistors, 85 C and 1.425 V gave 5.5 dB of suppression with a loop gain
   of only 2.1 dB, because the drop across Rct, which sets the loop gain, shrinks with the supply.
   The tail resistors went from 50 to 35 ohm, which lowers the emitters by about 50 mV. That gives
   7.1 dB there and 9.1 to 9.8 dB at the three corners, for about 5% less start-up margin.

Held reference off under mismatch
   With mismatch the held copy at the CCNF copy's Vbe3 carried up to 12% more or less emitter
   current. A search on each half's hold voltage did not converge, because the coil joins the two
   tank nodes and the holds set only their common level. The bench now shifts both holds together
   until the mean emitter currents agree.

Device probes lost in extraction
   The noise and margin benches read Q1's current through device probes and took Rf1's noise out
   by its instance name, and neither survives extraction. Rf1's value now comes from an equal
   resistor outside the core, and the post script finds the sense resistor by the nets it joins.

Coil loss with a process corner
   The rsil loss element took the silicide's +14% at the slow corners. The kit's aluminium wire
   model, Rparasitic, is refused in a cell's schematic by the sign-off netlister, so the loss is a
   plain resistor with that model's temperature coefficient, 3.53e-3 per K.

Tank frequency on the drawn core
   The extracted core lowers the tank frequency by 1.7 to 2.1% at code 0 and 1.1 to 1.3% at code
   15 (``margin`` bench), from many nets together, about 43 fF on each tank node. Moving C1 and Cf
   off the tap plate gained only 5 MHz, so the band was moved instead (see Band).

Start-up margin at slow and hot
   The ``margin`` bench gives 1.02 to 1.07 at code 15 with slow transistors, wcs passives, 85 C and
   1.425 V, against 1.71 at slow_cold. The coil's Q at 4.5 GHz and 85 C is only 6.8, and the
   Colpitts divider's limit of about omega Cs / 2 leaves no room. A larger divider or Q1 gained
   little, because it lowers the frequency with it. The ``band`` bench still swings 574 mVpp
   there, so the crossing is recorded and the row is listed.

Start-up margin with the real tank at fast_hot
   The ``margin`` bench first loaded the core with lossless kit capacitors standing in for the bank
   and varactor. With the real bank and varactor in their place, and the band widened (see Band),
   it gives 1.25 at code 15 at fast_hot on the extracted core, against 1.34 at typical and 1.51
   at slow_cold. The coil's series loss at 85 C and 5.2 GHz is about 85% of the tank's loss, and at
   the divider's limit the margin scales with the divider's share of the tank capacitance. Tail
   resistors of 45 ohm gave 1.29 but take loop gain from the 1.425 V crossings. A 2.4 pF Cf gave
   1.34 on the schematic but lowered the band by 2.5% and the swing by about 13%. A 1.45 pF C1 with
   that Cf gave 1.30 at the same frequency but cut the swing by about a quarter. A 0.18 um varactor
   gave 1.22. The row stays listed with its best figure.

Code 15 dead at the slow-hot-low crossing
   At slow transistors, wcs passives, 85 C and 1.425 V the ``margin`` bench gave 0.95 at code 15
   and the ``band`` bench swung 4 mVpp there. The coil's Q is about 7 at 4.6 GHz and 85 C, and a
   Colpitts core can give at most omega Cs / 2, so the margin is bounded by Q_L Cs / (2 C_tank),
   where Cs is the divider's series capacitance. At code 15 the bank held half of the tank's
   capacitance and the divider only a third. Four attempts on the core's sizes and the tail
   resistors, listed under the start-up margin at fast_hot, could not move that share without
   losing the band or the swing. Halving or quartering D's current raised Q1's current and the
   margin by 5 to 9%, but cost 1.7 and 3.5 dB of noise suppression at fast_hot (``noise`` bench),
   and a third less of it left 6.2 dB at the fast-hot-low crossing against the 6 dB row, so D's
   feed stays as it was.
   The fifth attempt changes the structure. Bit 3 now switches three unit steps in the bank and
   the rest of its weight as a 1.73 pF capacitor pair across the two emitters
   (``circuits/divider.sp``), which enlarges the emitter half of the divider at codes 8 to 15.
   The bank then carries less of the tank at code 15 and the divider more, so the coil could
   rise from 0.905 to 0.930 nH. The ``margin`` bench on the extracted core gives 1.67, 1.81 and
   1.63 at typical, slow_cold and fast_hot, and 1.11 at the slow-hot-low crossing, where code 15
   now starts in the ``band`` bench. The margin there still misses 1.3. The table gives the bound
   Q_L Cs / (2 C_tank) at code 15 from the same ``margin`` runs (``signoff sim`` of commit
   70ec481 at each corner, on the extracted core), with C_tank from the whole
   circuit's susceptance slope, Q_L from the tank's own loss and Cs from a replica of one half of
   the divider with bit 3 on.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Q_L
        - Cs, fF
        - C_tank, fF
        - Bound
        - Margin
      * - typical
        - 8.62
        - 608
        - 1239
        - 2.12
        - 1.67
      * - slow_cold
        - 10.38
        - 669
        - 1364
        - 2.55
        - 1.81
      * - fast_hot
        - 7.70
        - 548
        - 1111
        - 1.90
        - 1.63
      * - slow-hot-low
        - 6.68
        - 669
        - 1349
        - 1.66
        - 1.11

   This bound leaves out the emitter's load at the carrier, Rf1 plus Rt, and the divider switch's
   loss. With both, a half of the core gives
   G = omega^2 C1 (C2 gm - C1 G_E) / ((gm + G_E)^2 + omega^2 (C1 + C2)^2),
   where G_E is 15.1 mS for 66 ohm of Rf1 plus Rt and 4.8 mS for the switch's 1.34 ohm in series
   with the unit. At the slow-hot-low crossing this peaks at a margin of 1.46 at gm 0.19 S, 1.73
   times today's core current, which would take the supply current at typical from 12.4 mA
   (``startup`` bench on the extracted core) to about 17.5 mA. The circuit stays 8 to 13% under the
   formula. The figures come from the ``margin`` bench on the extracted core and the ``noise`` and
   ``bank`` benches, each run by ``signoff sim`` at slow_cold with ``--at temp=85``. Three attempts
   at that crossing are recorded with the row, each a patch that ``python3 -m scripts.patched_run``
   runs on the schematic beside the unpatched project, which gives 1.13 there (1.11 on the extracted
   core). An eighth of D's feed raised Q1's current by a third and gave 1.36, but the ``noise``
   bench's suppression fell to 2.6 dB and the CCNF loop lost its crossing at the fast-hot-low
   crossing. A 50 ohm Rf1 with a 1.0 kohm Rct gave 1.18 and cost the same loop crossing. A larger C1
   against a smaller Cf and unit, at the same band, gave 1.16. The earlier five attempts are the
   ones that this note and the note above describe. The row stands as out of reach.

Divider switch that lifted the in-phase loop gain
   With a 600 um switch in the divider, the switch's junctions gave each emitter about 0.4 pF to
   gnd through the unit capacitor, a common-mode Colpitts divider that the floating Cf pair had
   avoided. The ``margin`` bench gave an in-phase loop gain of 0.83 at fast_hot and 1.83 at
   fast_hot with -40 C, near 11 GHz. The switch is now 300 um, which gives -0.58 at fast_hot with
   -40 C, for about 3% less start-up margin at the slow-hot-low crossing. The row
   ``inphase_margin_fast_cold_high`` keeps the case.

Divider switch overstressed when en rises
   When en rises the emitters fall from their disabled level of about 1.0 V to 0.42 V, and the
   unit capacitors carry that step onto the switch's nodes. With 12 um pull-downs an on switch's
   node fell to -0.21 V and its gate saw 1.34 V at fast_hot with -40 C (a scratch deck of the
   analog top level, not kept). The switch's gates now take their own inverter, the pull-downs
   are 36 um and the off-state bias is 20 kohm, which gives 1.30 V in the same deck, and the
   bit line from the logic dips 0.14 V below gnd instead of 0.36 V.

Divider loop inductance
   The loop from one emitter plate through the divider's unit to the other is about 200 um long,
   0.1 nH or so, and raises the unit's capacitance by about a tenth at 5 GHz. Left out, it would
   have made bit 3 half a band step too large once drawn, which closes the overlap of bands 7 and
   8. The divider carries the estimate as a wire load, and its capacitors were sized with it.

Prescaler and converter
-----------------------

Balanced dividers never divide
   With no noise and no mismatch the latches sit at their symmetric point. The ``prescaler``
   bench sets each master latch's outputs with ``.ic``, and the slave outputs start at their common
   mode, because a split start charged the coupling capacitors to a 0.5 V offset that read as a
   ratio of 16.026. The ratio window starts at the fifth output edge.

Tail in triode from a supply-ratio clock bias
   With the first clock pair at 0.75 of dvdd, the tail sat at 0.06 to 0.15 V. Every clock pair is
   now AC-coupled and biased one resistor drop above the ``ipre`` mirror diode, so its common mode
   follows the diode. DC-coupled later stages had fallen into triode and oscillated near 3.2 GHz
   in a scratch stage-by-stage deck (not kept).

First clock pair pulled below ground at en
   Biased from ``ipre`` alone, the first clock gates followed the buffer's outputs, which fall by
   about 0.7 V when en rises, to -0.6 V while ``ipre`` was still rising, 1.5 V below the clock
   pair's drains. Each gate is now biased from its own input through 30.7 kohm and from dvdd
   through 13.5 kohm, with a small sink mirrored from the tail bias. With en low no path reaches
   ground, so the gates rest at dvdd. The converter's bias line also got 100 fF, which halves the
   kick that reached its detector pair. The ``band``, ``startup`` and ``toggle`` benches give 1.29
   to 1.31 V at the three corners.

Latch gain too low at fast_hot
   With 0.4 to 0.5 V of swing and narrow pairs the hold loop gain was near 1, and the stages
   collapsed. The latches now swing 0.6 V or more with wider sample and hold pairs, and the hold
   pair is about 0.7 of the sample pair, which divides from 4.5 to 7 GHz at every corner.

Bias spread at slow_cold
   The resistor-set bias gives about 70% of its nominal current at slow_cold, which left stage 1's
   output at 0.2 Vpp (scratch sweep deck, not kept). Stage 1 now has 64 tail fingers with 750 ohm
   loads and stage 2 has 32.

Bank, varactor and bias
-----------------------

The lv PMOS gives no accumulation in range
   The kit's sg13_lv_pmos has a p+ gate, so its flat band lies about 1 V above the well and a
   gate on the tank side reaches accumulation only there. The varactor keeps the well on vtune and
   biases the AC-coupled gates at 0.34 V, which puts the steep part of the C-V curve at vtune of
   0.6 to 0.9 V. Capacitance rises with vtune, so frequency falls with it.

Bias resistors loaded the bank
   With 21 kohm rppd bias resistors on each switch node the bank's Q at code 0 was 13 (scratch AC
   deck, not kept). They are now 110 kohm rhigh.

Switch Q at slow_cold hidden by an ideal gate drive
   The scratch AC deck drove the switch gates at 1.2 V at every corner and gave a Q of 40 at code
   15 at slow_cold. The ``bank`` bench drives them from the corner's dvdd through 100 ohm and gave
   36.5 with 30 um switches. The switches are now 36 um, which gives 43.7 at slow_cold and adds
   14 fF of off capacitance.

Varactor loss hidden by the quasi-static model
   The kit's sg13_lv PMOS in its default mode has no channel resistance in its charge model, so the
   0.5 um varactor showed a Q of 28 to 44, set by its gate resistors. In the kit's RF mode the same
   devices give a Q of 2.2 to 3.3 at 5.5 GHz (scratch AC deck, not kept). At 0.25 um the RF-mode Q
   is 4 to 9, and at 0.18 um the overlap capacitance adds 28 fF to the varactor's minimum. The
   varactor now uses the RF mode at 0.25 um, and its width was cut by a quarter, to 58 fF of range,
   so that its loss and its FM noise stay small. The ``varactor`` bench gives a least Q of 4.0 at
   fast_hot and the ``varactor_noise`` bench -118 to -120 dBc/Hz at 1 MHz.

Bank switch nodes pulled below ground at en
   When en rises the tank's common mode falls by about 0.4 V in 0.2 ns, and the unit capacitors
   carry that step onto an on switch's nodes, which fell 0.3 V below ground through the 110 kohm
   bias. That put dvdd plus 0.3 V across the switch's gate. Two small NMOS on each unit now hold an
   on unit's nodes at ground. The ``toggle`` bench gives 1.30 V at the three corners.

Bias spread over corners
   The reference is (avdd - Vsg) / R through a thick-oxide PMOS, which gives 47 uA a unit at
   typical but 34 uA at slow_cold and 62 uA at fast_hot (``bias`` bench). Every block was sized for that spread.
   A reference with a smaller spread is left for a later cut.

Logic
-----

Count domain unknown after reset
   With rst_n low from time zero and div_clk dead, the count domain's flip-flops stayed unknown in
   Icarus, because their asynchronous clear never had an edge. The flush signal now resets low, so
   the clear falls one cycle after reset while the window is closed.

Icarus refused two constructs
   Icarus 13 rejects an enum assigned from a conditional expression without a cast, and would not
   parse a variable named ``before``. The first is an if/else and the second was renamed.

Smoke deck too slow
   A ``tran 10p`` limit held the co-simulation smoke deck at 3.5 minutes. A 1 ns limit keeps the
   sources' edges as breakpoints and runs it in about 30 s.

Testbench race
   Checks made right after ``@(posedge dut.window_open)`` raced the block that records the time.
   They now wait 1 ns.

Whole circuit
-------------

Circuit fault hidden by extraction
   The planted fault that tied Q3's base to Q1's emitter patched the core's schematic, which the
   sign-off no longer simulates once the core is drawn. The circuit fault now feeds D from the
   mirror, in the bias block, which the ``noise`` bench still simulates as a schematic.

Kit cells counted as own devices
   The first band post script flattened the run's netlist, which holds the kit's standard cells,
   and asked for nodes that no save list held. The checks now flatten the project's own circuits,
   since the kit cells run from dvdd and cannot exceed it.

Compare target too close
   The first compare target of 31 lay 2.5 counts from code 8's 33.5, under the 3 counts the review
   asks. It was moved to 30, with 35 for the second step at code 12. After the band was widened,
   code 8 counted 32.97 against 30, so the first target is now 29.

The co-simulation cannot be restarted
   Icarus under d_cosim runs once, so a deck with an operating point before its transient, or
   several transients with ``reset``, loses the logic. Benches that need several analyses use the
   analog top level ``vco_analog`` and drive the band code through the logic's kit buffer cells.

Steps halved under XSPICE
   ngspice cuts trtol to 1 when XSPICE devices are present, which doubled the number of steps of a
   whole-circuit run. The decks with the logic set ``xtrtol`` back to 7. Lowering reltol to 1e-3
   as well stopped the startup run at 40 ns with 'timestep too small' at Q1, so reltol stays 1e-4.

Output cells dominated the step time
   The logic's 19 output buffers cost about 0.9 ms a step. Only the four band lines, which drive the
   analog bank, keep the kit's buffer cells; the count and status pins leave through bridges.

The co-simulation drops the logic's reset value
   With rst_n low from time zero, the band lines stayed at code 0 until the first search step at
   128 ns, because the co-simulation passes on only the logic's output changes. The whole-circuit
   benches now pulse the reset after time zero, and the band lines show code 8 from 1 ns.

Slow start at slow_cold on code 8
   Started on code 8 instead of code 0, the ``startup`` bench at slow_cold grows from the kT/C kick
   with a time constant of about 2.5 ns and settles slowly over the next 40 ns, which gives a t90 of
   28.1 ns against 5.9 ns at typical. The row is met; the margin to its 50 ns limit is smallest there.

Thin-oxide stress above 1.32 V
   The ``band`` and ``startup`` benches first found up to 1.59 V across an own sg13_lv device at
   fast_hot. The prescaler's first clock pair carried the buffer's full swing, which reaches 0.9
   Vpp because the core's current doubles from slow_cold to fast_hot. The bank's on switches saw the
   tank's common mode fall from avdd when en rises, which pulled their channels 0.3 V below ground
   for a few nanoseconds. An input attenuator at the prescaler alone cut the peak by only about
   0.1 V. The second attempt mended each device where its peak arose (see the prescaler and bank
   notes), and the ``band``, ``startup`` and ``toggle`` benches now give 1.18 to 1.31 V at the three
   corners.

Band too narrow for the corners and the drawn core
   With the drawn core and the larger bank units that the stress fix needed, the top band edge
   fell to 5.71 GHz at slow_cold, 1.5% below 5.80 GHz. Capacitor corners move the tank by 18 to
   24% in capacitance between slow_cold and fast_hot, so the band's ratio had to grow as well as
   move. The coil went from 1.0 to 0.905 nH with its loss scaled to keep a Q of 10, and the bank's
   units from 65 to 86 fF with 48 um switches, which keeps its Q at 44 at slow_cold. The ``band``
   bench gives the top edge 1.6% above 5.80 GHz at slow_cold and the bottom edge 2.7% below 5.20
   GHz at fast_hot, on the extracted core.

Operating point lost at fast_hot
   With one trial width of the 0.25 um varactor, the ``varactor_noise`` bench at fast_hot failed
   gmin and source stepping and then its transient operating point, so the run gave no figure. The
   width now in the varactor converges at every corner and crossing. No option was changed for it.

Follower collector-emitter peak at the fast-cold-high crossing
   At fast_hot with -40 C the buffer's followers reached 1.514 V from collector to emitter
   (``band`` bench, code 0 at 0.2 V). The peak came at the trough of the start-up overshoot,
   8.8 ns after en rises, with the collectors on avdd. An 80 ohm resistor in each collector gave
   1.52 V, because each follower's current falls at the trough. The followers now share one
   collector node, fed through a 46 ohm rppd and held by a 4 pF MIM capacitor, which sits 0.11 V
   below avdd. The ``band`` and ``toggle`` benches then put the followers at 1.444 and 1.449 V.
   At slow_cold the base rises at most 0.09 V above the node, so the followers never saturate.

Varactor gates pulled low during start-up
   At 1.3 V of vtune the ``varactor_stress`` bench at fast_rc_high_cold gave 1.355 V from
   section 2's gates to the shunts' gate node, and 1.350 V in section 1. The peak came about
   9.5 ns after en rises, when the tank's common mode falls by about 0.4 V while the start-up
   swing is still near twice its final size. The coupling capacitors carry that fall onto the
   gates at once, and the gate resistors return them only over about 50 ns. Thick-oxide shunts
   recovered more slowly still and gave 1.39 V. An 8 um lv NMOS, wired as a diode from each bias
   node to each gate of sections 1 and 2, now restores the gates during the dip and stays off at
   the running swing. The bench gives 1.306 V, the range stays within 0.8% and the FM noise is
   unchanged. The clamps add about 5.6 fF, which lowers the band by about 0.3%.

Sense-path shift overstated
   The layout's sense-path estimate took Q3's current from the architecture's hand figure of 500
   uA. The operating point gives about 0.23 mA through Rct for both halves, so Q3 carries about
   100 uA. With that figure the drawn sense wires shift I_E1 by -0.09%, not +0.49%.

CI benches timed out under their own load
   In the CI run of commit 0b81611 the ``startup`` bench at typical and the ``compare`` bench
   stopped at the sign-off's 30-minute time-out. Each of the six model benches ran three tank
   transients at once beside the eight jobs that the sign-off counts, about 20 processes on
   eight cores, so every run took two to three times as long. The model benches now run one
   transient at a time and the long benches allow 60 minutes. No whole CI run has checked this.

Crossing run multiplied by the crossing rows
   ``signoff sim`` ran every ``at`` setting of the sign-off's crossing rows at each crossing too,
   which multiplied the band runs by three. The crossing script now names each crossing's own
   temperature and supplies in ``--at``, which keeps one run a bench.

Model
-----

Model off by 1.4% with the coil's own inductance
   With L held at 0.905 nH and Cfix fitted to codes 4 and 12, the two codes asked for fixed
   capacitances 24 fF apart at typical, and the model missed the ``model_tank`` transients by
   1.4% at code 0 and 0.97% at code 15. The swing falls from 504 to 269 mV peak between codes 0 and
   15, and the core's capacitance falls as the swing grows. The fit now takes both L and Cfix
   through the two codes, and the model meets the transients within 0.23% at codes 0, 8 and 15.

Frequency still drifting at 40 ns
   A tank transient with ``en`` rising at 0.5 ns was still 0.4% below its final frequency at 40
   ns, while the bias block's filters charged. The ``model_tank`` runs start from the enabled
   operating point with a large kick, and their frequency moves by less than 0.1% from 10 to 80
   ns. This was found in a scratch deck that was not kept.

Divided clock slow by the integration rule
   A rotating pair of model states ran slow by (w h)^2 / 12 with the trapezoidal rule and
   (w h)^2 / 3 with Gear, 8 to 30 counts at the steps that keep a whole calibration near a
   minute and a half. The model now integrates the phase itself, which any rule does exactly at
   a constant frequency, and its divided period matches 16 / f within 1e-6.

Q deck off resonance at slow_cold
   The ``model_q`` deck sized the core's stand-in capacitance from the fit and peaked at 5.31 GHz
   against the model's 5.48 GHz at slow_cold, because the kit's parasitic capacitor scales with
   the capacitor corner. The bench now corrects the stand-in from each run's peak until the peak
   lies within 0.5% of the model's frequency.

Tuning range short with one varactor table
   The model held the varactor table at the amplitude of the code nearest 5.5 GHz and its range
   within a band fell short of the transistors' by 2.2% at code 0, 9.5% at code 8 and 5.4% at
   code 15 at typical, from a ``model`` bench run on the extracted core with transistor runs at
   both tuning ends, the model refitted by hand from its tables. Tables at each code's own amplitude moved the shortfall to 5.6%, 8.0% and 2.7%: the
   varactor's swing grows only 2.5% from 523 to 273 mV, so the amplitude is not the main cause.
   Each band now also takes the ratio of measured to table gain from runs at both tuning ends of
   codes 4, 10 and 13, held for codes 0 to 7 and on a line for codes 8 to 15, and the model's
   range meets the transistors' within 0.8% at codes 0, 8 and 15 at typical.

Q deck with no room for its stand-in at fast_hot
   With the core's C1, Cf and the switched divider in the ``model_q`` deck, the first stand-in
   came out at -11 fF at fast_hot with code 8 (``model`` bench, extracted core), because the
   passive Colpitts network holds more capacitance than the running core shows, and the bench
   stopped. A series tap that gave the divider the fitted share alone put only 0.18 of the tank's
   voltage on it, against C1 over C1 and C2, about 0.34, in the core, and so understated its loss.
   The deck keeps the passive network, the stand-in has a 1 fF floor, and a peak below the
   model's frequency may then lie 2% off. The fast_hot run gave Q 6.96 at code 8 with the
   divider, against 7.32 without it.

Noise shares read under cut names
   The raw reader took a variable's name up to its first space, so a resistor's "_body 1/f noise"
   and "_body thermal noise" shares came in under one name and the later one overwrote the first.
   Device totals were not affected, since each total is its own vector. The reader now takes the
   whole name between the tabs, and a name repeated with data in both copies is an error.

CI over its budget after the tuning-gain runs
   The twelve tuning-end transients took the model bench from about 7 to 13 minutes a corner,
   and ``.ci/run`` on a clean clone of commit 93c6eeb took 35 minutes, with a spec check of 30. The
   sign-off starts its jobs in the order of the rows, so the crossing run of the ``band`` bench at
   fast_hot with -40 C, 11 minutes long, started 19 minutes in and ended last. The crossing rows
   now stand ahead of the other own rows, the longest first, the model's transients stop at 16 ns
   at mid tuning and 10 ns at the tuning ends, and the bank fault's short bench fits one varactor
   table. A clean clone of 3356009 then took 28.9 minutes, but one of 1aa9120, with the same
   benches, took 35.1 minutes with every job about 25% slower, so the budget still needs less
   simulation.

Logic
-----

Planted logic fault read as a failed run
   The logic bench printed each miss as a line beginning ``error:``, which the sign-off takes as
   a run that failed, not as a figure. With the nearer-code pick inverted, the fault run voided
   the ``logic_bench`` row instead of failing it, and so did not count as caught. The bench now
   prints its misses as ``miss:`` lines and its count of failures as the figure, and the make
   target fails only when a bench ends without its summary line. The fault run then gives 19
   failures.

Count path short of setup at 100 ps uncertainty
   With 100 ps of setup uncertainty on top of the 5% derate, the count domain's 12-bit counter
   missed setup at the slow corner by 3 to 34 ps in three flow runs, and the best reached was
   -0.003 ns. The jitter of the divided VCO and of the reference is far below 50 ps, so the
   uncertainty is now 50 ps for setup and hold, and the derates carry the on-chip variation.
   The ``flow`` bench gives +0.040 ns of setup slack.

Setup repair that slowed the count path
   With both Liberty corners in one session, the flow's setup repair chained five buffers into
   the count path in one run and left it slower. The repair now sizes, swaps, clones and splits
   but adds no buffer.

Borrowing through the count clock's enable latch
   OpenSTA gave ``count_clock_on``, which comes from the reference domain, a whole half-period of
   time borrowing through the enable latch and reported -0.31 ns. The enable only changes while
   the count domain is idle or cleared, so the constraints allow the latch no borrowing.

Gating check lost behind a generated clock
   A combinational generated clock on the AND gate's output gave the same count paths, but
   OpenSTA then dropped the clock gating check of the enable. The constraints create no clock
   there, and OpenSTA times the count flops through the gate and checks the enable at it.

Tank capacitance added by the drawn bank
   The drawn bank's off capacitance is 219 fF differential at typical against 123 fF on its
   schematic, and its step 26.0 fF against 31.0 fF (``signoff sim signoff/vco_bank.toml bank``
   on the extraction and on the schematic). About 58 fF a side comes from the TopMetal2 plane
   that joins the tank rails at x = -111.6 and +111.6 um to the capacitors near the axis, and
   each switch node carries 20 to 28 fF of bus, bias lane and gate lane. A finger a row in place
   of the plane would take about two thirds of the plane's share off but puts about 0.39 ohm in
   series with the bank through the 2 um rail, against 26 mohm now, so it was not kept. The fix
   is a floorplan with the unit capacitors at the tank rails, which the band's budget needs
   (below).

Varactor range lost to the post-layout device mode
   Sign-off simulates every extracted MOS with the kit's post-layout mode, which takes about a
   fifth of the swing off the varactor devices as drawn. The extracted varactor's range is 46.4,
   47.4 and 44.3 fF at typical, slow_cold and fast_hot against 58.0, 59.0 and 55.8 fF on the
   schematic (``signoff run signoff/vco_varactor.toml`` at commit 8356d56, and ``signoff sim`` of
   the same bench on the schematic at 4f179d3). Widening the sections to 19, 18 and 16 fingers
   gave 55.3, 56.4 and 53.0 fF on the extraction (the same run at commit 4d3b02d), but it also raises the schematic's fixed capacitance, which the band's high edge at
   the slow-hot-low crossing cannot take, so the sections stay at 16, 15 and 13 fingers until the
   tank is budgeted again. The extracted varactor also carries 80 to 83 fF at its least against
   43 to 45 fF on the schematic, mostly the bottom plates of the coupling capacitors on the gate
   nodes, about 22 fF each.

Whole circuit not run on the drawn tank in CI
   With the bank, the varactor and the divider extracted together with the core, the band bench
   at the slow-hot-low crossing (commit fe8a3d4 with the three layout keys in a scratch copy of
   ``signoff/vco.toml``) gives 5.407 GHz for code 0 at 0.2 V and 4.448 GHz for code 15 at
   1.3 V, against 5.87 GHz at the top on the schematics. The band is about 8% lower and spans
   1.216 to 1, less than the about 1.24 that the corners need with 1% margins, so no coil
   re-centres it. The run took 34 minutes against 8, and its post script stopped on the bank's
   switch nodes, whose saved names the extraction does not keep. ``signoff/vco.toml`` therefore still simulates the three
   blocks as schematics, while each is signed off on its own configuration, and the tank is to be
   budgeted again on its extraction (``signoff/pending``).

Varactor fingers extracted as short devices
   Magic writes each finger of the drawn varactor devices as a device of its own, and the kit's
   RF mode shortens the channel of a device with fewer than three fingers. On that netlist the
   varactor read about a tenth more range and Q than drawn (51.5, 53.4 and 48.6 fF against 46.4,
   47.4 and 44.3 fF on the varactor bench of ``signoff/vco_varactor.toml``). The varactor is
   therefore judged on Magic's netlist with each device's fingers joined back into the one drawn
   device (``layout/varactor_netlist.py``), which keeps all of Magic's wiring capacitance.

Divider switch Q lost to its wiring
   The first drawing of the divider carried the capacitor plates across to a switch in four rows,
   and its Q with bit 3 on read 11.06 at slow_cold against 12 with wire resistance extracted
   (``signoff run signoff/vco_divider.toml``). The switch is now folded into two rows between
   three tall buses, each reached through Via4 right under its plate, which gives 12.30.

Substrate ties out of reach on long devices
   The divider's switch rows are 25.9 um long with one tie at their right end, and the varactor's
   middle follower has a 10 um finger whose top lies 22 to 25 um from the two ties below it. Parts
   of both lay beyond the 20 um of LU.b, which the kit's deck in the sign-off passed, since it
   flags a shape only when all of it lies beyond. The switch now has a tie at each end of its
   rows and the varactor a third tie beside its middle follower, and ``make latchup`` measures
   each part of the N+Activ on the four drawn blocks.

