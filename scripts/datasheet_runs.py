"""Datasheet runs"""
import glob
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

from measure import MeasureError, settle as settle_measure, wave
from measure.bench import differential, load
from measure.printed import read_printed
from measure.raw import vector

CONFIG = "datasheet/vco.toml"
OUT = "build/datasheet"
CORNER = "typical"
REPORT_EVERY = 60
WAIT_NS = 800.0
DRIFT_SPAN_K = 125.0

# one signoff sim a run, with the cores it may use
RUNS = {
    "drift": ("pll_tank", ["--at", "temp=-40,27,85"], 2),
    "pushing": ("pll_tank", ["--at", "vdd=1.425,1.575"], 2),
    "settle": ("settle", [], 1),
}
# Lanes run side by side and each runs its runs in turn, so at most three ngspice run at once.
LANES = [["settle"], ["drift", "pushing"]]

LINE = re.compile(r"^(\S+) ([^:]+): (.+)$")


def command(name):
    bench, extra, cores = RUNS[name]
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, *extra, "--samples", "0",
            "-j", str(cores), "--out", os.path.join(OUT, name)]


def figures(lines, bench):
    """Figures that signoff sim printed for one bench, by the run's settings.

    signoff prints a line 'BENCH CORNER [NAME=VALUE ...]: name=value, name=value' a run. The key
    is a dict of the run's settings with the corner under 'corner'. A figure that does not parse
    is an error.
    """
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        where = match.group(2).split()
        settings = {"corner": where[0]}
        for item in where[1:]:
            key, _, value = item.partition("=")
            settings[key] = float(value)
        values = {}
        for item in match.group(3).split(","):
            key, sep, value = item.strip().partition("=")
            if not sep:
                raise ValueError(f"cannot read the figure '{item.strip()}' in: {line.strip()}")
            values[key] = float(value)
        found[tuple(sorted(settings.items()))] = values
    return found


def folder_settings(name, corner=CORNER):
    """A run folder's settings from its name, such as typical_temp_-40.0."""
    if name != corner and not name.startswith(corner + "_"):
        raise ValueError(f"the run folder {name} is not at {corner}")
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(words) % 2:
        raise ValueError(f"cannot read the settings of the run folder {name}")
    settings = {"corner": corner}
    for key, value in zip(words[::2], words[1::2]):
        settings[key] = float(value)
    return tuple(sorted(settings.items()))


def precise(found, folders):
    """The printed figures at full precision from each run's post log.

    signoff prints figures to five digits, too few for a pushing figure, so each figure is taken
    from the run folder's post log, where the bench printed six, and must agree with signoff's.
    """
    result = {}
    for folder in folders:
        key = folder_settings(os.path.basename(folder.rstrip("/")))
        if key not in found:
            raise ValueError(f"signoff printed no figures for the run in {folder}")
        path = os.path.join(folder, "post.log")
        try:
            values = read_printed(path, list(found[key]))
        except MeasureError as error:
            raise ValueError(str(error)) from error
        for name, printed in found[key].items():
            if abs(values[name] - printed) > 1e-4 * abs(printed) + 1e-9:
                raise ValueError(f"{name} is {values[name]} in {path} but {printed} in signoff's output")
        result[key] = values
    if set(result) != set(found):
        raise ValueError("a run that signoff printed has no run folder")
    return result


def run_figures(name, results):
    bench = RUNS[name][0]
    found = figures(results[name][1], bench)
    return precise(found, sorted(glob.glob(os.path.join(OUT, name, "spec", bench, "*"))))


def settle_against(raw_folder, reference_ghz, tolerance=settle_measure.TOLERANCE):
    """Settling of the settle run against a reference frequency, with the run's last frequency."""
    plot = load(raw_folder, settle_measure.RAW)
    t = plot["time"]
    en = np.real(vector(plot, "en"))
    rises = wave.crossings(t, en, 0.5 * float(np.max(en)), rising=True)
    if rises.size == 0:
        raise MeasureError("en never rises")
    times, frequencies = settle_measure.windowed_frequency(
        t, differential(plot, "x1.tp", "x1.tn"))
    entry = settle_measure.entry_time(times, frequencies, rises[0], reference_ghz * 1e9, tolerance)
    last = float(frequencies[times >= t[-1] - 50e-9].mean()) / 1e9
    return entry, last


def pick(found, figure, **settings):
    """One figure of the run whose settings include the given ones."""
    hits = [values for key, values in found.items()
            if all(dict(key).get(name) == value for name, value in settings.items())]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} runs match {settings}, not one")
    if figure not in hits[0]:
        raise ValueError(f"the run at {settings} printed no {figure}")
    return hits[0][figure]


def pushing_mhz_per_v(f_low_ghz, f_high_ghz, v_low, v_high):
    if not v_high > v_low:
        raise ValueError("the supplies must rise")
    return (f_high_ghz - f_low_ghz) * 1e3 / (v_high - v_low)


def drift_ppm_per_k(f_cold_ghz, f_room_ghz, f_hot_ghz, span=DRIFT_SPAN_K):
    if not (f_cold_ghz > 0 and f_room_ghz > 0 and f_hot_ghz > 0):
        raise ValueError("frequencies must be positive")
    return (f_hot_ghz - f_cold_ghz) / (f_room_ghz * span) * 1e6


def log_path(name):
    return os.path.join(OUT, f"{name}.log")


def run_lane(names, results):
    """Run a lane's runs one after another; keep each one's output, exit code and minutes."""
    for name in names:
        words = command(name)
        print(f"datasheet: {name}: {' '.join(words)}", flush=True)
        started = time.monotonic()
        done = subprocess.run(words, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        minutes = (time.monotonic() - started) / 60
        with open(log_path(name), "w") as log:
            log.write(f"# {' '.join(words)}\n# exit {done.returncode}, {minutes:.1f} min\n")
            log.write(done.stdout)
        results[name] = (done.returncode, done.stdout.splitlines(), minutes)
        print(f"datasheet: {name} ended with exit {done.returncode} after {minutes:.0f} min",
              flush=True)


def run_all():
    os.makedirs(OUT, exist_ok=True)
    results = {}
    threads = [threading.Thread(target=run_lane, args=(lane, results)) for lane in LANES]
    for thread in threads:
        thread.start()
    start = time.monotonic()
    next_report = REPORT_EVERY
    while any(thread.is_alive() for thread in threads):
        time.sleep(1)
        elapsed = time.monotonic() - start
        if elapsed >= next_report:
            print(f"datasheet: {elapsed / 60:.0f} min, {len(results)} of {len(RUNS)} runs ended",
                  flush=True)
            next_report += REPORT_EVERY
    for thread in threads:
        thread.join()
    return results


HEAD = re.compile(r"^# exit (-?\d+), ([0-9.]+) min$")


def read_logs():
    """Each run's output, exit code and minutes from the logs of an earlier run."""
    results = {}
    for name in RUNS:
        try:
            lines = open(log_path(name)).read().splitlines()
        except OSError as error:
            raise ValueError(f"cannot read {log_path(name)}: {error}") from error
        match = HEAD.match(lines[1]) if len(lines) > 1 else None
        if not match:
            raise ValueError(f"{log_path(name)} has no exit line")
        results[name] = (int(match.group(1)), lines[2:], float(match.group(2)))
    return results


def main():
    """Pushing, drift and settling at the calibrated code through signoff sim on the datasheet
    configuration, or with --report from the logs of the last run, each figure with its run."""
    unknown = [word for word in sys.argv[1:] if word != "--report"]
    if unknown:
        print(f"datasheet: unknown arguments {' '.join(unknown)}; give none or --report")
        return 2
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True,
                           text=True).stdout.strip()
    print(f"datasheet: {CONFIG} at {CORNER}, revision {revision}"
          f"{' with uncommitted changes' if dirty else ''}; core extracted, other blocks "
          "schematic with estimated wire loads")
    if "--report" in sys.argv[1:]:
        try:
            results = read_logs()
        except ValueError as error:
            print(f"datasheet: {error}")
            return 1
    else:
        print("datasheet: six ngspice runs, at most three at once, about 40 minutes", flush=True)
        results = run_all()
    failed = False
    for name in RUNS:
        code, lines, minutes = results[name]
        print(f"datasheet: {name} output ({minutes:.0f} min):")
        for line in lines:
            print(f"  {line}")
        if code not in (0, 1):
            print(f"datasheet: signoff could not run {name} (exit {code})")
            failed = True
    if failed:
        return 1
    problems = []
    try:
        drift = run_figures("drift", results)
        f = {temp: pick(drift, "f_ghz", temp=temp) for temp in (-40.0, 27.0, 85.0)}
        flat = max(abs(pick(drift, "final_drift_ppm", temp=temp)) for temp in f)
        print(f"datasheet: drift {drift_ppm_per_k(f[-40.0], f[27.0], f[85.0]):.2f} ppm/K, "
              f"{f[-40.0]:.5f}, {f[27.0]:.5f} and {f[85.0]:.5f} GHz at -40, 27 and 85 C, last "
              f"100 ns flat to {flat:.0f} ppm (drift, {results['drift'][2]:.0f} min)")
    except ValueError as error:
        problems.append(f"drift: {error}")
        f = None
    try:
        push = run_figures("pushing", results)
        f_low = pick(push, "f_ghz", vdd=1.425)
        f_high = pick(push, "f_ghz", vdd=1.575)
        flat = max(abs(pick(push, "final_drift_ppm", vdd=vdd)) for vdd in (1.425, 1.575))
        print(f"datasheet: pushing {pushing_mhz_per_v(f_low, f_high, 1.425, 1.575):.1f} MHz/V, "
              f"{f_low:.5f} GHz at 1.425 V and {f_high:.5f} GHz at 1.575 V, last 100 ns flat to "
              f"{flat:.0f} ppm (pushing, {results['pushing'][2]:.0f} min)")
    except ValueError as error:
        problems.append(f"pushing: {error}")
    try:
        own = run_figures("settle", results)
        print(f"datasheet: settling to 0.1% of the run's own last 200 ns "
              f"{pick(own, 'settle_ns'):.0f} ns after en, that stretch drifting "
              f"{pick(own, 'final_drift_ppm'):+.0f} ppm between its halves (settle, "
              f"{results['settle'][2]:.0f} min)")
    except ValueError as error:
        problems.append(f"settle: {error}")
    # The en-high start of the drift run at 27 C sets the reference, since the settle run's own
    # last stretch may still drift.
    if f is not None:
        try:
            entry, last = settle_against(os.path.join(OUT, "settle", "spec", "settle", CORNER),
                                         f[27.0])
            least = settle_measure.least_wait_cycles(entry)
            print(f"datasheet: settling to 0.1% of {f[27.0]:.5f} GHz, the running frequency at "
                  f"27 C, {entry * 1e9:.0f} ns after en, the settle run ending at {last:.5f} GHz; "
                  f"wait_cycles 32 leaves {WAIT_NS - entry * 1e9:.0f} ns, at least {least} cycles "
                  "cover it")
        except (MeasureError, ValueError) as error:
            problems.append(f"settling against the running frequency: {error}")
    for problem in problems:
        print(f"datasheet: a figure is missing or garbled: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
