#!/usr/bin/env python3
"""Varactor netlist with whole RF devices"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import varactor  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.netlist import spice_number as number  # noqa: E402

# Magic writes each finger of a drawn multi-finger MOS as a device of its own with ng=1. In the
# kit's RF mode the model shortens the channel of devices with fewer than three fingers, which
# cuts a 0.25 um varactor's capacitance swing by about a tenth. Each varactor device is one PCell
# of 13 to 16 fingers, so its fingers are joined here into that one device, with the summed width
# and the finger count. Every other line of Magic's netlist, the wiring capacitance too, is kept.

SUMMED = ("w", "as", "ad", "ps", "pd")


def radio_devices(schematic):
    """The schematic's RF-mode devices: name -> gate net, width in um, fingers, length in um, model."""
    devices = varactor.read_schematic(schematic)
    found = {}
    for raw in open(schematic):
        words = raw.split(";")[0].split()
        if not words or words[0] not in devices or devices[words[0]][1].get("rfmode") != "1":
            continue
        params = devices[words[0]][1]
        nodes = [w for w in words[1:] if "=" not in w]
        found[words[0]] = (nodes[1].lower(), varactor.core._um(params["w"]),
                           int(params.get("ng", "1")), varactor.core._um(params["l"]), nodes[4])
    if not found:
        raise SystemExit("varactor netlist: the schematic has no device with rfmode=1")
    return found


def merge(text, wanted):
    """Join the fingers of each RF-mode device of the extracted netlist; returns the new text."""
    lines = text.splitlines()
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        nodes = [w for w in words[1:] if "=" not in w]
        if words and words[0][:1].upper() == "X" and params.get("rfmode") == "1":
            key = (tuple(nodes[:4]), nodes[4], params.get("l"))
            if key not in groups:
                groups[key] = []
                order.append(key)
                kept.append(key)
            groups[key].append((words[0], params))
        else:
            kept.append(line)
    if not groups:
        raise SystemExit("varactor netlist: the extracted netlist has no device with rfmode=1")
    by_gate = {}
    for (nodes, model, length), fingers in groups.items():
        by_gate.setdefault(nodes[1].lower(), []).append((nodes, model, length, fingers))
    merged = {}
    for name, (gate, w, ng, l, model) in wanted.items():
        if gate not in by_gate or len(by_gate[gate]) != 1:
            raise SystemExit(f"varactor netlist: {name}'s gate {gate} is not one RF device in the "
                             "extracted netlist")
        nodes, got_model, length, fingers = by_gate.pop(gate)[0]
        if got_model != model or abs(number(length) * 1e6 - l) > 1e-6:
            raise SystemExit(f"varactor netlist: {name} is drawn as {got_model} l={length}")
        width = sum(number(p["w"]) for _, p in fingers) * 1e6
        if len(fingers) != ng or abs(width - w) > 0.01 * w:
            raise SystemExit(f"varactor netlist: {name} has {len(fingers)} fingers of {width:.3f} um "
                             f"in all, and the schematic {ng} of {w:g} um")
        sums = {k: sum(number(p.get(k, "0")) for _, p in fingers) for k in SUMMED}
        first = fingers[0][0]
        merged[(nodes, got_model, length)] = (
            f"{first} {' '.join(nodes)} {got_model} w={sums['w']:.6g} l={length} ng={ng} "
            f"as={sums['as']:.6g} ad={sums['ad']:.6g} ps={sums['ps']:.6g} pd={sums['pd']:.6g} "
            "pre_layout=0 rfmode=1")
        print(f"varactor netlist: {name} from {len(fingers)} fingers, {width:.3f} um on {gate}")
    if by_gate:
        raise SystemExit("varactor netlist: RF devices that the schematic does not hold on "
                         + " ".join(sorted(by_gate)))
    out = [merged[item] if isinstance(item, tuple) else item for item in kept]
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--extracted", default="build/extracted/magic/varactor.spice")
    ap.add_argument("--schematic", default=varactor.SCHEMATIC)
    ap.add_argument("--out", default="build/extracted/varactor_rf.spice")
    args = ap.parse_args()
    if not os.path.isfile(args.extracted):
        raise SystemExit(f"varactor netlist: there is no extracted netlist {args.extracted}")
    text = merge(open(args.extracted).read(), radio_devices(args.schematic))
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text.replace("extracted by Magic", "extracted by Magic, RF devices joined", 1))
    print(f"varactor netlist: wrote {args.out}")


if __name__ == "__main__":
    main()
