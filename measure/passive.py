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
    """Off capacitance, mean step, step spread and Q of a 16-code bank, code 0 first."""
    if len(values) != 16:
        raise MeasureError("a 4-bit bank needs 16 codes")
    capacitance = np.array([c for c, _q in values])
    steps = np.diff(capacitance)
    if np.any(steps <= 0):
        raise MeasureError("the bank's capacitance does not rise with the code")
    return {
        "off_ff": capacitance[0] * 1e15,
        "lsb_ff": (capacitance[-1] - capacitance[0]) / 15 * 1e15,
        "step_min_ff": steps.min() * 1e15,
        "step_max_ff": steps.max() * 1e15,
        "q_code15": values[-1][1],
        "q_min": min(q for _c, q in values),
    }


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


def measure_bank(folder):
    report("bank", bank_figures(sweep(folder, "bank", 16)))


def measure_varactor(folder):
    report("varactor", varactor_figures(sweep(folder, "varactor", 12)))


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("bank", "varactor"):
        print("usage: python3 -m measure.passive bank|varactor", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(measure_bank if sys.argv[1] == "bank" else measure_varactor))
