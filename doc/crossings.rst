Crossings
=========

The sign-off runs the VCO at three corners. The specification's ranges allow more, so ``make
crossings`` runs each block's benches once at five crossing corners, outside CI. The
configuration ``crossings/vco.toml`` includes the sign-off configuration and adds the corners
below, and the varactor's own transient stress bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - npn13G2
     - avdd, dvdd
     - Temperature
   * - slow_mos_fast_rc
     - ss
     - bcs
     - wcs
     - 1.5 V, 1.2 V
     - 27 C
   * - fast_mos_slow_rc
     - ff
     - wcs
     - bcs
     - 1.5 V, 1.2 V
     - 27 C
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.425 V, 1.14 V
     - 85 C
   * - slow_hot_low
     - ss
     - wcs
     - wcs
     - 1.425 V, 1.14 V
     - 85 C
   * - fast_rc_high_cold
     - ff
     - bcs
     - bcs
     - 1.575 V, 1.26 V
     - -40 C

The run
-------

The figures below come from ``make crossings`` on this revision, run on 2026-12-23, which called
``signoff sim crossings/vco.toml`` with the eleven benches at the five crossings on six cores and
took about 25 minutes of wall time. The core ran as its extracted netlist and every other block
as its schematic.

The benches run are ``bias``, ``bank``, ``varactor``, ``varactor_noise``, ``varactor_stress``,
``noise``, ``loop``, ``margin``, ``prescaler``, ``band`` and ``toggle``, each once at every
crossing, with the core's extracted netlist. The whole-circuit ``startup`` and ``compare`` benches
and the logic's benches were not run at the crossings, because the ``band`` and ``toggle`` benches
cover the same analog top level in a fraction of the time.

.. include:: crossings_table.rst

Findings
--------

Every row is met at every crossing except the cases below. Each stands in ``signoff/pending``
under the key named, and none was mended in this revision.

Code 15 does not start at slow_hot_low (``crossing-slow-hot-low``)
   With slow transistors, wcs passives, 85 C and 1.425 V, code 15 swings 4 mVpp into the
   prescaler at vtune 1.3 V and 94 mVpp at 0.2 V in the ``band`` bench, and the ``toggle`` bench
   restarts it to 0.01 of its amplitude. The ``margin`` bench gives 0.95 there, at 4.6 GHz. The
   coil's series loss gives a Q of about 7 at that frequency and temperature, and the Colpitts
   divider can supply a negative conductance of only about omega Cs / 2. The bank's Q at code 15
   is also 36.7 there, below the 40 of its row, because the switches' gates see 1.14 V. The band
   reaches 5.20 GHz near code 7 at this crossing, so codes 12 to 15 lie below any frequency asked
   of the VCO. A code that does not oscillate counts zero, and the search drops its bit as too
   slow. Code 0 swings 562 mVpp.

Start-up margin below 1.3 (``crossing-margin``)
   The margin at code 15 is 1.27 at fast_mos_slow_rc and 1.21 at fast_hot_low, for the reason
   given under the ``startup_margin`` row at fast_hot in the design notes. The ``band`` bench
   swings 669 and 743 mVpp at these crossings.

Voltage peaks at fast_rc_high_cold (``crossing-fast-rc-high-cold``)
   With fast transistors, bcs passives, -40 C and 1.575 V, the buffer's followers see 1.53 V from
   collector to emitter at the swing's trough, in the ``band`` and ``toggle`` benches. The cold
   Vbe lowers the outputs while the supply is at its highest. The varactor's section-2 gate and
   its shunt see 1.35 V in the ``band`` and ``varactor_stress`` benches. Two fixes were tried on
   scratch copies and dropped. Collector resistors of 80 ohm gave 1.52 V, because the follower's
   current falls at the trough. Thick-oxide gate shunts let the varactor's gates recover more
   slowly after en rises, which put 1.39 V on the varactor devices.
