"""Datasheet plots"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np  # noqa: E402

from measure import model, model_cal, varactor_noise, wave  # noqa: E402
from measure.bench import differential  # noqa: E402
from measure.printed import read_printed  # noqa: E402
from measure.raw import read_raw  # noqa: E402

RUNS = os.path.join("build", "signoff", "vco", "spec")
CORNERS = ("slow_cold", "typical", "fast_hot")
TEMPERATURES = {"slow_cold": -40.0, "typical": 27.0, "fast_hot": 85.0}
OUT = os.path.join("doc", "img")
TABLE = os.path.join("doc", "curves_table.rst")
MID_CODES = (0, 4, 7, 8, 12, 15)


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


def model_folder(corner):
    return os.path.join(RUNS, "model", corner)


def model_params(corner):
    return model_cal.read_params(os.path.join(model_folder(corner), "cal", "model_params.inc"))


def tank_points(corner):
    """Transistor runs of the model bench at one corner, as {(code, vtune): (f, swing)}."""
    points = {}
    runs = [(code, model.VT_MID, f"tank_{code}") for code in MID_CODES]
    runs += [(code, vtune, f"tank_{code}_{round(vtune * 1000)}mv")
             for code in model.CHECK_CODES + model.GAIN_CODES for vtune in model.END_VTUNE]
    for code, vtune, name in runs:
        plot = read_raw(os.path.join(model_folder(corner), name, "model_tank.raw"))[0]
        window = model.steady_window(vtune)
        frequency = model.tank_run(plot, *window)[0]
        points[(code, vtune)] = (frequency, model.output_swing(plot, *window))
    return points


def tuning_plot():
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.6), sharey=True)
    vtune = [0.2 + 0.01 * step for step in range(111)]
    for axis, corner in zip(axes, CORNERS):
        params = model_params(corner)
        for code in range(16):
            axis.plot(vtune, [model_cal.frequency(params, code, v) / 1e9 for v in vtune],
                      color="C0" if code % 2 == 0 else "C1", lw=1,
                      label=("model, even codes" if code == 0 else
                             "model, odd codes" if code == 1 else None))
        points = tank_points(corner)
        axis.plot([v for _c, v in points], [f / 1e9 for f, _s in points.values()], "kx", ms=5,
                  label="transistors")
        axis.axhline(5.5, color="k", lw=0.8, ls="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz), code 0 on top")
    axes[0].legend(fontsize=7)
    figure.suptitle("Tuning curves of the 16 bands, model and extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "tuning.png"), dpi=100)
    print("plots: doc/img/tuning.png")


def fm_term(corner):
    """The varactor bias network's FM term against offset, from the model bench's sweeps."""
    folder = model_folder(corner)
    log = os.path.join(folder, "varactor_noise.log")
    count = int(round(read_printed(log, ["sections"])["sections"]))
    printed = read_printed(log, [f"slope{i}" for i in range(1, count + 1)])
    slopes = [printed[f"slope{i}"] for i in range(1, count + 1)]

    def sweep(name):
        plot = read_raw(os.path.join(folder, f"varactor_noise_{name}.raw"))[0]
        return plot["frequency"], plot["onoise_spectrum"]

    sweeps = [sweep(str(i)) for i in range(1, count + 1)]
    pairs = {(i, j): sweep(f"{i + 1}{j + 1}") for i in range(count) for j in range(i + 1, count)}
    return varactor_noise.fm_spectrum(slopes, sweeps, pairs)


def noise_plot(corner="typical"):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    params = model_params(corner)
    code = int(round(read_printed(os.path.join(model_folder(corner), "command.log"),
                                  ["cal_code"])["cal_code"]))
    carrier = model_cal.frequency(params, code, model.VT_MID)
    offsets, fm = fm_term(corner)
    temp_k = TEMPERATURES[corner] + 273.15
    terms = [model_cal.leeson_terms(params, carrier, temp_k, offset) for offset in offsets]
    white = np.array([term[0] for term in terms])
    flicker = np.array([term[1] for term in terms])
    total = [model.power_sum_dbc(*levels) for levels in zip(white, flicker, fm)]
    axis.semilogx(offsets, total, "k", lw=2, label="total")
    axis.semilogx(offsets, white, "C0--", label="white (Leeson, tank and core)")
    axis.semilogx(offsets, flicker, "C1--", label="flicker (corner from .noise)")
    axis.semilogx(offsets, fm, "C2--", label="varactor bias FM")
    axis.plot([1e6], [-100], "rv", label="specification at 1 MHz")
    axis.set_xlim(1e4, 1e7)
    axis.set_ylim(-150, -40)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    finish(figure, axis, f"Phase noise estimate, code {code} at {carrier / 1e9:.3f} GHz, "
           f"{corner} (model)", "phase_noise.png")


def swing_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        points = tank_points(corner)
        middle = sorted((code, swing) for (code, vtune), (_f, swing) in points.items()
                        if vtune == model.VT_MID)
        axis.plot([c for c, _s in middle], [s * 1e3 for _c, s in middle], "o-",
                  color=f"C{index}", label=f"{corner}, vtune 0.75 V")
        ends = [(code, swing) for (code, vtune), (_f, swing) in points.items()
                if vtune != model.VT_MID]
        axis.plot([c for c, _s in ends], [s * 1e3 for _c, s in ends], "x", color=f"C{index}")
    axis.axhline(400, color="k", lw=0.8, ls="--")
    axis.set_xlabel("band code (crosses at vtune 0.2 and 1.3 V)")
    axis.set_ylabel("swing at lo_p, lo_n (mVpp differential)")
    finish(figure, axis, "Swing into the prescaler, extracted core", "swing.png")


def table():
    """The datasheet's table of each band's tuning gain and the model bench's figures."""
    params = {corner: model_params(corner) for corner in CORNERS}
    lines = [".. Generated by doc/plots.py from the model bench's run folders; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Code"] + [f"     - {corner}, MHz/V" for corner in CORNERS]
    for code in range(16):
        lines.append(f"   * - {code}")
        for corner in CORNERS:
            gain = (model_cal.frequency(params[corner], code, 0.7)
                    - model_cal.frequency(params[corner], code, 0.8)) / 0.1
            lines.append(f"     - {gain / 1e6:.0f}")
    with open(TABLE, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"plots: {TABLE}")


def main():
    os.makedirs(OUT, exist_ok=True)
    startup_plot()
    band_plot()
    tuning_plot()
    noise_plot()
    swing_plot()
    table()
    return 0


if __name__ == "__main__":
    sys.exit(main())
