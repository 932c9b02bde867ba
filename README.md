# 5.5 GHz CCNF Colpitts VCO in IHP SG13G2

This IP is the local oscillator of a 5 GHz transceiver. It is a differential Colpitts VCO whose core
uses current-current negative feedback (CCNF): in each half an npn13G2 follower's emitter current is
sampled by an rppd resistor and fed back to its base by a second npn13G2, so low-frequency noise is
suppressed before the core can upconvert it. A 4-bit band code and an sg13_lv MOS varactor tune the
tank. Bits 0 to 2 switch MIM units across the tank, and bit 3 switches three more units and a
capacitor pair across the core's emitters, which keeps the Colpitts divider's share of the tank
large at the low codes. Emitter followers drive the LO pins and a CML divide-by-16 prescaler, and
SystemVerilog logic calibrates the band code at power-up by counting the divided clock against a
reference. The analog blocks run from 1.5 V and the logic from 1.2 V, over -40 to 85 C.

Every analog block exists as a schematic, and the core is drawn. The whole circuit oscillates,
calibrates and divides in ngspice at all three corners, and the sign-off runs the core's rows on
its extracted netlist. A Verilog-A model of the oscillator and prescaler (`model/vco.va`) takes its
parameters at each corner from transistor runs of the blocks, each band's frequency and tuning
gain among them, and the real calibration logic calibrates it in ngspice at every corner. Its
frequency at both tuning ends of codes 0, 8 and 15 is judged against the transistors. The logic goes through the kit's stock OpenROAD flow to
a routed layout with no violation and no negative slack. What is still open stands in
`signoff/pending` (see Results).

```
            avdd                                    dvdd
             |                                       |
  en ──> [bias] ──┬──────────┬───────────┬───────────┐
                  v          v           v           v
 vtune ─> [varactor]   [core + CCNF] ─> [buffer] ─> [prescaler /16] ─> [cml2cmos] ─> div_out
          [bank] <─┐   coil (model)       |  lo_p/lo_n                      |
          [divider] <┤ (bit 3, at the core's emitters)
                   │                      v                                  v
                   └──── band[3:0] <── [band_cal logic] <── en, ref_clk, rst_n, cal_start
```

## Results

The figures come from the sign-off run that `.ci/run` made on a clean clone of commit d11c312 with
an empty HOME, `signoff run signoff/vco.toml`, with the core's extracted netlist and every other
block as a schematic (README, Drawn blocks, says why the drawn tank is not in it yet). Figures
marked model come from the Verilog-A model in the same run, with its parameters taken from that
run's transistor benches. The sign-off's own row lines say "on the schematic" for this
configuration, although each run folder's netlist holds the core as extracted by Magic. That run
ended with SIGNOFF OPEN on `signoff/vco.toml`, whose only failing row is the out-of-reach
start-up margin at the slow-hot-low crossing, SIGNOFF PASS on `signoff/vco_core.toml` and
`signoff/vco_divider.toml`, and SIGNOFF OPEN on `signoff/vco_bank.toml` and
`signoff/vco_varactor.toml` with their pending rows. `.ci/run` took 41.0 minutes: the spec
check 35.2, the fault check 4.3, which caught all three planted faults, and the four block
configurations about a minute together, so the aim of 30 minutes is not met (`signoff/pending`).
The divider's loop inductance fell from the estimated 50 pH a side to the drawn 21.4 pH since the
run before, which raised the least overlap at fast_hot from 39.9 to 62.3% of a step.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| band_low, code 15 at the low tuning end | at most 5.20 GHz | 4.762 | 4.544 | 5.020 | met |
| band_high, code 0 at the high tuning end | at least 5.80 GHz | 6.142 | 5.901 | 6.424 | met |
| swing into the prescaler, least band edge | at least 400 mVpp | 630.6 | 440.4 | 844.3 | met |
| startup, t90 after en | at most 50 ns | 3.753 | 4.922 | 3.206 | met |
| supply_current, avdd and dvdd, code held | at most 15 mA | 12.4 |  |  | met |
| vce_max of any npn13G2, start-up | at most 1.5 V | 1.336 | 1.332 | 1.307 | met |
| function, count against tank cycles | at most 1 count | 0.047 | 0.301 | 0.647 | met |
| compare_count, two single search steps | at most 1 count | 0.047 |  |  | met |
| compare_decision | 1 | 1 |  |  | met |
| noise_suppression at 10 kHz | at least 6 dB | 9.445 | 9.784 | 9.085 | met |
| loop_margin of the CCNF loop | at least 45 deg | 105.8 | 104.0 | 106.2 | met |
| prescaler_mismatch at 7 GHz, 10 samples | at most 0.1 % | 0.009 to 0.015 |  |  | met |
| logic_bench failures | 0 | 0 |  |  | met |
| logic_reset unknown outputs | 0 | 0 |  |  | met |
| band_overlap, least overlap of adjacent bands (model) | at least 20 % of a step | 86.5 | 73.2 | 62.3 | met |
| calibration_error after a whole calibration (model) | at most 1 % | 0.545 | 0.323 | 0.714 | met |
| model_agreement at codes 0, 8 and 15 (model against extracted) | at most 0.5 % | 0.153 | 0.147 | 0.168 | met |
| phase_noise at 1 MHz, Leeson estimate (model) | at most -100 dBc/Hz | -109.9 | -110.2 | -109.5 | met |
| phase_noise_stretch, the same estimate | at most -108 dBc/Hz, stretch | -109.9 | -110.2 | -109.5 | met (stretch) |
| logic_setup, worst of slow and fast Liberty, 5 % derate | at least 0 ns | 0.040 |  |  | met |
| logic_hold, worst of slow and fast Liberty, 5 % derate | at least 0 ns | 0.063 |  |  | met |
| logic_route, detailed-route violations | 0 | 0 |  |  | met |
| *own rows below* | | | | | |
| startup_margin, small-signal, least band edge | at least 1.3 | 1.684 | 1.829 | 1.642 | met |
| inphase_margin, greatest in-phase resonance | at most 1 | -0.723 | -0.801 | -0.635 | met |
| held_reference, held core's I_E1 error | at most 1 % | 0.0015 | 0.0011 | 0.0007 | met |
| carrier_free_loop, I_E1 shift while oscillating | at most 10 % | 5.024 | 6.444 | 3.332 | met |
| lv_stress_band, own sg13_lv devices | at most 1.32 V | 1.300 | 1.300 | 1.305 | met |
| lv_stress_startup, own sg13_lv devices | at most 1.32 V | 1.232 | 1.176 | 1.288 | met |
| lv_stress_toggle, en dropped and raised | at most 1.32 V | 1.301 | 1.300 | 1.305 | met |
| vce_band, any npn13G2 at the band edges | at most 1.5 V | 1.353 | 1.359 | 1.354 | met |
| vce_toggle, en dropped and raised | at most 1.5 V | 1.352 | 1.359 | 1.354 | met |
| band_low_margin below 5.20 GHz | at least 1 % | 8.419 | 12.6 | 3.471 | met |
| band_high_margin above 5.80 GHz | at least 1 % | 5.902 | 1.750 | 10.8 | met |
| noise_mismatch, 10 samples at typical | at least 6 dB | 9.26 to 9.71 |  |  | met |
| varactor_fm at 1 MHz | at most -115 dBc/Hz | -120.2 | -118.3 | -119.8 | met |
| prescaler_low_end at 4.5 GHz | at most 0.1 % | 0.003 | 0.010 | 0.008 | met |
| bank_switch_q at code 15 | at least 40 | 57.1 | 49.8 | 59.7 | met |
| bank_step, mean step at typical | at least 23.5 fF | 31.0 |  |  | met |
| band_overlap_fit, the short fit of the bank fault (model) | at least 20 % of a step | 78.2 | 65.9 | 49.9 | met |
| phase_noise_total, Leeson estimate plus the varactor's FM term (model) | at most -100 dBc/Hz | -109.5 | -109.6 | -109.1 | met |
| model_tuning_range, codes 0, 8 and 15 from vtune 0.2 to 1.3 V (model against extracted) | at most 3 % | 0.280 | 0.518 | 0.945 | met |
| model_tuning_ends, codes 0, 8 and 15 at vtune 0.2 and 1.3 V (model against extracted) | at most 0.5 % | 0.159 | 0.180 | 0.108 | met |

Rows at the crossings, each on the bench that shows the case, in the same run:

| Row | Judges | Crossing | Limit | Figure | Status |
|---|---|---|---|---|---|
| band_low_slow_hot_low | band_low | slow_cold temp=85 | at most 5.20 GHz | 4.553 | met |
| band_high_slow_hot_low | band_high | slow_cold temp=85 | at least 5.80 GHz | 5.879 | met |
| band_high_margin_slow_hot_low | band_high_margin | slow_cold temp=85 | at least 1 % | 1.357 | met |
| swing_slow_hot_low | swing | slow_cold temp=85 | at least 400 mVpp | 554.3 | met |
| startup_margin_slow_hot_low | startup_margin | slow_cold temp=85 | at least 1.3 | 1.122 | open, out of reach |
| bank_switch_q_slow_hot_low | bank_switch_q | slow_cold temp=85 | at least 40 | 41.1 | met |
| startup_margin_fast_hot_low | startup_margin | fast_hot vdd=1.425 vlogic=1.14 | at least 1.3 | 1.577 | met |
| vce_band_fast_cold_high | vce_band | fast_hot temp=-40 | at most 1.5 V | 1.474 | met |
| lv_stress_band_fast_cold_high | lv_stress_band | fast_hot temp=-40 | at most 1.32 V | 1.308 | met |
| vce_toggle_fast_cold_high | vce_toggle | fast_hot temp=-40 | at most 1.5 V | 1.474 | met |
| lv_stress_toggle_fast_cold_high | lv_stress_toggle | fast_hot temp=-40 | at most 1.32 V | 1.307 | met |
| inphase_margin_fast_cold_high | inphase_margin | fast_hot temp=-40 | at most 1 | -0.488 | met |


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
`compare` bench runs one search step twice on transistors at typical, once keeping and once
dropping bit 3. The rows model_tuning_range and model_tuning_ends set the model against transistor
runs at both tuning ends of codes 0, 8 and 15, which the model's fit does not use.

The plots, the block summary and the layout are in `doc/datasheet.rst`, the model in
`doc/model.rst`, the logic's flow in `doc/flow.rst`, and the crossings outside CI in
`doc/crossings.rst`.

## Drawn blocks

The core, the bank, the varactor and the divider are drawn by their klayout.db scripts in
`layout/` and signed off on their own configurations, `signoff/vco_core.toml`,
`signoff/vco_bank.toml`, `signoff/vco_varactor.toml` and `signoff/vco_divider.toml`, each with
zero DRC errors, an LVS match and its rows on its extraction. The bank and the divider are
extracted with wire resistance. The varactor is judged on Magic's netlist with each device's
fingers joined back into the one drawn device (`layout/varactor_netlist.py`), which keeps the
kit's RF mode from treating each finger as a short device. The divider's loop inductance, 21.4 pH
a side in `circuits/vco.sp`, comes from its drawn loop (`layout/divider.py` prints the segments).
`make tank-png` places the four cells in their floorplan for `doc/img/tank_layout.png`.
`make latchup` (`layout/latchup.py`, run by `make test`) checks that every part of each block's
N+Activ outside NWell lies within the 20 um of the kit's rule LU.b from a substrate tie, which
the sign-off's DRC judges only a whole shape at a time (see Known issues).

`signoff/vco.toml` runs the core extracted but the bank, the varactor and the divider still as
schematics, because the drawn tank adds far more capacitance than the tank's budget holds, and
the band row itself then fails (`signoff/pending`, row tank-extracted). The table sets
each block's figures on its schematic beside its extraction at the three corners (typical,
slow_cold, fast_hot). The extracted figures come from `signoff run signoff/vco_NAME.toml` on each
block, at commit 30d208b for the varactor and the divider and at commit 8356d56 for the bank, the
schematic figures from `signoff sim` of the same bench with the block as a schematic at commit
4f179d3.

| Block and figure | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| bank, Q at code 15 | at least 40 | 57.1, 49.8, 59.7 | 52.1, 45.5, 55.1 | met |
| bank, Q at code 15, slow-hot-low crossing | at least 40 | 41.1 | 38.4 | open |
| bank, mean step at typical | at least 23.5 fF | 31.0 | 26.0 | met |
| bank, off capacitance | none | 123, 127, 118 fF | 219, 227, 210 fF | |
| varactor, range | at least 50 fF | 58.0, 59.0, 55.8 | 46.4, 47.4, 44.3 | open |
| varactor, least Q | at least 4 | 5.26, 5.67, 4.59 | 11.2, 12.3, 9.75 | met |
| varactor, least capacitance | none | 42.8, 42.1, 45.5 fF | 75.4, 74.6, 77.7 fF | |
| divider, capacitance with bit 3 on | at least 750 fF | 866, 951, 780 | 873, 957, 787 | met |
| divider, Q with bit 3 on | at least 12 | 15.6, 13.7, 16.4 | 14.1, 12.3, 14.9 | met |
| divider, capacitance with bit 3 off | none | 84, 85, 82 fF | 151, 155, 148 fF | |

The varactor's schematic figures include its former estimated wire loads of 4 fF a side. Its
extracted Q is higher than the schematic's because the extraction gives the gate nodes' wiring
capacitance no loss, and its range is lower because sign-off simulates every extracted MOS in
the kit's post-layout mode. The block sizes are 225 by 168 um (bank), 268 by 226 um (varactor)
and 90 by 102 um (divider).

## Known issues

The sign-off's DRC runs the kit's KLayout deck, whose LU.b flags a shape of N+Activ outside NWell
only when all of it lies beyond 20 um of a substrate tie. A long device with a tie at one end passes
there even where its far end is out of reach. `make latchup` measures each part instead, and
`make test` fails on any part beyond 20 um. All four drawn blocks pass it at commit 30d208b. A rule
of the kit that the sign-off does not judge and that a block misses is listed here by its check
name, with its figure.

## Release

`signoff run --release` was last tried at commit 9750ddc, where `signoff/vco_core.toml` ended with
SIGNOFF PASS and `signoff/vco.toml` with SIGNOFF FAIL. No release is cut while the items in
`signoff/pending` stay open.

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
| `make sim` | builds the logic, the save lists and the core's layout, then runs the whole circuit at typical with the core extracted and every other block as a schematic (start-up, first search step, supply current with the code held), about 13 minutes (13.0 on a fresh clone of commit e2b652b with an empty HOME while other simulations shared the machine), reports progress while ngspice runs, and prints each row with its verdict; an open row is printed with its reason from the pending list, and the job fails only when a simulation or a check cannot run |
| `bash .ci/run` | installs the Python packages, checks the tools, and runs `make test`: builds everything from source, runs the unit tests with pytest, checks the drawn blocks' substrate tie distance (`make latchup`), then `signoff run` on every configuration in `signoff/` |

More targets run parts of the job alone, or work that CI leaves out:

| Command | What it does |
|---|---|
| `make crossings` | runs each block's benches at the five crossing corners, one crossing a core at its own supply and temperature, about 35 minutes on 5 cores, and writes `doc/crossings_table.rst` |
| `make datasheet-runs` | runs the datasheet's PLL figures outside CI through `signoff sim` on `datasheet/vco.toml` (pushing, drift and settling at typical and the calibrated code, core extracted), about 40 minutes on 3 cores, and prints each figure with its run |
| `make sense-run` | adds the drawn sense-wire resistance to a copy of the core's schematic and runs the `band` bench at slow_cold on the copy and on the project |
| `make latchup` | checks LU.b on each part of the N+Activ of the four drawn blocks |
| `make layout-png`, `make layout-sense` | draw the core's picture, and print the sense wires' resistance from the drawn geometry |
| `make model` | compiles `model/vco.va` into `build/model/vco.osdi` |
| `make flow`, `make flow-bench`, `make logic-plot` | take the logic through the OpenROAD flow into `build/flow`, print its figures, and draw `doc/img/logic.png` |

The figures that are not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints at each run.

### Raw files

The measurements read ngspice's binary raw files with the project's own reader in `measure/raw.py`,
and the project does not use spicelib's `RawRead`. spicelib 1.6.4 was tried on ngspice 45 files of
every kind that the benches write, at typical on the schematic at commit de143d6. These were the AC
files of the bank, varactor and margin benches and of the model's bank and Q decks, the operating
point and transient files of shortened copies of the band, startup, model_tank and model_varactor
decks, a 3 us run of the model_cal deck with the logic in Icarus, and the `.noise` files of the
noise and model_noise benches. It read every AC, operating point and transient file with the same
plot names, vector names and values to the last bit as the project's reader, and it read a file of
five plots that ngspice wrote from a small RC deck alike. It reads no `.noise` file that the project
writes. ngspice names the flicker share of each PSP transistor twice in a noise plot, and `RawRead`
stops with `ValueError` ("field ... occurs more than once") whether you ask for every vector or for
one. In every sample the first of the two copies was zero at every point, so the project's reader
keeps the later one and stops with an error where both hold data. It also reads ASCII raw files
with ngspice's blank line after the last point, which the benches do not write.

## Benches

| Bench | Contents | Wall time a run in CI |
|---|---|---|
| startup | whole circuit with the logic in Icarus, en step, seeded kT/C kick, code 8 held in manual mode, 370 ns | 13 to 15 min |
| band | analog top level, codes 0 and 15 at both tuning ends, 60 ns each, disabled and DC operating points | 7 to 12 min |
| toggle | analog top level oscillating at codes 15 and 0, en dropped and raised again | 4.5 to 6.5 min |
| compare | whole circuit, one search step from en low, run twice side by side with targets that keep and drop bit 3, 390 ns each | 15 min at typical |
| noise | .noise of the CCNF core against a held copy, each fed by its own bias block, and 10 mismatch samples at typical | under 5 s |
| loop | low-frequency CCNF loop gain at the centre tap | under 5 s |
| margin | small-signal start-up margin at both band edges with the real bank and varactor, in-phase loop gain | under 10 s |
| prescaler | prescaler and converter at 7 and 4.5 GHz, 400 mVpp through 50 ohm, 10 mismatch samples | about 18 s a sample |
| bias | the bias block into copies of its loads, enabled and disabled | under 5 s |
| bank | sixteen copies of the bank at 5.5 GHz, one a code, and the divider off and on | under 5 s |
| varactor | copies of the varactor at 5.5 GHz, vtune 0.2 to 1.3 V in 0.05 V steps | under 5 s |
| varactor_noise | .noise of the varactor's gate bias on the analog top level, FM noise at 1 MHz, and its densities from 10 kHz to 10 MHz for the datasheet's curve | under 10 s |
| varactor_stress | the varactor's transient stress at en, in the crossing runs only | 4 to 7 min in the crossing run |
| logic | self-checking Icarus bench and reset test of `band_cal` | under 5 s |
| model | eighteen transients of the analog top level, one at a time (six codes at vtune 0.75 V, and six at both tuning ends), bank, varactor at each code's amplitude, Q and noise runs, the `varactor_noise` deck, and a whole calibration of the logic against the Verilog-A model | 10 to 11 min a corner |
| model_bands | the model's tank fitted from the three fit codes alone, and its least band overlap, the short bench of the bank fault | under 2 min a corner |
| flow | `band_cal` through the stock OpenROAD flow, then timing at the slow and fast Liberty corners and power at typical, on two cores | 4 min, once |

Each time is the wall time of one run in the CI run named under Results, taken from its run
folders, with the sign-off's eight jobs on eight cores. The sign-off starts its jobs in the order
of the rows, so the crossing rows of the `band` and `toggle` benches, the longest of the project's
own, stand first among them.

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
| `signoff/` | the sign-off configurations of the VCO and of each drawn block, the locked limits, the pending list and the out-of-reach records |
| `layout/` | the layout scripts of the core, bank, varactor and divider, the varactor's netlist joiner, the floorplan and picture scripts, and the core's sense-path estimate |
| `crossings/` | the configuration of the crossing runs outside CI |
| `scripts/` | the main job, the model bench, the crossing runs, the datasheet runs and the patched runs |
| `datasheet/` | the configuration of the datasheet's PLL figure runs outside CI |
| `tests/` | unit tests of the measurements and scripts, planted faults, and the sense-run patch in `tests/cases/` |
| `doc/` | datasheet, design review table, design notes, plots and their generator |
