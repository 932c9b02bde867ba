"""Compare bench tests"""
import os

import numpy as np
import pytest

from measure import MeasureError
from measure.compare import figures, judge, measure, step
from measure.raw import read_raw

STEP = 2e-12
T = np.arange(0.0, 390e-9, STEP)
VLOGIC = 1.2
COUNT_AT = 352.6e-9
BAND_AT = 377.6e-9


def bits(prefix, width, value, when=0.0, before=0):
    """A bus that holds before until a time and value after it."""
    return {f"{prefix}{bit}": np.where(T >= when, VLOGIC * (value >> bit & 1),
                                       VLOGIC * (before >> bit & 1)) for bit in range(width)}


def record(count, target, band, f_tank=5.5e9, end=T[-1]):
    """One made-up run of a first search step for the step reader.

    It holds a tank sine, the reference clock, en, and the target, count and band buses. The count
    returns at 352.6 ns and the band lines change at 377.6 ns.
    """
    t = T[T <= end]
    phase = (t - 2.5e-9) % 25e-9
    plot = {"time": t, "ref_clk": np.where(phase < 12.5e-9, VLOGIC, 0.0),
            "dvdd": np.full_like(t, VLOGIC), "en": np.where(t >= 5e-9, VLOGIC, 0.0),
            "x1.xa.tp": 0.6 + 0.2 * np.sin(2 * np.pi * f_tank * t),
            "x1.xa.tn": 0.6 - 0.2 * np.sin(2 * np.pi * f_tank * t)}
    for name, wave in {**bits("t", 12, target), **bits("c", 12, count, COUNT_AT),
                       **bits("b", 4, band, BAND_AT, before=8)}.items():
        plot[name] = wave[:t.size]
    return plot


# tank cycles in the window, 100 ns at 5.5 GHz over 16
CYCLES = 5.5e9 * 100e-9 / 16


def test_a_kept_bit_reads_its_count_and_decision():
    print("compare: reading a step that keeps bit 3")
    count, cycles, target, band, kept = step(record(34, 29, 12))
    assert (count, target, band, kept) == (34, 29, 12, True)
    assert cycles == pytest.approx(CYCLES, rel=1e-3)


def test_a_dropped_bit_reads_as_dropped():
    print("compare: reading a step that drops bit 3")
    assert step(record(34, 37, 4))[3:] == (4, False)


def test_a_run_that_ends_before_the_decision_fails():
    print("compare: a run cut before the band read")
    with pytest.raises(MeasureError):
        step(record(34, 29, 12, end=370e-9))


def test_a_run_without_a_count_fails():
    print("compare: a run whose count never returns")
    plot = record(34, 29, 12)
    for bit in range(12):
        plot[f"c{bit}"] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        step(plot)


def test_a_missing_vector_fails():
    print("compare: a run without the tank")
    plot = record(34, 29, 12)
    del plot["x1.xa.tn"]
    with pytest.raises(MeasureError):
        step(plot)


def test_one_kept_and_one_dropped_pass():
    print("compare: judging one kept and one dropped step")
    assert judge([(34.4, 31, True), (32.4, 36, False)]) == (1, pytest.approx(3.4))


def test_order_does_not_matter():
    print("compare: judging both orders")
    assert judge([(32.4, 36, False), (34.4, 31, True)]) == (1, pytest.approx(3.4))


def test_a_swapped_decision_fails():
    print("compare: judging swapped decisions")
    assert judge([(34.4, 31, False), (32.4, 36, False)])[0] == 0
    assert judge([(34.4, 31, True), (32.4, 36, True)])[0] == 0
    assert judge([(34.4, 31, False), (32.4, 36, True)])[0] == 0


def test_two_kept_steps_do_not_count_as_a_pass():
    print("compare: judging two kept steps")
    assert judge([(34.4, 31, True), (35.0, 30, True)])[0] == 0


def test_too_few_steps_fail():
    print("compare: judging one step")
    with pytest.raises(MeasureError):
        judge([(34.4, 31, True)])
    with pytest.raises(MeasureError):
        figures([])


def test_count_error_is_the_worst_in_either_order():
    print("compare: count error of both orders")
    keep = (34, 34.375, 29, True)
    drop = (36, 34.375, 37, False)
    for found in ([keep, drop], [drop, keep]):
        result = figures(found)
        assert result["count_error"] == pytest.approx(1.625)
        assert result["decision_ok"] == 1
        assert result["target_margin_counts"] == pytest.approx(2.625)


def test_measure_reads_two_runs(tmp_path, monkeypatch):
    print("compare: both runs through measure")
    runs = {"keep": record(34, 29, 12), "drop": record(34, 37, 4)}
    monkeypatch.setattr("measure.compare.load", lambda folder, name: runs[folder])
    result = measure([("keep", ("keep", "compare.raw")), ("drop", ("drop", "compare.raw"))])
    assert result["decision_ok"] == 1
    assert result["count_error"] == pytest.approx(abs(34 - CYCLES), abs=0.01)
    runs["drop"] = record(34, 37, 12)
    assert measure([("keep", ("keep", "compare.raw")),
                    ("drop", ("drop", "compare.raw"))])["decision_ok"] == 0


def test_measure_fails_on_a_garbled_raw_file(tmp_path):
    print("compare: a garbled raw file")
    (tmp_path / "compare.raw").write_bytes(b"Title: compare\nNo. Variables: x\n")
    with pytest.raises(MeasureError):
        read_raw(str(tmp_path / "compare.raw"))
    with pytest.raises(MeasureError):
        measure([("keep", (str(tmp_path), "compare.raw"))])


# bench script's run folder, without ngspice
def test_the_bench_prepares_a_run_folder(tmp_path, monkeypatch):
    print("compare: a run folder of the bench script")
    from scripts import compare_bench
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if not os.path.isfile(os.path.join(root, compare_bench.LOGIC)):
        pytest.fail("the logic is not built; run make first")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.chdir(root)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "PDK_ROOT": "/pdk"}
    folder = compare_bench.prepare(env, "drop", 37)
    deck = open(os.path.join(folder, "compare.sp")).read()
    assert f".include {header}\n.include {netlist}\n" in deck
    assert ".param target = 37\n" in deck
    assert ".include band_cal.sp\n" in deck and "$ROOT" not in deck
    wrapper = open(os.path.join(folder, "band_cal.sp")).read()
    assert 'sim_args=["./band_cal.vvp"]' in wrapper
    assert os.path.realpath(os.path.join(folder, "band_cal.vvp")) == \
        os.path.join(root, compare_bench.LOGIC)
    assert f"'{root}'" in open(os.path.join(folder, ".spiceinit")).read()


def test_the_bench_steps_keep_and_drop_bit_3():
    print("compare: the bench's targets lie either side of code 8's count")
    from scripts import compare_bench
    expected = 33.0
    (keep, low), (drop, high) = compare_bench.STEPS
    assert (keep, drop) == ("keep", "drop")
    assert low <= expected - 3 and high >= expected + 3
