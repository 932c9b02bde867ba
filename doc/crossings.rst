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
ran as its extracted netlist and every other block as its schematic.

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

FINDINGS
