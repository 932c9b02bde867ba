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
