"""Start-up bench figures"""
import sys

import numpy as np

from measure import wave
from measure.bench import (bus, circuit_devices, count_check, differential, load, logic_timing,
                           lv_peak, main, report, vce_peak)
from measure.raw import vector
from measure.saves import LV_MODELS, NPN_MODELS

FINAL_FROM = 20e-9
SUPPLY_FROM = 200e-9
SUPPLY_TO = 300e-9


def measure(folder):
    plot = load(folder, "startup.raw")
    t = plot["time"]
    threshold, t_en = logic_timing(plot)
    tank = differential(plot, "x1.xa.tp", "x1.xa.tn")

    # final amplitude at the code that the circuit starts on, before the search moves it
    changes, _values, _first = wave.bus_changes(t, bus(plot, "b", 4), threshold)
    later = changes[changes > t_en + FINAL_FROM]
    final_to = (later[0] if later.size else t[-1]) - 2e-9
    t90, final = wave.settle_time(t, tank, t_en, t_en + FINAL_FROM, final_to)
    print(f"startup: en at {t_en * 1e9:.2f} ns, final amplitude {final * 1e3:.0f} mV, "
          f"t90 {t90 * 1e9:.2f} ns")

    supply = -(np.real(vector(plot, "i(vavdd)")) + np.real(vector(plot, "i(vdvdd)")))
    idd = wave.mean_between(t, supply, t_en + SUPPLY_FROM, t_en + SUPPLY_TO)

    count, cycles, when = count_check(plot, tank, t_en, threshold)
    print(f"startup: count {count} at {when * 1e9:.1f} ns against {cycles:.2f} tank cycles / 16")

    lv = lv_peak([plot], circuit_devices(folder, LV_MODELS))
    vce = vce_peak([plot], circuit_devices(folder, NPN_MODELS))
    print(f"startup: worst lv device {lv[1]}, worst npn {vce[1]}")
    report("startup", {
        "t90_ns": t90 * 1e9,
        "idd_ma": idd * 1e3,
        "count_error": abs(count - cycles),
        "vce_max_v": vce[0],
        "lv_peak_v": lv[0],
        "amplitude_mv": final * 1e3,
        "f_ghz": wave.frequency(t, tank, start=t_en + SUPPLY_FROM, stop=t_en + SUPPLY_TO) / 1e9,
    })


if __name__ == "__main__":
    sys.exit(main(measure))
