"""Start-up margin tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure.margin import (conductance_at, differential_margin, inphase_margin, resonances,
                            resonating_capacitance, series_capacitance)


def tank(frequency, inductance=1e-9, capacitance=0.84e-12, loss=1 / 215.0):
    omega = 2 * np.pi * frequency
    return loss + 1j * omega * capacitance + 1 / (1j * omega * inductance)


F = np.linspace(3e9, 9e9, 601)
F0 = 1 / (2 * np.pi * np.sqrt(1e-9 * 0.84e-12))


def test_resonance_and_margin_of_a_known_tank():
    alone = tank(F)
    with_core = alone - 1.3 / 215.0
    f, margin = differential_margin(F, with_core, alone)
    assert f == pytest.approx(F0, rel=1e-3)
    assert margin == pytest.approx(1.3, rel=1e-6)


def test_a_lossy_core_gives_a_negative_margin():
    alone = tank(F)
    _f, margin = differential_margin(F, alone + 0.5 / 215.0, alone)
    assert margin == pytest.approx(-0.5, rel=1e-6)


def test_inphase_margin_takes_the_greatest_resonance():
    frequency = np.linspace(1e8, 4e10, 4001)
    low = tank(frequency, capacitance=2e-12)
    high = tank(frequency, inductance=0.2e-9, capacitance=0.5e-12)
    assert len(resonances(frequency, low)) == 1
    assert inphase_margin(frequency, low - 0.4 / 215.0, low) == pytest.approx(0.4)
    assert inphase_margin(frequency, high - 0.9 / 215.0, high) == pytest.approx(0.9)


def test_no_resonance_or_bad_input_fails():
    with pytest.raises(MeasureError):
        differential_margin(F, np.ones_like(F) * (1 + 1j), np.ones_like(F))
    with pytest.raises(MeasureError):
        resonances(F, tank(F)[:10])
    bad = tank(F)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        resonances(F, bad)


def test_resonating_capacitance_and_loss_of_a_known_tank():
    alone = tank(F)
    assert resonating_capacitance(F, alone, F0) == pytest.approx(0.84e-12, rel=2e-3)
    assert conductance_at(F, alone, F0) == pytest.approx(1 / 215.0, rel=1e-9)
    doubled = tank(F, inductance=0.5e-9, capacitance=1.68e-12)
    assert resonating_capacitance(F, doubled, F0) == pytest.approx(1.68e-12, rel=2e-3)


def test_series_capacitance_of_two_capacitors():
    omega = 2 * np.pi * F
    series = 1j * omega * (1.8e-12 * 3.6e-12 / 5.4e-12)
    assert series_capacitance(F, series, 5e9) == pytest.approx(1.2e-12, rel=1e-9)


def test_bound_inputs_that_make_no_sense_fail():
    alone = tank(F)
    with pytest.raises(MeasureError):
        resonating_capacitance(F, alone, 2e9)
    with pytest.raises(MeasureError):
        resonating_capacitance(F, np.conj(alone), F0)
    with pytest.raises(MeasureError):
        conductance_at(F, alone - 2 / 215.0, F0)
    with pytest.raises(MeasureError):
        series_capacitance(F, -1j * 2 * np.pi * F * 1e-12, 5e9)
