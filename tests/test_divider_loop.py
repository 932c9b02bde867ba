"""Divider loop inductance tests"""
import glob
import os

import pytest

from measure import MeasureError, netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE_EMITTERS = (10, 11)
DIVIDER_EMITTERS = (0, 1)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def top_loop_half():
    """LDP's value in vco_analog, which the divider's layout test ties to the drawn loop."""
    lines = netlist.scopes(read("circuits/vco.sp"))["vco_analog"]
    found = netlist.feeds(lines, "core", CORE_EMITTERS, "divider", DIVIDER_EMITTERS)
    assert len(found) == 1, "vco_analog: no single divider found"
    values = found[0][1]
    assert None not in values and values[0] == pytest.approx(values[1]), \
        f"vco_analog: the two loop halves differ or are missing: {values}"
    return values[0]


def joined_scopes():
    """Every scope of the circuits and benches that holds the core and the divider."""
    paths = sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp"))
                   + glob.glob(os.path.join(ROOT, "benches", "*.sp")))
    found = []
    for path in paths:
        relative = os.path.relpath(path, ROOT)
        for name, lines in netlist.scopes(read(relative), relative.startswith("benches")).items():
            models = {[word for word in line.split() if "=" not in word][-1]
                      for line in lines if line.startswith("x")}
            if {"core", "divider"} <= models:
                found.append((os.path.relpath(path, ROOT), name, lines))
    return found


def test_core_ports_are_where_the_test_looks():
    ports = netlist.read_subcircuits(read("circuits/core.sp"))["core"][0]
    assert [ports[index] for index in CORE_EMITTERS] == ["e1p", "e1n"]
    ports = netlist.read_subcircuits(read("circuits/divider.sp"))["divider"][0]
    assert [ports[index] for index in DIVIDER_EMITTERS] == ["e1p", "e1n"]


def test_every_joining_netlist_has_the_loop_inductance():
    """A drawn cell loses its wire loads and Magic extracts no inductance, so the loop's series
    inductance must sit in every netlist that joins the core and the divider, outside both."""
    scopes = joined_scopes()
    names = {(path, name) for path, name, _lines in scopes}
    half = top_loop_half()
    print(f"divider loop: {half * 1e12:.1f} pH a side at the top level")
    print(f"divider loop: {len(scopes)} netlists join the core and the divider")
    assert ("circuits/vco.sp", "vco_analog") in names
    assert ("benches/margin.sp", None) in names
    for path, name, lines in scopes:
        found = netlist.feeds(lines, "core", CORE_EMITTERS, "divider", DIVIDER_EMITTERS)
        assert found, f"{path} {name}: no divider found"
        for instance, values in found:
            assert values == [pytest.approx(half)] * 2, \
                f"{path} {name or 'top level'}: {instance} has no series loop inductance"


def test_divider_cell_holds_no_inductor():
    lines = netlist.scopes(read("circuits/divider.sp"))["divider"]
    assert not [line for line in lines if line.startswith("l")]


DECK = """lone title line, which is no inductor
.subckt top a b
xc 1 2 3 4 5 6 7 8 9 10 ep en core
ld1 ep epd 50p
ld2 en end 40p
xd epd end b3 dvdd 0 divider
.ends top
xc 1 2 3 4 5 6 7 8 9 10 fp fn core
xd fp fn b3 dvdd 0 divider
"""


def test_feeds_reads_each_side_and_a_direct_join():
    scopes = netlist.scopes(DECK, deck=True)
    inside = netlist.feeds(scopes["top"], "core", CORE_EMITTERS, "divider", DIVIDER_EMITTERS)
    assert inside == [("xd", [pytest.approx(50e-12), pytest.approx(40e-12)])]
    top = netlist.feeds(scopes[None], "core", CORE_EMITTERS, "divider", DIVIDER_EMITTERS)
    assert top == [("xd", [None, None])]


def test_feeds_misses_a_swapped_side():
    swapped = DECK.replace("ld1 ep epd", "ld1 en epd").replace("ld2 en end", "ld2 ep end")
    inside = netlist.feeds(netlist.scopes(swapped, deck=True)["top"], "core", CORE_EMITTERS, "divider",
                           DIVIDER_EMITTERS)
    assert inside == [("xd", [None, None])]


def test_feeds_rejects_a_garbled_inductor():
    garbled = DECK.replace("ld1 ep epd 50p", "ld1 ep epd fifty")
    with pytest.raises(MeasureError):
        netlist.feeds(netlist.scopes(garbled, deck=True)["top"], "core", CORE_EMITTERS, "divider",
                      DIVIDER_EMITTERS)


def test_scopes_leave_out_the_control_block():
    scopes = netlist.scopes(DECK + ".control\nlet l1 = v(a)\n.endc\n", deck=True)
    assert not [line for line in scopes[None] if line.startswith("l")]


def test_spice_number_scales():
    assert netlist.spice_number("50p") == pytest.approx(50e-12)
    assert netlist.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert netlist.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(MeasureError):
        netlist.spice_number("p50")
