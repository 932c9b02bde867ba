"""Datasheet runs: pushing, drift and settling at the calibrated code"""
import os
import re
import subprocess
import sys
import threading
import time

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
        print("datasheet: six ngspice runs, at most three at once, about an hour", flush=True)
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
    try:
        drift = figures(results["drift"][1], "pll_tank")
        push = figures(results["pushing"][1], "pll_tank")
        settle = figures(results["settle"][1], "settle")
        f = {temp: pick(drift, "f_ghz", temp=temp) for temp in (-40.0, 27.0, 85.0)}
        f_low = pick(push, "f_ghz", vdd=1.425)
        f_high = pick(push, "f_ghz", vdd=1.575)
        settle_ns = pick(settle, "settle_ns")
        least = pick(settle, "least_wait_cycles")
        final = pick(settle, "f_final_ghz")
        flat = pick(settle, "final_drift_ppm")
    except ValueError as error:
        print(f"datasheet: a figure is missing or garbled: {error}")
        return 1
    print(f"datasheet: pushing {pushing_mhz_per_v(f_low, f_high, 1.425, 1.575):.1f} MHz/V, "
          f"{f_low:.5f} GHz at 1.425 V and {f_high:.5f} GHz at 1.575 V "
          f"(pushing, {results['pushing'][2]:.0f} min)")
    print(f"datasheet: drift {drift_ppm_per_k(f[-40.0], f[27.0], f[85.0]):.1f} ppm/K, "
          f"{f[-40.0]:.5f}, {f[27.0]:.5f} and {f[85.0]:.5f} GHz at -40, 27 and 85 C "
          f"(drift, {results['drift'][2]:.0f} min)")
    print(f"datasheet: settling to 0.1% {settle_ns:.0f} ns after en, final {final:.5f} GHz "
          f"drifting {flat:+.0f} ppm over the final stretch; wait_cycles 32 leaves "
          f"{WAIT_NS - settle_ns:.0f} ns, at least {least:.0f} cycles cover it "
          f"(settle, {results['settle'][2]:.0f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
