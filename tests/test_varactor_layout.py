"""Varactor layout script tests"""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import core  # noqa: E402
import varactor  # noqa: E402

PORTS = {"tp": 7, "tn": 7, "vtune": 4, "avdd": 4, "gnd": 3}


def patched(tmp_path, old, new):
    """A copy of the schematic with one line changed."""
    path = tmp_path / "varactor.sp"
    shutil.copy(varactor.SCHEMATIC, path)
    text = path.read_text()
    assert old in text, f"the schematic has no '{old}'"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_schematic_matches_drawing():
    print("varactor layout: the schematic's sizes against the drawing")
    varactor.check_sizes(varactor.read_schematic())


@pytest.mark.parametrize("old, new", [
    ("XMVP1 vtune gp1 vtune vtune sg13_lv_pmos w=16.1u", "XMVP1 vtune gp1 vtune vtune sg13_lv_pmos w=32.2u"),
    ("XMVN3 vtune gn3 vtune vtune sg13_lv_pmos w=13.2u l=0.25u ng=13",
     "XMVN3 vtune gn3 vtune vtune sg13_lv_pmos w=13.2u l=0.25u ng=12"),
    ("XRB3 vb3 gnd gnd rhigh w=0.5u l=1657u", "XRB3 vb3 gnd gnd rhigh w=0.5u l=828.5u"),
    ("XCF2 vb2 gnd cap_cmim w=85u l=85u", "XCF2 vb2 gnd cap_cmim w=42.5u l=85u"),
    ("XCCP2 tp gp2 cap_cmim w=37.7u", "XCCP2 tp gp2 cap_cmim w=75.4u"),
    ("XMF2 avdd vtune vb2 gnd sg13_hv_nmos", "XMF2 avdd vtune vb2 gnd sg13_lv_nmos"),
])
def test_changed_size_stops(tmp_path, old, new):
    print(f"varactor layout: a size the layout is not drawn for ({new.split()[0]})")
    with pytest.raises(SystemExit):
        varactor.check_sizes(varactor.read_schematic(patched(tmp_path, old, new)))


def test_changed_size_stops_the_build(tmp_path):
    print("varactor layout: the script stops before drawing a stale layout")
    path = patched(tmp_path, "XRGP1 vb1 gp1 gnd rhigh w=0.5u l=10.6u", "XRGP1 vb1 gp1 gnd rhigh w=0.5u l=21.2u")
    with pytest.raises(SystemExit, match="XRGP1"):
        varactor.build(None, schematic=path)


def test_lost_rfmode_stops(tmp_path):
    print("varactor layout: a varactor device without the RF model")
    path = patched(tmp_path, "ps=19.5u pd=19.5u rfmode=1", "ps=19.5u pd=19.5u")
    with pytest.raises(SystemExit, match="rfmode"):
        varactor.check_sizes(varactor.read_schematic(path))


def test_extra_missing_and_wire_load_stop(tmp_path):
    print("varactor layout: an undrawn device, a missing one and a wire load left in")
    extra = patched(tmp_path, ".ends varactor", "XCX tp gnd cap_cmim w=5u l=5u\n.ends varactor")
    with pytest.raises(SystemExit, match="XCX"):
        varactor.check_sizes(varactor.read_schematic(extra))
    missing = patched(tmp_path, "XMCN2 gn2", "* XMCN2 gn2")
    with pytest.raises(SystemExit, match="XMCN2"):
        varactor.check_sizes(varactor.read_schematic(missing))
    load = patched(tmp_path, ".ends varactor", "XCWP tp gnd cparasitic c=4f\n.ends varactor")
    with pytest.raises(SystemExit, match="wire loads"):
        varactor.check_sizes(varactor.read_schematic(load))


def test_missing_or_garbled_schematic_stops(tmp_path):
    print("varactor layout: a missing schematic and one with no varactor")
    with pytest.raises(SystemExit):
        varactor.read_schematic(str(tmp_path / "none.sp"))
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* nothing here\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(SystemExit):
        varactor.read_schematic(str(garbled))


def test_segments_sum_exactly():
    print("varactor layout: resistor segments sum to the schematic's length")
    for total, n in ((1657.0, 22), (270.6, 4), (575.0, 9), (33.8, 1)):
        parts = varactor.split(total, n)
        assert len(parts) == n
        assert round(sum(parts) * 100) == round(total * 100)
        assert max(parts) - min(parts) <= 0.0100001
    assert len(varactor.segments(1657.0)) == 22
    assert max(varactor.segments(1657.0)) <= varactor.LMAX


@pytest.fixture(scope="module")
def drawn():
    print("varactor layout: drawing in memory")
    return varactor.build(None)


def test_ports_on_their_metal(drawn):
    print("varactor layout: every port label on its metal, tp left and tn right")
    layout, _, labels = drawn
    found = {text: (m, x, y) for text, m, x, y in labels if text in PORTS}
    assert set(found) == set(PORTS)
    for text, m in PORTS.items():
        assert found[text][0] == m, f"{text} is on {core.MNAME[found[text][0]]}"
    assert found["tp"][1] == pytest.approx(varactor.RAIL_X)
    assert found["tn"][1] == pytest.approx(-varactor.RAIL_X)
    assert found["tp"][2] == found["tn"][2]
    top = layout.top_cell()
    box = top.dbbox()
    assert box.top <= 1e-6 and found["tp"][2] > box.top - 2.0


def test_label_off_metal_stops(drawn):
    print("varactor layout: a label moved off its metal")
    layout, _, labels = drawn
    pya = core.load_kit()
    text, m, x, y = next(one for one in labels if one[0] == "tp")
    with pytest.raises(SystemExit):
        core.check_labels(pya, layout, layout.top_cell(), [(text, m, x + 30.0, y)])
    core.check_labels(pya, layout, layout.top_cell(), [(text, m, x, y)])


def test_tank_wiring_table(drawn):
    print("varactor layout: tank wiring resistance, nearer capacitors lower")
    _, wires, _ = drawn
    rows = wires.paths["tp"]
    totals = [sum(o for w, o in rows if f"CCP{k}" in w) for k in (1, 2, 3)]
    assert 0 < totals[0] < totals[1] < totals[2] < 0.5
