"""Band bench figures"""
import sys

import numpy as np

from measure import MeasureError, wave
from measure.bench import (circuit_devices, differential, load, lv_peak, main, report, vce_peak)
from measure.raw import vector
from measure.saves import LV_MODELS, NPN_MODELS

TOP = "vco_analog"
RUNS = [(0, 0.2), (0, 1.3), (15, 0.2), (15, 1.3)]
STEADY = 45e-9

# band that the specification requires at every corner
BAND_LOW = 5.20e9
BAND_HIGH = 5.80e9


def edge_margins(f_low, f_high):
    """How far each band edge reaches past the required band, in %."""
    if not (f_low > 0 and f_high > 0):
        raise MeasureError("band edges must be positive frequencies")
    return 100.0 * (1.0 - f_low / BAND_LOW), 100.0 * (f_high / BAND_HIGH - 1.0)


def emitter_sense(plot, start):
    """Mean voltage across each half's upper sense resistor, which carries Q1's whole DC current.

    An operating point has one sample; a transient is averaged from start to its end.
    """
    values = []
    for side in ("p", "n"):
        across = (np.real(vector(plot, f"x1.e1{side}"))
                  - np.real(vector(plot, f"x1.xcore.tap{side}")))
        if across.size == 1:
            values.append(float(across[0]))
        else:
            values.append(wave.mean_between(plot["time"], across, start, plot["time"][-1]))
    return values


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
    dc = load(folder, "band_dc.raw")
    held = emitter_sense(dc, 0)
    shifts = []
    for (code, vt), plot in plots.items():
        running = emitter_sense(plot, STEADY)
        shifts.extend(abs(run / dc_value - 1.0) * 100.0 for run, dc_value in zip(running, held))
    lv = lv_peak([off, dc, *plots.values()], circuit_devices(folder, LV_MODELS, TOP))
    vce = vce_peak([off, dc, *plots.values()], circuit_devices(folder, NPN_MODELS, TOP))
    print(f"band: worst lv device {lv[1]} across {lv[2]}, worst npn {vce[1]}")
    f_high = max(frequencies[(0, vt)] for vt in (0.2, 1.3))
    f_low = min(frequencies[(15, vt)] for vt in (0.2, 1.3))
    low_margin, high_margin = edge_margins(f_low, f_high)
    figures = {
        "f_max_ghz": f_high / 1e9,
        "f_min_ghz": f_low / 1e9,
        "low_margin_pct": low_margin,
        "high_margin_pct": high_margin,
        "swing_min_mvpp": min(swings.values()) * 1e3,
        "lv_peak_v": lv[0],
        "vce_max_v": vce[0],
        "ie1_shift_pct": max(shifts),
    }
    for (code, vt), value in frequencies.items():
        figures[f"f_code{code}_vt{int(vt * 10)}_ghz"] = value / 1e9
    report("band", figures)


if __name__ == "__main__":
    sys.exit(main(measure))
