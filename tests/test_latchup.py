"""Substrate tie distance tests"""

import os
import shutil
import subprocess
import sys

import pytest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import latchup  # noqa: E402

BUG = os.path.join(ROOT, "tests", "cases", "divider_one_tie.patch")


def gds(tmp_path, boxes, name="block.gds"):
    """A one-cell layout of boxes ((layer, datatype), x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for ld, *box in boxes:
        top.shapes(layout.layer(*ld)).insert(db.DBox(*box))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def strip(x1=0.0, x2=40.0):
    """N+Activ of a long NMOS, 1 um high."""
    return [(latchup.ACTIV, x1, 0.0, x2, 1.0)]


def tie(x):
    """A 0.78 um substrate tie at x."""
    return [(latchup.ACTIV, x, 0.0, x + 0.78, 0.78), (latchup.PSD, x - 0.03, -0.03, x + 0.81, 0.81)]


def test_rule_distance_is_the_kits():
    print("latchup: LU.b's distance from the kit's rule table")
    assert latchup.rule_distance() == pytest.approx(20.0)


def test_far_end_of_a_long_strip(tmp_path):
    print("latchup: a 40 um strip with a tie at its left end")
    parts = latchup.far_parts(gds(tmp_path, strip() + tie(-1.78)), 20.0)
    assert len(parts) == 1
    x1, y1, x2, y2 = parts[0]
    assert x1 == pytest.approx(19.0, abs=0.01)
    assert (y1, x2, y2) == pytest.approx((0.0, 40.0, 1.0))


def test_tie_at_either_end(tmp_path):
    print("latchup: the tie at the right end leaves the left end, in both orders")
    left = latchup.far_parts(gds(tmp_path, strip() + tie(-1.78), "left.gds"), 20.0)
    right = latchup.far_parts(gds(tmp_path, strip() + tie(41.0), "right.gds"), 20.0)
    assert left[0][0] == pytest.approx(19.0, abs=0.01)
    assert right[0][2] == pytest.approx(21.0, abs=0.01)
    assert right[0][0] == pytest.approx(0.0)


def test_ties_at_both_ends_or_in_the_middle(tmp_path):
    print("latchup: ties at both ends, and one tie in the middle")
    assert latchup.far_parts(gds(tmp_path, strip(0.0, 38.0) + tie(-1.78) + tie(39.0),
                                 "ends.gds"), 20.0) == []
    # 40 um with the ties 1 um off leaves 2 um in the middle
    gap = latchup.far_parts(gds(tmp_path, strip() + tie(-1.78) + tie(41.0), "gap.gds"), 20.0)
    assert gap == [pytest.approx((19.0, 0.0, 21.0, 1.0), abs=0.01)]
    assert latchup.far_parts(gds(tmp_path, strip(0.0, 19.0) + strip(21.0, 40.0) + tie(19.61),
                                 "middle.gds"), 20.0) == []


def test_distance_scales(tmp_path):
    print("latchup: half the distance leaves twice as much of the strip")
    path = gds(tmp_path, strip() + tie(-1.78))
    assert latchup.far_parts(path, 10.0)[0][0] == pytest.approx(9.0, abs=0.01)


def test_nwell_decides_what_counts(tmp_path):
    print("latchup: a strip in NWell is no N+Activ of the rule, and a tie in NWell ties nothing")
    well = [(latchup.NWELL, -5.0, -5.0, 45.0, 6.0)]
    assert latchup.far_parts(gds(tmp_path, strip() + well, "in_well.gds"), 20.0) == []
    tied_in_well = strip(10.0, 12.0) + tie(-1.78) + [(latchup.NWELL, -3.0, -2.0, 0.0, 3.0)]
    parts = latchup.far_parts(gds(tmp_path, tied_in_well, "tie_in_well.gds"), 20.0)
    assert parts == [pytest.approx((10.0, 0.0, 12.0, 1.0))]


def test_p_plus_strip_is_not_checked(tmp_path):
    print("latchup: P+Activ far from a tie")
    boxes = strip() + [(latchup.PSD, -0.1, -0.1, 40.1, 1.1)]
    assert latchup.far_parts(gds(tmp_path, boxes), 20.0) == []


def test_missing_or_garbled_layout_fails(tmp_path):
    print("latchup: a missing layout, a garbled one and one with no Activ")
    with pytest.raises(SystemExit, match="no layout"):
        latchup.far_parts(str(tmp_path / "none.gds"), 20.0)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no GDS\n" * 10)
    with pytest.raises(SystemExit, match="cannot read"):
        latchup.far_parts(str(garbled), 20.0)
    empty = gds(tmp_path, [((8, 0), 0.0, 0.0, 1.0, 1.0)], "metal_only.gds")
    with pytest.raises(SystemExit, match="no Activ"):
        latchup.far_parts(empty, 20.0)


def test_main_fails_on_a_far_part(tmp_path, capsys):
    print("latchup: the command fails on a layout with a far part and passes a tied one")
    good = gds(tmp_path, strip(0.0, 38.0) + tie(-1.78) + tie(39.0), "good.gds")
    bad = gds(tmp_path, strip() + tie(-1.78), "bad.gds")
    latchup.main([good])
    for order in ([good, bad], [bad, good]):
        with pytest.raises(SystemExit, match="1 of 2 layouts fail"):
            latchup.main(order)
    assert "(29.500, 0.500)" in capsys.readouterr().out


def test_planted_single_tie_in_the_divider(tmp_path):
    print("latchup: the divider drawn with one switch tie, from a copy with the test bug")
    copy = tmp_path / "copy"
    for folder in ("layout", "circuits"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    with open(BUG) as handle:
        subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], stdin=handle, check=True)
    out = str(tmp_path / "divider.gds")
    subprocess.run([sys.executable, str(copy / "layout" / "divider.py"), "--out", out],
                   check=True, capture_output=True)
    parts = latchup.far_parts(out, latchup.rule_distance())
    centres = [((x1 + x2) / 2, (y1 + y2) / 2) for x1, y1, x2, y2 in parts]
    assert len(centres) == 3
    assert all(x < -5.0 for x, _ in centres)
