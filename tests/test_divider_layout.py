"""Divider layout script tests"""

import math
import os
import sys

import pytest

from measure import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import divider  # noqa: E402

PORTS = {"e1p", "e1n", "b3", "dvdd", "gnd"}


@pytest.fixture(scope="module")
def drawn():
    print("divider layout: drawing the divider in memory")
    return divider.build(None)


def schematic(tmp_path, old=None, new=None):
    """The project's divider schematic, with one piece of text replaced."""
    text = open(divider.SCHEMATIC).read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "divider.sp"
    path.write_text(text)
    return str(path)


def test_schematic_matches_the_drawing(tmp_path):
    print("divider layout: the project's schematic passes the size check")
    divider.check_sizes(divider.read_schematic(schematic(tmp_path)))


@pytest.mark.parametrize("old,new", [
    ("XMS xp b3d xn gnd sg13_lv_nmos w=300u", "XMS xp b3d xn gnd sg13_lv_nmos w=150u"),
    ("ng=100", "ng=50"),
    ("XCP e1p xp cap_cmim w=34u l=34u", "XCP e1p xp cap_cmim w=34u l=17u"),
    ("XRBL3 b3m gnd gnd rppd w=0.5u l=75u", "XRBL3 b3m gnd gnd rppd w=0.5u l=37.5u"),
    ("XRP xp b3m gnd rhigh", "XRP xp b3m gnd rppd"),
])
def test_changed_size_stops_the_script(tmp_path, old, new):
    print(f"divider layout: '{new}' in the schematic")
    with pytest.raises(SystemExit):
        divider.build(None, schematic=schematic(tmp_path, old, new))


def test_an_undrawn_device_stops_the_script(tmp_path):
    print("divider layout: a wire load back in the schematic")
    path = schematic(tmp_path, ".ends divider", "XCWP e1p gnd cparasitic c=5f\n.ends divider")
    with pytest.raises(SystemExit):
        divider.check_sizes(divider.read_schematic(path))


def test_missing_or_garbled_schematic_fails(tmp_path):
    print("divider layout: a missing schematic and one with no divider")
    with pytest.raises(SystemExit):
        divider.read_schematic(str(tmp_path / "none.sp"))
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* nothing here\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(SystemExit):
        divider.read_schematic(str(garbled))


def test_every_port_label_sits_on_its_metal(drawn):
    print("divider layout: port labels")
    layout, _wires, labels, _loop = drawn
    assert {text for text, *_ in labels} == PORTS
    top = layout.cell("divider")
    divider.core.check_labels(divider.core.load_kit(), layout, top, labels)
    # a label moved off its metal must be refused
    text, m, x, y = next(lab for lab in labels if lab[0] == "e1p")
    with pytest.raises(SystemExit):
        divider.core.check_labels(divider.core.load_kit(), layout, top, [(text, m, x - 30.0, y)])


def test_vco_loop_inductance_is_the_drawn_one(drawn):
    _layout, _wires, _labels, (_rows, total) = drawn
    lines = netlist.scopes(open(os.path.join(ROOT, "circuits", "vco.sp")).read())["vco_analog"]
    found = netlist.feeds(lines, "core", (10, 11), "divider", (0, 1))
    assert len(found) == 1
    values = found[0][1]
    print(f"divider layout: drawn loop {total * 1e12:.2f} pH, vco_analog {values}")
    assert None not in values
    for value in values:
        assert abs(value - total / 2) < 1e-12


def test_strip_inductance_known_answer():
    print("divider layout: a 1 mm strip 1 um wide and thick")
    expected = 2e-7 * 1e-3 * (math.log(1000.0) + 0.5 + 0.2235 * 2 / 1000)
    assert divider.segment_l(1000.0, 1.0, 1.0) == pytest.approx(expected, rel=1e-9)
    assert divider.segment_l(2000.0, 1.0, 1.0) > 2 * divider.segment_l(1000.0, 1.0, 1.0)


def test_mutual_sign_and_order():
    print("divider layout: parallel filaments 100 um long and 10 um apart")
    a = (0.0, 0.0, 100.0, 0.0)
    b = (0.0, 10.0, 100.0, 10.0)
    back = (100.0, 10.0, 0.0, 10.0)
    expected = 2e-7 * 1e-4 * (math.asinh(10.0) - math.sqrt(1.01) + 0.1)
    assert divider.mutual(a, b) == pytest.approx(expected, rel=1e-6)
    assert divider.mutual(b, a) == pytest.approx(expected, rel=1e-6)
    assert divider.mutual(a, back) == pytest.approx(-expected, rel=1e-6)
    assert divider.mutual(a, (0.0, 0.0, 0.0, 50.0)) == 0.0
    # a shorter, farther pair couples less
    assert divider.mutual(a, (0.0, 30.0, 50.0, 30.0)) < expected / 2


def test_loop_is_mirrored():
    print("divider layout: the loop's two halves")
    segs = divider.loop_segments()
    assert len(segs) % 2 == 1
    for (name_p, p, w_p, _), (name_n, n, w_n, _) in zip(segs, reversed(segs)):
        assert w_p == w_n
        assert (p[0], p[1], p[2], p[3]) == pytest.approx((-n[2], n[3], -n[0], n[1]))
