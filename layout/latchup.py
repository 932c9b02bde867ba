#!/usr/bin/env python3
"""Substrate tie distance of drawn blocks"""

# The kit's rule LU.b asks that every part of N+Activ outside NWell lie within 20 um of a
# substrate tie. The kit's KLayout deck flags a shape of N+Activ only when all of it lies beyond
# that distance, so a long device with one tie at one end passes there. This script measures each
# part. It derives the layers as the deck does and grows the ties as the deck does, in steps of
# 0.5 um with octagonal corners, then reports what of the N+Activ stays outside.

import argparse
import json
import os

# layers (layer, datatype) of the kit's layer table
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

STEP = 0.5          # tie growth a step, um, as in the kit's deck
RULES = os.path.join("libs.tech", "klayout", "tech", "drc", "rule_decks",
                     "sg13g2_tech_default.json")


def rule_distance(pdk_root=None):
    """LU.b's distance in um, from the kit's rule table."""
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2", RULES)
    try:
        with open(path) as handle:
            value = json.load(handle)["drc_rules"]["LU_b"]
    except (OSError, ValueError, KeyError) as err:
        raise SystemExit(f"latchup: cannot read LU_b from {path}: {err}")
    value = float(value)
    if value <= 0:
        raise SystemExit(f"latchup: LU_b in {path} is {value:g}")
    return value


def far_parts(path, distance):
    """Parts of N+Activ outside NWell beyond distance um of a tie: [(x1, y1, x2, y2)] in um."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise SystemExit(f"latchup: there is no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise SystemExit(f"latchup: cannot read {path}: {err}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"latchup: {path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(ld):
        index = layout.find_layer(*ld)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ = region(ACTIV)
    if activ.is_empty():
        raise SystemExit(f"latchup: {path} has no Activ, so it is not a drawn block")
    psd = region(PSD)
    digisub = region(DIGISUB)
    # substrate: the chip less NWell, PWell:block and DigiSub's border
    chip = db.Region(top.bbox()).sized(int(round((distance + 10.0) / layout.dbu)))
    pwell = chip - region(PWELL_BLOCK) - region(NWELL) - (digisub - digisub.sized(-1))
    nact = (activ - (psd + region(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    step = int(round(STEP / layout.dbu))
    reach = ties.dup()
    for _ in range(int(round(distance / STEP))):
        reach = reach.sized(step, step, 1)
    far = (nact - reach).merged()
    unit = layout.dbu
    return sorted((b.left * unit, b.bottom * unit, b.right * unit, b.top * unit)
                  for b in (p.bbox() for p in far.each()))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="+")
    args = ap.parse_args(argv)
    distance = rule_distance()
    failed = 0
    for path in args.gds:
        name = os.path.splitext(os.path.basename(path))[0]
        parts = far_parts(path, distance)
        if not parts:
            print(f"latchup: {name}: every part of N+Activ outside NWell lies within "
                  f"{distance:g} um of a substrate tie (LU.b)")
            continue
        failed += 1
        print(f"latchup: {name}: LU.b, {len(parts)} parts of N+Activ outside NWell lie beyond "
              f"{distance:g} um of a substrate tie, at")
        for x1, y1, x2, y2 in parts:
            print(f"  ({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}), {x2 - x1:.2f} by {y2 - y1:.2f} um")
    if failed:
        raise SystemExit(f"latchup: {failed} of {len(args.gds)} layouts fail LU.b")
    print(f"latchup: {len(args.gds)} layouts pass LU.b")


if __name__ == "__main__":
    main()
