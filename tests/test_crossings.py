"""Crossing table tests"""
import pytest

from scripts.crossings import bounds, commands, matrix, own_settings, rst_table, verdicts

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


def test_a_crossing_at_its_own_settings_is_keyed_by_its_name():
    table, _units = matrix([{"row": "swing", "where": "slow_hot_low temp=85 vdd=1.425 vlogic=1.14",
                             "value": "555", "unit": "mVpp"}])
    assert table["swing"] == {"slow_hot_low": 555.0}
    with pytest.raises(ValueError):
        matrix([{"row": "swing", "where": "", "value": "555", "unit": "mVpp"}])


def test_each_crossing_runs_at_its_own_temperature_and_supplies():
    settings = own_settings()
    assert settings["slow_hot_low"] == (85, 1.425, 1.14)
    assert settings["fast_rc_high_cold"] == (-40, 1.575, 1.26)
    runs = dict((words[3], words) for _out, words in commands("slow_hot_low",
                                                              settings["slow_hot_low"]))
    ats = {bench: [words[i + 1] for i, word in enumerate(words) if word == "--at"]
           for bench, words in runs.items()}
    assert ats["bias"] == ["temp=85", "vdd=1.425", "vlogic=1.14"]
    assert ats["bank"] == ["temp=85"]
    assert ats["varactor"] == ["temp=85", "vdd=1.425"]
    assert all(words[words.index("--corner") + 1] == "slow_hot_low" for words in runs.values())


def test_a_missing_crossing_configuration_fails(tmp_path):
    with pytest.raises(ValueError):
        own_settings(str(tmp_path / "nokit.toml"))
