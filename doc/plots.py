"""Datasheet plots"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import wave  # noqa: E402
from measure import model_cal  # noqa: E402
from measure.bench import differential  # noqa: E402
from measure.raw import read_raw  # noqa: E402

RUNS = os.path.join("build", "signoff", "vco", "spec")
CORNERS = ("slow_cold", "typical", "fast_hot")
OUT = os.path.join("doc", "img")


def finish(figure, axis, title, name):
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=110)
    print(f"plots: doc/img/{name}")


def startup_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        plot = read_raw(os.path.join(RUNS, "startup", corner, "startup.raw"))[0]
        t = plot["time"]
        times, amplitudes = wave.envelope(t, differential(plot, "x1.xa.tp", "x1.xa.tn"))
        axis.plot(times * 1e9, amplitudes * 2e3, label=corner)
    axis.set_xlim(0, 60)
    axis.set_xlabel("time (ns), en rises at 5 ns")
    axis.set_ylabel("tank swing (mVpp differential)")
    finish(figure, axis, "Start-up from a kT/C kick, whole circuit, extracted core", "startup.png")


def band_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        for code in (0, 15):
            values = []
            for vt in (0.2, 1.3):
                plot = read_raw(os.path.join(RUNS, "band", corner, f"band_{code}_{vt}.raw"))[0]
                tank = differential(plot, "x1.tp", "x1.tn")
                values.append(wave.frequency(plot["time"], tank, start=45e-9) / 1e9)
            axis.plot([index + (0.1 if code else -0.1)] * 2, values, "o-",
                      color="C0" if code == 0 else "C1", label=f"code {code}" if index == 0 else None)
    for limit in (5.2, 5.8):
        axis.axhline(limit, color="k", lw=0.8, ls="--")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("frequency (GHz), vtune 0.2 to 1.3 V")
    finish(figure, axis, "Band edges, analog top level, extracted core", "band.png")


def model_plot():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    params = model_cal.read_params(os.path.join(RUNS, "model", "typical", "cal", "model_params.inc"))
    vtune = [0.2 + 0.01 * step for step in range(111)]
    for code in range(16):
        axis.plot(vtune, [model_cal.frequency(params, code, v) / 1e9 for v in vtune],
                  color="C0" if code % 2 == 0 else "C1", lw=1,
                  label=("even codes" if code == 0 else "odd codes" if code == 1 else None))
    axis.axhline(5.5, color="k", lw=0.8, ls="--")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz), code 0 on top")
    finish(figure, axis, "Tuning curves of the 16 bands, model at typical", "model_bands.png")


def main():
    os.makedirs(OUT, exist_ok=True)
    startup_plot()
    band_plot()
    model_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
