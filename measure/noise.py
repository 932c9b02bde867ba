"""Noise bench figures"""
import os
import re
import sys

import numpy as np

from measure import MeasureError, netlist, wave
from measure.bench import main, report
from measure.printed import read_printed
from measure.raw import read_raw

RUNS = {
    "ccnf": ("noise_ccnf.raw", "xa", ["p"]),
    "held": ("noise_held.raw", "xb", ["p"]),
    "held_n": ("noise_held_n.raw", "xb", ["n"]),
    "cm": ("noise_cm.raw", "xb", ["p", "n"]),
}


def resistors_between(text, first, second, cell="core"):
    """Instance names of the kit's rppd resistors that join two nets of a cell."""
    subcircuits = netlist.read_subcircuits(text)
    if cell not in subcircuits:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    names = []
    for line in subcircuits[cell][1]:
        words = [word for word in line.split() if "=" not in word]
        if words[-1] == "rppd" and set(words[1:3]) == {first, second}:
            names.append(words[0])
    if not names:
        raise MeasureError(f"no rppd joins {first} and {second} in {cell}")
    return names


def device_power(plot, instance, names):
    """Squared output noise of the named devices under one instance of the cell, at each point."""
    total = 0.0
    found = False
    for name in names:
        pattern = re.compile(rf"^onoise_\w+\.{re.escape(instance)}\.{re.escape(name)}\.[a-z0-9]+$")
        for key, values in plot.items():
            if pattern.match(key):
                total = total + np.abs(np.asarray(values)) ** 2
                found = True
    if not found:
        raise MeasureError(f"the noise run holds no share of {instance}.{', '.join(names)}")
    return total


def device_share(plot, instance, names):
    """Squared output noise of the named devices under one instance of the cell."""
    return float(device_power(plot, instance, names)[0])


def emitter_density(plot, instance, sense, rf1):
    """Emitter-current noise in pA/rtHz, less the sense resistor's own noise."""
    if "onoise_spectrum" not in plot:
        raise MeasureError("the noise run holds no output spectrum")
    total = float(np.real(plot["onoise_spectrum"][0])) ** 2
    flowing = total - device_share(plot, instance, sense)
    if flowing <= 0:
        raise MeasureError("the sense resistor's own noise exceeds the whole output noise")
    return 1e12 * np.sqrt(flowing) / rf1


def figures(densities):
    """Suppression and common-mode share from the emitter-current noise densities."""
    ccnf = densities["ccnf"]
    held = densities["held"]
    mean_square = 0.5 * (held ** 2 + densities["held_n"] ** 2)
    share = 100.0 * densities["cm"] ** 2 / mean_square
    if share > 100.0 + 1e-6:
        raise MeasureError("the common mode of two halves cannot exceed their mean square")
    return {
        "suppression_db": wave.suppression_db(held, ccnf),
        "cm_share_pct": share,
    }


def measure(folder):
    printed = read_printed(os.path.join(folder, "run.log"), ["rf1_ohm", "held_ie1_error_pct"])
    rf1 = printed["rf1_ohm"]
    if not rf1 > 0:
        raise MeasureError("Rf1 has no positive value")
    try:
        cells = open(os.path.join(folder, "cells.spice")).read()
    except OSError as error:
        raise MeasureError(f"cannot read the run's cells: {error}") from error
    sense = {side: resistors_between(cells, f"e1{side}", f"tap{side}") for side in "pn"}
    sensing = resistors_between(cells, "tapp", "fp")

    densities = {}
    for run, (name, instance, sides) in RUNS.items():
        plot = read_raw(os.path.join(folder, name))[0]
        if run == "ccnf" and device_share(plot, instance, sensing) <= 0:
            raise MeasureError("the rppd resistors made no noise")
        names = [resistor for side in sides for resistor in sense[side]]
        densities[run] = emitter_density(plot, instance, names, rf1)
    print(f"noise: {densities['ccnf']:.1f} pA/rtHz with CCNF, {densities['held']:.1f} pA/rtHz held")
    result = {
        "held_ie1_error_pct": printed["held_ie1_error_pct"],
        "ie1_noise_pa": densities["ccnf"],
        "held_ie1_noise_pa": densities["held"],
        "held_cm_noise_pa": densities["cm"],
    }
    result.update(figures(densities))
    report("noise", result)


if __name__ == "__main__":
    sys.exit(main(measure))
