"""Running frequency of the tank bench"""
import sys

from measure.bench import differential, load, main, report
from measure.settle import final_value, windowed_frequency

RAW = "pll_tank.raw"
FINAL_STRETCH = 100e-9
FLAT = 50e-6


def measure(folder):
    plot = load(folder, RAW)
    t = plot["time"]
    times, frequencies = windowed_frequency(t, differential(plot, "x1.tp", "x1.tn"))
    final, drift = final_value(times, frequencies, t[-1] - FINAL_STRETCH, FLAT)
    print(f"running: {final / 1e9:.5f} GHz over the last {FINAL_STRETCH * 1e9:.0f} ns, drift "
          f"{drift * 1e6:+.1f} ppm between its halves")
    report("pll_tank", {"f_ghz": final / 1e9, "final_drift_ppm": drift * 1e6})


if __name__ == "__main__":
    sys.exit(main(measure))
