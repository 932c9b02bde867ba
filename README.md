# 5.5 GHz CCNF Colpitts VCO in IHP SG13G2

This IP is the local oscillator of a 5 GHz transceiver. It is a differential Colpitts VCO whose core
uses current-current negative feedback (CCNF): in each half an npn13G2 follower's emitter current is
sampled by an rppd resistor and fed back to its base by a second npn13G2, so low-frequency noise is
suppressed before the core can upconvert it. A 4-bit switched MIM bank and an sg13_lv MOS varactor
tune the tank, emitter followers drive the LO pins and a CML divide-by-16 prescaler, and
SystemVerilog logic calibrates the band code at power-up by counting the divided clock against a
reference. The analog blocks run from 1.5 V and the logic from 1.2 V, over -40 to 85 C.

This is a first cut on transistors. Every analog block exists as a schematic and the whole circuit
oscillates, calibrates and divides in ngspice at all three corners. The core is not drawn yet and
the behavioural model is not written, so the rows that need them stay open (see Sign-off).

```
            avdd                                    dvdd
             |                                       |
  en ──> [bias] ──┬──────────┬───────────┬───────────┐
                  v          v           v           v
 vtune ─> [varactor]   [core + CCNF] ─> [buffer] ─> [prescaler /16] ─> [cml2cmos] ─> div_out
          [bank] <─┐   coil (model)       |  lo_p/lo_n                      |
                   │                      v                                  v
                   └──── band[3:0] <── [band_cal logic] <── en, ref_clk, rst_n, cal_start
```

## Results

Every figure comes from the schematic (no layout is extracted yet) in the sign-off run that CI
makes, `signoff run signoff/vco.toml`, on this revision. Rows marked open are listed in
`signoff/pending`. Rows below the line are the project's own, taken from the design review.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| band_low, code 15 at the low tuning end | at most 5.20 GHz | 4.867 | 4.637 | 5.129 | met |
| band_high, code 0 at the high tuning end | at least 5.80 GHz | 6.111 | 5.862 | 6.365 | met |
| swing into the prescaler, least band edge | at least 400 mVpp | 642 | 456 | 918 | met |
| startup, t90 after en | at most 50 ns | 5.9 | 28.1 | 4.7 | met |
| supply_current, avdd and dvdd, code held | at most 15 mA | 12.4 | | | met |
| vce_max of any npn13G2 | at most 1.5 V | 1.31 | 1.28 | 1.37 | met |
| function, count against tank cycles | at most 1 count | 0.39 | 0.07 | 0.08 | met |
| compare_count, two search steps | at most 1 count | 0.39 | | | met |
| compare_decision | 1 | 1 | | | met |
| noise_suppression at 10 kHz | at least 6 dB | 7.9 | 8.3 | 7.6 | met |
| loop_margin of the CCNF loop | at least 45 deg | 115 | 112 | 116 | met |
| prescaler_mismatch at 7 GHz, 10 samples | at most 0.1 % | 0.009 to 0.015 | | | met |
| logic_bench failures, logic_reset unknown outputs | 0 | 0, 0 | | | met |
| band_overlap, calibration_error, model_agreement, phase_noise | model rows | | | | open, no model yet |
| logic_setup, logic_hold, logic_route | flow rows | | | | open, no flow yet |
| startup_margin, small-signal, least band edge | at least 1.3 | 1.56 | 1.58 | 1.62 | met |
| inphase_margin, greatest in-phase resonance | at most 1 | -4.1 | -3.7 | -4.3 | met |
| held_reference, held core's I_E1 error | at most 1 % | 0.001 | 0.0003 | 0.0008 | met |
| carrier_free_loop, I_E1 shift while oscillating | at most 10 % | 9.6 | 9.4 | 8.8 | met |
| prescaler_low_end at 4.5 GHz | at most 0.1 % | 0.003 | 0.008 | 0.011 | met |
| bank_switch_q at code 15 | at least 40 | 50.1 | 43.7 | 52.3 | met |
| bank_step, mean step at typical | at least 23.5 fF | 23.9 | | | met |
| lv_stress_band, own sg13_lv devices | at most 1.32 V | 1.46 | 1.43 | 1.59 | open |
| lv_stress_startup, own sg13_lv devices | at most 1.32 V | 1.44 | 1.29 | 1.57 | open |

The startup_margin and inphase_margin rows come from the ``margin`` bench, which loads the core and
coil with kit capacitors standing in for the bank and varactor at the two band edges. The plots and
the block summary are in `doc/datasheet.rst`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| avdd, dvdd, gnd | supply | 1.5 V, 1.2 V, 0 V | analog supply, logic supply, one ground and substrate tie |
| en | input | 1.2 V CMOS | enables bias, core, buffer and prescaler; every rising edge starts a new search |
| vtune | input | 0.2 to 1.3 V | varactor control; frequency falls as vtune rises; hold at 0.75 V while cal_busy is high |
| ref_clk | input | 1.2 V CMOS, 40 MHz | calibration reference |
| rst_n, cal_start | input | 1.2 V CMOS | reset, start a calibration |
| manual, manual_code[3:0] | input | 1.2 V CMOS | band override with count readback |
| target[11:0], window_log2[3:0] | input | 1.2 V CMOS | count target (2200) and window (8, so 256 reference cycles) |
| wait_cycles[5:0], settle_cycles[3:0] | input | 1.2 V CMOS | start wait after en (32) and settling after a code change (8) |
| lo_p, lo_n | output | about 0.55 V DC, 0.45 to 0.9 Vpp differential | LO outputs, DC-coupled, for at most 50 fF a side besides the prescaler |
| div_out | output | 1.2 V CMOS | oscillator divided by 16, for the PLL, 20 fF load |
| band[3:0], count[11:0] | output | 1.2 V CMOS | current band and last count |
| cal_busy, cal_done, cal_error | output | 1.2 V CMOS | calibration status |

Code 0 is the highest band and code 15 the lowest.

## Getting started

You need the machine's tools on PATH (ngspice 45 with its Icarus co-simulation library, Icarus
Verilog 13, Python 3 with NumPy and pytest) and the kit in `$PDK_ROOT/ihp-sg13g2`. The project also
needs the sign-off command `signoff`, which judges every figure against the locked limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in the pending list.

Two commands do everything:

| Command | What it does |
|---|---|
| `make sim` | builds the logic and the save lists, then runs the whole circuit at typical (start-up, first search step, supply current) and prints its figures |
| `bash .ci/run` | installs the Python packages, checks the tools, and runs `make test`: builds everything from source, runs the unit tests with pytest, then `signoff run` on every configuration in `signoff/` |

The figures that are not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints at each run.

## Benches

| Bench | Contents | CPU time a run |
|---|---|---|
| startup | whole circuit with the logic in Icarus, en step, seeded kT/C kick, first search step at a 4-cycle window, 370 ns | 5.2 min at typical |
| band | analog top level, codes 0 and 15 at both tuning ends, 60 ns each, disabled and DC operating points | 4.0 min at typical, 5.2 min at fast_hot |
| compare | whole circuit, two search steps (one keeps its bit, one drops it), 640 ns | 8.7 min at typical |
| noise | .noise of the core at its operating point, CCNF against the held core | about 1 s |
| loop | low-frequency CCNF loop gain at the centre tap | about 1 s |
| margin | small-signal start-up margin at both band edges, in-phase loop gain | about 1 s |
| prescaler | prescaler and converter at 7 and 4.5 GHz, 400 mVpp through 50 ohm, 10 mismatch samples | 17 s a sample |
| bias | the bias block into copies of its loads, enabled and disabled | 1.1 s |
| bank | sixteen copies of the bank at 5.5 GHz, one a code | 2.0 s |
| varactor | twelve copies of the varactor at 5.5 GHz, vtune 0.2 to 1.3 V | 1.2 s |
| logic | self-checking Icarus bench and reset test of `band_cal` | 1.2 s |

Each time is the user CPU time of one ngspice thread, measured with `signoff sim signoff/vco.toml
BENCH --corner CORNER` on this machine while at most one other run was going. A whole-circuit step
costs about 2.7 ms on the analog top level and about 4 ms with the logic's co-simulation, at steps
of about 3 ps. The whole `signoff run` took 9.0 min of wall time and 43 min of CPU time on 8 cores
in the CI run, fault included.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top levels `vco` and `vco_analog` in `vco.sp` |
| `rtl/` | `band_cal.sv`, the calibration logic |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the waveform measurements that the benches' post scripts run |
| `tb/`, `mk/` | the logic's Icarus benches and their make fragment |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurements, and planted faults |
| `doc/` | datasheet, design review table, design notes, plots and their generator |
