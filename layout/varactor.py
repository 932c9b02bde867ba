#!/usr/bin/env python3
"""Tuning varactor layout"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402
from core import snap  # noqa: E402

# The cell lies below y = 0, symmetric about x = 0: the tp half at x < 0 and its mirror image, the
# tn half, at x > 0. Each half holds the three coupling capacitors under its tank rail and, inboard
# of them, each section's varactor device, gate resistor, gate shunt and start-up clamp. The centre
# holds the long bias resistors in one block, the followers and replicas below it, and the filter
# capacitors in a row along the bottom.

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "varactor.sp")

# schematic sizes the layout is drawn for; the p and n twins share a row
DRAWN = {
    "XRSP": ("rhigh", {"w": 0.5, "l": 33.8}), "XRSN": ("rhigh", {"w": 0.5, "l": 33.8}),
    "XRTS": ("rhigh", {"w": 0.5, "l": 67.6}),
    "XCTS": ("cap_cmim", {"w": 18.0, "l": 18.0}),
    "XRB1": ("rhigh", {"w": 0.5, "l": 1015.0}),
    "XCF1": ("cap_cmim", {"w": 73.0, "l": 73.0}),
    "XMF1": ("sg13_hv_nmos", {"w": 4.0, "l": 0.5, "ng": 1}),
    "XRA2": ("rhigh", {"w": 0.5, "l": 575.0}),
    "XMR2": ("sg13_lv_pmos", {"w": 1.0, "l": 2.0, "ng": 1}),
    "XRB2": ("rhigh", {"w": 0.5, "l": 270.6}),
    "XCF2": ("cap_cmim", {"w": 85.0, "l": 85.0}),
    "XMF2": ("sg13_hv_nmos", {"w": 10.0, "l": 0.5, "ng": 1}),
    "XRA3": ("rhigh", {"w": 0.5, "l": 744.0}),
    "XMR3": ("sg13_lv_pmos", {"w": 1.0, "l": 2.0, "ng": 1}),
    "XRB3": ("rhigh", {"w": 0.5, "l": 1657.0}),
    "XCF3": ("cap_cmim", {"w": 41.0, "l": 41.0}),
    "XMF3": ("sg13_hv_nmos", {"w": 2.0, "l": 0.5, "ng": 1}),
}
SECTION = {
    "XCC": ("cap_cmim", {"w": 37.7, "l": 37.7}),
    "XRG": ("rhigh", {"w": 0.5, "l": 10.6}),
    "XMS": ("sg13_lv_nmos", {"w": 0.5, "l": 2.0, "ng": 1}),
    "XMC": ("sg13_lv_nmos", {"w": 8.0, "l": 0.13, "ng": 2}),
}
# varactor devices: width and fingers of each section
VARACTOR = {1: (16.1, 16), 2: (15.0, 15), 3: (13.2, 13)}
for _k, (_w, _ng) in VARACTOR.items():
    SECTION_ROW = ("sg13_lv_pmos", {"w": _w, "l": 0.25, "ng": _ng})
    DRAWN[f"XMVP{_k}"] = SECTION_ROW
    DRAWN[f"XMVN{_k}"] = SECTION_ROW
    for _pre, _row in SECTION.items():
        if _pre == "XMC" and _k == 3:
            continue
        DRAWN[f"{_pre}P{_k}"] = _row
        DRAWN[f"{_pre}N{_k}"] = _row

# MIM.g allows at most 5625 um2 a device, so CF2 is drawn as two equal halves in parallel.
CF2_HALF = 60.1         # 2 x 60.1^2 = 7224 um2 against 85^2 = 7225 um2

# floorplan of the tp half
RAIL_X = -111.6         # tank rail centre, as the bank's
CC = 37.7               # coupling capacitor side
CC_X = RAIL_X - CC / 2  # its left edge
XV = -82.0              # varactor device origin
XR = -88.5              # gate resistor
XC = -80.0              # start-up clamp
XS = -76.0              # gate shunt
X_VTS = (-64.0, -63.0)  # vts line, Metal2
X_GND = (-61.0, -59.5)  # gnd line, Metal2
RAIL_W = 20.0           # tank rail width over the capacitors


def band(k):
    """Bottom of section k's band; its coupling capacitor sits there."""
    return -42.0 - 40.0 * (k - 1)


# centre rows
YB = -82.0              # bottom of the resistor block's bodies
LMAX = 76.0             # longest segment
PITCH = 1.5             # segment pitch
Y_VCM = (-2.1, -1.4)    # vcm wire, Metal2
Y_GNDC = (-88.5, -87.0)  # centre gnd bus, Metal3
Y_VTS = (-123.5, -122.5)  # vts bus, Metal3
Y_AVDD = (-111.5, -110.7)  # avdd bar, Metal3
YCAP = -133.0           # top of the filter capacitors
Y_GNDB = (-224.0, -222.0)  # bottom gnd bus, Metal3
Y_BOT = -226.0          # bottom edge of the port wires
X_VB1 = (-50.5, -49.5)  # vb1 trunk, Metal2
X_VB2 = (49.5, 50.5)    # vb2 trunk, Metal2
X_VTUNE = (-3.0, -1.0)  # vtune spine, Metal4
X_AVDD = (1.0, 3.0)     # avdd spine, Metal4

UNIT = core.UNIT


def read_schematic(path=SCHEMATIC):
    """Instance lines of the varactor: name -> (model, {param: value})."""
    return core.read_schematic(path, "varactor")


def check_sizes(devices):
    """Stop unless the schematic holds exactly the devices and sizes that are drawn."""
    bad = []
    wires = [n for n, (m, _) in devices.items() if m == "cparasitic"]
    if wires:
        bad.append("estimated wire loads still in the schematic: " + " ".join(wires))
    for name in sorted(set(devices) - set(DRAWN) - set(wires)):
        bad.append(f"{name} is not drawn")
    for name, (model, want) in DRAWN.items():
        if name not in devices:
            bad.append(f"{name} is drawn but not in the schematic")
            continue
        got_model, params = devices[name]
        if got_model != model:
            bad.append(f"{name} is {got_model}, drawn as {model}")
            continue
        for k, v in want.items():
            try:
                got = int(params.get(k, "1")) if k == "ng" else core._um(params[k])
            except (KeyError, ValueError):
                bad.append(f"{name} has no readable {k}")
                continue
            if abs(got - v) > 1e-6:
                bad.append(f"{name} has {k}={got:g}, and the layout is drawn for {v:g}")
        if model == "sg13_lv_pmos" and name.startswith("XMV") and params.get("rfmode") != "1":
            bad.append(f"{name} has lost rfmode=1")
    if bad:
        raise SystemExit("varactor: " + "; ".join(bad))


def split(total, n):
    """n segment lengths in 10 nm steps that sum exactly to total um."""
    steps = int(round(total * 100))
    base, extra = divmod(steps, n)
    return [(base + (1 if i < extra else 0)) / 100.0 for i in range(n)]


def segments(total):
    """Fewest segments of at most LMAX, odd when the two ends must lie at opposite ends."""
    n = -(-int(round(total * 100)) // int(LMAX * 100))
    return split(total, n)


def rhigh(cv, x, y, length, rot=0):
    """One rhigh segment of width 0.5 um with its body from (x, y), drawn by the kit's PCell."""
    return cv.pcell("rhigh", {"w": "0.5u", "l": f"{length:.2f}u", "b": "0"}, x, y, rot)


def head_via(cv, x, yh):
    """Via1 on a rhigh head whose Metal1 starts at yh, with its Metal2 landing."""
    cv.box(core.VIA[1], x + 0.155, yh + 0.035, x + 0.345, yh + 0.225)
    cv.metal(2, x + 0.02, yh - 0.015, x + 0.48, yh + 0.275)


def gate_bar(cv, x1, x2, y1, fingers, pitch):
    """Poly bar from y1 downwards joining gate fingers, with a contact under each finger.

    Returns the Metal1 band that covers the contacts.
    """
    cv.box(core.GATPOLY, x1 - 0.1, y1 - 0.34, x2 + 0.1, y1)
    for i in range(fingers):
        xc = x1 + 0.045 + i * pitch
        cv.box(core.CONT, xc, y1 - 0.25, xc + 0.16, y1 - 0.09)
    return (y1 - 0.30, y1 - 0.04)


def clamp(cv, yk, yc):
    """Start-up clamp at XC with its bottom at yc."""
    cv.pcell("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}, XC, yc)
    cv.box(core.GATPOLY, XC + 0.34, yc + 4.18, XC + 0.98, yc + 4.62)
    cv.box(core.CONT, XC + 0.58, yc + 4.32, XC + 0.74, yc + 4.48)
    cv.metal(1, XC - 0.5, yc + 4.27, XC + 0.82, yc + 4.57)
    cv.metal(1, XC - 0.5, yk + 2.0, XC - 0.2, yc + 4.57)
    cv.metal(1, XC - 0.5, yc - 0.6, XC + 1.25, yc - 0.25)
    cv.metal(1, XC + 0.07, yc - 0.6, XC + 0.23, yc)
    cv.metal(1, XC + 1.09, yc - 0.6, XC + 1.25, yc)
    cv.metal(1, XC + 0.535, yc + 1.7, XC + 0.785, yc + 2.3)
    cv.box(core.VIA[1], XC + 0.565, yc + 1.905, XC + 0.755, yc + 2.095)
    cv.metal(2, XC + 0.5, yc + 1.7, XC + 0.82, yk + 21.0)
    cv.stack(1, 3, XC - 0.9, yk + 2.0, XC + 0.1, yk + 3.5)


def draw_half(cv, s, labels, wires):
    """One half in the frame of the tp half (x < 0); s is 'p' or 'n'."""
    lab = lambda t, m, x, y: labels.append(cv.label(t, m, x, y))
    rec = wires if s == "p" else None
    t = "tp" if s == "p" else "tn"

    # tank rail on TopMetal2, 2 um at the top edge and RAIL_W over the capacitors
    cv.metal(7, RAIL_X - 1.0, -3.0, RAIL_X + 1.0, 0.0)
    y_low = band(3) + 1.0
    cv.metal(7, RAIL_X - RAIL_W / 2, y_low, RAIL_X + RAIL_W / 2, -3.0)
    lab(t, 7, RAIL_X, -0.5)

    # tap for the common-mode sense resistor
    cv.metal(7, RAIL_X, -3.0, -88.0, -0.5)
    cv.stack(1, 6, -90.5, -3.0, -88.0, -0.5)
    cv.vias(6, -90.5, -3.0, -88.0, -0.5)
    rs = -53.2
    rhigh(cv, rs, -2.0, 33.8, rot=1)
    cv.metal(1, -88.5, -1.98, -87.15, -1.52)
    cv.box(core.VIA[1], -53.015, -1.845, -52.825, -1.655)
    cv.metal(2, -53.2, Y_VCM[0], -52.6, Y_VCM[1])

    for k in (1, 2, 3):
        yk = band(k)
        w, ng = VARACTOR[k]
        aw = 0.68 + 0.25 * ng + 0.38 * (ng - 1)

        # coupling capacitor under the rail: top plate tank, bottom plate gate
        cv.pcell("cmim", {"w": f"{CC}u", "l": f"{CC}u"}, CC_X, yk)
        nv = cv.vias(6, RAIL_X - RAIL_W / 2, yk + 1.0, RAIL_X + RAIL_W / 2, yk + CC - 1.0)
        if rec is not None:
            run = -0.5 - (yk + CC / 2)
            rec.wire(t, f"rail to CC{s.upper()}{k}, narrow part", 7, 2.5, 2.0)
            rec.wire(t, f"rail to CC{s.upper()}{k}, to the middle of its vias", 7, run - 2.5,
                     RAIL_W)
            rec.vias(t, f"rail to CC{s.upper()}{k} top plate", 6, nv)

        # varactor device: gates down to the gate pad, diffusions and well up to vtune
        yv = yk + 24.0
        cv.pcell("pmos", {"w": f"{w}u", "l": "0.25u", "ng": str(ng)}, XV, yv)
        m1 = gate_bar(cv, XV + 0.34, XV + aw - 0.34, yv - 0.18, ng, 0.63)
        cv.box((14, 0), XV - 0.18, yv - 0.75, XV + aw + 0.18, yv - 0.2)
        cv.metal(1, XV, yk + 20.0, XV + aw, m1[1])
        cv.stack(1, 5, XV, yk + 20.0, XV + aw, yk + 22.8)
        cv.metal(5, CC_X + CC, yk + 20.0, XV + aw, yk + 22.8)
        lab(f"g{s}{k}", 5, XV + 2.0, yk + 21.4)
        cv.metal(1, XV + 0.07, yv + 0.95, XV + aw - 0.07, yv + 3.0)
        cv.pcell("ntap1", {"w": f"{aw - 0.2:.2f}u", "l": "1u"}, XV + 0.1, yv + 2.0)
        cv.box((31, 0), XV - 0.31, yv - 0.31, XV + aw + 0.31, yv + 3.24)
        cv.stack(1, 3, XV + 0.07, yv + 1.3, XV + aw - 0.07, yv + 3.0)

        # gate resistor from vb up to the gate pad
        rhigh(cv, XR, yk + 6.0, 10.6)
        cv.metal(1, XR + 0.02, yk + 16.75, XR + 0.48, yk + 20.8)
        cv.metal(1, XR + 0.02, yk + 20.0, XV, yk + 20.8)
        cv.metal(1, XR + 0.02, yk + 2.0, XR + 0.48, yk + 5.85)
        cv.stack(1, 3, XR - 0.25, yk + 2.0, XR + 0.75, yk + 3.5)

        # start-up clamp of sections 1 and 2: middle diffusion to the gate, gate and outer
        # diffusions to vb
        yc = yk + 8.0
        if k < 3:
            clamp(cv, yk, yc)

        # gate shunt: left diffusion to the gate, right to vb, gate to vts
        ys = yk + 8.0
        cv.pcell("nmos", {"w": "0.5u", "l": "2u", "ng": "1"}, XS, ys)
        cv.box(core.GATPOLY, XS + 0.34, ys + 0.68, XS + 2.34, ys + 1.12)
        cv.box(core.CONT, XS + 1.26, ys + 0.82, XS + 1.42, ys + 0.98)
        cv.metal(1, XS + 1.0, ys + 0.77, XS + 1.7, ys + 1.5)
        cv.vias(1, XS + 1.0, ys + 0.9, XS + 1.7, ys + 1.5)
        cv.metal(2, XS + 1.0, ys + 0.9, X_VTS[1], ys + 1.5)
        cv.metal(1, XS - 0.15, ys - 0.1, XS + 0.23, ys + 0.6)
        cv.box(core.VIA[1], XS - 0.055, ys + 0.155, XS + 0.135, ys + 0.345)
        cv.metal(2, XS - 0.15, ys + 0.1, XS + 0.23, yk + 21.0)
        cv.metal(1, XS + 2.4, yk + 2.0, XS + 2.7, ys + 0.5)
        cv.stack(1, 3, XS + 2.05, yk + 2.0, XS + 3.05, yk + 3.5)

        # substrate tie to the gnd line
        cv.pcell("ptap1", {}, XS + 4.0, ys)
        cv.metal(1, XS + 4.0, ys + 0.09, X_GND[1], ys + 0.69)
        cv.vias(1, X_GND[0], ys - 0.2, X_GND[1], ys + 0.69)
        cv.metal(1, X_GND[0], ys - 0.2, X_GND[1], ys + 0.69)

    # vts and gnd lines from the top section down to the centre's buses
    cv.metal(2, X_VTS[0], Y_VTS[0], X_VTS[1], band(1) + 9.5)
    cv.vias(2, X_VTS[0], Y_VTS[0], X_VTS[1], Y_VTS[1])
    cv.metal(2, X_GND[0], Y_GNDB[0], X_GND[1], band(1) + 8.8)
    cv.vias(2, X_GND[0], Y_GNDC[0], X_GND[1], Y_GNDC[1])
    cv.vias(2, X_GND[0], Y_GNDB[0], X_GND[1], Y_GNDB[1])


def chain(cv, x0, lengths, start_top):
    """Series rhigh segments joined on Metal1 at alternate ends; returns both terminals.

    A terminal is (x, head Metal1 bottom, 'top' or 'bottom').
    """
    ends = []
    at_top = start_top
    for i, seg in enumerate(lengths):
        x = x0 + i * PITCH
        rhigh(cv, x, YB, seg)
        top_head = YB + seg + 0.15
        if i == 0:
            ends.append((x, top_head if at_top else YB - 0.41, "top" if at_top else "bottom"))
        exit_top = not at_top
        if i + 1 < len(lengths):
            if exit_top:
                y1 = min(top_head, YB + lengths[i + 1] + 0.15)
                y2 = max(top_head, YB + lengths[i + 1] + 0.15) + 0.26
            else:
                y1, y2 = YB - 0.41, YB - 0.15
            cv.metal(1, x + 0.02, y1, x + PITCH + 0.48, y2)
        else:
            ends.append((x, top_head if exit_top else YB - 0.41, "top" if exit_top else "bottom"))
        at_top = exit_top
    return ends


def riser(cv, end, y_to):
    """Metal2 from a terminal head to y_to; returns the x range."""
    x, yh, _ = end
    head_via(cv, x, yh)
    cv.metal(2, x + 0.02, min(yh, y_to), x + 0.48, max(yh + 0.26, y_to))
    return (x + 0.02, x + 0.48)


def follower(cv, xm, w):
    """hv NMOS follower with its active top at y = -98.5: gate up, drain and source down.

    Returns the drain and source Metal1 extensions' x ranges and the source via's y range.
    """
    ym = -98.5 - w
    cv.pcell("nmosHV", {"w": f"{w:g}u", "l": "0.5u", "ng": "1"}, xm, ym)
    cv.box((44, 0), xm - 0.27, ym - 0.52, xm + 1.45, ym + w + 1.2)
    cv.box(core.GATPOLY, xm + 0.34, ym + w + 0.18, xm + 0.84, ym + w + 0.62)
    cv.box(core.CONT, xm + 0.51, ym + w + 0.32, xm + 0.67, ym + w + 0.48)
    cv.metal(1, xm + 0.44, ym + w + 0.27, xm + 0.74, -95.0)
    cv.stack(1, 3, xm + 0.3, -96.6, xm + 0.88, -95.0)
    # drain to the avdd bar
    cv.metal(1, xm, Y_AVDD[0], xm + 0.3, ym + 0.3)
    cv.stack(1, 3, xm - 0.3, Y_AVDD[0], xm + 0.3, Y_AVDD[1])
    # source via below the device
    cv.metal(1, xm + 0.88, ym - 1.0, xm + 1.18, ym + 0.5)
    cv.metal(1, xm + 0.78, ym - 1.0, xm + 1.28, ym - 0.4)
    cv.vias(1, xm + 0.78, ym - 1.0, xm + 1.28, ym - 0.4)
    cv.metal(2, xm + 0.78, ym - 1.0, xm + 1.28, ym - 0.4)
    return (xm + 0.78, xm + 1.28), (ym - 1.0, ym - 0.4)


def replica(cv, xr, yr):
    """Replica PMOS in its own well: left diffusion and well on y, right diffusion and gate on vb.

    Returns the y landing (x, y) for the riser from above and the vb via box.
    """
    cv.pcell("pmos", {"w": "1u", "l": "2u", "ng": "1"}, xr, yr)
    cv.box(core.GATPOLY, xr + 0.34, yr - 0.62, xr + 2.34, yr - 0.18)
    cv.box(core.CONT, xr + 1.26, yr - 0.48, xr + 1.42, yr - 0.32)
    cv.box((14, 0), xr - 0.18, yr - 0.8, xr + 2.86, yr - 0.2)
    cv.metal(1, xr + 0.4, yr - 0.53, xr + 2.61, yr - 0.27)
    cv.metal(1, xr + 2.45, yr - 0.53, xr + 2.61, yr)
    cv.metal(1, xr + 1.6, yr - 1.3, xr + 2.61, yr - 0.27)
    cv.vias(1, xr + 1.6, yr - 1.3, xr + 2.61, yr - 0.7)
    cv.metal(2, xr + 1.6, yr - 1.3, xr + 2.61, yr - 0.7)
    cv.pcell("ntap1", {"w": "1u", "l": "1u"}, xr + 0.8, yr + 1.9)
    cv.box((31, 0), xr - 0.31, yr - 0.31, xr + 2.99, yr + 3.14)
    cv.metal(1, xr + 0.07, yr, xr + 0.23, yr + 2.0)
    cv.metal(1, xr + 0.07, yr + 1.6, xr + 1.72, yr + 2.87)
    return (xr + 1.6, xr + 2.61), (yr - 1.3, yr - 0.7)


def filter_cap(cv, side, x, y, tab, island=None):
    """A filter capacitor with its top plate brought out on a TopMetal1 tab above it.

    The tab lands on a Metal5 island with vias down to Metal2. Returns the island box.
    """
    cv.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    cv.metal(6, tab[0], y + side - 0.5, tab[1], YCAP + 4.0)
    x1, x2 = island or tab
    cv.metal(5, x1, YCAP + 1.2, x2, YCAP + 4.0)
    cv.vias(5, x1, YCAP + 1.2, x2, YCAP + 4.0)
    for m in (2, 3, 4):
        cv.metal(m, x1, YCAP + 1.2, x2, YCAP + 4.0)
    for n in (2, 3, 4):
        cv.vias(n, x1, YCAP + 1.2, x2, YCAP + 4.0)
    return (x1, YCAP + 1.2, x2, YCAP + 4.0)


def ground_tab(cv, x1, x2, y_bottom):
    """Metal5 tab from a capacitor's bottom plate down to the bottom gnd bus."""
    cv.metal(5, x1, Y_GNDB[0], x2, y_bottom + 1.0)
    cv.metal(4, x1, Y_GNDB[0], x2, Y_GNDB[1])
    cv.vias(4, x1, Y_GNDB[0], x2, Y_GNDB[1])
    cv.vias(3, x1, Y_GNDB[0], x2, Y_GNDB[1])


def draw_centre(cv, labels):
    """Shared parts on and about the axis: buses, resistor block, followers, replicas, filters."""
    lab = lambda t, m, x, y: labels.append(cv.label(t, m, x, y))

    # section buses across the cell
    for k in (1, 2, 3):
        yk = band(k)
        cv.metal(3, XV, yk + 25.3, -XV, yk + 32.0)
        cv.metal(4, XV, yk + 25.3, -XV, yk + 32.0)
        cv.vias(3, XV, yk + 25.3, -XV, yk + 32.0)
        cv.metal(3, XR - 0.25, yk + 2.0, -XR + 0.25, yk + 3.5)
        lab(f"vb{k}", 3, -20.0, yk + 2.75)
    cv.metal(4, X_VTUNE[0], Y_BOT, X_VTUNE[1], band(1) + 32.0)
    lab("vtune", 4, (X_VTUNE[0] + X_VTUNE[1]) / 2, Y_BOT + 0.5)
    cv.metal(2, -53.2, Y_VCM[0], 53.2, Y_VCM[1])
    lab("vcm", 2, 0.0, (Y_VCM[0] + Y_VCM[1]) / 2)
    cv.metal(3, X_GND[0], Y_GNDC[0], -X_GND[0], Y_GNDC[1])
    cv.metal(3, X_VTS[0], Y_VTS[0], 115.0, Y_VTS[1])
    lab("vts", 3, -40.0, (Y_VTS[0] + Y_VTS[1]) / 2)

    # resistor block: RTS, RB3, RB1, RA2, RA3, RB2 from left to right
    print("varactor: drawing the bias resistor block")
    x0 = -46.0
    plan = [("XRTS", 67.6, True), ("XRB3", 1657.0, False), ("XRB1", 1015.0, False),
            ("XRA2", 575.0, True), ("XRA3", 744.0, True), ("XRB2", 270.6, False)]
    ends = {}
    for name, total, start_top in plan:
        lengths = segments(total)
        need_far = name in ("XRB1", "XRA2", "XRA3")
        if need_far and len(lengths) % 2 == 0:
            lengths = split(total, len(lengths) + 1)
        if name in ("XRB3", "XRB2") and len(lengths) % 2 == 1:
            lengths = split(total, len(lengths) + 1)
        ends[name] = chain(cv, x0, lengths, start_top)
        print(f"varactor: {name} {total:g} um as {len(lengths)} segments of "
              f"{min(lengths):.2f} to {max(lengths):.2f} um")
        x0 += len(lengths) * PITCH
    # RTS: vtune at the top, on the vtune1 bus; vts at the bottom
    x, yh, _ = ends["XRTS"][0]
    head_via(cv, x, yh)
    cv.metal(2, x + 0.02, yh - 0.3, x + 0.48, yh + 0.5)
    cv.vias(2, x + 0.02, yh - 0.3, x + 0.48, yh + 0.5)
    riser(cv, ends["XRTS"][1], Y_VTS[0])
    cv.vias(2, ends["XRTS"][1][0] + 0.02, Y_VTS[0], ends["XRTS"][1][0] + 0.48, Y_VTS[1])
    # RB3: vb3 at its first end, gnd at its last, joined to RB1's gnd end
    xa = riser(cv, ends["XRB3"][0], band(3) + 2.0)
    cv.vias(2, xa[0], band(3) + 2.0, xa[1], band(3) + 3.5)
    xg = riser(cv, ends["XRB3"][1], Y_GNDC[0])
    cv.vias(2, xg[0], Y_GNDC[0], xg[1], Y_GNDC[1])
    xb = ends["XRB1"][0][0]
    cv.metal(1, ends["XRB3"][1][0] + 0.02, YB - 0.41, xb + 0.48, YB - 0.15)
    # RB1: vb1 at its top end
    xa = riser(cv, ends["XRB1"][1], band(1) + 2.0)
    cv.vias(2, xa[0], band(1) + 2.0, xa[1], band(1) + 3.5)
    # RA2 and RA3: vcm at the top, y2 and y3 at the bottom
    for name in ("XRA2", "XRA3"):
        riser(cv, ends[name][0], Y_VCM[1])
    # RB2: gnd and vb2 at the bottom
    xg = riser(cv, ends["XRB2"][0], Y_GNDC[0])
    cv.vias(2, xg[0], Y_GNDC[0], xg[1], Y_GNDC[1])
    xa = riser(cv, ends["XRB2"][1], band(2) + 3.5)
    cv.vias(2, xa[0], band(2) + 2.0, xa[1], band(2) + 3.5)

    # followers and replicas
    print("varactor: drawing the followers and replicas")
    sx, sy = follower(cv, -30.0, 4.0)
    cv.vias(2, sx[0], sy[0], sx[1], sy[1])
    cv.metal(3, X_VB1[0], sy[0], sx[1], sy[1])
    cv.vias(2, X_VB1[0], sy[0], X_VB1[1], sy[1])
    sx, sy = follower(cv, -0.59, 10.0)
    cv.vias(2, sx[0], sy[0], sx[1], sy[1])
    cv.metal(3, sx[0], sy[0], X_VB2[1], sy[1])
    cv.vias(2, X_VB2[0], sy[0], X_VB2[1], sy[1])
    vb2_jog = sy
    sx, sy = follower(cv, 10.0, 2.0)
    cv.metal(2, sx[0], band(3) + 2.0, sx[1], sy[1])
    cv.vias(2, sx[0], band(3) + 2.0, sx[1], band(3) + 3.5)
    cv.metal(3, -31.0, Y_AVDD[0], 12.0, Y_AVDD[1])
    cv.vias(3, X_AVDD[0], Y_AVDD[0], X_AVDD[1], Y_AVDD[1])
    cv.metal(4, X_AVDD[0], Y_BOT, X_AVDD[1], Y_AVDD[1])
    lab("avdd", 4, (X_AVDD[0] + X_AVDD[1]) / 2, Y_BOT + 0.5)

    # replicas under the ends of RA2 and RA3
    yr = vb2_jog[0] + 1.3
    rx, ry = replica(cv, ends["XRA2"][1][0] - 0.5, yr)
    cv.vias(2, rx[0], vb2_jog[0], rx[1], vb2_jog[1])
    riser(cv, ends["XRA2"][1], yr + 1.8)
    cv.box(core.VIA[1], ends["XRA2"][1][0] + 0.155, yr + 1.95, ends["XRA2"][1][0] + 0.345,
           yr + 2.14)
    lab("y2", 1, ends["XRA2"][1][0] + 0.25, yr + 2.4)
    rx, ry = replica(cv, ends["XRA3"][1][0] - 0.5, yr)
    cv.metal(2, rx[0], band(3) + 2.0, rx[1], ry[1])
    cv.vias(2, rx[0], band(3) + 2.0, rx[1], band(3) + 3.5)
    riser(cv, ends["XRA3"][1], yr + 1.8)
    cv.box(core.VIA[1], ends["XRA3"][1][0] + 0.155, yr + 1.95, ends["XRA3"][1][0] + 0.345,
           yr + 2.14)
    lab("y3", 1, ends["XRA3"][1][0] + 0.25, yr + 2.4)

    # substrate ties of the followers, up to the centre gnd bus
    # The tie beside the middle follower keeps the top of its 10 um finger within the 20 um of
    # LU.b, which the two lower ties miss.
    for xt, yt in ((-20.0, -116.0), (16.0, -116.0), (4.0, -104.0)):
        cv.pcell("ptap1", {}, xt, yt)
        cv.metal(1, xt, yt, xt + 0.78, yt + 1.0)
        cv.vias(1, xt, yt + 0.4, xt + 0.78, yt + 1.0)
        cv.metal(2, xt, Y_GNDC[1], xt + 0.78, yt + 0.4)
        cv.vias(2, xt, Y_GNDC[0], xt + 0.78, Y_GNDC[1])

    # filter capacitors along the bottom, top plates up to their bias nodes
    print("varactor: drawing the filter capacitors")
    isl = filter_cap(cv, 73.0, -136.5, YCAP - 73.0, (-68.0, -64.0))
    cv.metal(3, isl[0], isl[1], X_VB1[1], isl[3])
    cv.metal(2, X_VB1[0], isl[1], X_VB1[1], band(1) + 3.5)
    cv.vias(2, X_VB1[0], isl[1], X_VB1[1], isl[3])
    cv.vias(2, X_VB1[0], band(1) + 2.0, X_VB1[1], band(1) + 3.5)
    ground_tab(cv, -105.0, -95.0, YCAP - 73.0 - 0.6)
    # CF2 as two halves with one top-plate tab across both
    cv.pcell("cmim", {"w": f"{CF2_HALF}u", "l": f"{CF2_HALF}u"}, -1.0 - CF2_HALF,
             YCAP - CF2_HALF)
    isl = filter_cap(cv, CF2_HALF, 1.0, YCAP - CF2_HALF, (-40.0, 40.0), (34.0, 40.0))
    cv.metal(2, isl[0], isl[1], X_VB2[1], isl[3])
    cv.metal(2, X_VB2[0], isl[1], X_VB2[1], band(2) + 3.5)
    cv.vias(2, X_VB2[0], band(2) + 2.0, X_VB2[1], band(2) + 3.5)
    ground_tab(cv, -30.0, -20.0, YCAP - CF2_HALF - 0.6)
    ground_tab(cv, 20.0, 30.0, YCAP - CF2_HALF - 0.6)
    isl = filter_cap(cv, 41.0, 63.5, YCAP - 41.0, (80.0, 84.0))
    cv.metal(2, 80.0, isl[1], 84.0, band(3) + 3.5)
    cv.metal(3, 80.0, band(3) + 2.0, 88.75, band(3) + 3.5)
    cv.vias(2, 80.0, band(3) + 2.0, 84.0, band(3) + 3.5)
    ground_tab(cv, 70.0, 78.0, YCAP - 41.0 - 0.6)
    isl = filter_cap(cv, 18.0, 106.5, YCAP - 18.0, (110.0, 114.0))
    cv.metal(2, 110.0, Y_VTS[1], 114.0, isl[3])
    cv.vias(2, 110.0, Y_VTS[0], 114.0, Y_VTS[1])
    ground_tab(cv, 112.0, 118.0, YCAP - 18.0 - 0.6)
    cv.metal(3, -137.0, Y_GNDB[0], 125.0, Y_GNDB[1])
    lab("gnd", 3, -130.0, (Y_GNDB[0] + Y_GNDB[1]) / 2)


def build(out=None, schematic=SCHEMATIC):
    """Draw the varactor; returns (layout, wires, labels). Writes GDS when out is given."""
    pya = core.load_kit()
    check_sizes(read_schematic(schematic))
    print("varactor: the schematic's sizes match the drawing")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("varactor")
    root = core.Canvas(pya, layout, top)
    wires = core.Sense()
    labels = []
    print("varactor: drawing the tp half")
    draw_half(root, "p", labels, wires)
    print("varactor: drawing the tn half, mirrored")
    draw_half(root.frame(pya.DTrans.M90), "n", labels, wires)
    print("varactor: drawing the centre")
    draw_centre(root, labels)
    core.check_labels(pya, layout, top, labels)
    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        layout.write(out)
        b = top.dbbox()
        print(f"varactor: wrote {out}, {b.width():.1f} by {b.height():.1f} um "
              f"(x {b.left:.1f} to {b.right:.1f}, y {b.bottom:.1f} to {b.top:.1f})")
    return layout, wires, labels


def wire_table(wires):
    """Tank wiring of the tp half from its label to each coupling capacitor's top plate."""
    print()
    print("Tank wiring, tp half (the tn half is its mirror image). Kit values: TopMetal2 "
          f"{core.RSH[7]} ohm/sq, TopVia2 {core.RVIA[6]} ohm a cut.")
    print(f"{'part':58s} {'ohm':>8s}")
    for what, ohms in wires.paths.get("tp", []):
        print(f"{what:58s} {ohms:8.4f}")
    rows = wires.paths.get("tp", [])
    for k in (1, 2, 3):
        total = sum(o for w, o in rows if f"CCP{k}" in w)
        print(f"{'total to CCP' + str(k):58s} {total:8.4f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/varactor.gds")
    ap.add_argument("--wires", action="store_true", help="print only the tank wiring table")
    args = ap.parse_args()
    _, wires, _ = build(None if args.wires else args.out)
    wire_table(wires)


if __name__ == "__main__":
    main()
