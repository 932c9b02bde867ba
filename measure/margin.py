"""Start-up margin figures"""
import os
import sys

import numpy as np

from measure import MeasureError, wave
from measure.bench import main, report
from measure.raw import read_raw, vector


def resonances(frequency, admittance):
    """Frequencies where the susceptance rises through zero, with their interpolation points."""
    frequency = np.real(np.asarray(frequency))
    admittance = np.asarray(admittance)
    susceptance = np.imag(admittance)
    if frequency.size < 2 or frequency.shape != susceptance.shape:
        raise MeasureError("frequency and admittance must be equal arrays")
    if not np.all(np.isfinite(admittance)):
        raise MeasureError("admittance holds a value that is not finite")
    found = []
    for index in np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]:
        share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
        found.append((index, share))
    return found


def margin_at(total, tank, index, share):
    """The core's negative conductance over the tank's loss, at one interpolated point."""
    def at(values):
        values = np.real(np.asarray(values))
        return values[index] + share * (values[index + 1] - values[index])
    loss = at(tank)
    if loss <= 0:
        raise MeasureError("the tank alone shows no loss at the resonance")
    return -(at(total) - loss) / loss


def differential_margin(frequency, total, tank):
    """Frequency and margin of the lowest differential resonance."""
    found = resonances(frequency, total)
    if not found:
        raise MeasureError("no differential resonance in the sweep")
    index, share = found[0]
    f = np.real(frequency[index] + share * (frequency[index + 1] - frequency[index]))
    return f, margin_at(total, tank, index, share)


def resonating_capacitance(frequency, admittance, f):
    """Capacitance that resonates at f, from the admittance's susceptance slope there.

    At resonance a parallel tank's susceptance rises at twice its capacitance per unit of angular
    frequency.
    """
    frequency = np.real(np.asarray(frequency))
    if not frequency[0] < f < frequency[-1]:
        raise MeasureError("the resonance lies outside the sweep")
    slope = np.gradient(np.imag(np.asarray(admittance)), 2 * np.pi * frequency)
    capacitance = 0.5 * float(np.interp(f, frequency, slope))
    if capacitance <= 0:
        raise MeasureError("the susceptance does not rise through the resonance")
    return capacitance


def conductance_at(frequency, admittance, f):
    """A passive admittance's conductance at f."""
    conductance = float(np.interp(f, np.real(np.asarray(frequency)),
                                  np.real(np.asarray(admittance))))
    if conductance <= 0:
        raise MeasureError("the tank shows no loss at the resonance")
    return conductance


def series_capacitance(frequency, admittance, f):
    """Capacitance of a lossless network from its admittance, at the frequency f."""
    frequency = np.real(np.asarray(frequency))
    susceptance = float(np.interp(f, frequency, np.imag(np.asarray(admittance))))
    if susceptance <= 0:
        raise MeasureError("the divider replica is not capacitive")
    return susceptance / (2 * np.pi * f)


def inphase_margin(frequency, total, tank):
    """Greatest margin over every in-phase resonance."""
    found = resonances(frequency, total)
    if not found:
        raise MeasureError("no in-phase resonance in the sweep")
    return max(margin_at(total, tank, index, share) for index, share in found)


def measure(folder):
    diff = read_raw(os.path.join(folder, "margin_diff.raw"))[0]
    cm = read_raw(os.path.join(folder, "margin_cm.raw"))[0]
    figures = {}
    margins = {}
    for code in (0, 15):
        f, margin = differential_margin(vector(diff, "frequency"), vector(diff, f"ydiff{code}"),
                                        vector(diff, f"ytank{code}"))
        figures[f"f{code}_ghz"] = f / 1e9
        figures[f"diff_code{code}"] = margin
        margins[code] = margin
        print(f"margin: code {code} resonates at {f / 1e9:.3f} GHz with margin {margin:.3f}")
    figures["diff_min"] = wave.worst(margins, min)[1]

    # divider bound at code 15, Q_L Cs / (2 C_tank)
    # C_tank is the whole circuit's resonating capacitance and Q_L takes the tank's own loss, so
    # the bound is omega Cs / 2 over that loss, the most that the divider can give.
    f15 = figures["f15_ghz"] * 1e9
    ctank = resonating_capacitance(vector(diff, "frequency"), vector(diff, "ydiff15"), f15)
    loss = conductance_at(vector(diff, "frequency"), vector(diff, "ytank15"), f15)
    ql = 2 * np.pi * f15 * ctank / loss
    cs = 0.5 * series_capacitance(vector(diff, "frequency"), vector(diff, "ycs"), f15)
    figures["ctank15_ff"] = ctank * 1e15
    figures["ql15"] = ql
    figures["cs15_ff"] = cs * 1e15
    figures["bound15"] = ql * cs / (2 * ctank)
    figures["cm_max"] = max(
        inphase_margin(vector(cm, "frequency"), vector(cm, f"ycm{code}"),
                       vector(cm, f"ytankcm{code}")) for code in (0, 15))
    report("margin", figures)


if __name__ == "__main__":
    sys.exit(main(measure))
