"""Varactor stress figure tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure.varactor_stress import section_peaks, sections

FOUND = [
    ("x1.xvar.xmvp1", "sg13_lv_pmos", ["vtune", "x1.xvar.gp1", "vtune", "vtune"]),
    ("x1.xvar.xmsp1", "sg13_lv_nmos", ["x1.xvar.gp1", "vtune", "x1.xvar.vb1", "0"]),
    ("x1.xvar.xmvp2", "sg13_lv_pmos", ["vtune", "x1.xvar.gp2", "vtune", "vtune"]),
    ("x1.xpre.xm1", "sg13_lv_nmos", ["x1.a", "x1.b", "x1.c", "0"]),
]


def plot(vtune, gp1, gp2, vb1=0.1):
    n = len(gp1)
    return {"v(vtune)": np.full(n, vtune), "v(x1.xvar.gp1)": np.asarray(gp1),
            "v(x1.xvar.gp2)": np.asarray(gp2), "v(x1.xvar.vb1)": np.full(n, vb1)}


def test_devices_group_by_section_and_others_are_left_out():
    grouped = sections(FOUND)
    assert sorted(grouped) == [1, 2]
    assert [d[0] for d in grouped[1]] == ["x1.xvar.xmvp1", "x1.xvar.xmsp1"]


def test_a_device_without_a_section_fails():
    with pytest.raises(MeasureError):
        sections([("x1.xvar.xmvp", "sg13_lv_pmos", ["vtune", "g", "vtune", "vtune"])])
    with pytest.raises(MeasureError):
        sections(FOUND[3:])


def test_each_section_takes_its_worst_run_in_either_order():
    low = plot(0.2, [0.1, 0.9], [0.4, 0.5])       # section 1: gate 0.7 above vtune
    high = plot(1.1, [0.3, -0.15], [0.2, -0.2])   # sections 1 and 2: 1.25 and 1.3 below
    grouped = sections(FOUND)
    for plots in ([low, high], [high, low]):
        peaks = section_peaks(plots, grouped)
        assert peaks[1][0] == pytest.approx(1.25)
        assert peaks[1][1] == "x1.xvar.xmvp1"
        assert peaks[2][0] == pytest.approx(1.3)


def test_the_shunt_counts_against_ground():
    # A gate driven below ground stresses the shunt's drain against its bulk.
    grouped = sections(FOUND[:2])
    peaks = section_peaks([plot(0.2, [-1.4, 0.0], [0.0, 0.0])], grouped)
    assert peaks[1][0] == pytest.approx(1.6)


def test_a_missing_node_or_run_fails():
    grouped = sections(FOUND)
    broken = plot(1.3, [0.3], [0.2])
    del broken["v(x1.xvar.gp2)"]
    with pytest.raises(MeasureError):
        section_peaks([broken], grouped)
    with pytest.raises(MeasureError):
        section_peaks([], grouped)
