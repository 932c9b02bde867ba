# 5.5 GHz CCNF Colpitts VCO in IHP SG13G2

This IP is the local oscillator of a 5 GHz transceiver. It is a differential Colpitts VCO whose core
uses current-current negative feedback (CCNF): in each half an npn13G2 follower's emitter current is
sampled by an rppd resistor and fed back to its base by a second npn13G2, so low-frequency noise is
suppressed before the core can upconvert it. A 4-bit switched MIM bank and an sg13_lv MOS varactor
tune the tank, emitter followers drive the LO pins and a CML divide-by-16 prescaler, and
SystemVerilog logic calibrates the band code at power-up by counting the divided clock against a
reference. The analog blocks run from 1.5 V and the logic from 1.2 V, over -40 to 85 C.

Every analog block exists as a schematic, and the core is drawn. The whole circuit oscillates,
calibrates and divides in ngspice at all three corners, and the sign-off runs the core's rows on
its extracted netlist. A Verilog-A model of the oscillator and prescaler (`model/vco.va`) takes its
parameters at each corner from transistor runs of the blocks, and the real calibration logic
calibrates it in ngspice at every corner. The logic goes through the kit's stock OpenROAD flow to
a routed layout with no violation and no negative slack. What is still open stands in
`signoff/pending` (see Results).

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

Figures marked extracted come from the sign-off run that CI makes, `signoff run
signoff/vco.toml`, made by `.ci/run` on a clean clone of commit 8699420 with an empty HOME, whose
circuits, benches, model and logic this revision keeps, with the core's extracted netlist and every
other block as a schematic. The analog rows of that run repeat, to the printed digit, those of the
run of commit a4efc36 that the earlier figures came from. Figures marked model come from the
Verilog-A model in the same run, with its parameters taken from that run's transistor benches. Figures marked schematic come from `signoff sim signoff/vco.toml band startup noise
margin --schematic` at the same corners on the same circuits. Where a row shows one figure, it is the
extracted run's. Rows marked open are listed in `signoff/pending`. Rows below the line marked own
rows are the project's own, taken from the design review. The sign-off's own row lines say "on
the schematic" for this configuration, although each run folder's netlist holds the core as
extracted by Magic.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| band_low, code 15 at the low tuning end (schematic / extracted) | at most 5.20 GHz | 4.840 / 4.779 | 4.592 / 4.540 | 5.135 / 5.062 | met |
| band_high, code 0 at the high tuning end (schematic / extracted) | at least 5.80 GHz | 6.251 / 6.126 | 6.002 / 5.891 | 6.540 / 6.398 | met |
| swing into the prescaler, least band edge (schematic / extracted) | at least 400 mVpp | 631 / 644 | 439 / 450 | 817 / 844 | met |
| startup, t90 after en (schematic / extracted) | at most 50 ns | 5.5 / 5.6 | 7.0 / 7.1 | 5.4 / 5.3 | met |
| supply_current, avdd and dvdd, code held | at most 15 mA | 12.2 |  |  | met |
| vce_max of any npn13G2, start-up | at most 1.5 V | 1.35 | 1.35 | 1.30 | met |
| function, count against tank cycles | at most 1 count | 0.03 | 0.49 | 0.30 | met |
| compare_count, two search steps | at most 1 count | 0.24 |  |  | met |
| compare_decision | 1 | 1 |  |  | met |
| noise_suppression at 10 kHz (schematic / extracted) | at least 6 dB | 9.4 / 9.4 | 9.8 / 9.8 | 9.1 / 9.1 | met |
| loop_margin of the CCNF loop | at least 45 deg | 106 | 104 | 106 | met |
| prescaler_mismatch at 7 GHz, 10 samples | at most 0.1 % | 0.009 to 0.015 |  |  | met |
| logic_bench failures | 0 | 0 |  |  | met |
| logic_reset unknown outputs | 0 | 0 |  |  | met |
| band_overlap, least overlap of adjacent bands (model) | at least 20 % of a step | 75.6 | 62.7 | 89.7 | met |
| calibration_error after a whole calibration (model) | at most 1 % | 0.47 | 0.45 | 0.17 | met |
| model_agreement at codes 0, 8 and 15 (model against extracted) | at most 0.5 % | 0.18 | 0.12 | 0.23 | met |
| phase_noise at 1 MHz, Leeson estimate (model) | at most -100 dBc/Hz | -109.6 | -110.0 | -108.8 | met |
| phase_noise_stretch, the same estimate | at most -108 dBc/Hz, stretch | -109.6 | -110.0 | -108.8 | met |
| logic_setup, worst of slow and fast Liberty, 5 % derate | at least 0 ns | 0.040 |  |  | met |
| logic_hold, worst of slow and fast Liberty, 5 % derate | at least 0 ns | 0.063 |  |  | met |
| logic_route, detailed-route violations | 0 | 0 |  |  | met |
| *own rows below* | | | | | |
| startup_margin, small-signal, least band edge (schematic / extracted) | at least 1.3 | 1.33 / 1.34 | 1.50 / 1.51 | 1.23 / 1.25 | open |
| inphase_margin, greatest in-phase resonance | at most 1 | -0.24 | -0.25 | -0.23 | met |
| held_reference, held core's I_E1 error | at most 1 % | 0.0004 | 0.0001 | 0.0005 | met |
| carrier_free_loop, I_E1 shift while oscillating | at most 10 % | 5.2 | 6.3 | 3.6 | met |
| lv_stress_band, own sg13_lv devices | at most 1.32 V | 1.30 | 1.30 | 1.30 | met |
| lv_stress_startup, own sg13_lv devices | at most 1.32 V | 1.23 | 1.18 | 1.28 | met |
| lv_stress_toggle, en dropped and raised | at most 1.32 V | 1.30 | 1.30 | 1.30 | met |
| vce_band, any npn13G2 at the band edges | at most 1.5 V | 1.40 | 1.36 | 1.35 | met |
| vce_toggle, en dropped and raised | at most 1.5 V | 1.40 | 1.36 | 1.35 | met |
| band_low_margin below 5.20 GHz | at least 1 % | 8.1 | 12.7 | 2.7 | met |
| band_high_margin above 5.80 GHz | at least 1 % | 5.6 | 1.6 | 10.3 | met |
| noise_mismatch, 10 samples at typical | at least 6 dB | 9.18 to 9.73 |  |  | met |
| varactor_fm at 1 MHz | at most -115 dBc/Hz | -120.2 | -118.3 | -119.8 | met |
| prescaler_low_end at 4.5 GHz | at most 0.1 % | 0.003 | 0.010 | 0.008 | met |
| bank_switch_q at code 15 | at least 40 | 51.0 | 44.5 | 53.3 | met |
| bank_step, mean step at typical | at least 23.5 fF | 31.9 |  |  | met |
| phase_noise_total, Leeson estimate plus the varactor's FM term (model) | at most -100 dBc/Hz | -109.2 | -109.4 | -108.4 | met |

The startup_margin and inphase_margin rows come from the `margin` bench, which loads the core and
coil with the real bank at code 0 and 15 and the real varactor at the two tuning ends. The
supply current is taken with the band code held in manual mode. The co-simulated logic draws no
current from dvdd in ngspice, so the figure leaves out the logic's own share. The flow's power
report gives the routed logic 3.14 mW at typical, 2.6 mA from 1.2 V, while it counts with
`div_clk` at 455 MHz and every data net toggling on a fifth of its cycles, an upper bound that
brings the whole to at most 14.8 mA. Once the search ends the count clock is gated off.

The model rows come from the `model` bench, which characterises the blocks on transistors at each
corner, with the core extracted, writes the model's parameters and calibrates the real logic
against the model (`doc/model.rst`). The phase noise figures are Leeson estimates from the tank's
loaded Q, the simulated amplitude, a noise factor from `.noise` at the operating point and the
core's flicker corner from `.noise`. The locked phase_noise row quotes the Leeson estimate alone,
as the specification names it. The phase_noise_total row adds the varactor bias network's FM term
from the same corner, and it is the figure to use for a link budget. The calibration at every
corner stands in for a whole-circuit run of a whole search, which is too long for CI, and the
`compare` bench runs two search steps on transistors at typical.

The plots, the block summary and the layout are in `doc/datasheet.rst`, the model in
`doc/model.rst`, the logic's flow in `doc/flow.rst`, and the crossings outside CI in
`doc/crossings.rst`.

## Release

`signoff run --release` was tried on both configurations at commit 9750ddc. On
`signoff/vco_core.toml` it ends with SIGNOFF PASS (DRC, LVS, extraction, the noise row and the
layout fault). On `signoff/vco.toml` it ends with SIGNOFF FAIL, since a release allows no open
item. Its spec check passed 37 of 38 items, and the one that failed is the project's own
startup_margin row, 1.246 at fast_hot against 1.3, which stands in `signoff/pending` with its
attempts. Its fault check caught the bank and bias faults but not the logic fault, because the
logic bench printed its misses as lines that the sign-off reads as a failed run. The bench now
prints them otherwise, and the CI run named under Results catches all three faults. No release
is cut while startup_margin and the crossing items stay open.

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
| lo_p, lo_n | output | 0.40 to 0.58 V DC from slow_cold to fast_hot, 0.45 to 0.85 Vpp differential (band bench, extracted core), near dvdd with en low | LO outputs, DC-coupled, for at most 50 fF a side besides the prescaler |
| div_out | output | 1.2 V CMOS | oscillator divided by 16, for the PLL, 20 fF load |
| band[3:0], count[11:0] | output | 1.2 V CMOS | current band and last count |
| cal_busy, cal_done, cal_error | output | 1.2 V CMOS | calibration status |

Code 0 is the highest band and code 15 the lowest.

## Getting started

You need the machine's tools on PATH (ngspice 45 with its Icarus co-simulation library, Icarus
Verilog 13, OpenVAF, Magic, Netgen, KLayout, Yosys and OpenROAD, GNU time, Python 3 with NumPy,
pytest and the klayout module, and matplotlib for the plots), the kit in `$PDK_ROOT/ihp-sg13g2`
and OpenROAD-flow-scripts with its ihp-sg13g2 platform in `$FLOW_HOME`. The project also
needs the sign-off command `signoff`, which judges every figure against the locked limits. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in the pending list.

Two commands do everything:

| Command | What it does |
|---|---|
| `make sim` | builds the logic, the save lists and the core's layout, then runs the whole circuit at typical (start-up, first search step, supply current with the code held) in about 6 minutes, reports progress while ngspice runs, and prints each row with its verdict; an open row is printed with its reason from the pending list, and the job fails only when a simulation or a check cannot run |
| `bash .ci/run` | installs the Python packages, checks the tools, and runs `make test`: builds everything from source, runs the unit tests with pytest, then `signoff run` on every configuration in `signoff/` |

More targets run parts of the job alone, or work that CI leaves out:

| Command | What it does |
|---|---|
| `make crossings` | runs each block's benches at the five crossing corners, about 25 minutes on 6 cores, and writes `doc/crossings_table.rst` |
| `make sense-run` | adds the drawn sense-wire resistance to a copy of the core's schematic and runs the `band` bench at slow_cold on the copy and on the project |
| `make layout-png`, `make layout-sense` | draw the core's picture, and print the sense wires' resistance from the drawn geometry |
| `make model` | compiles `model/vco.va` into `build/model/vco.osdi` |
| `make flow`, `make flow-bench`, `make logic-plot` | take the logic through the OpenROAD flow into `build/flow`, print its figures, and draw `doc/img/logic.png` |

The figures that are not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints at each run.

## Benches

| Bench | Contents | Wall time a run in CI |
|---|---|---|
| startup | whole circuit with the logic in Icarus, en step, seeded kT/C kick, code 8 held in manual mode, 370 ns | 11 min |
| band | analog top level, codes 0 and 15 at both tuning ends, 60 ns each, disabled and DC operating points | 9 to 10 min |
| toggle | analog top level oscillating at codes 15 and 0, en dropped and raised again | 4 min |
| compare | whole circuit, two search steps (one keeps its bit, one drops it), 640 ns | 21 min at typical |
| noise | .noise of the CCNF core against a held copy, each fed by its own bias block, and 10 mismatch samples at typical | under 5 s |
| loop | low-frequency CCNF loop gain at the centre tap | under 5 s |
| margin | small-signal start-up margin at both band edges with the real bank and varactor, in-phase loop gain | under 10 s |
| prescaler | prescaler and converter at 7 and 4.5 GHz, 400 mVpp through 50 ohm, 10 mismatch samples | about 18 s a sample |
| bias | the bias block into copies of its loads, enabled and disabled | under 5 s |
| bank | sixteen copies of the bank at 5.5 GHz, one a code | under 5 s |
| varactor | copies of the varactor at 5.5 GHz, vtune 0.2 to 1.3 V in 0.05 V steps | under 5 s |
| varactor_noise | .noise of the varactor's gate bias on the analog top level, FM noise at 1 MHz | under 10 s |
| varactor_stress | the varactor's transient stress at en, in the crossing runs only | 4 to 7 min in the crossing run |
| logic | self-checking Icarus bench and reset test of `band_cal` | under 5 s |
| model | five transients of the analog top level, bank, varactor, Q and noise runs, the `varactor_noise` deck, and a whole calibration of the logic against the Verilog-A model | 6 to 8 min a corner |
| flow | `band_cal` through the stock OpenROAD flow, then timing at the slow and fast Liberty corners and power at typical, on two cores | 4 to 5 min, once |

Each time is the wall time of one run in the CI run named under Results, with eight runs sharing
eight cores, so a run alone takes less. In that run the spec check of `signoff/vco.toml` took 21
minutes of wall time and its fault check 10 minutes, most of it the bank fault, which reruns the
model bench at every corner. `.ci/run` took 31 minutes with the core's sign-off included, against
the specification's aim of 30 minutes. The compare bench is the critical path. An earlier run of
commit 9aa9472, with the same figures, took 40 minutes, with compare at 27 minutes, so the time
varies with how the benches share the cores.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top levels `vco` and `vco_analog` in `vco.sp` |
| `rtl/` | `band_cal.sv`, the calibration logic |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the waveform measurements that the benches' post scripts run |
| `tb/`, `mk/` | the logic's Icarus benches, and the make fragments of the logic, model, layout and flow |
| `model/` | `vco.va`, the Verilog-A model of the oscillator and the prescaler |
| `flow/` | the logic's OpenROAD flow configuration, constraints and run script |
| `signoff/` | the sign-off configurations of the VCO and the drawn core, the locked limits and the pending list |
| `layout/` | the core's layout script, its picture and its sense-path estimate |
| `crossings/` | the configuration of the crossing runs outside CI |
| `scripts/` | the main job, the model bench, the crossing runs and the patched sense run |
| `tests/` | unit tests of the measurements and scripts, planted faults, and the sense-run patch in `tests/cases/` |
| `doc/` | datasheet, design review table, design notes, plots and their generator |
