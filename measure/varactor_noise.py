"""Varactor bias FM noise figures"""
import math
import os
import sys

import numpy as np

from measure import MeasureError
from measure.bench import main, report
from measure.passive import tuning_gain
from measure.printed import read_printed

OFFSET = 1e6
BOLTZMANN = 1.380649e-23

# noise temperatures that a resistor's thermal noise may show, from -40 to 125 C with margin
NOISE_KELVIN = (200.0, 450.0)


def correlation(density_i, density_j, density_sum):
    """Correlation coefficient of two noise voltages from their densities and that of their sum."""
    if min(density_i, density_j) <= 0 or density_sum < 0:
        raise MeasureError("a noise density must be positive")
    rho = (density_sum ** 2 - density_i ** 2 - density_j ** 2) / (2 * density_i * density_j)
    # A little rounding past 1 is kept as 1; more than that cannot come from three noise runs.
    if abs(rho) > 1.01:
        raise MeasureError(f"pair density {density_sum:.3g} does not fit densities "
                           f"{density_i:.3g} and {density_j:.3g}")
    return float(np.clip(rho, -1.0, 1.0))


def fm_noise(slopes, densities, pairs, offset=OFFSET):
    """FM contribution in dBc/Hz and each section's term in Hz/rtHz.

    Section i's term is its tuning gain, from the slope of differential capacitance against its
    mean gate voltage, times the density of that voltage. The terms are summed with the correlation
    that the pair runs measured: total^2 = sum over i, j of t_i t_j rho_ij. Sections whose bias
    networks share no resistor come out near zero, and the sign of each slope is kept, so that
    correlated noise on sections of opposite slope partly cancels as it does in the tank.
    """
    count = len(slopes)
    if count < 1 or len(densities) != count:
        raise MeasureError("need one slope and one density for each section")
    if not all(np.isfinite(value) for value in list(slopes) + list(densities)):
        raise MeasureError("a slope or density is not finite")
    terms = [tuning_gain(slope) * density for slope, density in zip(slopes, densities)]
    total = 0.0
    for i in range(count):
        for j in range(count):
            if i == j:
                rho = 1.0
            else:
                key = (min(i, j), max(i, j))
                if key not in pairs:
                    raise MeasureError(f"no pair run for sections {key[0] + 1} and {key[1] + 1}")
                rho = correlation(densities[key[0]], densities[key[1]], pairs[key])
            total += terms[i] * terms[j] * rho
    if total <= 0:
        raise MeasureError("the summed FM noise is not positive")
    return 10 * math.log10(total / (2 * offset ** 2)), terms


def fm_spectrum(slopes, sweeps, pair_sweeps):
    """FM contribution in dBc/Hz at each swept offset.

    sweeps holds each section's (frequency, density) sweep and pair_sweeps each pair's, keyed as
    fm_noise keys its pairs. Every sweep must share one frequency axis.
    """
    if len(sweeps) != len(slopes) or not sweeps:
        raise MeasureError("need one sweep for each section")
    frequency = np.real(np.asarray(sweeps[0][0], dtype=complex))
    for axis, _density in list(sweeps) + list(pair_sweeps.values()):
        axis = np.real(np.asarray(axis, dtype=complex))
        if axis.shape != frequency.shape or not np.allclose(axis, frequency, rtol=1e-9):
            raise MeasureError("the noise sweeps do not share one frequency axis")
    levels = []
    for index, offset in enumerate(frequency):
        densities = [float(np.abs(density[index])) for _axis, density in sweeps]
        pairs = {key: float(np.abs(density[index])) for key, (_axis, density)
                 in pair_sweeps.items()}
        levels.append(fm_noise(slopes, densities, pairs, offset)[0])
    return frequency, np.array(levels)


def noise_kelvin(density, resistance):
    """Temperature at which a resistor's thermal noise gives the density, 4kTR = density^2."""
    if not (np.isfinite(density) and np.isfinite(resistance)) or resistance <= 0:
        raise MeasureError(f"the gate resistor's copy reads {resistance:.3g} ohm")
    if density <= 0:
        raise MeasureError("the gate resistor's copy made no noise")
    return density ** 2 / (4 * BOLTZMANN * resistance)


def check_resistor(density, resistance):
    """The gate resistor's copy must show thermal noise at a temperature the corners can have."""
    kelvin = noise_kelvin(density, resistance)
    if not NOISE_KELVIN[0] <= kelvin <= NOISE_KELVIN[1]:
        raise MeasureError(f"the gate resistor's copy shows {density * 1e9:.2f} nV/rtHz on "
                           f"{resistance / 1e3:.1f} kohm, a noise temperature of {kelvin:.0f} K")
    print(f"varactor_noise: gate resistor copy {resistance / 1e3:.1f} kohm, "
          f"{density * 1e9:.2f} nV/rtHz, noise temperature {kelvin:.0f} K")
    return kelvin


def value(printed, name):
    if name not in printed:
        raise MeasureError(f"the deck printed no {name}")
    return printed[name]


def figures(printed):
    """FM figure and tuning gains from the deck's printed slopes and densities."""
    count = int(round(value(printed, "sections")))
    if count < 1 or count > 9:
        raise MeasureError(f"{count} sections is not a varactor this bench knows")
    slopes = [value(printed, f"slope{i}") for i in range(1, count + 1)]
    densities = [value(printed, f"noise{i}") for i in range(1, count + 1)]
    check_resistor(value(printed, "rg"), value(printed, "rg_ohm"))
    pairs = {(i, j): value(printed, f"noise{i + 1}{j + 1}")
             for i in range(count) for j in range(i + 1, count)}
    level, terms = fm_noise(slopes, densities, pairs)
    for index, (slope, density, term) in enumerate(zip(slopes, densities, terms), 1):
        print(f"varactor_noise: section {index}: {slope * 1e15:.1f} fF/V, "
              f"{density * 1e9:.2f} nV/rtHz, {term:.2f} Hz/rtHz")
    return {
        "fm_1mhz_dbc": level,
        "k_gate_ghz_per_v": tuning_gain(sum(slopes)) / 1e9,
    }


def names(count):
    listed = ["sections", "rg", "rg_ohm"]
    listed += [f"{kind}{i}" for kind in ("slope", "noise") for i in range(1, count + 1)]
    listed += [f"noise{i}{j}" for i in range(1, count + 1) for j in range(i + 1, count + 1)]
    return listed


def measure(folder):
    log = os.path.join(folder, "run.log")
    count = int(round(read_printed(log, ["sections"])["sections"]))
    report("varactor_noise", figures(read_printed(log, names(count))))


if __name__ == "__main__":
    sys.exit(main(measure))
