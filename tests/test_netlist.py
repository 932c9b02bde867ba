"""Netlist flattening tests"""
import numpy as np
import pytest

from measure import MeasureError
from measure import netlist

TEXT = """* two levels
.subckt cell a b gnd
XM1 a b mid gnd sg13_lv_nmos w=1u l=0.13u ; switch
XQ1 a b mid gnd npn13G2 Nx=1
.ends cell
.subckt top p q gnd
X1 p n1 gnd cell
X2 n1
+ q gnd cell
.ends top
"""


def test_devices_get_full_node_names():
    found = netlist.devices(netlist.read_subcircuits(TEXT), "top", "x9", ["in", "out", "0"],
                            {"sg13_lv_nmos"})
    assert found == [
        ("x9.x1.xm1", "sg13_lv_nmos", ["in", "x9.n1", "x9.x1.mid", "0"]),
        ("x9.x2.xm1", "sg13_lv_nmos", ["x9.n1", "out", "x9.x2.mid", "0"]),
    ]


def test_peak_pair_finds_the_worst_device_in_either_order():
    found = [("a", "m", ["n1", "n2"]), ("b", "m", ["n3", "0"])]
    low = {"v(n1)": np.array([0.0, 0.5]), "v(n2)": np.array([0.0, 0.0]), "v(n3)": np.array([1.0, -1.2])}
    assert netlist.peak_pair_voltage(low, found)[:2] == pytest.approx((1.2, "b"))
    high = {"v(n1)": np.array([0.0, 1.5]), "v(n2)": np.array([0.0, 0.0]), "v(n3)": np.array([1.0, -1.2])}
    assert netlist.peak_pair_voltage(high, found)[:2] == (1.5, "a")
    assert netlist.peak_pair_voltage(high, list(reversed(found)))[:2] == (1.5, "a")


def test_chosen_pairs_only():
    found = [("q", "npn13g2", ["c", "b", "e", "0"])]
    plot = {"v(c)": np.array([1.4]), "v(b)": np.array([0.0]), "v(e)": np.array([0.1])}
    assert netlist.peak_pair_voltage(plot, found, pairs=[(0, 2)])[0] == pytest.approx(1.3)


def test_bad_netlists_fail():
    with pytest.raises(MeasureError):
        netlist.read_subcircuits(".subckt a x\nXM1 x x x x sg13_lv_nmos\n")
    with pytest.raises(MeasureError):
        netlist.devices(netlist.read_subcircuits(TEXT), "top", "", ["a"], {"sg13_lv_nmos"})
    with pytest.raises(MeasureError):
        netlist.node_voltage({}, "x1.missing")
    with pytest.raises(MeasureError):
        netlist.peak_pair_voltage({}, [])


FLAT = """* flat cell with units
.subckt cell a b g0 g1 gnd
XB0 g0 m0 gnd rppd w=0.5u l=75u b=0
XC0_0 a x0_0 cap_cmim w=7u l=7u
XS0_0 x0_0 g0 b gnd sg13_lv_nmos w=4u l=0.13u
XC1_0 a x1_0 cap_cmim w=7u l=7u
XS1_0 x1_0 g1 b gnd sg13_lv_nmos w=4u l=0.13u
XC1_1 a x1_1 cap_cmim w=7u l=7u
XS1_1 x1_1 g1 b gnd sg13_lv_nmos w=4u l=0.13u
.ends cell
"""


def test_nested_instances_are_listed():
    subcircuits = netlist.read_subcircuits(TEXT + FLAT)
    assert netlist.nested(subcircuits, "top") == [("x1", "cell"), ("x2", "cell")]
    assert netlist.nested(subcircuits, "cell") == []
    with pytest.raises(MeasureError):
        netlist.nested(subcircuits, "missing")


def test_units_are_counted_by_group():
    subcircuits = netlist.read_subcircuits(FLAT)
    assert netlist.unit_counts(subcircuits, "cell") == {0: 1, 1: 2}
    found = netlist.units(subcircuits, "cell")
    assert sorted(found) == [(0, 0), (1, 0), (1, 1)]
    assert found[(1, 1)]["s"] == ("sg13_lv_nmos", ("l=0.13u", "w=4u"))


def test_an_added_unit_is_counted_in_either_order():
    extra = "XS1_2 x1_2 g1 b gnd sg13_lv_nmos w=4u l=0.13u\nXC1_2 a x1_2 cap_cmim w=7u l=7u\n"
    for lines in (extra, "\n".join(reversed(extra.strip().split("\n"))) + "\n"):
        text = FLAT.replace(".ends cell", lines + ".ends cell")
        assert netlist.unit_counts(netlist.read_subcircuits(text), "cell") == {0: 1, 1: 3}


def test_unequal_or_broken_units_fail():
    cases = [
        FLAT.replace("XS1_1 x1_1 g1 b gnd sg13_lv_nmos w=4u", "XS1_1 x1_1 g1 b gnd sg13_lv_nmos w=8u"),
        FLAT.replace("XC1_1 a x1_1 cap_cmim w=7u l=7u\n", ""),
        FLAT.replace("XC1_1", "XC1_2").replace("XS1_1", "XS1_2"),
        FLAT.replace("XC0_0", "XC0_1").replace("XS0_0", "XS0_1"),
        FLAT.replace("XC1_1 a x1_1", "XC1_0 a x1_1"),
    ]
    for text in cases:
        with pytest.raises(MeasureError):
            netlist.unit_counts(netlist.read_subcircuits(text), "cell")
