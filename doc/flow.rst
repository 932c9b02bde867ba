Logic flow
==========

The band calibration logic, module ``band_cal``, is the only digital block of the VCO. It runs from
dvdd at 1.2 V on two clocks, the 40 MHz reference ``ref_clk`` and ``div_clk``, the VCO divided by
16, which reaches 409 MHz at the fast corner. The logic is taken through the kit's stock
OpenROAD-flow-scripts flow on the ``ihp-sg13g2`` platform, from synthesis to a routed GDS, and is
then timed at the platform's slow and fast Liberty corners.

Running the flow
----------------

You run ``make flow-bench``. When the RTL or a file under ``flow/`` has changed, the target runs
``flow/run.sh``, which takes the design from synthesis through floorplan, placement, clock tree,
global and detailed routing into ``build/flow``, on two cores. The script then times the routed
design once at each corner in a session of its own, with the extracted parasitics, and writes the
reports to ``build/flow/sta``. The bench reads those reports and prints four figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``setup_slack_ns``
     - worst setup, recovery and clock gating slack of the slow and fast corners
   * - ``hold_slack_ns``
     - worst hold, removal and clock gating slack of the slow and fast corners
   * - ``route_violations``
     - violations left by the detailed router's last iteration
   * - ``power_typ_mw``
     - total power at the typical corner

A failed flow stage, a missing report or a line that does not parse ends the bench with a non-zero
exit and no figure. ``make logic-plot`` draws the routed layout into ``doc/img/logic.png`` with
KLayout.

.. image:: img/logic.png
   :width: 60%

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - the stock flow repairs both at once
   * - Core utilisation, density
     - 35 %, 0.60
     - room for the repair buffers
   * - Clock tree
     - leaf clusters of 8, buffers every 100 um
     - Liberty's fanout limit of 8 binds the tree too
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - on the cells' site and row grid
   * - Global routing adjustment
     - 0.3
     - leaves the detailed router room
   * - Fill cells
     - fill_1 and fill_2, no decap cells
     - the sign-off tool's closing notes for this kit advise fill without decap cells
   * - Setup repair moves
     - no new buffers
     - buffering chained five buffers into the count path and slowed it

Synthesis reads the RTL with Yosys's slang frontend. The enable latch of the count clock gate has a
reset in the RTL, and the frontend gives a plain latch, so the netlist holds an ``sg13g2_dlhq_1``
whose gate is a NAND of ``rst_n`` and ``div_clk``. It is transparent while ``div_clk`` is low or
reset is held, as the RTL asks.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - ``ref_clk``
     - 25 ns
     - 40 MHz reference
   * - ``div_clk``
     - 2.2 ns
     - 455 MHz, 10 % above the fastest divided VCO
   * - Clock groups
     - ``ref_clk`` and ``div_clk`` asynchronous
     - unrelated sources, every crossing has a synchroniser or a handshake
   * - Uncertainty
     - 50 ps for setup and for hold
     - both clocks' jitter is far smaller
   * - Derates
     - 0.95 early, 1.05 late, on cells and nets
     - on-chip variation
   * - ``count_clear_n``
     - false path into the count domain
     - the window enable is low whenever the clear is released, so no count flop changes state
   * - Enable latch
     - no time borrowing
     - ``count_clock_on`` changes only while the count domain is idle or cleared
   * - Static inputs
     - false paths from ``target``, ``window_log2``, ``wait_cycles``, ``settle_cycles`` and
       ``manual_code``
     - held still while a search or a readback runs
   * - Other inputs and the outputs
     - 5 ns against ``ref_clk``, 0 ns minimum, ``sg13g2_buf_4`` drive, 10 fF load
     - a fifth of the reference period outside the block

The count clock is ``div_clk`` through the AND gate behind the enable latch, and keeps
``div_clk``'s name. OpenSTA then times the count flops through the gate's clock input and checks
the enable against ``div_clk`` at the gate. A combinational generated clock on the gate's output
gave the same count paths but dropped that gating check, so the constraints create none.

With both corners loaded in one session, OpenSTA can mix their clock latencies, and so the flow's
own final report is not the one the bench reads. Each corner is timed with only its own Liberty
loaded.

Results
-------

The figures come from the ``flow`` bench of the sign-off run named in the README, which runs
``make -s flow-bench`` on a clean ``build/flow`` with two cores of a machine shared with the other
benches. The cell count and die area come from the flow's own reports of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - typical
   * - Setup slack
     - 0.040 ns
     - 0.730 ns
     -
   * - Hold slack
     - 0.219 ns
     - 0.063 ns
     -
   * - Detailed-route violations
     - 0
     -
     -
   * - Total power
     -
     -
     - 3.14 mW
   * - Standard cells, fill aside
     - 1431
     -
     -
   * - Die area
     - 259 by 259 um, 67,160 um²
     -
     -
   * - Flow run time, synthesis to GDS
     - 221 s, 716 MB peak
     -
     -

The slow corner's worst setup path is the count domain's 12-bit saturating counter, from
``edge_count[5]`` to ``edge_count[9]``. The fast corner's worst setup check is the clock gating
check at the AND gate. Detailed routing takes three quarters of the run time.

The power figure assumes that every data net toggles on 20 % of the ``div_clk`` cycles, which bounds
the reference domain's share from above, and the clock nets run at their clocks' full rates. It
counts the whole calibration, so it does not apply once the search has finished and the count clock
is gated off.
