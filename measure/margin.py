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
    figures["cm_max"] = max(
        inphase_margin(vector(cm, "frequency"), vector(cm, f"ycm{code}"),
                       vector(cm, f"ytankcm{code}")) for code in (0, 15))
    report("margin", figures)


if __name__ == "__main__":
    sys.exit(main(measure))
