"""Bank layout script tests"""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import bank  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "circuits", "bank.sp")
FAULT = os.path.join(ROOT, "tests", "faults", "msb_extra_unit.patch")


def copy(tmp_path, edit=None, name="bank.sp"):
    text = open(SCHEMATIC).read()
    if edit:
        text = edit(text)
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def with_fault(text):
    """The planted fault's added lines, put before the bank's .ends."""
    added = [line[1:] for line in open(FAULT).read().splitlines()
             if line.startswith("+") and not line.startswith("+++")]
    assert len(added) == 7, "the fault patch no longer adds one unit of seven devices"
    return text.replace(".ends bank", "\n".join(added) + "\n.ends bank")


def switches(layout, top):
    """Drawn switch PCells by finger count."""
    found = {}
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        if cell.is_pcell_variant() and cell.pcell_declaration().name() == "nmos":
            ng = int(cell.pcell_parameters_by_name()["ng"])
            found[ng] = found.get(ng, 0) + 1
    return found


def test_counts_and_centroids():
    print("bank layout: units by bit and their centroids from the schematic")
    counts = bank.drawn_units(bank.read_bank(SCHEMATIC))
    assert counts == [1, 2, 4, 3]
    h, slots = bank.place(counts)
    assert h == 2
    for k in range(bank.BITS):
        assert len(slots[k]) == counts[k]
        assert bank.centroid(h, slots[k]) == pytest.approx((0.0, 0.0))
    taken = [s for k in range(bank.BITS) for s in slots[k]]
    assert len(set(taken)) == len(taken) == 10


def test_drawn_and_labelled(tmp_path):
    print("bank layout: drawn in memory, every port labelled on its metal")
    layout, labels, table = bank.build(None)
    names = sorted(t for t, _m, _x, _y in labels)
    assert names == sorted(bank.PORTS)
    top = layout.top_cell()
    # ten units: an 18-finger inner switch or two 9-finger halves, and two pull-downs each
    assert switches(layout, top) == {18: 5, 9: 10, 2: 20}
    b = top.dbbox()
    assert b.top <= 1e-6 and b.left >= -151.0 and b.right <= 151.0
    assert abs(b.left + b.right) < 1e-6
    assert any("TopVia2" in line for line in table)


def test_label_off_metal_fails(tmp_path):
    print("bank layout: a label off its metal stops the script")
    layout, labels, _table = bank.build(None)
    pya = bank.core.load_kit()
    moved = labels + [("tp", 7, 0.0, -0.5)]
    with pytest.raises(SystemExit):
        bank.core.check_labels(pya, layout, layout.top_cell(), moved)


def test_fault_unit_is_drawn(tmp_path):
    print("bank layout: the planted fault's extra unit reaches the drawing")
    path = copy(tmp_path, with_fault)
    counts = bank.drawn_units(bank.read_bank(path))
    assert counts == [1, 2, 4, 4]
    layout, _labels, _table = bank.build(None, path)
    found = switches(layout, layout.top_cell())
    assert found[18] + found[9] // 2 == 11
    assert found[2] == 22


@pytest.mark.parametrize("old,new", [
    ("XCP2_1 tp xp2_1 cap_cmim w=7.55u l=7.55u", "XCP2_1 tp xp2_1 cap_cmim w=7.5u l=7.55u"),
    ("XMS3_2 xp3_2 b3 xn3_2 gnd sg13_lv_nmos w=54u l=0.13u ng=18",
     "XMS3_2 xp3_2 b3 xn3_2 gnd sg13_lv_nmos w=54u l=0.13u ng=9"),
    ("XRN0_0 xn0_0 b0m gnd rhigh w=0.5u l=40u", "XRN0_0 xn0_0 b0m gnd rhigh w=0.5u l=80u"),
    ("XRBL1 b1m gnd gnd rppd w=0.5u l=75u", "XRBL1 b1m gnd gnd rppd w=0.5u l=37.5u"),
    ("XCB3 b3m gnd cap_cmim w=6u l=6u", "XCB3 b3m gnd cap_cmim w=12u l=12u"),
    ("XMDN1_1 xn1_1 b1 gnd gnd sg13_lv_nmos w=3u", "XMDN1_1 xn1_1 b1 gnd gnd sg13_lv_nmos w=6u"),
    ("XI2 b2n b2 dvdd gnd sg13g2_inv_1", "XI2 b2n b2 dvdd gnd sg13g2_inv_4"),
])
def test_changed_size_fails(tmp_path, old, new):
    print(f"bank layout: a size the layout is not drawn for, {new.split()[0]}")
    text = open(SCHEMATIC).read()
    assert old in text
    path = copy(tmp_path, lambda t: t.replace(old, new))
    with pytest.raises(SystemExit):
        bank.build(None, path)


def test_swapped_nodes_fail(tmp_path):
    print("bank layout: a unit whose capacitor sits on the other tank node")
    path = copy(tmp_path, lambda t: t.replace("XCP1_0 tp xp1_0", "XCP1_0 tn xp1_0"))
    with pytest.raises(SystemExit):
        bank.drawn_units(bank.read_bank(path))


def test_gap_or_stray_device_fails(tmp_path):
    print("bank layout: a unit with a device missing, and a device the layout does not draw")
    path = copy(tmp_path, lambda t: re.sub(r"^XRP2_3 .*\n", "", t, flags=re.M))
    with pytest.raises(SystemExit):
        bank.drawn_units(bank.read_bank(path))
    stray = "XCW tp gnd cparasitic c=5f\n.ends bank"
    path = copy(tmp_path, lambda t: t.replace(".ends bank", stray), "stray.sp")
    with pytest.raises(SystemExit):
        bank.drawn_units(bank.read_bank(path))


def test_missing_or_garbled_schematic_fails(tmp_path):
    print("bank layout: a missing schematic and one with no bank")
    with pytest.raises(SystemExit):
        bank.read_bank(str(tmp_path / "none.sp"))
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* nothing here\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(SystemExit):
        bank.read_bank(str(garbled))
    unended = tmp_path / "unended.sp"
    unended.write_text(".subckt bank tp tn b0 b1 b2 b3 dvdd gnd\n"
                       "XI0 b0n b0 dvdd gnd sg13g2_inv_1\n")
    with pytest.raises(SystemExit):
        bank.read_bank(str(unended))


def test_unpaired_units_still_placed():
    print("bank layout: counts that cannot all share the middle row are still placed, both orders")
    for counts in ([1, 1, 1, 2], [3, 1, 1, 1]):
        h, slots = bank.place(counts)
        taken = [s for k in range(bank.BITS) for s in slots[k]]
        assert len(set(taken)) == len(taken) == sum(counts)
        assert all(-h <= r <= h and c in (0, 1) for r, c in taken)
