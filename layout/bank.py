#!/usr/bin/env python3
"""Band bank layout"""

# Floorplan, in the bank's own frame (um). The cell lies below y = 0 and is symmetric about
# x = 0, the core's axis, with the tp half at x < 0 drawn once and drawn again through M90.
#
# Units sit in rows of two nested units, an inner one and an outer one, both straddling the
# axis. Each unit's capacitor pair sits beside the switch, so the switch nodes stay a few um
# long. The inner unit's 18-finger switch lies on the axis at the row's centre line, and the
# outer unit's switch is split into two 9-finger halves above and below it, mirrored about the
# same line, so that both units of a row have their capacitors and switches centred on it.
# Rows hold the units in a common-centroid order by bit, as place() sets it. Bits with an odd count
# share the middle row, and every other unit comes in a crossed pair, an inner unit on one row
# and an outer unit on the mirrored row. With the schematic's counts 1, 2, 4 and 3 on five rows,
# every bit's centroid is (0, 0) relative to the middle row, and bits 1 and 2 hold as many inner
# units as outer ones.
#
#   row +2:  inner bit 2   outer bit 1
#   row +1:  inner bit 2   outer bit 3
#   row  0:  inner bit 0   outer bit 3
#   row -1:  inner bit 3   outer bit 2
#   row -2:  inner bit 1   outer bit 2
#
# The tank reaches the capacitors through a TopMetal2 plane over the rows, fed by the 2 um
# rails at x = -111.6 and +111.6, and a TopMetal1 band over each row's capacitors. Below the
# rows lie the four bias networks, the bit inverters and the gnd strap with the ports.

import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import core  # noqa: E402
from core import METAL, VIA, GATPOLY, CONT, RSH, RVIA, snap  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.netlist import read_subcircuits  # noqa: E402

SCHEMATIC = os.path.join(HERE, "..", "circuits", "bank.sp")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# Sizes the layout is drawn for, by device role: model and parameters in um
UNIT_DRAWN = {
    "cp": ("cap_cmim", {"w": 7.55, "l": 7.55}),
    "cn": ("cap_cmim", {"w": 7.55, "l": 7.55}),
    "ms": ("sg13_lv_nmos", {"w": 54.0, "l": 0.13, "ng": 18}),
    "rp": ("rhigh", {"w": 0.5, "l": 40.0}),
    "rn": ("rhigh", {"w": 0.5, "l": 40.0}),
    "mdp": ("sg13_lv_nmos", {"w": 3.0, "l": 0.13, "ng": 2}),
    "mdn": ("sg13_lv_nmos", {"w": 3.0, "l": 0.13, "ng": 2}),
}
# unit terminals, with {k} the bit and {j} the unit
UNIT_NETS = {
    "cp": ["tp", "xp{k}_{j}"],
    "cn": ["tn", "xn{k}_{j}"],
    "ms": ["xp{k}_{j}", "b{k}", "xn{k}_{j}", "gnd"],
    "rp": ["xp{k}_{j}", "b{k}m", "gnd"],
    "rn": ["xn{k}_{j}", "b{k}m", "gnd"],
    "mdp": ["xp{k}_{j}", "b{k}", "gnd", "gnd"],
    "mdn": ["xn{k}_{j}", "b{k}", "gnd", "gnd"],
}
BIT_DRAWN = {
    "i": ("sg13g2_inv_1", {}),
    "rbh": ("rppd", {"w": 0.5, "l": 75.0}),
    "rbl": ("rppd", {"w": 0.5, "l": 75.0}),
    "cb": ("cap_cmim", {"w": 6.0, "l": 6.0}),
}
BIT_NETS = {
    "i": ["b{k}n", "b{k}", "dvdd", "gnd"],
    "rbh": ["b{k}n", "b{k}m", "gnd"],
    "rbl": ["b{k}m", "gnd", "gnd"],
    "cb": ["b{k}m", "gnd"],
}
PORTS = ["tp", "tn", "b0", "b1", "b2", "b3", "dvdd", "gnd"]
BITS = 4

# rows and columns
PITCH = 25.0        # row pitch
TOP = -1.0          # upper boundary of the top row
XRAIL = -111.6      # tank rail centre, tp side
WRAIL = 2.0
XPLANE = -27.0      # inner edge of the TopMetal2 plane, clear of the outer switch nodes
HMIM = 3.775        # half height of a unit capacitor's MIM

# inner unit: 18-finger switch on the axis, capacitor beside it
NG_IN = 18
XC_IN = -14.8       # MIM of the inner capacitor, left edge
# outer unit: two 9-finger halves, capacitor outside the inner one
NG_OUT = 9
XC_OUT = -25.4      # MIM of the outer capacitor, left edge
GAP_SW = 1.2        # between the inner switch and an outer half
XBUS = (-6.1, -2.1)  # switch-node bus beside the switches, wide for many vias

# vertical buses on Metal3, tp side
XGATE = [-33.0 - 1.2 * k for k in range(BITS)]     # b0 to b3
XGND = -37.8
XMID = [-82.0 - 1.2 * k for k in range(BITS)]      # b0m to b3m
WBUS = 0.6

# bias resistors of the units (rhigh), horizontal, switch-node head at XR
XR = -40.0
# bias network resistors (rppd), axis-side heads at x = -XRB and +XRB
XRB = 4.0
XSPINE = (4.6, 5.2)
# pull-downs
XPD = -31.0
YPD = -3.3

STACKS = {}        # via counts of the switch-node stacks, filled while drawing

um = core._um


def fail(msg):
    raise SystemExit(f"bank: {msg}")


def read_bank(path=SCHEMATIC):
    """The bank's instances: name -> (nodes, model, params)."""
    if not os.path.isfile(path):
        fail(f"there is no schematic {path}")
    try:
        subs = read_subcircuits(open(path).read())
    except MeasureError as err:
        fail(f"{path} does not read: {err}")
    if "bank" not in subs:
        fail(f"no subcircuit bank in {path}")
    ports, lines = subs["bank"]
    if ports != PORTS:
        fail(f"the bank's ports are {' '.join(ports)}, drawn for {' '.join(PORTS)}")
    found = {}
    for line in lines:
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        plain = [w for w in words if "=" not in w]
        found[plain[0]] = (plain[1:-1], plain[-1], params)
    if not found:
        fail(f"the bank in {path} holds no instances")
    return found


def check_device(name, dev, model, sizes, nets):
    got_nodes, got_model, params = dev
    if got_model != model:
        fail(f"{name} is {got_model}, drawn as {model}")
    for key, want in sizes.items():
        if key not in params:
            fail(f"{name} gives no {key}")
        got = int(params[key]) if key == "ng" else um(params[key])
        if abs(got - want) > 1e-6:
            fail(f"{name} has {key}={got:g}, and the layout is drawn for {want:g}")
    if got_nodes != nets:
        fail(f"{name} joins {' '.join(got_nodes)}, drawn as {' '.join(nets)}")


def drawn_units(devices):
    """Check every instance against the drawing; returns each bit's unit count."""
    counts = [0] * BITS
    seen = set()
    for name in devices:
        if name.startswith("xms"):
            tail = name[3:]
            try:
                k, j = (int(v) for v in tail.split("_"))
            except ValueError:
                fail(f"switch {name} is not named XMS<bit>_<unit>")
            if not 0 <= k < BITS:
                fail(f"switch {name} is on no bit of 0 to {BITS - 1}")
            counts[k] = max(counts[k], j + 1)
    for k in range(BITS):
        if counts[k] == 0:
            fail(f"bit {k} has no unit")
        for j in range(counts[k]):
            for role, (model, sizes) in UNIT_DRAWN.items():
                name = f"x{role}{k}_{j}"
                if name not in devices:
                    fail(f"unit {k}_{j} has no {name}")
                nets = [n.format(k=k, j=j) for n in UNIT_NETS[role]]
                check_device(name, devices[name], model, sizes, nets)
                seen.add(name)
        for role, (model, sizes) in BIT_DRAWN.items():
            name = f"x{role}{k}"
            if name not in devices:
                fail(f"bit {k} has no {name}")
            check_device(name, devices[name], model, sizes,
                         [n.format(k=k) for n in BIT_NETS[role]])
            seen.add(name)
    extra = sorted(set(devices) - seen)
    if extra:
        fail(f"instances the layout does not draw: {' '.join(extra)}")
    return counts


def place(counts):
    """Slots (row, column) of each bit's units; column 0 is inner, 1 outer.

    Rows run from +h to -h on an odd count. Bits with an odd count take the middle row's two
    slots, and every other unit goes in a pair of slots (r, c) and (-r, 1 - c) on mirrored rows,
    so that each bit's centroid lies on the middle row and on the axis. Pairs go to the bit that
    still needs the most, the higher bit on a tie. Whatever cannot be paired is placed in the
    slots left, and said so.
    """
    total = sum(counts)
    rows = math.ceil(total / 2)
    if rows % 2 == 0:
        rows += 1
    h = rows // 2
    slots = {k: [] for k in range(BITS)}
    free_mid = [(0, 0), (0, 1)]
    left = list(counts)
    for k in range(BITS):
        if left[k] % 2 and free_mid:
            slots[k].append(free_mid.pop(0))
            left[k] -= 1
    # A pair is crossed, an inner unit on one side of the middle row and an outer one on the
    # other, so that every pair holds one unit of each column and the steps between codes do
    # not alternate with the columns' small difference in wiring.
    pairs = [(r, c) for r in range(1, h + 1) for c in (0, 1)]
    free_pairs = []
    for r, c in pairs:
        need = [left[k] // 2 for k in range(BITS)]
        best = max(range(BITS), key=lambda k: (need[k], k))
        if need[best] == 0:
            free_pairs.append((r, c))
            continue
        slots[best] += [(r, c), (-r, 1 - c)]
        left[best] -= 2
    spare = free_mid + [s for r, c in free_pairs for s in ((r, c), (-r, 1 - c))]
    for k in range(BITS):
        while left[k] > 0:
            if not spare:
                fail("the rows hold too few slots")
            print(f"bank: bit {k} gets an unpaired slot; its centroid leaves the middle row")
            slots[k].append(spare.pop(0))
            left[k] -= 1
    return h, slots


def centroid(h, cells):
    ys = [r * PITCH for r, _c in cells]
    return 0.0, sum(ys) / len(ys)


def yrow(h, r):
    """Centre line of row r."""
    return snap(TOP - (h - r) * PITCH - PITCH / 2)


def yedge(i):
    """Boundary i of the rows, counted from the top."""
    return snap(TOP - i * PITCH)


# switch, drawn once on the axis in the PCell's frame
def switch(cv, ng):
    """An ng-finger switch, fingers across the axis; xp strips to the left, xn to the right.

    cv is the PCell's frame, turned by 90 degrees so that the PCell's top edge (y = 3) faces
    the tp side. Gates are joined by poly bars on both ends of the fingers and contacted past
    the last finger, on the axis.
    """
    wd = snap(ng * 0.51 + 0.3)
    cv.pcell("nmos", {"w": f"{3 * ng:g}u", "l": "0.13u", "ng": str(ng)})
    for i in range(ng + 1):
        xs = 0.07 + i * 0.51
        if i % 2 == 0:
            cv.metal(1, xs, 3.0, xs + 0.16, 3.6)
        else:
            cv.metal(1, xs, -0.6, xs + 0.16, 0.0)
    wb = XBUS[1] - XBUS[0]
    cv.metal(1, 0.07, 3.6, wd - 0.07, 3.6 + wb)
    cv.metal(1, 0.07, -0.6 - wb, wd - 0.07, -0.6)
    cv.box(GATPOLY, 0.34, 3.18, wd + 0.8, 3.48)
    cv.box(GATPOLY, 0.34, -0.48, wd + 0.8, -0.18)
    cv.box(GATPOLY, wd + 0.2, -0.48, wd + 0.8, 3.48)
    cv.box(CONT, wd + 0.42, 1.42, wd + 0.58, 1.58)
    cv.metal(1, wd + 0.25, 1.2, wd + 0.75, 1.8)
    cv.box(VIA[1], wd + 0.405, 1.405, wd + 0.595, 1.595)
    cv.metal(2, wd + 0.25, 1.2, wd + 0.75, 1.8)
    return wd


def switch_frames(pya, root, y):
    """PCell frames of a row's switches: inner, outer upper half, outer lower half."""
    w_in = snap(NG_IN * 0.51 + 0.3)
    w_out = snap(NG_OUT * 0.51 + 0.3)
    row = root.frame(pya.DTrans(0.0, y))
    inner = row.frame(pya.DTrans(1, False, 1.5, -w_in / 2))
    y0 = snap(w_in / 2 + GAP_SW)
    upper = row.frame(pya.DTrans(1, False, 1.5, y0))
    lower = row.frame(pya.DTrans.M0).frame(pya.DTrans(1, False, 1.5, y0))
    return inner, upper, lower, w_in, w_out, y0


def rhigh(cv, tx, ty, length):
    """A horizontal rhigh of width 0.5 um, switch-side head at x = tx, body over y ty..ty+0.5."""
    cv.pcell("rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": "0"}, tx, ty, rot=1)
    heads(cv, tx, ty, length)


def rppd(cv, tx, ty, length):
    cv.pcell("rppd", {"w": "0.5u", "l": f"{length:g}u", "b": "0"}, tx, ty, rot=1)
    heads(cv, tx, ty, length)


def heads(cv, tx, ty, length):
    """Metal1 pads, Via1 and Metal2 pads on both heads of a turned 0.5 um resistor."""
    for y0, y1 in ((-0.43, -0.13), (length + 0.13, length + 0.43)):
        cv.metal(1, tx - y1, ty + 0.02, tx - y0, ty + 0.48)
        vy = (y0 + y1) / 2
        cv.box(VIA[1], tx - vy - 0.095, ty + 0.155, tx - vy + 0.095, ty + 0.345)
        cv.metal(2, tx - y1 - 0.05, ty, tx - y0 + 0.05, ty + 0.5)


def pulldown(cv, px, py):
    """Two-finger pull-down at (px, py): drain pad above, gate pad and source bar below.

    Returns the y ranges of its gate lane and source lane on Metal2, both running outwards.
    """
    cv.pcell("nmos", {"w": "3u", "l": "0.13u", "ng": "2"}, px, py)
    # drain, the middle strip, up to a pad
    cv.metal(1, px + 0.58, py + 1.5, px + 0.74, py + 1.9)
    cv.metal(1, px + 0.41, py + 1.9, px + 0.91, py + 2.3)
    cv.box(VIA[1], px + 0.565, py + 2.005, px + 0.755, py + 2.195)
    cv.metal(2, px + 0.41, py + 1.9, px + 0.91, py + 2.3)
    # gates joined below, contacted on the right
    cv.box(GATPOLY, px + 0.34, py - 0.48, px + 1.85, py - 0.18)
    cv.box(GATPOLY, px + 1.5, py - 0.55, px + 1.85, py - 0.11)
    cv.box(CONT, px + 1.6, py - 0.41, px + 1.76, py - 0.25)
    cv.metal(1, px + 1.5, py - 0.55, px + 1.9, py - 0.1)
    cv.box(VIA[1], px + 1.605, py - 0.42, px + 1.795, py - 0.23)
    cv.metal(2, px + 1.5, py - 0.55, px + 1.9, py - 0.1)
    # sources down to a bar with a substrate tie
    cv.metal(1, px + 0.07, py - 0.85, px + 0.23, py)
    cv.metal(1, px + 1.09, py - 0.85, px + 1.25, py)
    cv.metal(1, px - 1.46, py - 1.3, px + 1.25, py - 0.85)
    cv.pcell("ptap1", {}, px - 1.6, py - 1.55)
    cv.box(VIA[1], px + 0.3, py - 1.17, px + 0.49, py - 0.98)
    cv.metal(2, px + 0.2, py - 1.3, px + 0.6, py - 0.9)
    return (py - 0.5, py - 0.15), (py - 1.3, py - 0.9)


def bus_via(cv, xc, y0, y1):
    """Via2 from a Metal2 lane onto a Metal3 bus centred at xc."""
    n = cv.vias(2, xc - WBUS / 2, y0, xc + WBUS / 2, y1)
    if n == 0:
        raise RuntimeError(f"no Via2 fits the lane at x {xc}, y {y0} to {y1}")


def draw_slot(cv, y, col, k, labels):
    """The tp half of one unit of bit k in row y: capacitor, node wiring, bias and pull-down.

    Column 0 is the inner unit, 1 the outer one.
    """
    w_in = snap(NG_IN * 0.51 + 0.3)
    w_out = snap(NG_OUT * 0.51 + 0.3)
    y0 = snap(w_in / 2 + GAP_SW)
    if col == 0:
        # capacitor beside the switch, its plate on the node bus
        cv.pcell("cmim", {"w": "7.55u", "l": "7.55u"}, XC_IN, y - 3.775)
        top, bot = y + w_in / 2 - 0.07, y - w_in / 2 + 0.07
        STACKS["inner"] = cv.stack(1, 5, XBUS[0], bot, XBUS[1], top)
        cv.metal(5, XC_IN - 0.6, bot, XBUS[1], top)
        lane = (y - 1.25, y - 0.75)
        cv.metal(2, XR, lane[0], XBUS[1], lane[1])
        # gate lane from the switch's contact
        gl = (y + w_in / 2 + 0.3, y + w_in / 2 + 0.7)
        cv.metal(2, XGATE[k] - WBUS / 2, gl[0], 0.0, gl[1])
        bus_via(cv, XGATE[k], *gl)
        py = y + YPD
        sign = 1
    else:
        cv.pcell("cmim", {"w": "7.55u", "l": "7.55u"}, XC_OUT, y - 3.775)
        plate = (XC_OUT - 0.6, XC_OUT + 8.15)
        for s in (1, -1):
            a, b = y + s * (y0 + 0.07), y + s * (y0 + w_out - 0.07)
            STACKS["outer half"] = cv.stack(1, 5, XBUS[0], a, XBUS[1], b)
            cv.stack(4, 5, plate[1] - 0.5, a, XBUS[0], b)
            gl = (y + s * (y0 + w_out + 0.3), y + s * (y0 + w_out + 0.7))
            cv.metal(2, XGATE[k] - WBUS / 2, gl[0], 0.0, gl[1])
            bus_via(cv, XGATE[k], min(gl), max(gl))
        top = y + y0 + w_out - 0.07
        cv.metal(5, plate[0], 2 * y - top, plate[1], top)
        # pad down to Metal2 for the bias and pull-down lane
        cv.metal(5, XC_OUT - 1.6, y + 0.55, plate[0] + 0.1, y + 1.45)
        cv.stack(2, 4, XC_OUT - 1.6, y + 0.55, XC_OUT - 0.8, y + 1.45)
        cv.vias(4, XC_OUT - 1.6, y + 0.55, XC_OUT - 0.8, y + 1.45)
        lane = (y + 0.75, y + 1.25)
        cv.metal(2, XR, lane[0], XC_OUT - 0.8, lane[1])
        py = y - YPD
        sign = -1
    # bias resistor to b<k>m
    rhigh(cv, XR, lane[0], 40.0)
    xm = XMID[k]
    cv.metal(2, xm - WBUS / 2, lane[0], max(XR - 40.0, xm + WBUS / 2), lane[1])
    bus_via(cv, xm, *lane)
    # pull-down, mirrored about the row line for the outer unit
    if sign == 1:
        gate, src = pulldown(cv, XPD, py)
    else:
        mcv = cv.frame(cv.db.DTrans(0.0, y)).frame(cv.db.DTrans.M0)
        g, s_ = pulldown(mcv, XPD, YPD)
        gate = (y - g[1], y - g[0])
        src = (y - s_[1], y - s_[0])
    cv.metal(2, XGATE[k] - WBUS / 2, gate[0], XPD + 1.9, gate[1])
    bus_via(cv, XGATE[k], *gate)
    cv.metal(2, XGND - WBUS / 2, src[0], XPD + 0.6, src[1])
    bus_via(cv, XGND, *src)


def draw_tank(cv, h, ytop, ybot):
    """Tank rail, TopMetal2 plane over the rows, and each row's TopMetal1 band."""
    counts = []
    cv.metal(7, XRAIL - WRAIL / 2, ybot, XRAIL + WRAIL / 2, 0.0)
    # The plane is slotted between rows, since TopMetal2 wider than 30 um needs slits; the
    # slots leave 10 um bridges, so that current still spreads down the plane.
    db = cv.db
    dbu = cv.layout.dbu
    box = lambda x1, y1, x2, y2: db.Box(db.DBox(x1, y1, x2, y2).transformed(cv.trans) * (1 / dbu))
    plane = db.Region(box(XRAIL - WRAIL / 2, ytop, XPLANE, 0.0))
    for r in range(1, 2 * h + 1):
        yb = yedge(r)
        x = XPLANE
        while x - 20.0 > XRAIL + WRAIL / 2 + 1.0:
            plane -= db.Region(box(x - 20.0, yb - 1.5, x, yb + 1.5))
            x -= 30.0
    cv.cell.shapes(cv.layout.layer(*METAL[7])).insert(plane)
    for r in range(-h, h + 1):
        y = yrow(h, r)
        # TopMetal1 only over the two capacitors and between them, so that no switch-node
        # wire of the unit lies under the tank plate
        cv.metal(6, XC_OUT, y - HMIM, XC_IN + 7.55, y + HMIM)
        cv.metal(7, XPLANE - 1.0, y - HMIM, XC_IN + 7.55, y + HMIM)
        counts.append(cv.vias(6, XC_OUT, y - HMIM, XC_IN + 7.55, y + HMIM))
    return counts


def draw_half(cv, h, slots, labels, ybot):
    """Everything of the tp half that the tn half mirrors."""
    ytop = yrow(h, -h) - PITCH / 2
    for k in range(BITS):
        for r, c in slots[k]:
            draw_slot(cv, yrow(h, r), c, k, labels)
    # substrate ties along the axis at every row boundary, tied to the gnd bus
    for r in range(2 * h + 2):
        yb = yedge(r)
        for i in range(5):
            cv.pcell("ptap1", {}, -1.6 - 1.4 * i, yb - 0.39)
        cv.metal(1, -7.6, yb - 0.25, 0.0, yb + 0.25)
        cv.vias(1, -7.6, yb - 0.3, -1.0, yb + 0.3)
        cv.metal(2, XGND - WBUS / 2, yb - 0.3, 0.0, yb + 0.3)
        bus_via(cv, XGND, yb - 0.3, yb + 0.3)
    # vertical buses on Metal3
    for k in range(BITS):
        cv.metal(3, XGATE[k] - WBUS / 2, ybot, XGATE[k] + WBUS / 2, -0.5)
        cv.metal(3, XMID[k] - WBUS / 2, ytop - 12.0 - 8.0 * k, XMID[k] + WBUS / 2, -0.5)
    cv.metal(3, XGND - WBUS / 2, ybot, XGND + WBUS / 2, -0.1)
    # bias network resistors, one a side and bit: tp side b<k>n to b<k>m, tn side b<k>m to gnd
    for k in range(BITS):
        ty = snap(ytop - 3.0 - 2.2 * k)
        rppd(cv, -XRB, ty, 75.0)
        cv.metal(2, min(XMID[k] - WBUS / 2, -XRB - 75.48), ty,
                 max(XMID[k] + WBUS / 2, -XRB - 75.08), ty + 0.5)
        bus_via(cv, XMID[k], ty, ty + 0.5)
        # b<k>m joined across the axis on Metal4
        ym = ty + 1.0
        cv.metal(4, XMID[k] - WBUS / 2, ym, 0.0, ym + 0.4)
        cv.metal(3, XMID[k] - WBUS / 2, ym, XMID[k] + WBUS / 2, ym + 0.4)
        cv.vias(3, XMID[k] - WBUS / 2, ym, XMID[k] + WBUS / 2, ym + 0.4)
    # gnd strap along the bottom edge
    cv.metal(1, -100.0, ybot, 0.0, ybot + 1.4)
    cv.metal(2, -100.0, ybot, 0.0, ybot + 1.4)
    cv.vias(1, -100.0, ybot, -6.5, ybot + 1.4)
    cv.metal(3, XGND - WBUS / 2, ybot, XGND + WBUS / 2, ybot + 1.4)
    cv.vias(2, XGND - WBUS / 2, ybot, XGND + WBUS / 2, ybot + 1.4)
    for i in range(40):
        cv.pcell("ptap1", {}, -99.0 + i * 2.4, ybot + 0.31)
    return ytop


def draw_centre(pya, root, layout, h, slots, ytop, ybot, labels):
    """Switches on the axis, the inverters, the bias network's wiring and the bias capacitors."""
    lab = lambda t, m, x, y: labels.append(root.label(t, m, x, y))
    used = {(r, c) for k in range(BITS) for r, c in slots[k]}
    for r in range(-h, h + 1):
        inner, upper, lower, _w_in, _w_out, _y0 = switch_frames(pya, root, yrow(h, r))
        if (r, 0) in used:
            switch(inner, NG_IN)
        if (r, 1) in used:
            switch(upper, NG_OUT)
            switch(lower, NG_OUT)

    # inverters, bit 3 leftmost, so that output lanes never cross
    lib = pya.Layout()
    lib.read(STDCELL)
    src = lib.cell("sg13g2_inv_1")
    if src is None:
        raise SystemExit(f"bank: no sg13g2_inv_1 in {STDCELL}")
    inv = layout.create_cell("sg13g2_inv_1")
    inv.copy_tree(src)
    yinv = snap(ytop - 3.0 - 2.2 * (BITS - 1) - 6.0)
    for k in range(BITS):
        xi = snap(-2.88 + (BITS - 1 - k) * 1.44)
        root.cell.insert(pya.DCellInstArray(inv.cell_index(), pya.DTrans(xi, yinv)))
        ty = snap(ytop - 3.0 - 2.2 * k)
        # output Y up to the bias resistor's head
        root.box(VIA[1], xi + 0.875, yinv + 2.8, xi + 1.065, yinv + 2.99)
        root.metal(2, xi + 0.82, yinv + 2.7, xi + 1.12, ty + 0.5)
        root.metal(2, -XRB, ty, xi + 1.12, ty + 0.5)
        # input A down to a lane and out to the gate bus
        ya = snap(yinv - 1.2 - 0.8 * (BITS - 1 - k))
        root.box(VIA[1], xi + 0.37, yinv + 1.59, xi + 0.56, yinv + 1.78)
        root.metal(2, xi + 0.3, ya - 0.2, xi + 0.6, yinv + 1.87)
        root.metal(2, XGATE[k] - WBUS / 2, ya - 0.2, xi + 0.6, ya + 0.2)
        bus_via(root, XGATE[k], ya - 0.2, ya + 0.2)
        lab(f"b{k}", 3, XGATE[k], ybot + 0.7)
        # tn side head of the lower resistor to the gnd spine
        root.metal(2, XRB - 0.43, ty, XSPINE[1], ty + 0.5)
    # gnd spine from the lower resistors and the inverters' VSS rail to the strap
    root.metal(2, XSPINE[0], ybot, XSPINE[1], snap(ytop - 2.5))
    root.metal(1, 1.44, yinv - 0.22, XSPINE[1], yinv + 0.22)
    xv = (XSPINE[0] + XSPINE[1]) / 2
    root.box(VIA[1], xv - 0.095, yinv - 0.095, xv + 0.095, yinv + 0.095)
    # dvdd from the VDD rail down to the bottom edge
    root.metal(1, -5.6, yinv + 3.56, -2.88, yinv + 4.0)
    root.metal(2, -5.6, yinv + 3.56, -4.9, yinv + 4.0)
    root.vias(1, -5.6, yinv + 3.56, -4.9, yinv + 4.0)
    root.metal(3, -5.6, ybot, -4.9, yinv + 4.0)
    root.vias(2, -5.6, yinv + 3.56, -4.9, yinv + 4.0)
    lab("dvdd", 3, -5.25, ybot + 0.7)
    lab("gnd", 2, -50.0, ybot + 0.7)

    # bias capacitors on the tn side, top plate to b<k>m on its bus, bottom plates to gnd
    xcb = 89.0
    for k in range(BITS):
        yc = snap(ytop - 14.0 - 8.0 * k)
        root.pcell("cmim", {"w": "6u", "l": "6u"}, xcb, yc)
        xm = -XMID[k]
        root.metal(6, xm - 0.82, yc + 2.18, xcb + 3.0, yc + 3.82)
        # one TopVia1 by hand: the pad over a 0.6 um bus is narrower than an array's enclosure
        root.metal(5, xm - 0.31, yc + 2.69, xm + 0.31, yc + 3.31)
        root.box(VIA[5], xm - 0.21, yc + 2.79, xm + 0.21, yc + 3.21)
        root.metal(4, xm - WBUS / 2, yc + 2.69, xm + WBUS / 2, yc + 3.31)
        root.vias(4, xm - WBUS / 2, yc + 2.69, xm + WBUS / 2, yc + 3.31)
        root.vias(3, xm - WBUS / 2, yc + 2.69, xm + WBUS / 2, yc + 3.31)
    ylast = snap(ytop - 14.0 - 8.0 * (BITS - 1))
    root.metal(5, xcb - 0.6, ybot, xcb + 6.6, ytop - 14.0 + 6.6)
    root.stack(2, 5, xcb - 0.6, ybot, xcb + 6.6, ybot + 1.4)
    root.metal(1, 0.0, ybot, 100.0, ybot + 1.4)
    root.metal(2, 0.0, ybot, 100.0, ybot + 1.4)
    assert ylast - 0.6 > ybot + 2.0
    return yinv


def build(out=None, path=SCHEMATIC, wires=False):
    """Draw the bank; returns (layout, labels, table)."""
    counts = drawn_units(read_bank(path))
    print(f"bank: units by bit {counts} from the schematic")
    h, slots = place(counts)
    for k in range(BITS):
        cx, cy = centroid(h, slots[k])
        where = ", ".join(f"{'+' if r > 0 else ''}{r}{'io'[c]}" for r, c in sorted(slots[k]))
        print(f"bank: bit {k}: rows {where}; centroid ({cx:.1f}, {cy:.1f}) um from the middle row")
    pya = core.load_kit()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bank")
    root = core.Canvas(pya, layout, top)
    labels = []
    ytop = yrow(h, -h) - PITCH / 2
    ybot = snap(ytop - 14.0 - 8.0 * (BITS - 1) - 4.0)
    print(f"bank: drawing {2 * h + 1} rows, the tp half")
    draw_half(root, h, slots, labels, ybot)
    vias = draw_tank(root, h, ytop, ybot)
    print("bank: drawing the tn half, mirrored")
    mirror = root.frame(pya.DTrans.M90)
    draw_half(mirror, h, slots, labels, ybot)
    draw_tank(mirror, h, ytop, ybot)
    print("bank: drawing the switches, inverters and bias networks")
    draw_centre(pya, root, layout, h, slots, ytop, ybot, labels)
    labels.append(root.label("tp", 7, XRAIL, -0.5))
    labels.append(root.label("tn", 7, -XRAIL, -0.5))
    core.check_labels(pya, layout, top, labels)
    table = tank_table(h, ytop, vias)
    if wires or out:
        for line in table:
            print("bank: " + line)
    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        layout.write(out)
        b = top.dbbox()
        print(f"bank: wrote {out}, {b.width():.1f} by {b.height():.1f} um")
    return layout, labels, table


def tank_table(h, ytop, vias):
    """Drawn tank and switch-node wiring of one side and its estimated series resistance."""
    rows = 2 * h + 1
    height = -ytop
    width = XPLANE - (XRAIL - WRAIL / 2)
    run = XC_IN + 7.55 - XPLANE
    lines = ["tank wiring of the tp side, mirrored for tn, at typical sheet and via resistance"]
    plane = RSH[7] * width / height
    lines.append(f"TopMetal2 plane, {width:.1f} um from the rail to the capacitors by "
                 f"{height:.1f} um, slotted between rows: {plane * 1000:.1f} mohm across, "
                 f"shared by all units")
    finger = RSH[7] * run / (2 * HMIM)
    band = RSH[6] * (XC_IN + 7.55 - XC_OUT) / 2 / (2 * HMIM)
    lines.append(f"TopMetal2 over a row's capacitors, {run:.1f} by {2 * HMIM:.2f} um: "
                 f"{finger * 1000:.1f} mohm a row; TopMetal1 over them, half run "
                 f"{band * 1000:.1f} mohm")
    tv = min(vias)
    lines.append(f"TopVia2 a row: {tv} cuts, {1000 * RVIA[6] / tv:.1f} mohm a row")
    shared = plane + (finger + band + RVIA[6] / tv) / rows
    lines.append(f"tank side in series with the whole bank: about {shared * 1000:.0f} mohm")
    for name, counts in sorted(STACKS.items()):
        n = 2 if name == "outer half" else 1
        ohms = sum(RVIA[k] / (n * c) for k, c in counts.items())
        cuts = ", ".join(f"{n * c} {core.VNAME[k]}" for k, c in sorted(counts.items()))
        lines.append(f"switch-node stack of an {name.split()[0]} unit, Metal1 to Metal5: {cuts}, "
                     f"{ohms * 1000:.0f} mohm a side")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/bank.gds")
    ap.add_argument("--schematic", default=SCHEMATIC)
    ap.add_argument("--wires", action="store_true", help="print the tank wiring table only")
    args = ap.parse_args()
    build(None if args.wires else args.out, args.schematic, wires=args.wires)


if __name__ == "__main__":
    main()
