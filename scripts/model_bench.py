"""Model bench"""
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure import MeasureError, model, model_cal, noise, passive
from measure import varactor_noise
from measure.bench import report
from measure.printed import read_printed
from measure.raw import read_raw, vector

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TANK_CODES = (0, 4, 7, 8, 12, 15)
# The runs at the tuning ends stop at 10 ns. From 6 to 10 ns their frequency reads 30 to 190 ppm
# below that of 10 to 20 ns, within 45 ppm alike at both ends of a band, which moves a band's
# range by about 0.1%.
END_STOP = "10n"
TANK_RAW = "model_tank.raw"
# One tank run at a time by default. The sign-off counts a command bench as one job, and three
# runs at a time in each of the six model runs overloaded the cores until other benches timed out.
# MODEL_TANK_WORKERS raises it for a run by hand.
TANK_WORKERS = 1
VARACTOR_START = 0.5e-9

# differential capacitance that the Q deck holds besides the bank and varactor: the coil's
# substrate capacitance and the tank's wiring, 20 fF and 12 fF a side
TANK_DECK_C = 16e-15
# differential capacitance of the core's C1 and Cf in series, 1.84 pF each, in the Q deck
COLPITTS_C = 460e-15
# The passive Colpitts network holds more capacitance than the running core shows, so at some
# corners the stand-in reaches zero before the peak reaches the model's frequency. It then stays
# at 1 fF, and the peak may lie up to 2% off.
STAND_IN_FLOOR = 1e-15
Q_TOLERANCE = (0.005, 0.02)
Q_ATTEMPTS = 4


def environment():
    """Run folder, header, netlist and corner temperature that the sign-off hands over."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this through the sign-off")
    return {name: os.environ[name] for name in names}


def set_params(text, values):
    """Replace the deck's own .param lines by the given values."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {re.escape(name)} = .*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.9g}", text)
        if count != 1:
            raise MeasureError(f"the deck has no single .param {name}")
    return text


def spiceinit(folder, env, root=None):
    """Kit models for ngspice runs in the folder, and the project's root for relative includes."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    osdi = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    for name in KIT_OSDI:
        lines.append(f"osdi {os.path.join(osdi, name)}")
    if root:
        lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write("\n".join(lines) + "\n")


def deck_text(name, env, values=None):
    """benches/NAME.sp with the corner filled in and the given .param values.

    A deck that the sign-off also runs alone names neither header nor netlist, so both are put
    under its title line, and its paths in the project are made absolute.
    """
    try:
        text = open(os.path.join("benches", f"{name}.sp")).read()
    except OSError as error:
        raise MeasureError(f"cannot read the deck {name}: {error}") from error
    if "$SIGNOFF_HEADER" not in text:
        title, rest = text.split("\n", 1)
        text = f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n{rest}"
        text = re.sub(r"^\.include (circuits|benches)/", r".include $ROOT/\1/", text,
                      flags=re.MULTILINE)
    text = (text.replace("$SIGNOFF_HEADER", env["SIGNOFF_HEADER"])
            .replace("$SIGNOFF_NETLIST", env["SIGNOFF_NETLIST"])
            .replace("$PDK_ROOT", env["PDK_ROOT"])
            .replace("$ROOT", os.getcwd()))
    return set_params(text, values or {})


def run_deck(name, env, values=None, outputs=()):
    """Write benches/NAME.sp into the run folder with the corner filled in, run it, check it."""
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, f"{name}.sp"), "w") as out:
        out.write(deck_text(name, env, values))
    ngspice(folder, name, outputs)
    return folder


def start_ngspice(folder, name, outputs, bench="model", label=""):
    """Start NAME.sp in a folder into NAME.log, with its old outputs removed."""
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    print(f"{bench}: running {name}{', ' + label if label else ''}", flush=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish_ngspice(process, folder, name, outputs):
    """Wait for a run, and check that it ended cleanly and wrote its outputs."""
    code = process.wait()
    if code != 0:
        raise MeasureError(f"ngspice stopped on {name} with code {code}; see {name}.log")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise MeasureError(f"{name} wrote no {output}; see {name}.log")


def ngspice(folder, name, outputs):
    """Run NAME.sp in a folder into NAME.log, and check that it wrote its outputs."""
    finish_ngspice(start_ngspice(folder, name, outputs), folder, name, outputs)


def side_by_side(runs, workers, bench="model", report_every=60):
    """Run decks that are written already, at most workers at once, in the order given.

    runs holds (label, folder, deck name, outputs). The first failure stops the others.
    """
    if workers < 1:
        raise MeasureError("side by side needs one worker at least")
    waiting = list(runs)
    running = []
    started = time.monotonic()
    next_report = report_every
    try:
        while waiting or running:
            while waiting and len(running) < workers:
                label, folder, name, outputs = waiting.pop(0)
                process = start_ngspice(folder, name, outputs, bench=bench, label=label)
                running.append((label, folder, name, outputs, process))
            time.sleep(0.5)
            for entry in [entry for entry in running if entry[4].poll() is not None]:
                label, folder, name, outputs, process = entry
                running.remove(entry)
                finish_ngspice(process, folder, name, outputs)
                print(f"{bench}: {label} done at {time.monotonic() - started:.0f} s", flush=True)
            elapsed = time.monotonic() - started
            if running and elapsed >= next_report:
                print(f"{bench}: {', '.join(entry[0] for entry in running)} running at "
                      f"{elapsed:.0f} s", flush=True)
                next_report += report_every
    finally:
        for entry in running:
            if entry[4].poll() is None:
                entry[4].kill()
                entry[4].wait()


def tank_transients(env, codes=TANK_CODES, ends=()):
    """Frequency, amplitude and DC level of each transient, and the divider's delay.

    codes run at mid tuning and ends holds (code, vtune) pairs at the tuning ends. Each run has
    its own folder, at most TANK_WORKERS at once. The delay is traced in the code 8 run at mid
    tuning, and is None without one.
    """
    runs = []
    for code, vtune in [(code, model.VT_MID) for code in codes] + list(ends):
        folder = tank_folder(env, code, vtune)
        os.makedirs(folder, exist_ok=True)
        spiceinit(folder, env)
        text = deck_text("model_tank", env, {"code": code, "vt": vtune})
        if abs(vtune - model.VT_MID) > 1e-9:
            text, count = re.subn(r"^tran 2p 16n ", f"tran 2p {END_STOP} ", text,
                                  flags=re.MULTILINE)
            if count != 1:
                raise MeasureError("the tank deck has no single 'tran 2p 16n' line")
        with open(os.path.join(folder, "model_tank.sp"), "w") as out:
            out.write(text)
        runs.append((f"code {code} at {vtune:.2f} V", folder, "model_tank", [TANK_RAW]))
    side_by_side(runs, tank_workers())
    found = {}
    for code in codes:
        found[code] = tank_figures(env, code, model.VT_MID)
    at_ends = {(code, vtune): tank_figures(env, code, vtune) for code, vtune in ends}
    if 8 not in codes:
        return found, at_ends, None
    plot = read_raw(os.path.join(tank_folder(env, 8, model.VT_MID), TANK_RAW))[0]
    t = np.real(plot["time"])
    vlogic = float(np.max(np.real(vector(plot, "div_out"))))
    stages = [np.real(vector(plot, "x1.tp")) - np.real(vector(plot, "x1.tn")),
              np.real(vector(plot, "lo_p")) - np.real(vector(plot, "lo_n"))]
    for stage in ("s1", "s2", "s3"):
        stages.append(np.real(vector(plot, f"x1.xpre.{stage}p"))
                      - np.real(vector(plot, f"x1.xpre.{stage}n")))
    stages.append(np.real(vector(plot, "x1.pp")) - np.real(vector(plot, "x1.pn")))
    stages.append(np.real(vector(plot, "div_out")) - 0.5 * vlogic)
    delay = model.chain_delay(t, stages, model.STEADY[0])
    print(f"model: tank to divided output {delay * 1e12:.0f} ps")
    return found, at_ends, delay


def tank_figures(env, code, vtune):
    """Frequency, amplitude and tank level of one tank run, printed with the swing at lo_p/lo_n."""
    plot = read_raw(os.path.join(tank_folder(env, code, vtune), TANK_RAW))[0]
    window = model.steady_window(vtune)
    figures = model.tank_run(plot, *window)
    swing = model.output_swing(plot, *window)
    print(f"model: code {code:2d} at {vtune:.2f} V: {figures[0] / 1e9:.4f} GHz, "
          f"{figures[1] * 1e3:.0f} mV peak, tank at {figures[2]:.3f} V, "
          f"{swing * 1e3:.0f} mVpp into the prescaler")
    return figures


def tank_folder(env, code, vtune):
    """Run folder of one tank transient; runs at mid tuning keep the code's name alone."""
    if abs(vtune - model.VT_MID) < 1e-9:
        return os.path.join(env["SIGNOFF_DIR"], f"tank_{code}")
    return os.path.join(env["SIGNOFF_DIR"], f"tank_{code}_{round(vtune * 1000)}mv")


def tank_workers():
    """Tank runs at once; MODEL_TANK_WORKERS sets it for a run by hand."""
    text = os.environ.get("MODEL_TANK_WORKERS", str(TANK_WORKERS))
    try:
        workers = int(text)
    except ValueError:
        raise MeasureError(f"MODEL_TANK_WORKERS is {text!r}, not a whole number") from None
    if not 1 <= workers <= len(TANK_CODES):
        raise MeasureError(f"MODEL_TANK_WORKERS must lie from 1 to {len(TANK_CODES)}")
    return workers


def parameters(inductance, cfix, cbank, cvar, gains):
    """The model's parameter set with this corner's tank, the rest at the model's defaults."""
    params = dict(model_cal.DEFAULTS)
    params.update({"l": float(inductance), "cfix": float(cfix)})
    params.update({f"cb{code}": float(value) for code, value in enumerate(cbank)})
    params.update({f"cv{point}": float(value) for point, value in enumerate(cvar)})
    params.update({f"kv{code}": float(value) for code, value in enumerate(gains)})
    return params


def interpolate_code(runs, index, code):
    """A transient figure at any code, linear between the transient codes."""
    codes = sorted(runs)
    return float(np.interp(code, codes, [runs[c][index] for c in codes]))


def bank_table(env, vtank):
    folder = run_deck("model_bank", env, {"vtank": vtank}, ["model_bank.raw"])
    return [c for c, _q in passive.sweep(folder, "model_bank", 16)]


def varactor_table(env, vtank, amp):
    folder = run_deck("model_varactor", env, {"vtank": vtank, "amp": amp, "fosc": model.F_TARGET},
                      ["model_varactor.raw"])
    plot = read_raw(os.path.join(folder, "model_varactor.raw"))[0]
    t = np.real(plot["time"])
    drive = np.real(vector(plot, "p0")) - np.real(vector(plot, "n0"))
    table = []
    for index in range(len(model.VTUNE_TABLE)):
        current = -np.real(plot[f"i(vp{index})"])
        table.append(model.large_signal_capacitance(t, drive, current, model.F_TARGET,
                                                    VARACTOR_START)[0])
    return table


def tank_model(env, codes=TANK_CODES, ends=(), own_tables=True):
    """Tank transients, bank and varactor tables, and the model's tank parameters from them.

    Without own_tables every band takes the one varactor table at the reference amplitude.
    """
    runs, at_ends, delay = tank_transients(env, codes, ends)
    vtank = float(np.mean([runs[code][2] for code in codes]))
    measured = {code: runs[code][0] for code in codes}
    guess = float(np.interp(-model.F_TARGET, [-measured[c] for c in codes], list(codes)))

    # bank, and the varactor at each transient code's amplitude
    # The amplitude falls from code 0 to code 15, and the varactor's large-signal curve steepens
    # as it falls, so each band takes its tuning gain from a table at its own amplitude.
    cbank = bank_table(env, vtank)
    print("model: bank " + " ".join(f"{c * 1e15:.1f}" for c in cbank) + " fF")
    amplitudes = [runs[code][1] for code in codes]
    if not own_tables:
        amplitudes = [interpolate_code(runs, 1, guess)]
    tables = []
    for amplitude in amplitudes:
        tables.append(varactor_table(env, vtank, amplitude))
        print(f"model: varactor at {amplitude * 1e3:.0f} mV "
              + " ".join(f"{c * 1e15:.1f}" for c in tables[-1]) + " fF")
    reference = model.table_at(amplitudes, tables, interpolate_code(runs, 1, guess))
    gains, shifts = [], []
    for code in range(16):
        table = model.table_at(amplitudes, tables, interpolate_code(runs, 1, code))
        gain, shift = model.band_tuning(table, reference)
        gains.append(gain)
        shifts.append(shift)
    middles = [model.table_middle(reference) + shift for shift in shifts]
    print("model: table tuning gains " + " ".join(f"{gain:.3f}" for gain in gains))

    # inductance and fixed capacitance through codes 4 and 7, the divider's share through 12
    # The core's capacitance falls as the swing grows, and the swing grows as the bank shrinks,
    # so with the coil's own inductance the fixed capacitance would differ between codes. Fitting
    # the inductance as well takes that trend up. Codes 0, 8 and 15 stay out of the fit, since
    # the model is judged against them.
    inductance, cfix, cdiv = model.fit_tank(measured, cbank, middles)
    print(f"model: effective inductance {inductance * 1e9:.4f} nH, fixed capacitance "
          f"{cfix * 1e15:.1f} fF, bit 3 through the divider {cdiv * 1e15:.1f} fF")

    # tuning gain from the gain codes' tuning ends
    # The tables alone left the bands' ranges 3 to 9% short of the transistors' in a run at
    # typical, most with bit 3 on, so the varactor's own curve is not the whole tuning gain. The
    # gain codes' end runs give each group of codes its ratio of measured to table gain.
    low, high = model.END_VTUNE
    ratios = {}
    for code in model.GAIN_CODES:
        if (code, low) in at_ends and (code, high) in at_ends:
            gain = model.end_gain(at_ends[(code, low)][0], at_ends[(code, high)][0], inductance,
                                  reference)
            ratios[code] = gain / gains[code]
    if ratios:
        print("model: measured over table gain " + ", ".join(
            f"code {code} {ratio:.3f}" for code, ratio in sorted(ratios.items())))
        gains = model.band_gains(gains, ratios)
        print("model: band tuning gains " + " ".join(f"{gain:.3f}" for gain in gains))
    band = [value + shift for value, shift in zip(model.with_divider(cbank, cdiv), shifts)]
    params = parameters(inductance, cfix, band, reference, gains)
    return {"runs": runs, "ends": at_ends, "delay": delay, "vtank": vtank, "cbank": cbank,
            "middles": middles, "cdiv": cdiv, "params": params}


def characterise():
    """Block runs at this corner, and the model's parameters from them."""
    env = environment()
    folder = env["SIGNOFF_DIR"]
    spiceinit(folder, env)
    temp = float(env["SIGNOFF_TEMP"])

    # tank transients, bank and varactor
    ends = [(code, vtune) for code in model.CHECK_CODES + model.GAIN_CODES
            for vtune in model.END_VTUNE]
    tank = tank_model(env, TANK_CODES, ends)
    runs, delay, vtank = tank["runs"], tank["delay"], tank["vtank"]
    cbank, middles, params = tank["cbank"], tank["middles"], tank["params"]
    frequency = lambda code, vtune: model_cal.frequency(params, code, vtune)
    qcode = min(range(16), key=lambda code: abs(frequency(code, model.VT_MID) - model.F_TARGET))
    f_q = frequency(qcode, model.VT_MID)

    # loaded Q of the tank at the code nearest 5.5 GHz
    extra = tank["cdiv"] if qcode >= 8 else 0.0
    rp, ql = tank_q(env, vtank, qcode, f_q, cbank[qcode] + middles[qcode] + extra)

    # flicker corner and noise factor
    folder = run_deck("model_noise", env, {"qcode": qcode},
                      ["model_noise_ie.raw", "model_noise_tank.raw"])
    fc = flicker_corner(folder)
    nf = model.noise_factor(read_raw(os.path.join(folder, "model_noise_tank.raw"))[0], f_q)
    print(f"model: flicker corner {fc / 1e3:.1f} kHz, noise factor {10 * np.log10(nf):.2f} dB")

    # varactor bias FM noise, from its own deck at this corner
    folder = run_deck("varactor_noise", env)
    log = os.path.join(folder, "varactor_noise.log")
    count = int(round(read_printed(log, ["sections"])["sections"]))
    fm = varactor_noise.figures(read_printed(log, varactor_noise.names(count)))["fm_1mhz_dbc"]

    amp_q = interpolate_code(runs, 1, qcode)
    params.update({"tpd": float(delay), "amp": float(amp_q), "rp": float(rp), "ql": float(ql),
                   "nf": float(nf), "fc": float(fc)})
    return {
        "runs": runs, "ends": tank["ends"], "params": params, "qcode": qcode, "fm": fm,
        "temp": temp, "frequency": frequency,
    }


def tank_q(env, vtank, qcode, f_q, parts):
    """Parallel resistance and loaded Q of the tank at the model's frequency for a code.

    parts is the tank capacitance of the bank, the varactor and, with bit 3, the divider's share.
    The deck holds the coil, the core's Colpitts divider and the switched divider itself, so the
    stand-in is what the coil's inductance needs besides these and the deck's own wiring to
    resonate at f_q. The kit's capacitors scale with the capacitor corner, so the stand-in is
    corrected from each run's peak until the peak lies within 0.5% of f_q, or within 2% with the
    stand-in at its floor.
    """
    step = lambda f: 1.0 / ((2 * np.pi * f) ** 2 * model.L_TANK)
    cx = step(f_q) - parts - TANK_DECK_C - COLPITTS_C
    for _attempt in range(Q_ATTEMPTS):
        floored = cx < STAND_IN_FLOOR
        cx = max(cx, STAND_IN_FLOOR)
        folder = run_deck("model_q", env, {"vtank": vtank, "qcode": qcode, "cx": cx},
                          ["model_q.raw"])
        plot = read_raw(os.path.join(folder, "model_q.raw"))[0]
        f_peak, rp, ql = model.tank_resonance(plot["frequency"], vector(plot, "z"))
        print(f"model: code {qcode} tank peaks at {f_peak / 1e9:.3f} GHz, {rp:.0f} ohm, "
              f"Q {ql:.2f}{', stand-in at its floor' if floored else ''}")
        # only a peak below f_q needs less stand-in than the floor
        if abs(f_peak / f_q - 1) <= Q_TOLERANCE[floored and f_peak < f_q]:
            return rp, ql
        cx += step(f_q) - step(f_peak)
    raise MeasureError(f"the Q run's tank peaks at {f_peak / 1e9:.3f} GHz, too far from the "
                       f"model's {f_q / 1e9:.3f} GHz")


def flicker_corner(folder):
    """Flicker corner of Q1's emitter current, less the sense resistor's own noise."""
    plot = read_raw(os.path.join(folder, "model_noise_ie.raw"))[0]
    try:
        cells = open(os.environ["SIGNOFF_NETLIST"]).read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's cells: {error}") from error
    own = noise.device_power(plot, "x1.xcore", noise.resistors_between(cells, "e1p", "tapp"))
    if not np.all(own > 0):
        raise MeasureError("the sense resistor made no noise")
    flowing = np.abs(np.asarray(plot["onoise_spectrum"])) ** 2 - own
    if np.any(flowing <= 0):
        raise MeasureError("the sense resistor's own noise exceeds the whole output noise")
    return model.flicker_corner(plot["frequency"], np.sqrt(flowing))


def calibrate(env, params):
    """A whole calibration of the real logic against the model at this corner."""
    folder = os.path.join(env["SIGNOFF_DIR"], "cal")
    deck = model_cal.prepare_run(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params,
                                 os.getcwd())
    spiceinit(folder, env)
    print("model: calibrating the logic against the model", flush=True)
    ngspice(folder, os.path.splitext(os.path.basename(deck))[0], [model_cal.RAW_NAME])
    raw = os.path.join(folder, model_cal.RAW_NAME)
    cal = model_cal.read_calibration(raw)
    if not cal.done:
        raise MeasureError("the calibration did not finish")
    print(f"model: calibration ends on code {cal.code} at {cal.freq / 1e9:.4f} GHz, count "
          f"{cal.count}, error flag {int(cal.error)}")
    return cal, model_cal.read_monitor(raw, "pnmon")


def figures(found, cal, pn):
    """The model's rows and the figures behind them."""
    params = found["params"]
    frequency = found["frequency"]
    runs = found["runs"]
    overlap, below = model.overlaps(frequency)
    print(f"model: least overlap {overlap:.1f}% of a step, codes {below} and {below + 1}")
    agree, worst = model.agreement({code: frequency(code, model.VT_MID)
                                    for code in model.CHECK_CODES},
                                   {code: runs[code][0] for code in model.CHECK_CODES})
    print(f"model: largest distance from the transistors {agree:.3f}% at code {worst}")
    ends = {key: value[0] for key, value in found["ends"].items() if key[0] in model.CHECK_CODES}
    span, span_code = model.tuning_ranges(frequency, ends)
    print(f"model: largest distance of a tuning range from the transistors' {span:.2f}% at "
          f"code {span_code}")
    end, (end_code, end_vtune) = model.agreement({key: frequency(*key) for key in ends}, ends)
    print(f"model: largest distance at a tuning end {end:.3f}% at code {end_code}, "
          f"{end_vtune:.1f} V")
    qcode = found["qcode"]
    gain = (frequency(qcode, 0.7) - frequency(qcode, 0.8)) / 0.1
    leeson = model_cal.leeson_dbc(params, frequency(cal.code, model.VT_MID),
                                  found["temp"] + 273.15)
    if abs(leeson - pn) > 0.05:
        raise MeasureError(f"the model's Leeson estimate {pn:.2f} dBc/Hz differs from the "
                           f"bench's {leeson:.2f} dBc/Hz")
    return {
        "overlap_min_pct": overlap,
        "cal_error_pct": cal.error_pct,
        "agreement_pct": agree,
        "tuning_range_error_pct": span,
        "tuning_end_error_pct": end,
        "pn_1mhz_dbc": pn,
        "pn_total_1mhz_dbc": model.power_sum_dbc(pn, found["fm"]),
        "fm_1mhz_dbc": found["fm"],
        "cal_code": cal.code,
        "cal_flag": int(cal.error),
        "f_max_ghz": frequency(0, model.VTUNE_TABLE[0]) / 1e9,
        "f_min_ghz": frequency(15, model.VTUNE_TABLE[-1]) / 1e9,
        "k_mid_ghz_per_v": gain / 1e9,
        "amp_mv": params["amp"] * 1e3,
        "ql": params["ql"],
        "rp_ohm": params["rp"],
        "nf_db": 10 * np.log10(params["nf"]),
        "fc_khz": params["fc"] / 1e3,
        "tpd_ps": params["tpd"] * 1e12,
        "cfix_ff": params["cfix"] * 1e15,
        "l_eff_nh": params["l"] * 1e9,
    }


def run():
    """Characterise the blocks at this corner, calibrate the logic against the model, report.

    The sign-off runs it once a corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every
    drawn block is in it as extracted.
    """
    found = characterise()
    cal, pn = calibrate(environment(), found["params"])
    report("model", figures(found, cal, pn))


def run_bands():
    """The model's band overlap from the fitted codes alone, the short bench of the bank fault."""
    env = environment()
    spiceinit(env["SIGNOFF_DIR"], env)
    tank = tank_model(env, model.FIT_CODES, own_tables=False)
    frequency = lambda code, vtune: model_cal.frequency(tank["params"], code, vtune)
    overlap, below = model.overlaps(frequency)
    print(f"model: least overlap {overlap:.1f}% of a step, codes {below} and {below + 1}")
    report("model_bands", {
        "overlap_min_pct": overlap,
        "l_eff_nh": tank["params"]["l"] * 1e9,
        "cfix_ff": tank["params"]["cfix"] * 1e15,
        "cdiv_ff": tank["cdiv"] * 1e15,
    })


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["bands"]:
            run_bands()
        elif sys.argv[1:]:
            raise MeasureError(f"unknown arguments {' '.join(sys.argv[1:])}; give none or 'bands'")
        else:
            run()
    except MeasureError as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
