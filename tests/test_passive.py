"""Bank and varactor figure tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure.passive import bank_figures, capacitance_q, varactor_figures

F = 5.5e9


def capacitor(capacitance, q):
    susceptance = 2 * np.pi * F * capacitance
    return susceptance / q + 1j * susceptance


def test_capacitance_and_q_of_a_known_part():
    c, q = capacitance_q(F, capacitor(100e-15, 40.0))
    assert c == pytest.approx(100e-15)
    assert q == pytest.approx(40.0)


@pytest.mark.parametrize("admittance", [-1j * 1e-3, 1j * 1e-3, complex("nan")])
def test_inductive_lossless_or_garbled_admittance_fails(admittance):
    with pytest.raises(MeasureError):
        capacitance_q(F, admittance)


def test_bank_figures_of_a_known_ladder():
    values = [(110e-15 + code * 25e-15, 100.0 - 3 * code) for code in range(16)]
    values[8] = (values[8][0] + 2e-15, values[8][1])
    figures = bank_figures(values)
    assert figures["off_ff"] == pytest.approx(110.0)
    assert figures["lsb_ff"] == pytest.approx(25.0)
    assert figures["step_max_ff"] == pytest.approx(27.0)
    assert figures["step_min_ff"] == pytest.approx(23.0)
    assert figures["q_code15"] == pytest.approx(55.0)
    assert figures["q_min"] == pytest.approx(55.0)


def test_bank_that_falls_or_is_short_fails():
    values = [(110e-15 + code * 25e-15, 50.0) for code in range(16)]
    with pytest.raises(MeasureError):
        bank_figures(list(reversed(values)))
    with pytest.raises(MeasureError):
        bank_figures(values[:8])


def test_varactor_figures_in_either_order():
    values = [(38e-15, 23.0), (70e-15, 45.0), (111e-15, 79.0)]
    for ordered in (values, list(reversed(values))):
        figures = varactor_figures(ordered)
        assert figures["cmin_ff"] == pytest.approx(38.0)
        assert figures["cmax_ff"] == pytest.approx(111.0)
        assert figures["range_ff"] == pytest.approx(73.0)
        assert figures["q_min"] == pytest.approx(23.0)
