"""Main job summary tests"""
import pytest

from scripts.sim import drawn_cells, pending_reasons, rows, summary

LINES = [
    "startup typical: t90_ns=5.9, idd_ma=12.4",
    "row startup, met on the schematic: 5.9 ns (at most 50) at typical",
    "row lv_stress_startup, missed on the schematic: 1.44 V (at most 1.32) at typical",
    "row vce_max, missed on the schematic: 1.6 V (at most 1.5) at typical",
    "row function, not measured: 1 of 1 runs gave no value",
]


def test_rows_keep_each_verdict_in_order():
    found = rows(LINES)
    assert [(name, verdict) for name, verdict, _ in found] == [
        ("startup", "met"), ("lv_stress_startup", "missed"), ("vce_max", "missed"),
        ("function", "not measured")]
    assert found[0][2].startswith("5.9 ns")


def test_a_garbled_row_line_fails():
    with pytest.raises(ValueError):
        rows(["row startup passed"])


def test_pending_rows_print_as_open_and_others_as_missed():
    printed, measured = summary(rows(LINES[:4]), {"lv_stress_startup": "first attempt"})
    text = "\n".join(printed)
    assert "open     lv_stress_startup" in text
    assert "pending: first attempt" in text
    assert "MISSED   vce_max" in text
    assert measured


def test_a_row_that_was_not_measured_or_no_row_at_all_fails():
    assert not summary(rows(LINES), {})[1]
    assert not summary([], {})[1]


def test_pending_reasons_of_one_configuration(tmp_path):
    path = tmp_path / "pending"
    path.write_text("vco:spec:lv_stress_band    1.59 V at fast_hot\n"
                    "vco_core:spec:noise_suppression  no layout yet\n"
                    "crossings   not run yet\n")
    assert pending_reasons(str(path)) == {"lv_stress_band": "1.59 V at fast_hot"}
    with pytest.raises(SystemExit):
        pending_reasons(str(tmp_path / "missing"))


def test_drawn_cells_split_the_configuration(tmp_path):
    config = tmp_path / "vco.toml"
    config.write_text('[[cell]]\nname = "core"\nlayout = "build/gds/core.gds"\n'
                      '[[cell]]\nname = "bank"\nschematic = "circuits/bank.sp"\n')
    assert drawn_cells(str(config)) == (["core"], ["bank"])


def test_drawn_cells_fail_without_cells(tmp_path):
    config = tmp_path / "vco.toml"
    config.write_text('include = "x.toml"\n')
    with pytest.raises(SystemExit):
        drawn_cells(str(config))
    with pytest.raises(SystemExit):
        drawn_cells(str(tmp_path / "missing.toml"))
