"""Varactor RF device joining tests"""

import os
import sys

import pytest

from measure import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import varactor_netlist as vn  # noqa: E402

# finger count and finger width of each RF device as drawn
DRAWN = {"gp1": (16, "1.005u"), "gn1": (16, "1.005u"), "gp2": (15, "1u"), "gn2": (15, "1u"),
         "gp3": (13, "1.015u"), "gn3": (13, "1.015u")}


def extracted(skip=None, extra=""):
    """A Magic-like netlist: one device a finger, wiring capacitors, one other device."""
    lines = ["* varactor, extracted by Magic", ".subckt varactor tp tn vtune avdd gnd"]
    n = 0
    for gate, (count, width) in DRAWN.items():
        for i in range(count - (1 if gate == skip else 0)):
            area = "0.13p" if i == 0 else "0"
            lines.append(f"X{n} vtune {gate} vtune vtune sg13_lv_pmos ad=0.19p pd=1.38u as={area} "
                         f"ps=0 w={width} l=0.25u pre_layout=0 rfmode=1")
            n += 1
    lines += ["X99 gp1 vts vb1 gnd sg13_lv_nmos w=0.5u l=2u pre_layout=0", "Cw0 tp gnd 1.38e-14",
              extra, ".ends varactor"]
    return "\n".join(lines) + "\n"


def test_fingers_joined():
    print("varactor netlist: sixteen fingers become one device of 16.08 um")
    text = vn.merge(extracted(), vn.radio_devices(vn.varactor.SCHEMATIC))
    rf = [line for line in text.splitlines() if "rfmode=1" in line]
    assert len(rf) == 6
    one = next(line for line in rf if " gp1 " in line)
    assert "ng=16" in one and "w=1.608e-05" in one and "as=1.3e-13" in one
    three = next(line for line in rf if " gn3 " in line)
    assert "ng=13" in three and "w=1.3195e-05" in three
    assert "Cw0 tp gnd 1.38e-14" in text and "X99 gp1 vts vb1 gnd sg13_lv_nmos" in text
    assert text.count("pre_layout=0") == 7


def test_missing_finger_stops():
    print("varactor netlist: a device with one finger fewer than the schematic")
    with pytest.raises(SystemExit, match="XMVN2 has 14 fingers"):
        vn.merge(extracted(skip="gn2"), vn.radio_devices(vn.varactor.SCHEMATIC))


def test_unknown_rf_device_stops():
    print("varactor netlist: an RF device on a gate that the schematic does not hold")
    extra = "X98 vtune gq9 vtune vtune sg13_lv_pmos w=1u l=0.25u pre_layout=0 rfmode=1"
    with pytest.raises(SystemExit, match="gq9"):
        vn.merge(extracted(extra=extra), vn.radio_devices(vn.varactor.SCHEMATIC))


def test_no_rf_device_stops():
    print("varactor netlist: a netlist that has lost rfmode")
    with pytest.raises(SystemExit, match="rfmode"):
        vn.merge(extracted().replace(" rfmode=1", ""), vn.radio_devices(vn.varactor.SCHEMATIC))


def test_numbers():
    print("varactor netlist: SPICE numbers")
    assert vn.number("1.005u") == pytest.approx(1.005e-6)
    assert vn.number("0.13428n") == pytest.approx(1.3428e-10)
    assert vn.number("2e-6") == pytest.approx(2e-6)
    with pytest.raises(MeasureError):
        vn.number("wide")
