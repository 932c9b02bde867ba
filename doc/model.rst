Behavioural model
=================

Design
------

``model/vco.va`` is a Verilog-A model of the oscillator and the prescaler, compiled for ngspice by
OpenVAF (``make model``). It takes the band bits, ``vtune`` and ``en`` and drives ``div_out``, so
that the real ``band_cal`` logic can calibrate it in ngspice through d_cosim. Its frequency is

    f(code, vtune) = 1 / (2 pi sqrt(L (Cfix + Cband(code) + Cmid + k(code) (Cvar(vtune) - Cmid))))

with a band capacitance and a tuning gain k for each of the 16 band codes, and a varactor
capacitance at vtune = 0.2, 0.3, ..., 1.3 V, linear between points and flat outside them. Cmid is
the varactor's capacitance at 0.75 V, so a band's frequency at mid tuning does not depend on its
gain. The divided phase is an integrator state,
d ph / dt = 2 pi f / 16, and an amplitude state restores itself to 1 while ``en`` is high and decays
while it is low. ``div_out`` is a square wave of ``tanh`` edges, about 50 ps, delayed by the
prescaler's delay ``tpd`` as a rotation of the phase, from a 200 ohm source. OpenVAF compiles
``cross``, ``timer``, ``transition``, ``idtmod`` and ``absdelay`` wrongly, so the model uses none of
them. A rotating pair of states would lose (w h)^2 / 12 of its frequency to the trapezoidal rule at
a step h, up to 30 counts at the calibration deck's steps, so the phase itself is integrated, which
any rule does exactly at a constant frequency.

Two monitor pins carry the frequency in GHz and the Leeson estimate in dBc/Hz at 1 MHz offset,

    L(fm) = 10 log10( 2 F k T / Ps (1 + (f0 / (2 QL fm))^2) (1 + fc / fm) ),  Ps = A^2 / (2 Rp)

from the tank's differential peak amplitude A, its parallel resistance Rp and loaded Q QL, the
noise factor F and the flicker corner fc. The phase noise figure is an estimate, as every
document that quotes it says.

Parameters at each corner
-------------------------

The ``model`` bench of ``signoff/vco.toml`` (``python3 -m scripts.model_bench``) runs once a corner
through the sign-off's header and netlist, so the core in it is the extracted one. It writes the
corner's parameters into ``model_params.inc`` in its run folder and takes them from these runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - L and Cfix
     - Transients of the whole analog top level at codes 4 and 7 with vtune at 0.75 V
       (``model_tank``), fitted exactly through both. The fitted L is below the coil's own,
       0.86 nH against 0.93 nH at typical in a ``signoff sim`` run of the model bench, because
       the core's capacitance falls as the swing grows with a smaller bank, which the fit takes
       up as inductance.
   * - Cband(code)
     - AC run of 16 bank copies at 5.5 GHz around the tank's running DC level (``model_bank``),
       plus, at codes 8 to 15, the capacitance that bit 3 adds through the core's divider, plus
       the shift of the varactor's mid-tuning capacitance at the band's amplitude. The divider's
       share comes from the transient at code 12 with L and Cfix fitted. A large-signal run of
       the bank at typical on the extracted core's operating level, in a scratch deck that was
       not kept, gave the same capacitance within 0.3 fF.
   * - Cvar(vtune)
     - 12 varactor copies driven by a sine of the running amplitude at 5.5 GHz around the
       running DC level, each capacitance from the fundamental of its current
       (``model_varactor``), run once at the amplitude of each transient code. A small-signal run
       would miss the C-V curve's averaging over the swing. The model's table is the one at the
       amplitude of the code nearest 5.5 GHz, interpolated between runs.
   * - k(code)
     - The swing of the varactor table at the band's own amplitude against the model's table,
       times a ratio taken from transients at both tuning ends of codes 4, 10 and 13. The ratio
       of the measured gain to the table's is held for codes 0 to 7 from code 4, and runs on the
       line through codes 10 and 13 for codes 8 to 15. The table alone left the bands' range 3
       to 9% short at typical in ``signoff sim`` runs of the model bench on the extracted core,
       most with bit 3 on, so the varactor's own curve is not the whole tuning
       gain of a band.
   * - tpd
     - The ``model_tank`` run at code 8, traced back edge by edge from ``div_out`` through the
       converter, the four latches and the buffer to the tank.
   * - A
     - Peak differential tank amplitude of the transients, at the code nearest 5.5 GHz.
   * - Rp and QL
     - AC run of the coil, the bank at that code, the varactor at 0.75 V and the core's Colpitts
       capacitors with the switched divider on the emitters through the loop's inductance, bit 3
       as the code has it (``model_q``). The rest of the core's capacitance stands in as a
       lossless kit capacitor so that the tank peaks within 0.5% of the model's frequency. The
       core's transistors and resistors are left out, since their loss and their negative
       resistance cannot be told apart at an operating point.
   * - F
     - ``.noise`` of the analog top level at its operating point (``model_noise``), the whole tank
       noise at the model's frequency against the share of the coil, bank and varactor. It leaves
       out the core's switching, so it reads lower than a large-signal noise factor.
   * - fc
     - ``.noise`` of Q1's emitter current from 100 Hz to 1 GHz, less the sense resistor's own
       noise, at the frequency below which it is twice its level at 1 MHz.

The transients run one at a time, at codes 0, 4, 7, 8, 12 and 15 with vtune at 0.75 V, and at
codes 0, 4, 8, 10, 13 and 15 with vtune at 0.2 and 1.3 V. Each starts with ``en`` high from its
operating point and a kick that puts the tank near its running amplitude. The runs at 0.75 V are
timed from 10 to 16 ns and those at the tuning ends from 6 to 10 ns. Against a window from 10 to
20 ns, the frequency of a tuning end read 30 to 190 ppm lower from 6 to 10 ns, within 45 ppm alike
at both ends of a band, so a band's range moves by about 0.1%. A 300 ns run of the datasheet's ``pll_tank`` bench at code 8 and typical,
started the same way, rose by 0.12% from 10 to 119 ns, so the transients, and the model fitted to
them, read about 0.1% below the frequency that the tank reaches after some microseconds. The
calibration error row holds that within its 1%. In scratch runs of the analog top level
at typical with the extracted core, which were not kept, the frequency after an ``en`` step still
drifted by 0.4% at 40 ns while the bias block's filters charged, but from a settled operating
point it stayed within 0.1% of its value at 80 ns.

Rows
----

The bench prints the specification's four model rows and three of the project's own. A second
bench, ``model_bands`` (``python3 -m scripts.model_bench bands``), fits the same tank from the
three fit codes alone, with one varactor table for every band, and prints the
least band overlap of that fit for the project's row ``band_overlap_fit``. It takes about a fifth
of the model bench's time, so the planted bank fault is judged on it.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
   * - ``model.overlap_min_pct``
     - Least overlap of adjacent bands, f(k + 1, 0.2 V) - f(k, 1.3 V), in % of the step
       f(k, 0.75 V) - f(k + 1, 0.75 V)
   * - ``model.cal_error_pct``
     - Distance from 5.50 GHz of the model's frequency at the end of a whole calibration of the
       real ``band_cal`` RTL in d_cosim, window 256 reference cycles, target 2200, wait 32,
       settling 8, vtune 0.75 V
   * - ``model.agreement_pct``
     - Largest distance of the model from the transistor transients at codes 0, 8 and 15 with
       vtune at 0.75 V, codes that the fit does not use
   * - ``model.pn_1mhz_dbc``
     - Leeson estimate at 1 MHz, from the model's monitor pin at the calibrated code
   * - ``model.tuning_range_error_pct``
     - Largest distance of the model's tuning range, f(code, 0.2 V) - f(code, 1.3 V), from the
       transistors' at codes 0, 8 and 15, in % of the transistors' range
   * - ``model.tuning_end_error_pct``
     - Largest distance of the model from the transistors at codes 0, 8 and 15 with vtune at 0.2
       and 1.3 V
   * - ``model.pn_total_1mhz_dbc``
     - The project's own row, the Leeson estimate plus the varactor bias network's FM term from
       the ``varactor_noise`` deck at the same corner, as uncorrelated powers

The locked ``phase_noise`` row is the Leeson estimate that the specification names. The datasheet
quotes both figures and says which is which.

The calibration at each corner replaces the Icarus-only check of the whole search with its
nearest-code step. It runs the real logic with its real bridges and output cells against the
model, and the bench fails if the search does not finish.

A planted fault, ``tests/faults/msb_extra_unit.patch``, copies the last of bit 3's bank units once
too often. The step from code 7 to code 8 then spans about two units, wider than the varactor
tunes, and the sign-off's fault run must see ``band_overlap_fit`` fail.
