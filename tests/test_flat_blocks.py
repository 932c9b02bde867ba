"""Blocks to be drawn stay flat tests"""
import glob
import os
import re
import shutil
import subprocess

import pytest

from measure import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Extraction flattens a drawn block and renumbers its devices, so these blocks are written flat,
# and no bench or post script reads a device inside them by its instance name.
FLAT_BLOCKS = {"bank": "circuits/bank.sp", "varactor": "circuits/varactor.sp",
               "divider": "circuits/divider.sp"}
FAULT = "tests/faults/msb_extra_unit.patch"


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def all_circuits():
    texts = [read(os.path.relpath(path, ROOT))
             for path in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp")))]
    return netlist.read_subcircuits("\n".join(texts))


@pytest.mark.parametrize("block", sorted(FLAT_BLOCKS))
def test_block_defines_one_flat_subcircuit(block):
    own = netlist.read_subcircuits(read(FLAT_BLOCKS[block]))
    assert list(own) == [block]
    assert netlist.nested(all_circuits(), block) == []


def test_bank_units_per_bit_and_equal():
    subcircuits = netlist.read_subcircuits(read(FLAT_BLOCKS["bank"]))
    assert netlist.unit_counts(subcircuits, "bank") == {0: 1, 1: 2, 2: 4, 3: 3}
    roles = netlist.units(subcircuits, "bank")[(0, 0)]
    assert sorted(roles) == ["cn", "cp", "mdn", "mdp", "ms", "rn", "rp"]


def test_extra_unit_fault_adds_a_fourth_msb_unit(tmp_path):
    os.makedirs(tmp_path / "circuits")
    shutil.copy(os.path.join(ROOT, FLAT_BLOCKS["bank"]), tmp_path / "circuits" / "bank.sp")
    with open(os.path.join(ROOT, FAULT)) as patch:
        subprocess.run(["patch", "-s", "-p1"], cwd=tmp_path, stdin=patch, check=True)
    patched = netlist.read_subcircuits((tmp_path / "circuits" / "bank.sp").read_text())
    assert netlist.unit_counts(patched, "bank") == {0: 1, 1: 2, 2: 4, 3: 4}


def test_gate_resistor_copy_equals_every_gate_resistor():
    copies = [line.lower().split(";")[0].split()
              for line in read("benches/varactor_noise.sp").splitlines()
              if line.lower().startswith("xrg ")]
    assert len(copies) == 1
    gates = [line.split() for line in netlist.read_subcircuits(read(FLAT_BLOCKS["varactor"]))
             ["varactor"][1] if re.match(r"^xrg[pn]\d+ ", line)]
    assert len(gates) == 6
    for words in gates:
        assert words[-4:] == copies[0][-4:]


def device_reads(text, names):
    """Lines that name one of the devices below an instance, as @x1.xbank.xms3_0 or
    onoise_n.x1.xvar.xrgp1.nr1 would."""
    pattern = re.compile(r"\.(" + "|".join(sorted(names)) + r")(\.|\[|\b)", re.I)
    return [number for number, line in enumerate(text.splitlines(), 1) if pattern.search(line)]


def block_devices():
    subcircuits = all_circuits()
    return {line.split()[0] for block in FLAT_BLOCKS for line in subcircuits[block][1]}


def test_no_bench_or_script_reads_a_device_inside_the_bank_or_varactor():
    names = block_devices()
    assert {"xms3_2", "xrgp1", "xmvn3", "xmdp"} <= names
    paths = []
    for pattern in ("benches/*.sp", "benches/*.inc", "measure/*.py", "scripts/*.py"):
        paths += glob.glob(os.path.join(ROOT, pattern))
    assert paths
    found = []
    for path in sorted(paths):
        found += [f"{os.path.relpath(path, ROOT)}:{number}"
                  for number in device_reads(open(path).read(), names)]
    assert found == []


def test_device_reads_are_told_from_node_reads():
    names = {"xms3_0", "xrgp1"}
    assert device_reads("let rg = onoise_n.x1.xvar.xrgp1.nr1", names) == [1]
    assert device_reads("let i = @n.x1.xbank.xms3_0.nsg13_lv_nmos[ids]", names) == [1]
    assert device_reads("Ea1 cma1 0 x1.xvar.gp1 vtune 0.5\n.save v(x1.xbank.xp3_0)", names) == []
