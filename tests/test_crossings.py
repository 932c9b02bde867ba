"""Crossing table tests"""
import pytest

from scripts.crossings import bounds, matrix, rst_table, verdicts

ROWS = [
    {"row": "noise_suppression", "where": "fast_hot_low", "value": "5.5", "unit": "dB"},
    {"row": "noise_suppression", "where": "slow_hot_low", "value": "6.2", "unit": "dB"},
    {"row": "loop_margin", "where": "slow_hot_low", "value": "150", "unit": "deg"},
]


def test_values_land_under_their_row_and_crossing():
    table, units = matrix(ROWS)
    assert table["noise_suppression"] == {"fast_hot_low": 5.5, "slow_hot_low": 6.2}
    assert table["loop_margin"] == {"slow_hot_low": 150.0}
    assert units["loop_margin"] == "deg"


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        matrix([{"row": "loop_margin", "where": "slow_hot_low", "value": "n/a", "unit": ""}])
    with pytest.raises(ValueError):
        matrix([{"row": "loop_margin", "value": "1"}])


LINES = [
    "row noise_suppression, missed on the schematic: 5.5 dB (at least 6) at fast_hot_low; "
    "2 values from 5.5 to 6.2, 1 outside",
    "row loop_margin, met on the schematic: 150 deg (at least 45) at slow_hot_low",
    "noise fast_hot_low: suppression_db=5.5",
]


def test_bounds_come_from_the_row_lines():
    assert bounds(LINES) == {"noise_suppression": ("at least", 6.0), "loop_margin": ("at least", 45.0)}
    assert bounds(["row band_low, met on the schematic: 5.0 GHz (at most 5.2) at x"]) == \
        {"band_low": ("at most", 5.2)}
    assert bounds(["row phase_noise, not measured: there is no bench"]) == {"phase_noise": None}


def test_a_garbled_row_line_fails():
    with pytest.raises(ValueError):
        bounds(["row band_low, met somehow"])


def test_verdicts_and_missing_runs_show_in_the_table():
    table, units = matrix(ROWS)
    status = verdicts(table, bounds(LINES))
    assert status == {"noise_suppression": "missed at fast_hot_low", "loop_margin": "met"}
    text = rst_table(table, units, status, crossings=["fast_hot_low", "slow_hot_low"])
    assert "     - 5.5\n     - 6.2\n     - missed at fast_hot_low" in text
    assert "     - not run\n     - 150\n     - met" in text


def test_every_miss_is_named_whatever_the_order():
    limits = {"band_low": ("at most", 5.2)}
    first = {"band_low": {"fast_hot_low": 5.3, "slow_hot_low": 5.1, "fast_rc_high_cold": 5.25}}
    second = {"band_low": {"fast_rc_high_cold": 5.25, "slow_hot_low": 5.1, "fast_hot_low": 5.3}}
    assert verdicts(first, limits) == {"band_low": "missed at fast_hot_low, fast_rc_high_cold"}
    assert verdicts(second, limits) == {"band_low": "missed at fast_rc_high_cold, fast_hot_low"}
    low = {"swing": ("at least", 400.0)}
    assert verdicts({"swing": {"a": 399.0, "b": 401.0}}, low) == {"swing": "missed at a"}
    assert verdicts({"swing": {"a": 401.0, "b": 399.0}}, low) == {"swing": "missed at b"}


def test_a_row_without_a_bound_says_so():
    assert verdicts({"idd": {"a": 1.0}}, {}) == {"idd": "no verdict"}
    assert verdicts({"idd": {"a": 1.0}}, {"idd": None}) == {"idd": "not measured"}
