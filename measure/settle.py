"""Frequency settling after en rises"""
import sys

import numpy as np

from measure import MeasureError, wave
from measure.bench import differential, load, main, report
from measure.raw import vector

RAW = "settle.raw"
WINDOW_CYCLES = 8
TOLERANCE = 1e-3
FINAL_STRETCH = 200e-9
# The varactor's bias nodes recover over microseconds after an en-low start, so the final stretch
# must drift by no more than a fiftieth of the band, or its mean sits well short of the final value.
FLAT = 0.02 * TOLERANCE
REFERENCE_PERIOD = 25e-9
WAIT_CYCLES = 32


def windowed_frequency(t, v, cycles=WINDOW_CYCLES):
    """Frequency over a sliding window of whole cycles, stamped at each window's end.

    Stamping at the end keeps the settling time on the safe side by up to one window.
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError("the window must hold a whole number of cycles")
    cycles = int(cycles)
    edges = wave.crossings(t, v, 0.0, rising=True)
    if edges.size < cycles + 1:
        raise MeasureError("too few rising crossings for one window")
    spans = edges[cycles:] - edges[:-cycles]
    if np.any(spans <= 0):
        raise MeasureError("crossings do not advance in time")
    return edges[cycles:], cycles / spans


def record(times, frequencies):
    """A frequency record as two arrays, with rising times and finite values, or MeasureError."""
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.ndim != 1 or times.shape != frequencies.shape or times.size < 2:
        raise MeasureError("times and frequencies must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("the frequency record holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the frequency record's times do not rise")
    return times, frequencies


def final_value(times, frequencies, final_start, flat=0.1 * TOLERANCE):
    """Mean frequency from final_start to the record's end, and the drift between its halves.

    The drift is a share of the mean, positive when the frequency rises. A stretch that drifts by
    more than flat has not settled, and fails, since its mean would be biased by the tail.
    """
    times, frequencies = record(times, frequencies)
    if np.any(frequencies <= 0):
        raise MeasureError("the frequency record holds a frequency that is not positive")
    if not times[0] < final_start < times[-1]:
        raise MeasureError("the final stretch must begin inside the record")
    final_part = np.nonzero(times >= final_start)[0]
    if final_part.size < 10:
        raise MeasureError("too few windows in the final stretch to set the final value")
    final = float(frequencies[final_part].mean())
    first, second = final_part[: final_part.size // 2], final_part[final_part.size // 2:]
    drift = float((frequencies[second].mean() - frequencies[first].mean()) / final)
    if abs(drift) > flat:
        raise MeasureError(f"the final stretch drifts by {drift * 1e6:+.0f} ppm; run longer")
    return final, drift


def settling(times, frequencies, start, final_start, tolerance=TOLERANCE, flat=FLAT):
    """Settling of a frequency record into a band around its final value.

    The final value is the mean over the stretch from final_start to the record's end. Returns
    the time from start until the frequency last enters the band for good, the final value, and
    the drift between the stretch's two halves as a share of the final value. A record that
    leaves the band inside the final stretch, or whose halves differ by more than flat, has not
    settled, and fails.
    """
    if not tolerance > 0:
        raise MeasureError("the band must be wider than zero")
    final, drift = final_value(times, frequencies, final_start, flat)
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not start < final_start:
        raise MeasureError("the final stretch must begin after start")
    after = times >= start
    outside = after & (np.abs(frequencies / final - 1.0) > tolerance)
    if np.any(outside & (times >= final_start)):
        raise MeasureError("the frequency leaves the band inside the final stretch; run longer")
    if not outside.any():
        return float(times[after][0] - start), final, drift
    last = outside.nonzero()[0][-1]
    return float(times[last + 1] - start), final, drift


def entry_time(times, frequencies, start, reference, tolerance=TOLERANCE):
    """Time from start until a frequency record last enters a band around a given reference.

    A record that ends outside the band has not entered it, and fails.
    """
    times, frequencies = record(times, frequencies)
    if not (np.isfinite(reference) and reference > 0 and tolerance > 0):
        raise MeasureError("the reference and the band must be positive")
    after = times >= start
    if not after.any():
        raise MeasureError("no window ends after start")
    outside = after & (np.abs(frequencies / reference - 1.0) > tolerance)
    if outside[-1]:
        raise MeasureError("the record ends outside the band around the reference")
    if not outside.any():
        return float(times[after][0] - start)
    return float(times[outside.nonzero()[0][-1] + 1] - start)


def least_wait_cycles(settle, period=REFERENCE_PERIOD):
    """Fewest whole reference cycles that cover a settling time."""
    if not (np.isfinite(settle) and settle >= 0 and period > 0):
        raise MeasureError("settling time and reference period must be finite and not negative")
    return int(np.ceil(settle / period - 1e-9))


def measure(folder):
    plot = load(folder, RAW)
    t = plot["time"]
    threshold = 0.5 * float(np.max(np.real(vector(plot, "en"))))
    rises = wave.crossings(t, np.real(vector(plot, "en")), threshold, rising=True)
    if rises.size == 0:
        raise MeasureError("en never rises")
    times, frequencies = windowed_frequency(t, differential(plot, "x1.tp", "x1.tn"))
    settle, final, drift = settling(times, frequencies, rises[0], t[-1] - FINAL_STRETCH)
    least = least_wait_cycles(settle)
    for name in ("vb1", "vb2", "vb3"):
        bias = np.real(vector(plot, f"x1.xvar.{name}"))
        print(f"settle: varactor bias {name} {wave.level_at(t, bias, rises[0]) * 1e3:.1f} mV at en, "
              f"{wave.mean_between(t, bias, t[-1] - FINAL_STRETCH, t[-1]) * 1e3:.1f} mV over the "
              "final stretch")
    print(f"settle: en rises at {rises[0] * 1e9:.2f} ns; final {final / 1e9:.5f} GHz over the "
          f"last {FINAL_STRETCH * 1e9:.0f} ns, drift {drift * 1e6:+.0f} ppm between its halves")
    print(f"settle: within {TOLERANCE * 100:g}% for good {settle * 1e9:.1f} ns after en, "
          f"{least} reference cycles")
    report("settle", {
        "settle_ns": settle * 1e9,
        "f_final_ghz": final / 1e9,
        "final_drift_ppm": drift * 1e6,
        "wait_margin_ns": (WAIT_CYCLES * REFERENCE_PERIOD - settle) * 1e9,
        "least_wait_cycles": least,
    })


if __name__ == "__main__":
    sys.exit(main(measure))
