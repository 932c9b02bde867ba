"""Band bench figures"""
import sys

from measure import wave
from measure.bench import (circuit_devices, differential, load, lv_peak, main, report, vce_peak)
from measure.saves import LV_MODELS, NPN_MODELS

RUNS = [(0, 0.2), (0, 1.3), (15, 0.2), (15, 1.3)]
STEADY = 45e-9


def measure(folder):
    plots = {}
    frequencies = {}
    swings = {}
    for code, vt in RUNS:
        plot = load(folder, f"band_{code}_{vt}.raw")
        plots[(code, vt)] = plot
        t = plot["time"]
        tank = differential(plot, "x1.tp", "x1.tn")
        frequencies[(code, vt)] = wave.frequency(t, tank, start=STEADY)
        swings[(code, vt)] = wave.swing_pp(t, differential(plot, "lo_p", "lo_n"), STEADY)
        print(f"band: code {code:2d} at vtune {vt} V: {frequencies[(code, vt)] / 1e9:.4f} GHz, "
              f"{swings[(code, vt)] * 1e3:.0f} mVpp into the prescaler")
    off = load(folder, "band_off.raw")
    lv = lv_peak([off, *plots.values()], circuit_devices(folder, LV_MODELS))
    vce = vce_peak([off, *plots.values()], circuit_devices(folder, NPN_MODELS))
    print(f"band: worst lv device {lv[1]} across {lv[2]}, worst npn {vce[1]}")
    figures = {
        "f_max_ghz": max(frequencies[(0, vt)] for vt in (0.2, 1.3)) / 1e9,
        "f_min_ghz": min(frequencies[(15, vt)] for vt in (0.2, 1.3)) / 1e9,
        "swing_min_mvpp": min(swings.values()) * 1e3,
        "lv_peak_v": lv[0],
        "vce_max_v": vce[0],
    }
    for (code, vt), value in frequencies.items():
        figures[f"f_code{code}_vt{int(vt * 10)}_ghz"] = value / 1e9
    report("band", figures)


if __name__ == "__main__":
    sys.exit(main(measure))
