"""Varactor thin-oxide stress figures"""
import re
import sys

from measure import MeasureError
from measure.bench import circuit_devices, load, main, report
from measure.netlist import peak_pair_voltage
from measure.saves import LV_MODELS

TOP = "vco_analog"
PREFIX = "x1.xvar."
RUNS = (0.2, 0.75, 1.3)
SECTION = re.compile(r"(\d+)$")


def sections(found):
    """The varactor's lv devices grouped by the section number that ends each instance name."""
    grouped = {}
    for device in found:
        name = device[0]
        if not name.startswith(PREFIX):
            continue
        match = SECTION.search(name)
        if not match:
            raise MeasureError(f"{name} names no section")
        grouped.setdefault(int(match.group(1)), []).append(device)
    if not grouped:
        raise MeasureError("the varactor holds no lv device")
    return dict(sorted(grouped.items()))


def section_peaks(plots, grouped):
    """Largest terminal-pair voltage of each section over all plots, with its device and pair."""
    if not plots:
        raise MeasureError("no run to check")
    peaks = {}
    for index, devices in grouped.items():
        peaks[index] = max((peak_pair_voltage(plot, devices) for plot in plots),
                           key=lambda item: item[0])
    return peaks


def measure(folder):
    plots = [load(folder, f"stress_{vt}.raw") for vt in RUNS]
    grouped = sections(circuit_devices(folder, LV_MODELS, TOP))
    peaks = section_peaks(plots, grouped)
    figures = {}
    for index, (peak, device, pair) in peaks.items():
        print(f"varactor_stress: section {index}: {peak:.3f} V on {device} across {pair}")
        figures[f"peak_s{index}_v"] = peak
    figures["lv_peak_v"] = max(peak for peak, _device, _pair in peaks.values())
    report("varactor_stress", figures)


if __name__ == "__main__":
    sys.exit(main(measure))
