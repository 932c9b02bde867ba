"""Shared helpers of the bench post scripts"""
import os
import sys

import numpy as np

from measure import MeasureError
from measure import netlist, saves
from measure.raw import read_raw, vector


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR does not name the run folder")
    return folder


def load(folder, name):
    """The first plot of a raw file in the run folder."""
    return read_raw(os.path.join(folder, name))[0]


def differential(plot, plus, minus):
    return np.real(vector(plot, plus)) - np.real(vector(plot, minus))


def circuit_devices(folder, models):
    """Devices of the simulated netlist: the run's cells and the project's top level."""
    texts = []
    for path in (os.path.join(folder, "cells.spice"), os.path.join("circuits", "vco.sp")):
        try:
            texts.append(open(path).read())
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from error
    return saves.top_devices(texts, models=models)


def lv_peak(plots, found):
    """Largest terminal-pair voltage of any lv device over several plots."""
    return max((netlist.peak_pair_voltage(plot, found) for plot in plots), key=lambda item: item[0])


def vce_peak(plots, found):
    """Largest collector-emitter voltage of any npn over several plots."""
    return max((netlist.peak_pair_voltage(plot, found, pairs=[(0, 2)]) for plot in plots),
               key=lambda item: item[0])


def report(bench, figures):
    """Print figures as the sign-off command reads them."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{bench}.{name} has no finite value")
        print(f"{name} = {value:.6g}")


def main(measure_function):
    try:
        measure_function(run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0
