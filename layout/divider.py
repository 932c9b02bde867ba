#!/usr/bin/env python3
"""Switched divider layout"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402
from core import CONT, GATPOLY, METAL, MNAME, RSH, RVIA, VIA, VNAME, snap  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCHEMATIC = os.path.join(ROOT, "circuits", "divider.sp")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# The drawing is made for these schematic sizes; any other size, or a device that is not
# listed here, stops the script.
DRAWN = {
    "XI3": ("sg13g2_inv_1", {}),
    "XI3D": ("sg13g2_inv_4", {}),
    "XRBH3": ("rppd", {"w": 0.5, "l": 75.0}),
    "XRBL3": ("rppd", {"w": 0.5, "l": 75.0}),
    "XCB3": ("cap_cmim", {"w": 18.0, "l": 18.0}),
    "XCP": ("cap_cmim", {"w": 34.0, "l": 34.0}),
    "XCN": ("cap_cmim", {"w": 34.0, "l": 34.0}),
    "XMS": ("sg13_lv_nmos", {"w": 300.0, "l": 0.13, "ng": 100}),
    "XRP": ("rhigh", {"w": 0.5, "l": 6.66}),
    "XRN": ("rhigh", {"w": 0.5, "l": 6.66}),
    "XMDP": ("sg13_lv_nmos", {"w": 36.0, "l": 0.13, "ng": 12}),
    "XMDN": ("sg13_lv_nmos", {"w": 36.0, "l": 0.13, "ng": 12}),
}

# Conductor thickness in um, from the kit's interconnect technology file
THICK = {1: 0.42, 2: 0.49, 3: 0.49, 4: 0.49, 5: 0.49, 6: 2.0, 7: 3.0}

# floorplan of the p half (x < 0) in the core's frame
LAND = (-44.0, 50.0, -26.0, 57.5)   # e1p feed's landing on the core's Cf top plate
XCAP, YCAP = -44.0, 64.5            # CP origin
CAP = DRAWN["XCP"][1]["w"]
# switch: two rows of 50 fingers between three tall Metal1 to Metal4 buses, xn, xp and xn, so
# that each bus holds many cuts of every via; the buses reach the plates through Via4 right
# under them
SW_ROWS = 2
SW_NG = DRAWN["XMS"][1]["ng"] // SW_ROWS    # fingers a row
SW_W = snap(0.51 * SW_NG + 0.39)    # width of a row's active area
SW_X0 = -SW_W / 2                   # left edge of each row's active area
# Bus heights from the bottom: the middle xp bus carries both rows' current and the outer xn
# buses one row's each, so the middle one is the tallest.
BUSES = (7.2, 12.0, 7.2)
ROW = 4.3                           # gap, active, gate bar and gap between two buses
SW_H = sum(BUSES) + SW_ROWS * ROW
SW_Y0 = snap(YCAP + CAP / 2 - SW_H / 2)
REACH = 10.0                        # Metal3 and Metal4 bus ends past the rows, under the plate
# pull-down and bias resistor of the half, above CP
XMD, YMD = -26.0, 101.6
XR, YR = -29.0, 101.6
# centre: inverters, bias divider and its capacitor
YINV = 108.5
YSEG = 114.5                        # bias resistor segments, bottom of the body
SEG_N = 10                          # five segments a resistor
SEG_L = DRAWN["XRBH3"][1]["l"] / (SEG_N // 2)
SEG_PITCH = 1.5
XCB, YCB = -9.0, 133.5              # CB3 origin
CB = DRAWN["XCB3"][1]["w"]
YGND = (105.5, 106.5)               # gnd bus on Metal3
YB3D = (107.0, 107.8)               # b3d bus on Metal2
YB3M = (130.5, 131.5)               # b3m bus on Metal2

MS_ROW = {"w": f"{DRAWN['XMS'][1]['w'] / SW_ROWS:g}u", "l": "0.13u", "ng": str(SW_NG)}
MD = {"w": "36u", "l": "0.13u", "ng": "12"}
RH = {"w": "0.5u", "l": f"{DRAWN['XRP'][1]['l']:g}u", "b": "0"}
SEG = {"w": "0.5u", "l": f"{SEG_L:g}u", "b": "0"}
# The rows and strips below are drawn for 3 um fingers and equal bias resistors.
assert DRAWN["XMS"][1]["w"] == 3.0 * DRAWN["XMS"][1]["ng"]
assert DRAWN["XRBH3"][1] == DRAWN["XRBL3"][1]


def bus_y(r):
    """Bottom and top of the switch's bus r, counted from the bottom."""
    y = SW_Y0 + sum(BUSES[:r]) + r * ROW
    return y, y + BUSES[r]


def read_schematic(path=SCHEMATIC):
    """Instance lines of the divider: name -> (model, {param: value})."""
    return core.read_schematic(path, "divider")


def check_sizes(devices):
    """Stop unless the schematic holds exactly the devices and sizes drawn here."""
    missing = sorted(set(DRAWN) - set(devices))
    if missing:
        raise SystemExit(f"divider: the schematic has no {', '.join(missing)}")
    extra = sorted(set(devices) - set(DRAWN))
    if extra:
        raise SystemExit(f"divider: {', '.join(extra)} in the schematic is not drawn")
    for name, (model, want) in DRAWN.items():
        got_model, params = devices[name]
        if got_model != model:
            raise SystemExit(f"divider: {name} is {got_model}, drawn as {model}")
        for key, value in want.items():
            if key not in params:
                raise SystemExit(f"divider: {name} gives no {key}")
            got = int(params[key]) if key == "ng" else core._um(params[key])
            if abs(got - value) > 1e-6:
                raise SystemExit(f"divider: {name} has {key}={got:g}, and the layout is drawn "
                                 f"for {value:g}")


class Wires:
    """Series resistance of the emitter-to-emitter wiring, side by side, built up while drawing."""

    def __init__(self):
        self.rows = {"p": [], "n": []}

    def wire(self, side, what, m, length, width, spread=False):
        """A strip; a plate that takes its current evenly along its length counts a third."""
        ohms = RSH[m] * length / width / (3.0 if spread else 1.0)
        note = ", spread" if spread else ""
        self.rows[side].append((f"{what}: {MNAME[m]} {length:.1f} by {width:.1f} um{note}", ohms))

    def vias(self, side, what, n, count):
        if count <= 0:
            raise ValueError(f"divider: no {VNAME[n]} drawn at {what}")
        self.rows[side].append((f"{what}: {count} x {VNAME[n]}", RVIA[n] / count))

    def total(self, side=None):
        sides = (side,) if side else ("p", "n")
        return sum(r for sd in sides for _, r in self.rows[sd])


def place_std(pya, layout, cv, name, x, y):
    """One cell of the kit's standard-cell library at (x, y)."""
    if not os.path.isfile(STDCELLS):
        raise SystemExit(f"divider: there is no standard-cell library {STDCELLS}")
    lib = pya.Layout()
    lib.read(STDCELLS)
    src = lib.cell(name)
    if src is None:
        raise SystemExit(f"divider: the library has no {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(src)
    cv.cell.insert(pya.DCellInstArray(cell.cell_index(), cv.trans * pya.DTrans(x, y)))


def stack_vias(cv, x, y, lo, hi):
    """One cut of each via from metal lo to metal hi, centred on (x, y)."""
    for n in range(lo, hi):
        size = core.VIARULE[n][0]
        cv.box(VIA[n], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def gate_pad(cv, xg, yb):
    """Poly pad with one contact and a Via1 at x from xg to xg + 0.8, bottom yb; returns (x, y)."""
    cv.box(GATPOLY, xg, yb, xg + 0.8, yb + 0.8)
    xc, yc = xg + 0.4, yb + 0.4
    cv.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    cv.metal(1, xg + 0.1, yb + 0.02, xg + 0.7, yb + 0.78)
    stack_vias(cv, xc, yc, 1, 2)
    return xc, yc


def draw_half(cv, s, wires, labels):
    """CP, its feed, the xp plate, the pull-down and the bias resistor; s is 'p' or 'n'."""
    lab = lambda t, m, x, y: labels.append(cv.label(t, m, x, y))

    # feed from the core's Cf top plate to CP's top plate, under the avdd rail
    cv.metal(6, LAND[0], LAND[1], LAND[2], YCAP + 0.5)
    lab("e1" + s, 6, (LAND[0] + LAND[2]) / 2, (LAND[1] + LAND[3]) / 2)
    cv.pcell("cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}, XCAP, YCAP)

    # xp plate: CP's bottom plate on Metal5, carried over the switch's half along the xp bus
    # alone, so that it does not lie over the xn buses and bridge the open switch
    cv.metal(5, XCAP - 0.6, YCAP - 0.6, XCAP + CAP + 0.6, YCAP + CAP + 0.6)
    for r in range(1 if s == "p" else 0, SW_ROWS + 1, 2):
        yb, yt = bus_y(r)
        cv.metal(5, XCAP + CAP, yb - 1.0, -0.2, yt + 1.0)
    cv.metal(5, XR - 0.5, YCAP + CAP, XMD + 6.42, YR + 0.04)

    # The switch's xp buses (xn in the n half) run on under the plate on Metal3 and Metal4, so
    # that the plate's current meets them through Via4 before it reaches the rows.
    nv4 = 0
    for r in range(1 if s == "p" else 0, SW_ROWS + 1, 2):
        yb, yt = bus_y(r)
        for m in (3, 4):
            cv.metal(m, SW_X0 - REACH, yb, SW_X0, yt)
        cv.vias(3, SW_X0 - REACH, yb, SW_X0 - 0.3, yt)
        nv4 += cv.vias(4, SW_X0 - REACH, yb, -0.3, yt)

    # pull-down: drains down to an xp bar, sources up to a gnd bar, gate pad on the inner end
    cv.pcell("nmos", MD, XMD, YMD)
    for k in range(13):
        xs = XMD + 0.07 + 0.51 * k
        if k % 2:
            cv.metal(1, xs, YMD - 0.4, xs + 0.16, YMD + 0.2)
        else:
            cv.metal(1, xs, YMD + 2.8, xs + 0.16, YGND[0] + 0.2)
    cv.stack(1, 5, XMD, YMD - 1.4, XMD + 6.42, YMD - 0.4)
    cv.stack(1, 3, XMD, YGND[0], XMD + 6.42, YGND[1])
    cv.box(GATPOLY, XMD + 0.34, YMD + 3.18, XMD + 7.77, YMD + 3.68)
    gx, gy = gate_pad(cv, XMD + 6.97, YMD + 3.18)
    cv.metal(2, gx - 0.3, gy - 0.38, gx + 0.3, YB3D[1])

    # bias resistor from xp up to b3m
    cv.pcell("rhigh", RH, XR, YR)
    stack_vias(cv, XR + 0.25, YR - 0.28, 1, 5)
    for m in (2, 3, 4):
        cv.metal(m, XR - 0.1, YR - 0.6, XR + 0.6, YR + 0.04)
    stack_vias(cv, XR + 0.25, YR + 6.94, 1, 2)
    cv.metal(2, XR - 0.1, YR + 6.74, XR + 0.6, YB3M[1])

    # wiring table of this side, from the feed's landing to the switch's buses
    x = "x" + s
    wires.wire(s, f"e1{s} feed", 6, YCAP - (LAND[1] + LAND[3]) / 2, LAND[2] - LAND[0])
    wires.wire(s, f"C{s.upper()} top plate, fed at its edge", 6, CAP, CAP, spread=True)
    wires.wire(s, f"C{s.upper()} bottom plate, drained at its inner edge", 5, CAP, CAP + 1.2,
               spread=True)
    wires.wire(s, f"{x} plate, MIM edge to the middle of the switch's half", 5,
               -(XCAP + CAP) - SW_W / 4, CAP + 1.2)
    wires.vias(s, f"{x} plate to the {x} buses", 4, nv4)


def draw_switch(cv, wires):
    """The switch XMS on the axis: its xp bus reaches CP's plate, its xn buses CN's."""
    x0, x1 = SW_X0, SW_X0 + SW_W
    counts = {1: [0, 0], 2: [0, 0], 3: [0, 0]}
    strips = ([], [])                           # widened lengths of each net's strips
    for r in range(SW_ROWS + 1):
        yb, yt = bus_y(r)
        net = 0 if r % 2 else 1                 # 0 xp, 1 xn
        for m in (1, 2, 3, 4):
            cv.metal(m, x0, yb, x1, yt)
        for n in (1, 2, 3):
            counts[n][net] += cv.vias(n, x0, yb, x1, yt)
    for r in range(SW_ROWS):
        yb = bus_y(r)[1]
        ya = yb + 0.4
        cv.pcell("nmos", MS_ROW, x0, ya)
        # Even strips go up to the bus above and odd strips down to the bus below, widened to
        # 0.5 um outside the active area, where only every other strip runs.
        up = 0 if (r + 1) % 2 else 1            # net of the bus above: 0 xp, 1 xn
        for k in range(SW_NG + 1):
            xs = x0 + 0.07 + 0.51 * k
            if k % 2 == 0:
                cv.metal(1, xs, ya + 2.8, xs + 0.16, yb + ROW + 0.2)
                cv.metal(1, xs - 0.17, ya + 3.0, xs + 0.33, yb + ROW + 0.2)
                strips[up].append(ROW - 3.4)
            else:
                cv.metal(1, xs, yb - 0.2, xs + 0.16, ya + 0.2)
                cv.metal(1, xs - 0.17, yb - 0.2, xs + 0.33, ya)
                strips[1 - up].append(0.4)
        top = (SW_NG - 1) * 0.51 + 0.47
        cv.box(GATPOLY, x0 - 1.35, ya + 3.18, x0 + top, ya + 3.68)
        gate_pad(cv, x0 - 1.35, ya + 3.18)
    # substrate ties on both sides of the rows, up to gnd
    # A row is 25.9 um long, so one tie leaves its far end beyond the 20 um of LU.b. The left
    # tie stands clear of the gate pads and the b3d spine, and it also covers the p half's
    # pull-down.
    for xt in (x1 + 0.83, x0 - 3.28):
        cv.pcell("ptap1", {"w": "0.78u", "l": f"{SW_H:g}u"}, xt, SW_Y0)
        cv.metal(1, xt, SW_Y0, xt + 0.78, SW_Y0 + SW_H)
        cv.vias(1, xt, SW_Y0, xt + 0.78, SW_Y0 + SW_H)
        cv.metal(2, xt, SW_Y0, xt + 0.78, YGND[1])
        cv.vias(2, xt, YGND[0], xt + 0.78, YGND[1])
    # b3d spine on Metal2 past the gate pads
    cv.metal(2, x0 - 2.0, bus_y(0)[1] + 3.6, x0 - 0.65, YB3D[1])
    for side, net in (("p", 0), ("n", 1)):
        for n in (3, 2, 1):
            wires.vias(side, f"x{side} buses, {MNAME[n + 1]} to {MNAME[n]}", n, counts[n][net])
        # Each strip takes its current evenly along the 3 um finger: a third of it counts.
        g = sum(1.0 / (RSH[1] * (ext / 0.5 + 1.0 / 0.16)) for ext in strips[net])
        wires.rows[side].append((f"x{side} finger strips: {len(strips[net])} x Metal1, 0.16 um "
                                 "on the finger", 1.0 / g))


def draw_centre(pya, layout, cv, wires, labels):
    """Inverters, the bias divider's segments, CB3 and the gnd, b3d and b3m buses."""
    lab = lambda t, m, x, y: labels.append(cv.label(t, m, x, y))
    draw_switch(cv, wires)

    # buses between the halves
    cv.metal(3, -45.0, YGND[0], 45.0, YGND[1])
    lab("gnd", 3, -44.5, (YGND[0] + YGND[1]) / 2)
    cv.metal(2, XMD + 7.07, YB3D[0], -XMD - 7.07, YB3D[1])
    cv.metal(2, XR - 0.1, YB3M[0], -XR + 0.1, YB3M[1])

    # inverters: inv_1 then inv_4, abutted on the axis
    # The pin points below lie on the A and Y pins of the kit's cells, read from their layout.
    xi1, xi4 = -2.16, -0.72
    xs0 = -SEG_PITCH * (SEG_N - 1) / 2 - 0.25       # first and last bias segment
    xs9 = xs0 + (SEG_N - 1) * SEG_PITCH
    place_std(pya, layout, cv, "sg13g2_inv_1", xi1, YINV)
    place_std(pya, layout, cv, "sg13g2_inv_4", xi4, YINV)
    # gnd: VSS rail down to the gnd bus, and on to the divider's bottom end
    cv.metal(1, -0.4, YGND[0], 0.4, YINV)
    cv.stack(1, 3, -0.4, YGND[0], 0.4, YGND[1])
    cv.metal(1, 2.0, YINV - 0.22, xs9 + 0.5, YINV + 0.22)
    cv.metal(1, xs9, YINV - 0.22, xs9 + 0.5, YSEG - 0.13)
    # dvdd: VDD rail carried to the left side
    cv.metal(1, -44.0, YINV + 3.56, xi1 + 0.5, YINV + 4.0)
    lab("dvdd", 1, -43.5, YINV + 3.78)
    # b3 into inv_1's A, up to the top on Metal3
    ax, ay = xi1 + 0.4675, YINV + 1.685
    stack_vias(cv, ax, ay, 1, 3)
    cv.metal(2, ax - 0.1475, ay - 0.3, ax + 0.1475, ay + 0.3)
    top = YCB + CB + 0.6
    cv.metal(3, ax - 0.1475, ay - 0.24, ax + 0.1475, top)
    lab("b3", 3, ax, top - 0.5)
    # b3n from inv_1's Y to inv_4's A and to the first segment
    yx, yy = xi1 + 0.97, YINV + 2.7
    stack_vias(cv, yx, yy, 1, 2)
    a4x, a4y = 0.3, YINV + 1.71
    stack_vias(cv, a4x, a4y, 1, 2)
    cv.metal(2, xs0, yy - 0.25, a4x + 0.25, yy + 0.25)
    cv.metal(2, a4x - 0.25, a4y - 0.2, a4x + 0.25, yy + 0.25)
    cv.metal(2, xs0, yy - 0.25, xs0 + 0.5, YSEG - 0.1)
    stack_vias(cv, xs0 + 0.25, YSEG - 0.28, 1, 2)
    # b3d from inv_4's Y down to its bus
    dx, dy = xi4 + 2.3925, YINV + 1.7
    stack_vias(cv, dx, dy, 1, 2)
    cv.metal(2, dx - 0.225, YB3D[0], dx + 0.225, dy + 0.25)

    # bias divider: ten straight rppd segments in series, b3m at the middle joint
    for i in range(SEG_N):
        xs = xs0 + i * SEG_PITCH
        cv.pcell("rppd", SEG, xs, YSEG)
        if i % 2 == 0 and i + 1 < SEG_N:
            cv.metal(1, xs + 0.02, YSEG + SEG_L + 0.13, xs + SEG_PITCH + 0.48, YSEG + SEG_L + 0.43)
        if i % 2 == 1 and i + 1 < SEG_N:
            cv.metal(1, xs + 0.02, YSEG - 0.43, xs + SEG_PITCH + 0.48, YSEG - 0.13)
    # b3m: middle joint up to CB3's top plate
    ytop = YSEG + SEG_L + 0.13
    cv.metal(1, -1.0, ytop, 1.0, YB3M[1] + 0.5)
    cv.stack(1, 5, -1.0, YB3M[0] - 0.5, 1.0, YB3M[1] + 0.5)
    cv.vias(5, -1.0, YB3M[0] - 0.5, 1.0, YB3M[1] + 0.5)
    cv.metal(6, -1.0, YB3M[0] - 0.5, 1.0, YCB + 1.0)
    cv.pcell("cmim", {"w": f"{CB:g}u", "l": f"{CB:g}u"}, XCB, YCB)
    # CB3's bottom plate down to the gnd bus on Metal3
    xg0, xg1 = -XCB + 1.0, -XCB + 2.6
    cv.metal(5, -XCB, YCB, xg1, YCB + 2.0)
    cv.stack(3, 4, xg0, YCB, xg1, YCB + 2.0)
    cv.vias(4, xg0, YCB, xg1, YCB + 2.0)
    cv.metal(3, xg0, YGND[0], xg1, YCB + 2.0)


def segment_l(length, width, thick):
    """Partial self-inductance of a straight bar, H; lengths in um.

    Grover's bar formula with its (w + t) / l term, which keeps the plates' short and wide runs
    positive; without it a run shorter than its width reads negative.
    """
    l, w, t = length * 1e-6, width * 1e-6, thick * 1e-6
    return 2e-7 * l * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)


def mutual(a, b, gmd=0.0):
    """Partial mutual inductance of two parallel filaments a and b, H (Grover's formula).

    Each is (x1, y1, x2, y2) in um along x or along y. Current flows from the first point to the
    second; the sign follows the directions. Bars closer than gmd, the geometric mean distance of
    their cross-sections, are taken at gmd, since filaments on one line would overstate it.
    """
    def axis(s):
        return "x" if abs(s[1] - s[3]) < 1e-9 else "y"

    if axis(a) != axis(b):
        return 0.0
    if axis(a) == "x":
        (a1, a2, b1, b2), d = (a[0], a[2], b[0], b[2]), abs(a[1] - b[1])
    else:
        (a1, a2, b1, b2), d = (a[1], a[3], b[1], b[3]), abs(a[0] - b[0])
    sign = 1.0 if (a2 - a1) * (b2 - b1) > 0 else -1.0
    a1, a2 = sorted((a1, a2))
    b1, b2 = sorted((b1, b2))
    d = max(d, gmd, 1e-3) * 1e-6

    def f(x):
        x *= 1e-6
        return x * math.asinh(x / d) - math.sqrt(x * x + d * d)

    return sign * 1e-7 * (f(a2 - b1) - f(a2 - b2) - f(a1 - b1) + f(a1 - b2))


def loop_segments():
    """Centre lines of the drawn path from e1p's landing to e1n's, with width and thickness.

    Current spreads over each capacitor's plates, so the path runs through the plate's middle
    with the plate's width; in the switch it crosses the rows between the middles of its halves.
    """
    xl = (LAND[0] + LAND[2]) / 2
    yl = (LAND[1] + LAND[3]) / 2
    yc = YCAP + CAP / 2
    xc = XCAP + CAP / 2
    xs = -SW_W / 4
    half = [
        ("e1p feed", (xl, yl, xl, YCAP), LAND[2] - LAND[0], THICK[6]),
        ("CP top plate, up to its middle", (xl, YCAP, xl, yc), CAP, THICK[6]),
        ("CP top plate, across to its middle", (xl, yc, xc, yc), CAP, THICK[6]),
        ("CP bottom plate and xp plate to the switch", (xc, yc, xs, yc), CAP, THICK[5]),
    ]
    segs = list(half)
    segs.append(("switch, xp buses to xn buses", (xs, yc, -xs, yc), SW_H, THICK[4]))
    for name, (x1, y1, x2, y2), w, t in reversed(half):
        segs.append((name.replace("e1p", "e1n").replace("CP", "CN").replace("xp", "xn"),
                     (-x2, y2, -x1, y1), w, t))
    return segs


def loop_inductance(segs=None):
    """Partial inductance of the path from one emitter plate through the unit to the other.

    The path is open: it closes through the core's Cf plates and Q1, which are drawn and counted
    apart. A closed-loop formula would count the core's side too, so the path is summed from
    each straight segment's partial self-inductance and the partial mutual inductance of every
    parallel pair (the two feeds carry opposite currents, the collinear plate runs add).
    Returns (rows of (name, length um, width um, self H), total H).
    """
    segs = segs if segs is not None else loop_segments()
    rows = []
    total = 0.0
    for name, p, w, t in segs:
        length = math.hypot(p[2] - p[0], p[3] - p[1])
        ls = segment_l(length, w, t)
        rows.append((name, length, w, ls))
        total += ls
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            gmd = 0.2235 * (segs[i][2] + segs[i][3] + segs[j][2] + segs[j][3]) / 2
            total += 2 * mutual(segs[i][1], segs[j][1], gmd)
    return rows, total


def build(out=None, schematic=SCHEMATIC):
    """Draw the divider; returns (layout, wires, labels, loop). Writes GDS when out is given."""
    check_sizes(read_schematic(schematic))
    print("divider: schematic sizes match the drawing")
    pya = core.load_kit()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("divider")
    root = core.Canvas(pya, layout, top)
    wires = Wires()
    labels = []
    print("divider: drawing the p half")
    draw_half(root, "p", wires, labels)
    print("divider: drawing the n half, mirrored")
    draw_half(root.frame(pya.DTrans.M90), "n", wires, labels)
    print("divider: drawing the switch, inverters and bias on the axis")
    draw_centre(pya, layout, root, wires, labels)
    core.check_labels(pya, layout, top, labels)
    loop = loop_inductance()
    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        layout.write(out)
        b = top.dbbox()
        print(f"divider: wrote {out}, {b.width():.1f} by {b.height():.1f} um")
    return layout, wires, labels, loop


def report(wires, loop):
    print("divider: emitter-to-emitter wiring, each side from its feed's landing to the channel")
    for side in ("p", "n"):
        for what, ohms in wires.rows[side]:
            print(f"  {what:66s} {ohms * 1e3:6.1f} mohm")
        print(f"  {'e1' + side + ' side':66s} {wires.total(side) * 1e3:6.1f} mohm")
    print(f"  {'both sides, in series with the switch':66s} {wires.total() * 1e3:6.1f} mohm")
    rows, total = loop
    print("divider: loop from the e1p landing through the unit to the e1n landing")
    print(f"  {'segment':46s} {'length':>8s} {'width':>7s} {'self':>8s}")
    for name, length, width, ls in rows:
        print(f"  {name:46s} {length:6.1f}um {width:5.1f}um {ls * 1e12:6.2f}pH")
    own = sum(ls for *_, ls in rows)
    print(f"  self terms {own * 1e12:.1f} pH, mutual terms {(total - own) * 1e12:.1f} pH")
    print(f"  total {total * 1e12:.1f} pH, so LDP and LDN {total / 2 * 1e12:.1f} pH each")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/divider.gds")
    ap.add_argument("--wires", action="store_true", help="print the wiring and loop tables only")
    args = ap.parse_args()
    _layout, wires, _labels, loop = build(None if args.wires else args.out)
    report(wires, loop)


if __name__ == "__main__":
    main()
