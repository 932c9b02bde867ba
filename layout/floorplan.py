#!/usr/bin/env python3
"""Tank floorplan"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402

# The core and the divider are drawn in one frame. The bank and the varactor are drawn in their
# own frames, with their top edges at y = 0 and their tank rails at x = -111.6 and +111.6, and
# stack below the core in that order.
RAIL_X = 111.6
RAIL_W = 2.0                # as the rails of the bank and the varactor
CORE_RAIL_END = -40.97      # bottom of the core's TopMetal2 tank wires
GAP = 6.0                   # between stacked cells
BLOCKS = ("core", "divider", "bank", "varactor")


def read(db, layout, path):
    """Read one GDS into layout; returns its top cell."""
    if not os.path.isfile(path):
        raise SystemExit(f"floorplan: there is no file {path}; run make layout first")
    before = set(c.cell_index() for c in layout.each_cell())
    layout.read(path)
    tops = [c for c in layout.top_cells() if c.cell_index() not in before]
    if len(tops) != 1:
        raise SystemExit(f"floorplan: {path} must hold one top cell")
    return tops[0]


def build(gds_dir, out):
    """Place the four drawn cells, join the tank rails, and write out; returns the stub length."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name in BLOCKS:
        cells[name] = read(db, layout, os.path.join(gds_dir, f"{name}.gds"))
    top = layout.create_cell("tank")
    y = cells["core"].dbbox().bottom - GAP
    offsets = {"core": 0.0, "divider": 0.0}
    for name in ("bank", "varactor"):
        offsets[name] = y
        y = y + cells[name].dbbox().bottom - GAP
    for name, dy in offsets.items():
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(0.0, dy)))
        print(f"floorplan: {name} at y offset {dy:.1f} um")
    # tank stubs on TopMetal2, core to bank and bank to varactor
    tm2 = layout.layer(*core.METAL[7])
    stubs = [(CORE_RAIL_END, offsets["bank"]),
             (offsets["bank"] + cells["bank"].dbbox().bottom, offsets["varactor"])]
    length = 0.0
    for y_hi, y_lo in stubs:
        for sign in (-1, 1):
            x = sign * RAIL_X
            top.shapes(tm2).insert(db.DBox(x - RAIL_W / 2, y_lo, x + RAIL_W / 2, y_hi))
        length += y_hi - y_lo
    ohms = core.RSH[7] * length / RAIL_W
    print(f"floorplan: tank stubs {length:.1f} um of TopMetal2 a side, {RAIL_W:g} um wide, "
          f"{ohms * 1e3:.0f} mohm")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    b = top.dbbox()
    print(f"floorplan: wrote {out}, {b.width():.1f} by {b.height():.1f} um")
    return length


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    ap.add_argument("--out", default="build/gds/tank.gds")
    args = ap.parse_args()
    build(args.gds, args.out)


if __name__ == "__main__":
    main()
