"""Crossing table tests"""
import pytest

from scripts.crossings import matrix, rst_table, verdicts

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


def test_verdicts_and_missing_runs_show_in_the_table():
    status = verdicts([
        "row noise_suppression, missed on the schematic: 5.5 dB (at least 6) at fast_hot_low",
        "row noise_suppression, met on the schematic: 6.2 dB (at least 6) at slow_hot_low",
        "row loop_margin, met on the schematic: 150 deg (at least 45) at slow_hot_low",
        "noise fast_hot_low: suppression_db=5.5"])
    assert status == {"noise_suppression": "missed at fast_hot_low", "loop_margin": "met"}
    text = rst_table(*matrix(ROWS), status, crossings=["fast_hot_low", "slow_hot_low"])
    assert "     - 5.5\n     - 6.2\n     - missed at fast_hot_low" in text
    assert "     - not run\n     - 150\n     - met" in text


def test_a_miss_in_either_order_is_kept():
    first = "row band_low, missed on the schematic: 5.3 GHz (at most 5.2) at fast_hot_low"
    second = "row band_low, met on the schematic: 5.1 GHz (at most 5.2) at slow_hot_low"
    assert verdicts([first, second]) == {"band_low": "missed at fast_hot_low"}
    assert verdicts([second, first]) == {"band_low": "missed at fast_hot_low"}
