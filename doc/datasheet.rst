Datasheet
=========

The VCO is a differential Colpitts oscillator with current-current negative feedback in its core,
tuned by a 4-bit band code and an sg13_lv MOS varactor, in IHP SG13G2. Bits 0 to 2 switch MIM units
across the tank, and bit 3 switches three more units there and a capacitor pair across the core's
emitters, which enlarges the Colpitts divider at the low codes where the tank needs it most. It drives two LO
pins through emitter followers and a divide-by-16 CML prescaler whose output feeds the PLL and the
band calibration logic. The core is drawn, and the sign-off runs its rows on the core's extracted
netlist with every other block as a schematic. Every figure below comes from ngspice with the kit's
devices, junction areas and estimated wire loads, except those of the model section, which come
from the Verilog-A model with its parameters taken from transistor runs at the same corner.

Operation
---------

Hold ``en`` low while avdd and dvdd ramp up, and raise it once they have settled. The start-up
time and the device-voltage figures are for ``en`` raised from the operating point with ``en``
low.

You raise ``en`` with ``vtune`` held at 0.75 V. The bias block starts the core, and the logic waits
``wait_cycles`` reference cycles, then searches the band code from the MSB down. Each step counts
``div_out`` edges over 2^``window_log2`` reference cycles and keeps the bit when the count reaches
``target``. After the search the logic counts the final code and its neighbour, keeps the nearer,
raises ``cal_done`` and holds the code. You then release ``vtune`` to the PLL. A higher code gives a
lower frequency, and a higher ``vtune`` gives a lower frequency too.

With ``manual`` high the band follows ``manual_code`` and the logic keeps counting for readback.
Every rising edge of ``en`` starts a new search. If no count returns within 2^``window_log2`` + 16
reference cycles, the search stops with ``cal_error`` and ``cal_done`` high. When ``en`` falls the
core, buffer and prescaler stop and their nodes rest at the supplies. The ``toggle`` bench drops
``en`` while the core oscillates and raises it again, and every device stays inside its voltage
budget.

Main curves
-----------

.. figure:: img/startup.png

   Tank swing after ``en`` rises, whole circuit with the logic in manual mode holding code 8, from
   the ``startup`` bench of the sign-off run, on the extracted core.

.. figure:: img/band.png

   Band edges at both tuning ends, from the ``band`` bench of the sign-off run, on the extracted
   core. The dashed lines are the specification's 5.20 and 5.80 GHz.

.. figure:: img/tuning.png

   Frequency against vtune for every band at the three corners. The lines are the model with the
   parameters that the ``model`` bench of the sign-off run wrote at each corner, and the crosses
   are that bench's transistor runs with the core extracted.

.. figure:: img/phase_noise.png

   Phase noise estimate against offset at typical at the calibrated code, with its terms: the
   Leeson estimate's white part and its flicker part from the model's parameters, and the
   varactor bias network's FM term from the ``varactor_noise`` deck's swept densities in the same
   run. In a PLL the loop suppresses the FM term below its bandwidth.

.. figure:: img/swing.png

   Differential swing at ``lo_p`` and ``lo_n`` into the prescaler against the band code, from
   the ``model`` bench's transistor runs of the sign-off run with the core extracted. The dots
   are at vtune 0.75 V and the crosses at 0.2 and 1.3 V. The dashed line is the specification's
   400 mVpp.

The plots and the generated tables below are made by ``python3 doc/plots.py`` from the run folders
of ``signoff run signoff/vco.toml``.

Tuning gain
-----------

Each band's tuning gain at vtune 0.75 V, from the model at each corner, in MHz/V. The gain of a
PLL's VCO is negative here, since the frequency falls as vtune rises, and the table gives its
magnitude. The table holds for the bank, the varactor and the divider as schematics. The drawn
tank's extra fixed capacitance and the varactor's smaller extracted range lower every band's gain
markedly (``signoff/pending``, row tank-extracted).

.. include:: gain_table.rst

Blocks
------

The figures in this table are typical, from the bench named in each row, in the sign-off run
named in the README. The ``varactor`` and ``bias`` benches, which no row reads, come from
``signoff sim`` runs of the same circuits.
Sizes are design values.

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Typical figures (bench)
   * - core
     - Two npn13G2 followers (2 x Nx=8 a half), 1.84 pF base-emitter and emitter Colpitts
       capacitors with the Cf pair joined at a floating node, 25 + 32 ohm rppd sense resistor
       tapped and bypassed by 2 pF, 35 ohm tail resistors, Q3 Nx=2 fed back through a 30 to 1
       diode level shift bypassed by 0.6 pF, centre tap biased through 1.5 kohm with 1.84 pF
     - Q1 at 3.39 mA a half, core 7.01 mA, start-up margin 1.67 at code 15 (``margin``)
   * - divider
     - Two 1.73 pF cap_cmim across the Q1 emitters with a 300 um sg13_lv switch between them,
       36 um pull-downs and its own gate inverter, switched by bit 3, reached from the emitters
       through 21.4 pH a side of loop inductance, computed from the drawn loop, that ``vco_analog``
       holds
     - 87 fF off, 967 fF on, Q of 14 at 5.5 GHz (``bank``)
   * - coil
     - 0.930 nH differential, Q of 10 at 5.5 GHz and 27 C, coupling 0.5 by default and 0 at the
       lowest
     - in-phase loop gain -0.24 at coupling 0 (``margin``)
   * - bank
     - 10 units of two 86 fF cap_cmim with a 54 um sg13_lv switch and two small pull-downs, one,
       two and four for bits 0 to 2 and three for bit 3
     - 123 fF off, 31.0 fF step, Q of 57 at code 15 (``bank``)
   * - varactor
     - Three sections of two sg13_lv PMOS (0.25 um, 13 to 16 um wide) with the well on vtune,
       AC-coupled through 2.1 pF, gates biased from filtered nodes staggered by about 0.3 V, with
       start-up clamps on the gates of sections 1 and 2
     - 43 to 101 fF differential, least Q 5.3, 0.14 GHz/V at vtune 0.75 V (``varactor``)
   * - buffer
     - npn13G2 followers (Nx=2) on npn mirrors of 12 to 1 from a 100 uA reference, their
       collectors on one node 46 ohm below avdd, held by 4 pF
     - 450 mVpp or more into the prescaler at every corner (``band``)
   * - prescaler
     - Four NMOS CML divide-by-2 stages from dvdd, AC-coupled clocks, the first biased from its
       own input and dvdd
     - ratio error 0.009% at 7 GHz, 2.91 mA with the converter (``prescaler``)
   * - cml2cmos
     - Symmetrical OTA into two inverters on dvdd
     - 51% duty cycle (``prescaler``)
   * - bias
     - (avdd - Vsg) / R reference through a thick-oxide PMOS mirror, gated by en, with D fed
       through rppd resistors behind an 80 um thick-oxide switch
     - 47.6 uA a unit, 34 at slow_cold and 63 at fast_hot (``bias``)

Model and calibration
---------------------

The ``model`` bench fits the Verilog-A model to transistor runs at each corner, with the core
extracted, and then calibrates the real logic against it (``doc/model.rst``). The figures are from
the sign-off run named in the README.

.. include:: model_table.rst

The specification's phase noise row is the Leeson estimate alone. The total with the varactor's FM
term is the project's own row and the figure to use in a budget. Both are estimates: ngspice has no
periodic noise analysis, the noise factor comes from the linearised circuit at rest and leaves
out the core's switching, and a large-signal noise factor of 10 dB would cost 3 to 5 dB.

PLL figures
-----------

These are the figures that you need first when you close a PLL around the VCO. All come from one
run of ``make datasheet-runs`` (``python3 -m scripts.datasheet_runs``) at commit a99f8ca, which runs
``signoff sim`` on ``datasheet/vco.toml``. That configuration includes the sign-off configuration,
so the core runs as extracted from ``build/gds/core.gds`` and every other block is a schematic
with estimated wire loads. The process is typical, the band code is 5 and vtune is 0.75 V,
and each run is a transistor run of the analog top level with the code driven through the
logic's output cells. Code 5 is the calibrated code at typical, since the ``model`` bench of the
same revision (``signoff sim signoff/vco.toml model --corner typical``) ends its calibration on
code 5 at 5.524 GHz (model), and the transistor run at 27 C puts code 5 at 5.531 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Conditions
     - Run and wall time
   * - Pushing by avdd
     - 73.4 MHz/V
     - 5.52498 GHz at 1.425 V and 5.53599 GHz at 1.575 V, dvdd 1.2 V, 27 C
     - ``pll_tank``, ``--at vdd=1.425,1.575``, 11 min for both on two cores
   * - Drift of the calibrated band, (f(85) - f(-40)) / (f(27) x 125 K)
     - +8.4 ppm/K
     - 5.52314, 5.53077 and 5.52897 GHz at -40, 27 and 85 C, 1.5 V
     - ``pll_tank``, ``--at temp=-40,27,85``, 21 min for the three on two cores
   * - Settling to 0.1 % of the running frequency after en rises
     - 839 ns
     - from en low, against 5.53077 GHz, the running frequency at 27 C
     - ``settle`` and the 27 C run of ``pll_tank``, 37 min on one core
   * - Margin that ``wait_cycles`` = 32 leaves (800 ns)
     - -39 ns
     - as above
     - as above
   * - Least ``wait_cycles`` that covers the settling
     - 34 (850 ns)
     - 40 MHz reference
     - as above

Each command is ``signoff sim datasheet/vco.toml BENCH --corner typical --samples 0`` with the
settings named in the table. The run folders are under ``build/datasheet``.

The ``pll_tank`` bench holds ``en`` high from the operating point on and kicks the tank by about
0.4 V, runs 300 ns and takes the mean frequency of the last 100 ns. The two halves of that
stretch differ by 7 to 14 ppm in four runs and by 42 ppm at 27 C and 1.5 V, where the 10 ns means
scatter by up to 45 ppm. The frequency does not vary monotonically with temperature. It rises by
0.14 % from -40 to 27 C and falls by 0.03 % from 27 to 85 C, so the drift figure is a chord
of a curve whose slope is about +21 ppm/K below 27 C and -6 ppm/K above. The pushing of 73 MHz/V is 1.3 % of the carrier
per volt, so 10 mV of avdd ripple moves the carrier by about 0.7 MHz.

The ``settle`` bench starts from ``en`` low and raises it at 2 ns through the 100 ohm source of the
whole-circuit benches, with a seeded kT/C kick, and runs 1 us. Its post script times the frequency
over a sliding window of eight cycles, stamped at the window's end. Against the mean of its own
last 200 ns it settles within 0.1 % in 221 ns, but that stretch is not flat: its halves differ by
75 ppm, and the run ends at 5.52579 GHz, still rising by about 40 ppm every 50 ns. The varactor's
first gate bias, which the ``en`` step pulls down, still sits at 141 mV over the last 200 ns
against 199 mV before ``en``. It is the likely slow state, since its follower can only source
current into its 8 pF. The settling time in the table is therefore
taken against the running frequency of the ``pll_tank`` run at the same corner and temperature,
which starts with those nodes at their operating point, and the window noise of about 40 ppm
makes it uncertain by some tens of ns. The post script now refuses a final stretch whose halves
differ by more than 20 ppm, so the settle bench's own figure would fail at this length. The bench
was not run again after that change. The settling stays open in the pending list until a run of
several microseconds sets the final value.

The default ``wait_cycles`` of 32 does not cover the settling on its own. The first count window
opens only after the two-stage synchroniser, the 32 wait cycles and the 8 ``settle_cycles``, about
42 reference cycles or 1.05 us after ``en``, when the frequency lies within 0.1 % of its running
value, but it still lies up to 0.09 % below that value while the 6.4 us window counts. If you
lower ``settle_cycles``, keep ``wait_cycles`` at 34 or more.

Logic
-----

``band_cal`` goes through the kit's stock OpenROAD flow to a routed block of 1431 cells on a die of
259 by 259 um (``doc/flow.rst``). In the ``flow`` bench of the sign-off run named in the README, at
the slow and fast Liberty corners with a 5 % derate the worst
setup slack is 0.040 ns and the worst hold slack 0.063 ns against a 2.2 ns divided clock, with no
detailed-route violation. The flow's power report gives 3.14 mW at typical while the logic counts,
an upper bound that takes every data net as toggling on a fifth of the divided clock's cycles. That
is 2.6 mA from dvdd, the logic's share beside the 12.2 mA supply row, which leaves the logic out.

.. figure:: img/logic.png
   :width: 50%

   The routed logic, from ``doc/img/logic_plot.py``.

Varactor
--------

The varactor works in depletion and inversion, not in accumulation. The kit's sg13_lv PMOS has a
p+ gate, so its flat band lies about 1 V above the well, and a gate on the tank side would reach
accumulation only with the tank well above vtune. The well, source and drain sit on vtune and the
AC-coupled gates sit below it, so capacitance rises with vtune as the channel inverts, and the
frequency falls. Each of the three sections steps at its own vtune, which flattens the tuning
gain. The gate biases are filtered far below 1 MHz, so that their noise adds little FM noise
(``varactor_noise`` bench of the sign-off run, -118.3 dBc/Hz at 1 MHz at slow_cold, its worst
corner).

The varactor devices use the kit's RF mode, which models the channel's and the well's resistance.
In the default mode the devices show no channel loss at all. Their Q is 4 to 9 at 5.5 GHz, and
the ``margin`` and ``band`` benches carry their loss.

Coil
----

The coil is a lumped model outside the drawn core. Its loss is a series resistor of 1.61 ohm a
half, which gives a Q of 10 at 5.5 GHz and 27 C. The resistor follows the temperature coefficient
of the kit's aluminium wire model, 3.53e-3 per K, and takes no resistor process corner, as a drawn
coil's metal would not. By the model's own equation its Q is about 7.9 at 85 C and 5.2 GHz. The coupling between the halves
is 0.5 by default, and the benches of the in-phase mode set it to 0.

Layout
------

The core is drawn by ``layout/core.py`` from the kit's PCells and is 302 by 118 um. The two halves
mirror each other about the centre line, and in each half D and Q3 sit side by side about 62 um
from the middle of the Q1 pair. ``make layout`` writes ``build/gds/core.gds`` and ``make
layout-png`` the picture below. The sign-off configuration ``signoff/vco_core.toml`` runs DRC,
LVS and the noise row on the extracted core alone.

.. figure:: img/core_layout.png

   The drawn core, from ``layout/plot.py``.

D's cathode, Q3's emitter and Rf2's two heads are Kelvin connected, so the Q1 emitter current
does not flow in the sense wires. ``make layout-sense`` prints each sense wire's resistance from
the drawn widths, lengths and via counts with the kit's typical sheet and via resistances.

.. list-table::
   :header-rows: 1

   * - Sense net
     - Series resistance
     - Shift of I_E1
   * - D's cathode to Rf2's top head
     - 1.37 ohm
     - -0.067 %
   * - Q3's emitter to Rf2's bottom head
     - 1.49 ohm
     - +0.146 %
   * - force plates spread between Rf1, Cb, Rt and the resistor heads
     - 0.020 and 0.035 ohm
     - -0.062 and -0.110 %

Together they shift I_E1 by -0.09% at typical, where a single shared ohm would shift it by 3.1%. ``make sense-run`` adds these resistances to the core's
schematic and runs the ``band`` bench at slow_cold on that copy and on the project, side by side.
In its last run, on the schematic before the divider was added and not repeated since, both copies gave 6.002 and 4.592 GHz at the band
edges, 439.07 and 439.11 mVpp of least swing, and a carrier shift of I_E1 of 5.49 and 5.45%, so
the drawn sense wires move no band row.

Known limits of this cut
------------------------

The small-signal start-up margin at code 15 is 1.11 at the slow-hot-low crossing (slow
transistors, wcs passives, 85 C and 1.425 V) against the project's 1.3, although code 15 starts
there and swings 555 mVpp in the ``band`` bench. With the emitter's 66 ohm load and the divider
switch's loss, the Colpitts bound there is 1.46 at 1.73 times today's core current, which would
take the supply current at typical to about 17.5 mA. The bound comes by hand from the ``margin``,
``noise`` and ``bank`` benches at that crossing on the extracted core, and the attempts ran on the
schematic, as their records in ``signoff/attempts/`` say. More core current from D's feed reaches 1.3
but costs the noise suppression and the CCNF loop's crossing at the fast-hot-low crossing, so the
row stands out of reach with three recorded attempts. The core's current, and so its swing,
nearly doubles from slow_cold to fast_hot, and the bias reference spreads from 34 to 63 uA a unit
over the corners. The bank, the varactor and the divider are drawn and signed off on their own
configurations, but the whole-circuit rows still run them as schematics, because the drawn tank
does not hold the band yet (README, Drawn blocks). On the drawn tank the calibration fails at
slow_cold, because 5.50 GHz then lies above the highest band, and bands 7 and 8 overlap by less
than 20% of a step at fast_hot. The divider's loop inductance, 21.4 pH a side,
comes from its drawing.
The crossings are recorded in
``doc/crossings.rst``, and every open item stands in ``signoff/pending``.
