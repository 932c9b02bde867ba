"""Bank and varactor figures"""
import os
import sys

import numpy as np

from measure import MeasureError
from measure.bench import main, report
from measure.raw import read_raw, vector


def capacitance_q(frequency, admittance):
    """Capacitance and Q of a capacitive admittance at one frequency."""
    frequency = float(np.real(frequency))
    admittance = complex(admittance)
    if frequency <= 0 or not np.isfinite(admittance):
        raise MeasureError("need a positive frequency and a finite admittance")
    if admittance.imag <= 0:
        raise MeasureError("the admittance is not capacitive")
    if admittance.real <= 0:
        raise MeasureError("the admittance shows no loss, so its Q is not defined")
    return admittance.imag / (2 * np.pi * frequency), admittance.imag / admittance.real


def sweep(folder, name, count):
    """Capacitance and Q of each copy in a one-point AC raw file."""
    plot = read_raw(os.path.join(folder, f"{name}.raw"))[0]
    frequency = vector(plot, "frequency")
    if frequency.size != 1:
        raise MeasureError(f"{name}.raw must hold one frequency point")
    return [capacitance_q(frequency[0], vector(plot, f"y{index}")[0]) for index in range(count)]


def bank_figures(values):
    """Off capacitance, mean step, step spread and Q of the bank at its 16 codes, code 0 first.

    Bits 0 to 2 are binary, so the step and its spread come from codes 0 to 7. Bit 3 switches
    only part of its weight in the bank and the rest in the core's divider, so its bank share is
    a figure of its own.
    """
    if len(values) != 16:
        raise MeasureError("a 4-bit bank needs 16 codes")
    capacitance = np.array([c for c, _q in values])
    steps = np.diff(capacitance[:8])
    if np.any(steps <= 0) or np.any(capacitance[8:] <= capacitance[:8]):
        raise MeasureError("the bank's capacitance does not rise with the code")
    return {
        "off_ff": capacitance[0] * 1e15,
        "lsb_ff": (capacitance[7] - capacitance[0]) / 7 * 1e15,
        "step_min_ff": steps.min() * 1e15,
        "step_max_ff": steps.max() * 1e15,
        "bit3_ff": (capacitance[8] - capacitance[0]) * 1e15,
        "q_code15": values[-1][1],
        "q_min": min(q for _c, q in values),
    }


def divider_figures(off, on):
    """The switched divider's capacitance across the emitters, off and on, and its Q when on."""
    (c_off, _q_off), (c_on, q_on) = off, on
    if c_on <= c_off:
        raise MeasureError("the divider's capacitance does not rise when it is switched on")
    return {"divider_off_ff": c_off * 1e15, "divider_on_ff": c_on * 1e15, "divider_q": q_on}


def varactor_figures(values):
    """Least and greatest capacitance, range and least Q over the tuning sweep."""
    if len(values) < 2:
        raise MeasureError("a tuning sweep needs two points at least")
    capacitance = np.array([c for c, _q in values])
    return {
        "cmin_ff": capacitance.min() * 1e15,
        "cmax_ff": capacitance.max() * 1e15,
        "range_ff": (capacitance.max() - capacitance.min()) * 1e15,
        "q_min": min(q for _c, q in values),
    }


# tank at the band centre, from the architecture's tank budget
F_OSC = 5.5e9
C_TANK = 837e-15

# varactor bench grid, 0.2 to 1.3 V in 0.05 V steps
VTUNE = [round(0.2 + 0.05 * index, 2) for index in range(23)]


def tuning_gain(capacitance):
    """Tuning gain in Hz/V for a differential capacitance slope in F/V, on the centre tank."""
    return F_OSC / (2 * C_TANK) * capacitance


def varactor_tuning(vtune, values):
    """Tuning gain at 0.75 V, greatest and least gain between adjacent points, in GHz/V.

    The gain at 0.75 V is the slope from 0.70 to 0.80 V. Frequency falls as capacitance rises, so
    the gain is given as a magnitude and a least gain at or below zero means that frequency rises
    somewhere in the range.
    """
    vtune = np.asarray(vtune, dtype=float)
    capacitance = np.array([c for c, _q in values])
    if vtune.size != capacitance.size or vtune.size < 3:
        raise MeasureError("need one capacitance for each of three tuning voltages at least")
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("the tuning voltages must rise")
    if not np.all(np.isfinite(capacitance)):
        raise MeasureError("a capacitance is not finite")
    below = np.nonzero(np.isclose(vtune, 0.70))[0]
    above = np.nonzero(np.isclose(vtune, 0.80))[0]
    if below.size != 1 or above.size != 1:
        raise MeasureError("the sweep must hold 0.70 and 0.80 V")
    slope_075 = (capacitance[above[0]] - capacitance[below[0]]) / 0.10
    slopes = np.diff(capacitance) / np.diff(vtune)
    return {
        "k_075_ghz_per_v": tuning_gain(slope_075) / 1e9,
        "k_max_ghz_per_v": tuning_gain(slopes.max()) / 1e9,
        "k_min_ghz_per_v": tuning_gain(slopes.min()) / 1e9,
    }


def measure_bank(folder):
    values = sweep(folder, "bank", 16)
    print(f"bank: {len(values)} codes")
    report("bank", bank_figures(values))


def measure_divider(folder):
    plot = read_raw(os.path.join(folder, "divider.raw"))[0]
    frequency = vector(plot, "frequency")
    if frequency.size != 1:
        raise MeasureError("divider.raw must hold one frequency point")
    print("divider: bit 3 off and on")
    off, on = (capacitance_q(frequency[0], vector(plot, name)[0]) for name in ("d0", "d1"))
    report("divider", divider_figures(off, on))


def measure_varactor(folder):
    values = sweep(folder, "varactor", len(VTUNE))
    print(f"varactor: {len(values)} copies from {VTUNE[0]} to {VTUNE[-1]} V")
    figures = varactor_figures(values)
    figures.update(varactor_tuning(VTUNE, values))
    report("varactor", figures)


MEASURES = {"bank": measure_bank, "divider": measure_divider, "varactor": measure_varactor}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in MEASURES:
        print("usage: python3 -m measure.passive bank|divider|varactor", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(MEASURES[sys.argv[1]]))
