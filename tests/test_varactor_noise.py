"""Varactor FM noise figure tests"""
import math

import pytest

from measure import MeasureError
from measure.varactor_noise import (BOLTZMANN, check_resistor, correlation, figures, fm_noise,
                                    names, noise_kelvin)

GAIN = 5.5e9 / (2 * 837e-15)            # Hz/V for 1 F/V
RG_OHM = 31e3
RG_300K = math.sqrt(4 * BOLTZMANN * 300.0 * RG_OHM)     # about 22.6 nV/rtHz


def expected(term):
    return 10 * math.log10(term ** 2 / (2 * 1e12))


def printed(slopes, densities, pairs, rg=RG_300K, rg_ohm=RG_OHM):
    values = {"sections": len(slopes), "rg": rg, "rg_ohm": rg_ohm}
    for index, (slope, density) in enumerate(zip(slopes, densities), 1):
        values[f"slope{index}"] = slope
        values[f"noise{index}"] = density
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


def test_resistor_copy_gives_its_noise_temperature():
    assert RG_300K == pytest.approx(22.65e-9, rel=1e-3)
    assert noise_kelvin(RG_300K, RG_OHM) == pytest.approx(300.0)
    assert check_resistor(RG_300K, RG_OHM) == pytest.approx(300.0)
    # Cold and hot corners stay inside the window.
    assert check_resistor(RG_300K * math.sqrt(233 / 300), RG_OHM) == pytest.approx(233.0)
    assert check_resistor(RG_300K * math.sqrt(358 / 300), RG_OHM) == pytest.approx(358.0)


def test_resistor_copy_off_by_a_factor_of_two_fails():
    for density, resistance in ((2 * RG_300K, RG_OHM), (RG_300K / 2, RG_OHM),
                                (RG_300K, 4 * RG_OHM), (RG_300K, RG_OHM / 4)):
        with pytest.raises(MeasureError):
            check_resistor(density, resistance)


def test_silent_or_garbled_gate_resistor_copy_fails():
    for rg, rg_ohm in ((0.0, RG_OHM), (-RG_300K, RG_OHM), (RG_300K, 0.0), (RG_300K, -RG_OHM),
                       (float("nan"), RG_OHM), (RG_300K, float("inf"))):
        with pytest.raises(MeasureError):
            figures(printed([25e-15], [8e-9], {}, rg=rg, rg_ohm=rg_ohm))


def test_names_ask_for_the_copy_once():
    listed = names(3)
    assert listed.count("rg") == 1 and listed.count("rg_ohm") == 1
    assert "rg1" not in listed
    assert {"slope3", "noise3", "noise23"} <= set(listed)


def test_a_missing_pair_or_value_fails():
    values = printed([25e-15, 35e-15], [8e-9, 9e-9], {})
    with pytest.raises(MeasureError):
        figures(values)
    for name in ("slope1", "rg", "rg_ohm"):
        values = printed([25e-15], [8e-9], {})
        del values[name]
        with pytest.raises(MeasureError):
            figures(values)


def test_a_garbled_density_fails():
    with pytest.raises(MeasureError):
        fm_noise([25e-15], [float("nan")], {})
    with pytest.raises(MeasureError):
        fm_noise([25e-15, 30e-15], [8e-9, -9e-9], {(0, 1): 12e-9})


def test_fm_spectrum_falls_20_db_a_decade_on_white_noise_and_matches_fm_noise():
    import numpy as np
    from measure.varactor_noise import fm_spectrum
    axis = np.array([1e4, 1e5, 1e6, 1e7])
    slopes = [30e-15, -10e-15]
    sweeps = [(axis, np.full(4, 8e-9)), (axis, np.full(4, 9e-9))]
    pairs = {(0, 1): (axis, np.full(4, math.hypot(8e-9, 9e-9)))}
    frequency, levels = fm_spectrum(slopes, sweeps, pairs)
    assert list(frequency) == list(axis)
    assert levels[0] - levels[1] == pytest.approx(20.0, abs=1e-9)
    assert levels[2] == pytest.approx(fm_noise(slopes, [8e-9, 9e-9],
                                               {(0, 1): math.hypot(8e-9, 9e-9)}, 1e6)[0])
    with pytest.raises(MeasureError):
        fm_spectrum(slopes, sweeps[:1], pairs)
    with pytest.raises(MeasureError):
        fm_spectrum(slopes, [sweeps[0], (axis * 2, sweeps[1][1])], pairs)
