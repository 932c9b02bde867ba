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

The figures below come from ``make crossings`` on commit 0b81611 with the crossing script of the
commit that follows it, run on 2026-12-24. It called ``signoff sim crossings/vco.toml`` once a
crossing, each at the crossing's own temperature and supplies and on one core, five crossings
side by side. Part of the run shared the machine with the CI run named in the README. The core
ran as its extracted netlist and every other block as its schematic. It was not run again on
commit 3356009, whose circuits differ only in where the divider's loop inductance is written, which
moves 5 fF of estimated wire load to the divider's side of the loop.

The benches run are ``bias``, ``bank``, ``varactor``, ``varactor_noise``, ``varactor_stress``,
``noise``, ``loop``, ``margin``, ``prescaler``, ``band`` and ``toggle``, each once at every
crossing. The whole-circuit ``startup`` and ``compare`` benches and the logic's benches were not
run at the crossings, because the ``band`` and ``toggle`` benches cover the same analog top level
in a fraction of the time. The sign-off's own crossing rows, which move a signed-off corner with
``at``, are judged in CI and listed in the README. In this table they appear once more at each
crossing, since ``signoff sim`` judges every row at the corners that it runs.

.. include:: crossings_table.rst

Findings
--------

Every row is met at every crossing except the start-up margin at slow_hot_low, which stands in ``signoff/pending`` as out of reach, so the three crossing items of
the earlier run are closed.

Code 15 starts at slow_hot_low
   With bit 3 partly switched through the core's divider, the ``margin`` bench gives 1.11 at code
   15, where it gave 0.95, and the ``band`` bench swings 555 mVpp or more at every band edge, with
   the top edge 1.2% above 5.80 GHz. The ``toggle`` bench restarts code 15 to 0.69 of its amplitude
   within its window, where it gave 0.01. The bank's Q at code 15 is 41.1. The margin still misses
   the project's 1.3, for the reason given in the design notes, and the sign-off judges it at this
   crossing as ``startup_margin_slow_hot_low``.

Start-up margin at the other crossings
   The ``margin`` bench gives 1.79 at slow_mos_fast_rc, 1.55 at fast_mos_slow_rc and 1.57 at
   fast_hot_low, where the earlier run gave 1.27 at fast_mos_slow_rc and 1.21 at fast_hot_low. The
   noise suppression at fast_hot_low, the least of all, is 7.1 dB.

Voltage peaks at fast_rc_high_cold
   With the buffer's followers on a shared decoupled collector node and start-up clamps on the
   varactor's gates, the ``band`` bench gives 1.474 V collector to emitter, on the followers and on
   the core's Q3, and 1.308 V on an own sg13_lv device, where it gave 1.53 and 1.35 V.

The mixed crossings slow_mos_fast_rc and fast_mos_slow_rc cannot be reached with ``at`` and have
no row in CI, since no row fails there.
