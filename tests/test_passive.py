"""Bank and varactor figure tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure.passive import (VTUNE, bank_figures, capacitance_q, divider_figures,
                             varactor_figures, varactor_tuning)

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
    values = [(110e-15 + (code % 8) * 25e-15 + (code // 8) * 60e-15, 100.0 - 3 * code)
              for code in range(16)]
    values[4] = (values[4][0] + 2e-15, values[4][1])
    figures = bank_figures(values)
    assert figures["off_ff"] == pytest.approx(110.0)
    assert figures["lsb_ff"] == pytest.approx(25.0)
    assert figures["step_max_ff"] == pytest.approx(27.0)
    assert figures["step_min_ff"] == pytest.approx(23.0)
    assert figures["bit3_ff"] == pytest.approx(60.0)
    assert figures["q_code15"] == pytest.approx(55.0)
    assert figures["q_min"] == pytest.approx(55.0)


def test_bank_that_falls_or_is_short_fails():
    values = [(110e-15 + (code % 8) * 25e-15 + (code // 8) * 60e-15, 50.0) for code in range(16)]
    with pytest.raises(MeasureError):
        bank_figures(list(reversed(values)))
    with pytest.raises(MeasureError):
        bank_figures(values[:8])
    with pytest.raises(MeasureError):
        bank_figures(values[:8] + values[:8])


def test_divider_figures_and_swapped_states():
    figures = divider_figures((40e-15, 90.0), (1300e-15, 25.0))
    assert figures["divider_off_ff"] == pytest.approx(40.0)
    assert figures["divider_on_ff"] == pytest.approx(1300.0)
    assert figures["divider_q"] == pytest.approx(25.0)
    with pytest.raises(MeasureError):
        divider_figures((1300e-15, 25.0), (40e-15, 90.0))


def test_varactor_figures_in_either_order():
    values = [(38e-15, 23.0), (70e-15, 45.0), (111e-15, 79.0)]
    for ordered in (values, list(reversed(values))):
        figures = varactor_figures(ordered)
        assert figures["cmin_ff"] == pytest.approx(38.0)
        assert figures["cmax_ff"] == pytest.approx(111.0)
        assert figures["range_ff"] == pytest.approx(73.0)
        assert figures["q_min"] == pytest.approx(23.0)


# tuning gain of the varactor sweep
GAIN = 5.5e9 / (2 * 837e-15) / 1e9      # GHz/V for 1 F/V


def ramp(slope, bump_at=None, bump=0.0):
    """A capacitance ramp over the bench's grid, with one extra step if asked."""
    values = []
    for v in VTUNE:
        c = 40e-15 + slope * (v - 0.2)
        if bump_at is not None and v >= bump_at - 1e-9:
            c += bump
        values.append((c, 30.0))
    return values


def test_tuning_gain_of_a_known_ramp():
    figures = varactor_tuning(VTUNE, ramp(60e-15))
    assert figures["k_075_ghz_per_v"] == pytest.approx(60e-15 * GAIN)
    assert figures["k_max_ghz_per_v"] == pytest.approx(60e-15 * GAIN)
    assert figures["k_min_ghz_per_v"] == pytest.approx(60e-15 * GAIN)


def test_tuning_gain_catches_a_doubled_slope():
    single = varactor_tuning(VTUNE, ramp(60e-15))["k_075_ghz_per_v"]
    double = varactor_tuning(VTUNE, ramp(120e-15))["k_075_ghz_per_v"]
    assert double == pytest.approx(2 * single)


def test_steepest_and_flattest_steps_are_found_wherever_they_sit():
    for place in (0.45, 1.05):
        steep = varactor_tuning(VTUNE, ramp(60e-15, place, 5e-15))
        assert steep["k_max_ghz_per_v"] == pytest.approx((60e-15 + 5e-15 / 0.05) * GAIN)
        dip = varactor_tuning(VTUNE, ramp(60e-15, place, -5e-15))
        assert dip["k_min_ghz_per_v"] == pytest.approx((60e-15 - 5e-15 / 0.05) * GAIN)
        assert dip["k_min_ghz_per_v"] < 0


def test_tuning_gain_at_075_uses_the_points_either_side():
    figures = varactor_tuning(VTUNE, ramp(60e-15, 0.8, 2e-15))
    assert figures["k_075_ghz_per_v"] == pytest.approx((60e-15 + 2e-15 / 0.1) * GAIN)


@pytest.mark.parametrize("broken", ["short", "falling", "no_point", "nan"])
def test_garbled_sweeps_fail(broken):
    vtune, values = list(VTUNE), ramp(60e-15)
    if broken == "short":
        values = values[:-1]
    elif broken == "falling":
        vtune = list(reversed(vtune))
    elif broken == "no_point":
        vtune = [v + 0.01 for v in vtune]
    else:
        values[5] = (float("nan"), 30.0)
    with pytest.raises(MeasureError):
        varactor_tuning(vtune, values)
