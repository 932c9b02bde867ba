"""Varactor FM noise figure tests"""
import math

import pytest

from measure import MeasureError
from measure.varactor_noise import correlation, figures, fm_noise

GAIN = 5.5e9 / (2 * 837e-15)            # Hz/V for 1 F/V


def expected(term):
    return 10 * math.log10(term ** 2 / (2 * 1e12))


def printed(slopes, densities, pairs, resistors=None):
    values = {"sections": len(slopes)}
    for index, (slope, density) in enumerate(zip(slopes, densities), 1):
        values[f"slope{index}"] = slope
        values[f"noise{index}"] = density
        values[f"rg{index}"] = 1e-9 if resistors is None else resistors[index - 1]
    for (i, j), density in pairs.items():
        values[f"noise{i + 1}{j + 1}"] = density
    return values


def test_one_section_of_known_slope_and_density():
    # 100 fF/V and 10 nV/rtHz: 3.286 Hz/rtHz, about -112.7 dBc/Hz at 1 MHz.
    level, terms = fm_noise([100e-15], [10e-9], {})
    assert terms[0] == pytest.approx(100e-15 * GAIN * 10e-9)
    assert level == pytest.approx(expected(100e-15 * GAIN * 10e-9))
    assert level == pytest.approx(-112.68, abs=0.01)


def test_a_doubled_slope_or_density_costs_6_db():
    base, _ = fm_noise([100e-15], [10e-9], {})
    assert fm_noise([200e-15], [10e-9], {})[0] == pytest.approx(base + 6.0206, abs=1e-3)
    assert fm_noise([100e-15], [20e-9], {})[0] == pytest.approx(base + 6.0206, abs=1e-3)


def test_uncorrelated_sections_add_in_power_in_either_order():
    term_a, term_b = 60e-15 * GAIN * 8e-9, 30e-15 * GAIN * 12e-9
    pair = math.hypot(8e-9, 12e-9)
    for slopes, densities in (([60e-15, 30e-15], [8e-9, 12e-9]), ([30e-15, 60e-15], [12e-9, 8e-9])):
        level, _ = fm_noise(slopes, densities, {(0, 1): pair})
        assert level == pytest.approx(expected(math.hypot(term_a, term_b)))


def test_correlated_sections_add_in_amplitude_and_signs_cancel():
    same = fm_noise([50e-15, 50e-15], [10e-9, 10e-9], {(0, 1): 20e-9})[0]
    assert same == pytest.approx(expected(2 * 50e-15 * GAIN * 10e-9))
    with pytest.raises(MeasureError):
        # Equal and opposite terms of fully correlated noise leave nothing to take a log of.
        fm_noise([50e-15, -50e-15], [10e-9, 10e-9], {(0, 1): 20e-9})


def test_correlation_from_pair_densities():
    assert correlation(3.0, 4.0, 5.0) == pytest.approx(0.0)
    assert correlation(3.0, 4.0, 7.0) == pytest.approx(1.0)
    assert correlation(3.0, 4.0, 1.0) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        correlation(3.0, 4.0, 8.0)


def test_figures_from_printed_values():
    values = printed([25e-15, 35e-15, 30e-15], [8e-9, 9e-9, 7.5e-9],
                     {(0, 1): math.hypot(8e-9, 9e-9), (0, 2): math.hypot(8e-9, 7.5e-9),
                      (1, 2): math.hypot(9e-9, 7.5e-9)})
    result = figures(values)
    total = math.sqrt(sum((s * GAIN * d) ** 2 for s, d in
                          zip([25e-15, 35e-15, 30e-15], [8e-9, 9e-9, 7.5e-9])))
    assert result["fm_1mhz_dbc"] == pytest.approx(expected(total))
    assert result["k_gate_ghz_per_v"] == pytest.approx(90e-15 * GAIN / 1e9)


def test_silent_gate_resistors_fail():
    values = printed([25e-15], [8e-9], {}, resistors=[0.0])
    with pytest.raises(MeasureError):
        figures(values)


def test_a_missing_pair_or_value_fails():
    values = printed([25e-15, 35e-15], [8e-9, 9e-9], {})
    with pytest.raises(MeasureError):
        figures(values)
    values = printed([25e-15], [8e-9], {})
    del values["slope1"]
    with pytest.raises(MeasureError):
        figures(values)


def test_a_garbled_density_fails():
    with pytest.raises(MeasureError):
        fm_noise([25e-15], [float("nan")], {})
    with pytest.raises(MeasureError):
        fm_noise([25e-15, 30e-15], [8e-9, -9e-9], {(0, 1): 12e-9})
