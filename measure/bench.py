"""Shared helpers of the bench post scripts"""
import glob
import os
import sys

import numpy as np

from measure import MeasureError
from measure import netlist, saves, wave
from measure.raw import read_raw, vector


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR does not name the run folder")
    return folder


def load(folder, name):
    """The first plot of a raw file in the run folder."""
    return read_raw(os.path.join(folder, name))[0]


def differential(plot, plus, minus):
    return np.real(vector(plot, plus)) - np.real(vector(plot, minus))


def circuit_devices(folder, models, top="vco"):
    """Devices of the project's own circuits under the top level.

    The kit's standard cells run from dvdd, so their devices are left out of the checks.
    """
    texts = []
    for path in sorted(glob.glob(os.path.join("circuits", "*.sp"))):
        try:
            texts.append(open(path).read())
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
    return saves.top_devices(texts, top=top, models=models)


def lv_peak(plots, found):
    """Largest terminal-pair voltage of any lv device over several plots."""
    return max((netlist.peak_pair_voltage(plot, found) for plot in plots), key=lambda item: item[0])


def vce_peak(plots, found):
    """Largest collector-emitter voltage of any npn over several plots."""
    return max((netlist.peak_pair_voltage(plot, found, pairs=[(0, 2)]) for plot in plots),
               key=lambda item: item[0])


def report(bench, figures):
    """Print figures as the sign-off command reads them."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{bench}.{name} has no finite value")
        print(f"{name} = {value:.6g}")


def main(measure_function):
    try:
        measure_function(run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


# logic settings of the whole-circuit benches
WINDOW_CYCLES = 4
LATENCY_CYCLES = 3


def logic_timing(plot):
    """Half of dvdd as the logic threshold, and the time at which en rises."""
    threshold = 0.5 * float(np.max(np.real(vector(plot, "dvdd"))))
    enable = rising_edges(plot, "en", threshold)
    if enable.size == 0:
        raise MeasureError("en never rises")
    return threshold, enable[0]


def bus(plot, prefix, width):
    return [np.real(vector(plot, f"{prefix}{index}")) for index in range(width)]


def rising_edges(plot, name, threshold):
    return wave.crossings(plot["time"], np.real(vector(plot, name)), threshold)


def count_check(plot, tank, after, threshold, window_cycles=WINDOW_CYCLES,
                latency_cycles=LATENCY_CYCLES, division=16):
    """The first count the logic returns after a time, against the tank's cycles in its window.

    The count bus changes latency_cycles reference cycles after the window closes, so the window
    is taken as the window_cycles reference periods that end that many edges before the change.
    """
    t = plot["time"]
    times, values, _first = wave.bus_changes(t, bus(plot, "c", 12), threshold)
    later = np.nonzero(times > after)[0]
    if later.size == 0:
        raise MeasureError("the logic returned no count")
    changed = times[later[0]]
    settled = min(changed + 1e-9, t[-1])
    count = wave.bus_value(t, bus(plot, "c", 12), settled, threshold)
    edges = rising_edges(plot, "ref_clk", threshold)
    before = np.nonzero(edges <= changed)[0]
    if before.size < latency_cycles + window_cycles + 1:
        raise MeasureError("too few reference edges before the count")
    close = edges[before[-1] - latency_cycles]
    open_ = edges[before[-1] - latency_cycles - window_cycles]
    cycles = wave.cycles_between(t, tank, open_, close) / division
    return count, cycles, changed
