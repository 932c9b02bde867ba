Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan only.
They worked cases by hand with the kit's model cards and simulated nothing. A second reading of the
plan added three cases (R2-1 to R2-3). The first cut on transistors was then read and run as a
whole, which added cases 11 to 17, and the drawn core's sign-off added R3-1 and R3-2. The plan for
the whole legal range and the drawn tank added cases 18 to 23, and the switched divider, which
changed the core's architecture, was reviewed on its own and added R4-1 to R4-6. A review of the
whole-range work, with the core extracted, added cases 24 to 28, and drawing the tank added 29. The table keeps each finding with its failing case, its
severity, the fix taken and the bench or run that covers it. A finding whose bench does not exist
yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_cold the emitter saw the sense resistor to a shared tail node, which was a
       differential ground, and D copied the carrier onto Q3's base. The hand loop ratio was
       0.56 to 0.78, so the core could not start at either band edge.
     - serious
     - Rf is tapped and the tap is bypassed to each half's own tail node F. Each half has its own
       tail resistor Rt. The Colpitts divider is at least 36% of each side's tank capacitance.
     - ``margin`` bench (``margin.diff_min`` at both band edges), band rows at every corner
   * - 2
     - The swing on Q3's and D's junctions was rectified, so the loop cut the core current from
       1.8 to 0.7 mA a half as the amplitude grew.
     - serious
     - D's cathode sits on the bypassed tap, so little carrier reaches either junction (see 12).
     - ``band`` bench, row ``carrier_free_loop``: average I_E1 at each band edge within 10% of its
       DC value (the whole-circuit start-up run cannot hold the DC operating point, because the
       logic's co-simulation does not survive a second analysis)
   * - 3
     - The noise reference held Q3's base at ground, which turns the held core into a latch with
       three DC solutions.
     - serious
     - The held case fixes Q3's base relative to its own emitter node F at its operating Vbe.
     - ``noise`` bench (``noise.held_ie1_error_pct`` within 1%)
   * - 4
     - With a 21 fF LSB the lowest band at fast_hot stayed above 5.20 GHz.
     - serious
     - LSB of 23.5 to 25 fF and a varactor of about 3 LSB.
     - ``band_low`` and ``band_high`` rows at every corner, ``bank_step`` at typical
   * - 5
     - A varactor tied straight to the tank saw up to 1.46 V across its thin oxide.
     - serious
     - The varactor is AC-coupled through MIM capacitors and biased through rppd resistors.
     - ``band`` bench prints ``band.lv_peak_v`` over the disabled state and the four band-edge runs
   * - 6
     - Calibration assumed a running oscillator, so a late en gave a short count or a handshake
       that never completed.
     - serious
     - The wait counts from en high, a handshake time-out ends the search with cal_error, and a
       search start flushes any window in flight.
     - logic bench cases for late en, dead div_out, reset in a window and an out-of-band target
   * - 7
     - Q1's collector-emitter voltage peaked at 1.505 V with fast passives at 1.575 V and -40 C,
       a crossing that CI does not run.
     - serious
     - Rt and Rc were checked at that crossing. A core transient from a scratch deck, not kept
       (ff, 1.575 V, -40 C, fast passives, code 0), peaked at 1.40 V.
     - ``vce_max`` row at every corner; the whole-circuit crossing runs are listed in
       ``signoff/pending``
   * - 8
     - From reset the first decision needed 1.15 us, which would not fit a whole-circuit run.
     - serious
     - wait_cycles and settle_cycles are inputs, and the transistor benches use 2, 2 and a 4-cycle
       window.
     - CPU time of each bench in the README
   * - 9
     - With a 4-cycle window the compare decision lay within one count of its target.
     - serious
     - The compare bench sets each target at least 3 counts from the expected count and runs one
       step that keeps its bit and one that drops it, each judged against the tank's own cycles.
     - ``compare`` bench
   * - 10
     - The Leeson estimate was about 1 dB optimistic and ignored the slow_cold amplitude.
     - minor
     - The estimate is made at every corner from that corner's loaded Q, amplitude and flicker
       corner.
     - ``phase_noise`` row from the ``model`` bench at every corner
   * - R2-1
     - With each Cf to ground and Cct grounding the centre tap, each half is a Colpitts
       oscillator of its own, and the en step kicks the in-phase mode far above kT/C.
     - serious
     - The two Cf are joined at a floating node, so the in-phase mode sees no Colpitts negative
       resistance. The coil is modelled with its lowest coupling.
     - ``margin`` bench (``margin.cm_max`` below 1 at every corner)
   * - R2-2
     - en falling mid-search and rising again could either leave the code unfinished or close the
       old window with a stale count.
     - serious
     - Every en rise starts a new search, and the count domain and handshake are cleared
       asynchronously at every search start, time-out and en fall.
     - logic bench case for en falling and rising mid-search
   * - R2-3
     - The LO pins had no stated load, so the swing into the prescaler was signed off with the
       pins open.
     - serious
     - The LO pins are specified for at most 50 fF a side, DC-coupled, and every whole-circuit
       bench loads them so. The followers carry about 1 mA a side, and the least swing into the
       prescaler with that load is 450 mVpp at slow_cold.
     - ``band.swing_min_mvpp`` with the load fitted
   * - 11
     - The noise bench fed D from a 10 kohm resistor, but the product fed it from two PMOS mirror
       outputs. With the product's feed the suppression fell to 0.6 dB at typical and -0.4 dB at
       fast_hot, because the mirror's flicker noise moves D's voltage and the loop copies it onto
       I_E1.
     - serious
     - D is fed through two 10 kohm rppd resistors behind one wide thick-oxide switch in deep
       triode, and the noise, loop and margin benches take D's feed from the bias block itself.
       The tail resistors went from 50 to 35 ohm, which leaves more drop across Rct and more loop
       gain at 1.425 V.
     - ``noise`` bench with two bias blocks, rows ``noise_suppression`` at every corner on the
       extracted core (``vco`` and ``vco_core``) and ``noise_mismatch`` over 10 samples; planted
       fault ``diode_fed_from_mirror``
   * - 12
     - Only D's junction capacitance tied idp to the bypassed tap, so part of the carrier on F
       reached Q3's base-emitter junction. 20 fF more on idp raised carrier_free_loop from 9.6 to
       11.0% at typical.
     - serious
     - A 0.6 pF MIM capacitor across D holds idp on the tap at the carrier.
     - ``carrier_free_loop`` at every corner on the extracted core
   * - 13
     - The varactor's gate bias was an unfiltered divider with 7.5 kohm gate resistors, and the
       tuning gain at vtune = 0.75 V was four times its average. That network alone gave about
       -102 dBc/Hz at 1 MHz.
     - serious
     - See the varactor section of the datasheet.
     - ``varactor_noise`` bench, row ``varactor_fm`` at every corner, and the total estimate in
       the ``model`` bench's ``phase_noise_total`` row
   * - 14
     - The top band edge was 1.1% above 5.80 GHz at slow_cold on the schematic, and the drawn core
       lowers the tank frequency by 1.2 to 2.1%.
     - serious
     - The band was re-centred and widened on the extracted core.
     - rows ``band_low_margin`` and ``band_high_margin`` at every corner on the extracted core, and
       the crossing runs
   * - 15
     - No bench dropped en while the circuit ran, the band bench's collector-emitter peak gated
       nothing, and the supply current was taken during the search.
     - serious
     - The ``toggle`` bench drops en while the tank oscillates and raises it again. The band
       bench's peak is a row. The start-up bench holds code 8 in manual mode, so the supply
       current is taken with the code held.
     - rows ``vce_band``, ``vce_toggle``, ``lv_stress_toggle`` and ``supply_current``
   * - 16
     - I_E1 is set by dVbe across a 32 ohm resistor, so each ohm of wire shared by D's cathode,
       Q3's emitter and Rf2 moves it by about 3%, and a capacitance-only extraction shows none.
     - serious
     - D's cathode and Q3's emitter reach Rf2's heads through their own wires. The drawn sense
       paths are estimated at 1.37 and 1.49 ohm in series with D and Q3, and no wire that carries
       Q1's current is shared with them.
     - ``make layout-sense`` (estimate) and ``make sense-run`` (band bench at slow_cold with the
       estimate added), recorded in the datasheet
   * - 17
     - Documents claimed more than was run: a whole calibration at three corners, carrier-free
       junctions, a varactor noise figure without its bias divider, accumulation mode, the lo_p
       level and the supply current's conditions, and a coil loss with a resistor's process corner.
     - minor
     - Each claim was corrected. The coil's loss has the aluminium temperature coefficient of the
       kit's wire model and no process corner.
     - README and datasheet
   * - R3-1
     - The varactor's sg13_lv PMOS ran in the kit's default mode, whose charge model has no channel
       resistance, so its Q was set only by the gate resistors. In the kit's RF mode the 0.5 um
       devices show a Q of 2.2 to 3.3 at 5.5 GHz.
     - serious
     - The varactor devices use the RF mode at 0.25 um, with a quarter less width, which gives a Q
       of 4 to 9.
     - ``varactor`` bench (``varactor.q_min``), and the ``margin`` and ``band`` benches, which
       carry the varactor's loss
   * - R3-2
     - The ``margin`` bench loaded the core with lossless capacitors in place of the bank and the
       varactor, so the start-up margin left out their loss.
     - serious
     - The bench loads the core with the real bank at codes 0 and 15 and the real varactor at the
       two tuning ends. The margin at code 15 at fast_hot on the extracted core is then 1.25, against 1.3, and the row
       stands open with its attempts in the design notes.
     - row ``startup_margin`` at every corner, listed in ``signoff/pending`` at fast_hot
   * - 18
     - The planted bank fault adds a unit to the bank's schematic. Once the bank is drawn, every
       bench that holds it simulates the extracted netlist, so the patched schematic would reach
       no run and the fault would not be caught.
     - serious
     - The bank is written flat with regular unit names, so that its layout script can count each
       bit's units from the schematic, and the fault's patch reaches the drawn bank through the
       layout's build target.
     - the fault check of ``msb_extra_unit.patch``, and ``tests/test_flat_blocks.py``, which counts
       the units with and without the patch
   * - 19
     - Save lists and stress checks named nodes inside the bank's nested units
       (``x1.xbank.xu00.xp``), which a flat extracted bank does not have.
     - serious
     - The bank is flat, and so are the varactor and the new divider. The save lists name the
       flat nets (``x1.xbank.xp3_0``).
     - ``band`` bench at every corner with every stress row printed, and
       ``tests/test_flat_blocks.py``
   * - 20
     - The ``varactor_noise`` deck read each gate resistor's noise by its instance name inside the
       varactor, which extraction renumbers, and the model bench runs the same deck.
     - serious
     - The deck takes the gate-resistor noise from an equal resistor outside the cell, and a test
       checks that the copy equals every gate resistor and that no bench reads a device inside the
       bank or the varactor.
     - ``varactor_noise`` and ``model`` benches, ``tests/test_flat_blocks.py``
   * - 21
     - A crossing row on the margin bench with a bound of 1 would pass at 1.03, while code 15
       needs about 1.08 to grow from a kT/C kick within the band bench's window.
     - serious
     - The slow-hot-low crossing is judged by the band bench's edges and swing, and the margin
       bench there is held to 1.3 as at the corners. Code 15 now starts there (556 mVpp); its
       margin of 1.11 stands as out of reach with three attempts at that crossing (case 25).
     - rows ``band_low_slow_hot_low``, ``band_high_slow_hot_low``,
       ``band_high_margin_slow_hot_low``, ``swing_slow_hot_low`` and
       ``startup_margin_slow_hot_low``
   * - 22
     - ``at`` cannot change a process corner, and a supply change in ``at`` leaves vlogic at the
       corner's value.
     - minor
     - Every crossing row that moves vdd sets vlogic with it. The two mixed crossings stay in
       ``make crossings``, where no row fails after the divider change, so no corner of the
       project's own is added to CI.
     - row ``startup_margin_fast_hot_low``, and ``doc/crossings.rst``
   * - 23
     - The CI budget was spent before the crossing rows were added: 22 + 11 + 0.5 minutes.
     - minor
     - The ``compare`` bench runs its two search steps as two runs side by side, and the model
       bench ends its calibration when the search ends. Three tank transients at a time in each
       model run overloaded the cores until other benches timed out, so they now run one at a
       time.
     - the wall time of ``.ci/run`` on a clean clone, in the README
   * - R4-1
     - With the divider, the margin at the slow-hot-low crossing is 1.11, which only just starts
       code 15 from a kT/C kick, and the crossing's margin row misses 1.3.
     - serious
     - The band bench is the judge of start-up there, and it swings 556 mVpp or more at every
       band edge. The margin row stands as out of reach with three attempts and its bound
       (case 25).
     - rows ``swing_slow_hot_low`` and ``startup_margin_slow_hot_low``
   * - R4-2
     - With 12 um pull-downs, the divider's switch saw 1.34 V from gate to node when en rose at
       fast_hot with -40 C, because the emitters fall by about 0.6 V and the unit capacitors
       carry the step onto the switch.
     - serious
     - The switch has its own gate inverter, 36 um pull-downs and a 20 kohm off-state bias,
       which give 1.30 V.
     - rows ``lv_stress_band_fast_cold_high`` and ``lv_stress_toggle_fast_cold_high``
   * - R4-3
     - An off divider's nodes fell to 0 V when en rose and took about 0.3 us to return to their
       bias, and the step pulled the bit line 0.36 V below gnd.
     - minor
     - The 20 kohm bias returns them within about 40 ns, and the switch's own inverter takes the
       coupled step off the bit line, which dips 0.14 V.
     - ``band`` and ``toggle`` benches, which start from en low
   * - R4-4
     - The divider's switch gives the unit a Q of 10 to 15, and the model's Q deck leaves the
       divider out, so the Leeson estimate at codes 8 and up leaves out that loss.
     - minor
     - A wider switch raises the in-phase loop gain (design notes), so the switch stays at 300
       um. The model's Q deck now holds the core's Colpitts capacitors and the divider with bit
       3 as the code has it, so the estimate carries the switch's loss.
     - ``model`` bench's ``phase_noise`` rows
   * - R4-5
     - The loop from one emitter plate through the divider to the other is about 200 um long,
       0.1 nH or so, which a capacitance-only extraction cannot show. It raises the unit's
       capacitance by about a tenth and would close the overlap of bands 7 and 8.
     - serious
     - The loop estimate, 50 pH a side, sits in series between the core's emitters and the
       divider, and its capacitors were sized with it. The divider's layout must keep its loop
       at or below the estimate (case 24).
     - ``model`` bench's ``band_overlap`` and the ``model_bands`` bench's ``band_overlap_fit``
   * - R4-6
     - The bit-3 line carried more gate than the logic's output cell is rated for.
     - minor
     - The divider's switch takes its own inverter, so the line carries three bank units and two
       small inputs, less than before the change.
     - ``band`` bench's stress rows
   * - 24
     - The divider's cell carried the loop's 50 pH a side as a wire load. A drawn cell loses its
       wire loads and Magic extracts no inductance, so the loop would vanish from every bench
       once the divider is drawn. By hand the loop raises the unit's capacitance by 8% at
       4.6 GHz and 15% at 6.1 GHz, about half a band step on bit 3.
     - serious
     - The loop's inductance sits at the level that joins the core and the divider, in
       ``vco_analog`` and in the ``margin``, ``noise`` and ``loop`` benches, which join them
       themselves, and in the model's Q deck. The divider's cell holds no inductor. Once the
       divider is drawn, its layout script gives the value from the drawn loop. The drawn loop
       gives 42.8 pH, self and mutual terms of its segments, so 21.4 pH a side.
     - ``tests/test_divider_loop.py``, which fails when a netlist that joins the core and the
       divider has no series inductance between them, ``tests/test_divider_layout.py``, which
       fails when the netlist's value differs from the drawing's, and the band overlap rows
   * - 25
     - ``startup_margin_slow_hot_low`` (1.11 against 1.3) listed five attempts, four of them at
       fast_hot on the circuit before the divider and the fifth the design that was kept. Its
       bound left out the emitter's resistive load and the switch's loss, and its text argued
       that more core current would reach the row.
     - serious
     - Three attempts at that crossing on this circuit, each a patched copy against the project
       on the schematic: an eighth of D's feed gave 1.36 but left 2.6 dB of noise suppression
       and no CCNF loop crossing at the fast-hot-low crossing, a 50 ohm Rf1 gave 1.18 and a
       larger C1 against the emitter half gave 1.16. With the emitter's 66 ohm load and the
       switch's 1.34 ohm the bound is 1.46 at 0.19 S, 1.73 times today's core current, about
       17.5 mA of supply at typical. No change is taken, and the row stays out of reach.
     - ``signoff sim signoff/vco.toml margin --corner slow_cold --at temp=85`` and the attempt
       records of row ``startup_margin_slow_hot_low``
   * - 26
     - The model held one varactor table, taken at the amplitude of the code nearest 5.5 GHz,
       and its tuning range within a band fell 4 to 9% short of the transistors', most with bit
       3 on. At fast_hot the transistors overlapped bands 7 and 8 by 55% of a step where the
       model gave 32%. The agreement row checked only mid tuning.
     - serious
     - Each band takes a tuning gain k(code), from varactor tables at each transient code's
       amplitude and from transients at both tuning ends of codes 4, 10 and 13. The tables
       alone closed only part of the gap, so the varactor's own curve is not the whole gain.
     - rows ``model_tuning_range`` (3%) and ``model_tuning_ends`` (0.5%), transistors at both
       tuning ends of codes 0, 8 and 15 at every corner
   * - 27
     - The varactor's start-up clamps must conduct in the start-up dip and stay off at the
       running troughs, a window narrower than the threshold's spread.
     - minor
     - None. The review measured the gate's mean move by at most 13 mV at fast_hot and at
       fast_hot with -40 C, codes 5 and 12 at three tuning voltages, and the clamps' fixed
       capacitance cuts the range by 0.7 to 1.5%, which the band rows hold.
     - the review's runs, not repeated here, and the band and model rows
   * - 28
     - The nearest-code step from 7 to 8 switches bit 3 on while the tank runs, and the
       divider's pull-downs kick the emitters. Only dropping bit 3 was simulated.
     - minor
     - None. The review stepped code 7 to 8 and back while running at fast_hot with -40 C at
       vtune 0.2 and 1.3 V: 1.466 V largest npn collector-emitter voltage, 1.306 V on an
       sg13_lv pair, amplitude 0.97 of its value before. Keep the case when the tank is drawn.
     - the review's runs, not repeated here
   * - 29
     - The tank's budget leaves out the drawn tank. Drawn and extracted, the bank adds about
       96 fF differential off and loses a sixth of its step, the varactor's coupling plates add
       about 32 fF at its least, and the divider's open switch 66 fF across the emitters. With
       all three extracted the band at the slow-hot-low crossing is about 8% low and spans 1.216
       to 1, short of the about 1.24 that the corners need.
     - serious
     - Open. Each block is signed off on its own configuration, and ``signoff/vco.toml`` runs
       them as schematics until the tank is budgeted again: unit capacitors at the bank's rails,
       the varactor's coupling plates and the coil sized on the extraction.
     - the band bench with the three layout keys set, pending row ``tank-extracted``
