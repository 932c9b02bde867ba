"""Enable toggle bench figures"""
import sys

from measure import MeasureError, wave
from measure.bench import circuit_devices, differential, load, lv_peak, main, report, vce_peak
from measure.saves import LV_MODELS, NPN_MODELS

TOP = "vco_analog"
RUNS = [(15, 1.3), (0, 0.2)]
T_OFF = 25e-9
T_ON = 40e-9
LAST = 5e-9


def amplitude_between(t, v, start, stop):
    """Mean half peak-to-peak of the whole cycles between two times."""
    times, amplitudes = wave.envelope(t, v)
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 3:
        raise MeasureError("too few cycles to set an amplitude")
    return float(amplitudes[inside].mean())


def restart_ratio(t, tank):
    """Amplitude at the end of the record over the amplitude before en fell."""
    before = amplitude_between(t, tank, T_OFF - LAST, T_OFF)
    after = amplitude_between(t, tank, t[-1] - LAST, t[-1])
    return after / before


def measure(folder):
    plots = []
    ratios = []
    for code, vt in RUNS:
        plot = load(folder, f"toggle_{code}_{vt}.raw")
        plots.append(plot)
        t = plot["time"]
        tank = differential(plot, "x1.tp", "x1.tn")
        ratio = restart_ratio(t, tank)
        ratios.append(ratio)
        print(f"toggle: code {code:2d} at vtune {vt} V restarts to {ratio:.2f} of its amplitude")
    lv = lv_peak(plots, circuit_devices(folder, LV_MODELS, TOP))
    vce = vce_peak(plots, circuit_devices(folder, NPN_MODELS, TOP))
    print(f"toggle: worst lv device {lv[1]} across {lv[2]}, worst npn {vce[1]}")
    report("toggle", {
        "lv_peak_v": lv[0],
        "vce_max_v": vce[0],
        "restart_ratio_min": min(ratios),
    })


if __name__ == "__main__":
    sys.exit(main(measure))
