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
its extracted netlist. The behavioural model and the logic's flow are not written yet, so the rows
that need them stay open (see Sign-off).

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
signoff/vco.toml`, on this revision, with the core's extracted netlist and every other block as a
schematic. Figures marked schematic come from `signoff sim signoff/vco.toml band startup noise
--schematic` at the same corners on the same revision. Where a row shows one figure, it is the
extracted run's. Rows marked open are listed in `signoff/pending`. Rows below the line are the
project's own, taken from the design review.

@TABLE@

The startup_margin and inphase_margin rows come from the `margin` bench, which loads the core and
coil with the real bank at code 0 and 15 and the real varactor at the two tuning ends. The
supply current is taken with the band code held in manual mode. The co-simulated logic draws no
current from dvdd in ngspice, so the figure leaves out the logic's own current, which no bench
here measures. The plots, the block summary and the layout are in `doc/datasheet.rst`,
and the crossings outside CI are in `doc/crossings.rst`.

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
| lo_p, lo_n | output | 0.40 to 0.58 V DC from slow_cold to fast_hot, 0.45 to 0.85 Vpp differential (band bench), near dvdd with en low | LO outputs, DC-coupled, for at most 50 fF a side besides the prescaler |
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
| `make sim` | builds the logic, the save lists and the core's layout, then runs the whole circuit at typical (start-up, first search step, supply current with the code held) in about 6 minutes, reports progress while ngspice runs, and prints each row with its verdict; an open row is printed with its reason from the pending list, and the job fails only when a simulation or a check cannot run |
| `bash .ci/run` | installs the Python packages, checks the tools, and runs `make test`: builds everything from source, runs the unit tests with pytest, then `signoff run` on every configuration in `signoff/` |

Three more targets run work that CI leaves out:

| Command | What it does |
|---|---|
| `make crossings` | runs each block's benches at the five crossing corners, about 25 minutes on 6 cores, and writes `doc/crossings_table.rst` |
| `make sense-run` | adds the drawn sense-wire resistance to a copy of the core's schematic and runs the `band` bench at slow_cold on the copy and on the project |
| `make layout-png`, `make layout-sense` | draw the core's picture, and print the sense wires' resistance from the drawn geometry |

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
| `signoff/` | the sign-off configurations of the VCO and the drawn core, the locked limits and the pending list |
| `layout/` | the core's layout script, its picture and its sense-path estimate |
| `crossings/` | the configuration of the crossing runs outside CI |
| `scripts/` | the main job, the crossing runs and the patched sense run |
| `tests/` | unit tests of the measurements and scripts, planted faults, and the sense-run patch in `tests/cases/` |
| `doc/` | datasheet, design review table, design notes, plots and their generator |
