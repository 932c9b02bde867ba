Datasheet
=========

The VCO is a differential Colpitts oscillator with current-current negative feedback in its core,
tuned by a 4-bit switched MIM bank and an sg13_lv MOS varactor, in IHP SG13G2. It drives two LO
pins through emitter followers and a divide-by-16 CML prescaler whose output feeds the PLL and the
band calibration logic. Every figure below comes from schematic simulations in ngspice with the
kit's devices, junction areas and estimated wire loads. None comes from an extracted layout yet,
and none from the behavioural model, which is not written yet.

Operation
---------

You raise ``en`` with ``vtune`` held at 0.75 V. The bias block starts the core, and the logic waits
``wait_cycles`` reference cycles, then searches the band code from the MSB down. Each step counts
``div_out`` edges over 2^``window_log2`` reference cycles and keeps the bit when the count reaches
``target``. After the search the logic counts the final code and its neighbour, keeps the nearer,
raises ``cal_done`` and holds the code. You then release ``vtune`` to the PLL. A higher code gives a
lower frequency, and a higher ``vtune`` gives a lower frequency too.

With ``manual`` high the band follows ``manual_code`` and the logic keeps counting for readback.
Every rising edge of ``en`` starts a new search. If no count returns within 2^``window_log2`` + 16
reference cycles, the search stops with ``cal_error`` and ``cal_done`` high.

Main curves
-----------

.. figure:: img/startup.png

   Tank swing after ``en`` rises, whole circuit with the logic at a 4-cycle window, from the
   ``startup`` bench of the sign-off run. The search starts on code 8 and holds it here.

.. figure:: img/band.png

   Band edges at both tuning ends, from the ``band`` bench of the sign-off run. The dashed lines
   are the specification's 5.20 and 5.80 GHz.

The plots are made by ``python3 doc/plots.py`` from the run folders of ``signoff run
signoff/vco.toml``.

Blocks
------

The figures in this table are typical, from the bench named in each row, in the sign-off run.
Sizes are design values.

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Typical figures (bench)
   * - core
     - Two npn13G2 followers (2 x Nx=8 a half), 1.84 pF base-emitter and emitter Colpitts
       capacitors with the Cf pair joined at a floating node, 25 + 32 ohm rppd sense resistor
       tapped and bypassed by 2 pF, 50 ohm tail resistors, Q3 Nx=2 fed back through a 30 to 1
       diode level shift, centre tap biased through 1.5 kohm with 1.84 pF
     - Q1 at 3.41 mA a half, core 7.09 mA, start-up margin 1.56 at code 15 (``margin``)
   * - coil
     - 1.0 nH differential, Q of 10 at 5.5 GHz, coupling 0.5 by default and 0 at the lowest
     - in-phase loop gain -4.1 at coupling 0 (``margin``)
   * - bank
     - 15 units of two 63 fF cap_cmim with a 36 um sg13_lv switch, binary weighted
     - 125 fF off, 23.9 fF step, Q of 50 at code 15 (``bank``)
   * - varactor
     - Two 22 um2 sg13_lv PMOS with the well on vtune, AC-coupled through 1.2 pF, gates biased at
       0.34 V through 7.5 kohm
     - 38 to 111 fF differential, Q of 22 or more (``varactor``)
   * - buffer
     - npn13G2 followers (Nx=2) on npn mirrors of 12 to 1 from a 100 uA reference
     - 456 mVpp or more into the prescaler at every corner (``band``)
   * - prescaler
     - Four NMOS CML divide-by-2 stages from dvdd, AC-coupled clocks
     - ratio error 0.010% at 7 GHz, 2.84 mA with the converter (``prescaler``)
   * - cml2cmos
     - Symmetrical OTA into two inverters on dvdd
     - 51% duty cycle (``prescaler``)
   * - bias
     - (avdd - Vsg) / R reference through a thick-oxide PMOS mirror, gated by en
     - 47.2 uA a unit, 34 at slow_cold and 62 at fast_hot (``bias``)

Known limits of this cut
------------------------

The largest voltage across an sg13_lv device's terminals is above the 1.32 V budget. It reaches
1.59 V at fast_hot in the prescaler's first clock pair, whose gates carry the buffer's full swing,
and 1.50 V in the bank's on switches while the tank's common mode falls from avdd when ``en``
rises. The core's current, and so its swing, doubles from slow_cold to fast_hot. The bias
reference spreads from 34 to 62 uA a unit over the corners. These items stand in
``signoff/pending``.
