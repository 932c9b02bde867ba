"""Core layout script tests"""

import os
import sys

import pytest

# layout script's schematic reader, size check and sense-path arithmetic, which need no KLayout
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import core  # noqa: E402

HALF = """XQ1{s} c{s} t{s} e1{s} gnd npn13G2 Nx=8
XQ1{s}2 c{s} t{s} e1{s} gnd npn13G2 Nx=8
XC1{s} t{s} e1{s} cap_cmim w=35u l=35u
XCf{s} e1{s} cj cap_cmim w=35u l=35u
XRf1{s} e1{s} tap{s} gnd rppd w=40u l=3.58u b=0
XRf2{s} tap{s} f{s} gnd rppd w=120u l=14.5u b=0
XCb{s} tap{s} f{s} cap_cmim w=36.5u l=36.5u
XRt{s} f{s} foot gnd rppd w=40u l={rt} b=0    $ tail
XQ3{s} t{s} id{s} f{s} gnd npn13G2 Nx=2
XD{s}1 id{s} id{s} tap{s} gnd npn13G2 Nx=10
XCd{s} id{s} tap{s} cap_cmim w=20u l=20u
XRc{s} avdd c{s} gnd rppd w=10u l=1.65u b=0
"""
CENTRE = """XRj cj gnd gnd rhigh w=0.5u l=6.66u b=0
XRct avdd ct gnd rppd w=4u l=22.8u b=0
XCct ct gnd cap_cmim w=35u l=35u
XMf foot en gnd gnd sg13_lv_nmos w=200u l=0.13u ng=20 as=48p ad=48p ps=220u pd=220u
"""


def schematic(tmp_path, rt_p="7.42u", rt_n="7.42u", extra=""):
    text = (".subckt core avdd gnd en tp tn ct cp cn idp idn\n"
            + HALF.format(s="p", rt=rt_p) + HALF.format(s="n", rt=rt_n) + CENTRE + extra
            + ".ends core\n")
    path = tmp_path / "core.sp"
    path.write_text(text)
    return str(path)


def test_rt_length_is_read(tmp_path):
    print("layout: Rt's length from a schematic with 7.42 um")
    devices = core.read_schematic(schematic(tmp_path))
    assert core.drawn_sizes(devices) == pytest.approx(7.42)
    assert core.drawn_sizes(core.read_schematic(schematic(tmp_path, "5.19u", "5.19u"))) == \
        pytest.approx(5.19)


def test_unequal_rt_fails(tmp_path):
    print("layout: the two Rt differ, in both orders")
    for a, b in (("5.19u", "7.42u"), ("7.42u", "5.19u")):
        with pytest.raises(SystemExit):
            core.drawn_sizes(core.read_schematic(schematic(tmp_path, a, b)))


def test_changed_size_fails(tmp_path):
    print("layout: a size the layout is not drawn for")
    path = schematic(tmp_path)
    text = open(path).read().replace("XRf2p tapp fp gnd rppd w=120u", "XRf2p tapp fp gnd rppd w=60u")
    open(path, "w").write(text)
    with pytest.raises(SystemExit):
        core.drawn_sizes(core.read_schematic(path))


def test_missing_or_garbled_schematic_fails(tmp_path):
    print("layout: a missing schematic and one with no core")
    with pytest.raises(SystemExit):
        core.read_schematic(str(tmp_path / "none.sp"))
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("* nothing here\n.subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(SystemExit):
        core.read_schematic(str(garbled))


def test_sense_arithmetic():
    print("layout: sheet and via resistance of a known path")
    s = core.Sense()
    s.wire("f", "wire", 5, 10.0, 2.0)          # 5 squares of Metal5
    s.vias("f", "cuts", 2, 10)                 # ten Via2 in parallel
    assert s.total("f") == pytest.approx(5 * 0.088 + 0.9)
    with pytest.raises(ValueError):
        s.vias("f", "none drawn", 2, 0)


def test_um_units():
    print("layout: SPICE lengths in um")
    assert core._um("40u") == pytest.approx(40.0)
    assert core._um("0.13u") == pytest.approx(0.13)
    assert core._um("200n") == pytest.approx(0.2)
