#!/usr/bin/env python3
"""CCNF core layout"""

import argparse
import math
import os
import sys

# Kit sheet and via resistances, typical values from the kit's interconnect technology file
# for parasitic extraction (conductors and vias). Ohm per square and ohm per cut.
RSH = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
RVIA = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
MNAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1",
         7: "TopMetal2"}
VNAME = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4", 5: "TopVia1", 6: "TopVia2"}

# GDS layers of the kit
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT = 25
GATPOLY = (5, 0)
CONT = (6, 0)

# via size, space, enclosure by the metal below and by the metal above
# Vias of the lower levels keep the array space (V1.b1, Vn.b1), since most arrays exceed 3 by 3.
VIARULE = {
    1: (0.19, 0.29, 0.05, 0.05),
    2: (0.19, 0.29, 0.05, 0.05),
    3: (0.19, 0.29, 0.05, 0.05),
    4: (0.19, 0.29, 0.05, 0.05),
    5: (0.42, 0.50, 0.10, 0.42),
    6: (0.90, 1.06, 0.50, 0.50),
}

GRID = 0.005

# floorplan of the p half, left of x = 0, whose mirror image is the n half
XC = -85.0      # axis of the half, through Q1, Q3 and the middle of Rf2
YQ = 31.8       # Q1 emitter line
YCAP = 23.0     # C1 and Cf, clear of the tap force plate below them
YRAIL = 60.0    # avdd rail on TopMetal2, clear of C1's top plate, which is the tank
TILE = 7.51     # pitch of the cluster's rotated npn tiles, 0.4 um between pSD rings

# Rows that follow Rt's length, set by plan()
RT = None       # Rt's PCell parameters
YT = None       # origin of Rt; its top head stays under the F force plate
FOOT = None     # foot bus, bottom and top
YCL = None      # middle of the D and Q3 cluster
YMF = None      # origin of the footer Mf


def plan(rt_l):
    """Place Rt, the foot bus, the cluster and the footer for Rt's length."""
    global RT, YT, FOOT, YCL, YMF
    RT = rppd_params(40.0, rt_l)
    YT = snap(-3.58 - rt_l)
    FOOT = (snap(YT - 6.1), snap(YT - 0.9))
    YCL = snap(FOOT[0] - 14.5)
    YMF = snap(FOOT[0] - 12.5)


# The floorplan is drawn for these schematic sizes. Rt's length is read from the schematic and
# moves the rows below it; any other size that differs stops the script.
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "core.sp")
DRAWN = {
    "XRf1": ("rppd", {"w": 40.0, "l": 3.58}),
    "XRf2": ("rppd", {"w": 120.0, "l": 14.5}),
    "XRt": ("rppd", {"w": 40.0, "l": None}),
    "XRc": ("rppd", {"w": 10.0, "l": 1.65}),
    "XRct": ("rppd", {"w": 4.0, "l": 22.8}),
    "XRj": ("rhigh", {"w": 0.5, "l": 6.66}),
    "XC1": ("cap_cmim", {"w": 35.0, "l": 35.0}),
    "XCf": ("cap_cmim", {"w": 35.0, "l": 35.0}),
    "XCct": ("cap_cmim", {"w": 35.0, "l": 35.0}),
    "XCb": ("cap_cmim", {"w": 36.5, "l": 36.5}),
    "XCd": ("cap_cmim", {"w": 20.0, "l": 20.0}),
    "XMf": ("sg13_lv_nmos", {"w": 200.0, "l": 0.13, "ng": 20}),
    "XQ1": ("npn13G2", {"nx": 8}),
    "XQ3": ("npn13G2", {"nx": 2}),
    "XD": ("npn13G2", {"nx": 10}),
}
UNIT = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def _um(text):
    """A SPICE length in um ('40u' is 40, '0.13u' is 0.13)."""
    t = text.strip().lower()
    if t and t[-1] in UNIT:
        return float(t[:-1]) * UNIT[t[-1]]
    return float(t) * 1e6


def read_schematic(path=SCHEMATIC, cell="core"):
    """Instance lines of a subcircuit: name -> (model, {param: value})."""
    if not os.path.isfile(path):
        raise SystemExit(f"{cell}: there is no schematic {path}")
    devices = {}
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].split("$")[0].strip()
        low = line.lower()
        if low.startswith(f".subckt {cell} "):
            inside = True
            continue
        if low.startswith(".ends"):
            inside = False
        if not inside or not low.startswith("x"):
            continue
        toks = line.split()
        params = {}
        nodes = []
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = v
            else:
                nodes.append(t)
        devices[toks[0]] = (nodes[-1], params)
    if not devices:
        raise SystemExit(f"{cell}: no instances of {cell} found in {path}")
    return devices


def drawn_sizes(devices):
    """Check the schematic against DRAWN; returns Rt's length in um."""
    rt_l = None
    for prefix, (model, want) in DRAWN.items():
        names = [n for n in devices if n[:len(prefix)] == prefix
                 and n[len(prefix):].rstrip("0123456789") in ("p", "n", "")]
        if not names:
            raise SystemExit(f"core: the schematic has no {prefix} instance")
        for name in names:
            got_model, params = devices[name]
            if got_model != model:
                raise SystemExit(f"core: {name} is {got_model}, drawn as {model}")
            for k, v in want.items():
                if k == "nx":
                    got = int(params.get("nx", "1"))
                elif k == "ng":
                    got = int(params.get("ng", "1"))
                else:
                    got = _um(params[k])
                if v is None:
                    if rt_l is not None and abs(got - rt_l) > 1e-6:
                        raise SystemExit(f"core: the two Rt differ in {k}")
                    rt_l = got
                elif abs(got - v) > 1e-6:
                    raise SystemExit(f"core: {name} has {k}={got}, and the layout is drawn for {v}")
    return rt_l


def rppd_params(w, l):
    return {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}


RF1 = rppd_params(40.0, 3.58)
RF2 = rppd_params(120.0, 14.5)
RC = rppd_params(10.0, 1.65)
RCT = rppd_params(4.0, 22.8)
RJ = rppd_params(0.5, 6.66)
C35 = {"w": "35u", "l": "35u"}
CB = {"w": "36.5u", "l": "36.5u"}
CD = {"w": "20u", "l": "20u"}
MF = {"w": "200u", "l": "0.13u", "ng": "20"}

# Currents at typical. Q3's follows from the 0.3 V drop across the 1.5 kohm Rct that both halves
# share. The architecture's hand figure of 500 uA would need 1.5 V there.
I_D = 50e-6
I_Q3 = 100e-6
I_E1 = 3.2e-3
RF2_OHM = 32.0


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Sense:
    """Series resistance of the sense paths, built up while drawing."""

    def __init__(self):
        self.paths = {}
        self.shared = {}

    def add(self, net, what, ohms):
        self.paths.setdefault(net, []).append((what, ohms))

    def wire(self, net, what, m, length, width):
        self.add(net, f"{what}: {MNAME[m]} {length:.1f} um by {width:.2f} um",
                 RSH[m] * length / width)

    def vias(self, net, what, n, count):
        if count <= 0:
            raise ValueError(f"no {VNAME[n]} drawn on the {net} sense path at {what}")
        self.add(net, f"{what}: {count} x {VNAME[n]}", RVIA[n] / count)

    def plate(self, net, what, rsh, height, feed, head):
        """Spread of a force plate that feeds a head of width head from a centred feed.

        Current leaks uniformly into the head, so the plate drops most at the head's ends. A
        sense tab in the middle reads the head's mean potential plus (rsh / height) * 2 L^3 /
        (3 head^2) times the current, with L = (head - feed) / 2; that factor is returned as an
        equivalent shared resistance.
        """
        side = (head - feed) / 2
        ohms = rsh / height * 2 * side ** 3 / (3 * head ** 2)
        self.shared.setdefault(net, []).append((what, ohms))

    def total(self, net):
        return sum(o for _, o in self.paths.get(net, []))


class Canvas:
    """Drawing in one frame of the top cell; all numbers in um."""

    def __init__(self, db, layout, cell, trans=None):
        self.db = db
        self.layout = layout
        self.cell = cell
        self.trans = trans if trans is not None else db.DTrans()

    def frame(self, trans):
        return Canvas(self.db, self.layout, self.cell, self.trans * trans)

    def _layer(self, ld):
        return self.layout.layer(ld[0], ld[1])

    def box(self, ld, x1, y1, x2, y2):
        b = self.db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)),
                         snap(max(y1, y2)))
        self.cell.shapes(self._layer(ld)).insert(b.transformed(self.trans))
        return b

    def metal(self, m, x1, y1, x2, y2):
        return self.box(METAL[m], x1, y1, x2, y2)

    def vias(self, n, x1, y1, x2, y2):
        """Fill the overlap of metals n and n+1 with vias; returns the count."""
        size, space, enc_lo, enc_hi = VIARULE[n]
        enc = max(enc_lo, enc_hi)
        x1, x2 = min(x1, x2) + enc, max(x1, x2) - enc
        y1, y2 = min(y1, y2) + enc, max(y1, y2) - enc
        pitch = size + space
        nx = int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1 if x2 - x1 >= size else 0
        ny = int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1 if y2 - y1 >= size else 0
        if nx <= 0 or ny <= 0:
            return 0
        # Centre the array on the grid, so that mirrored halves stay identical.
        x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                xa = x0 + i * pitch
                ya = y0 + j * pitch
                self.box(VIA[n], xa, ya, xa + size, ya + size)
        return nx * ny

    def stack(self, lo, hi, x1, y1, x2, y2):
        """Metals lo to hi on one box, with full via arrays between; returns the counts."""
        counts = {}
        for m in range(lo, hi + 1):
            self.metal(m, x1, y1, x2, y2)
        for n in range(lo, hi):
            counts[n] = self.vias(n, x1, y1, x2, y2)
        return counts

    def pcell(self, name, params, x=0.0, y=0.0, rot=0, mirror=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {name} could not be made")
        t = self.trans * self.db.DTrans(rot, mirror, x, y)
        self.cell.insert(self.db.DCellInstArray(cell.cell_index(), t))
        return cell

    def label(self, text, m, x, y):
        p = self.trans * self.db.DPoint(snap(x), snap(y))
        layer = self.layout.layer(METAL[m][0], TEXT)
        self.cell.shapes(layer).insert(self.db.DText(text, self.db.DTrans(p.x, p.y)))
        return (text, m, p.x, p.y)


# npn13G2 tile: the PCell with its collector, base and emitter straps, in the PCell's frame
def npn_tile(cv, nx, diode=False, long_emitter=False):
    """Draw one npn13G2 with plates: C above (M2), B below (M2), E strip strapped on M3.

    Returns the extent and the via counts. A diode-connected tile joins C and B with M2 bars
    round both ends of the emitter strip. A long emitter carries the strip on Metal2 to both ends
    of the tile, for more Via2 on a small device.
    """
    cv.pcell("npn13G2", {"Nx": nx})
    st = 1.85 * (nx - 1)
    x0, x1 = -3.35, st + 3.35
    # collector strip M1 y 1.02..1.46, base strip M1 y -1.26..-1.02, emitter M2 y -0.785..0.77
    # Plates stay narrow, which keeps the tank and id nets' capacitance down.
    cv.metal(2, x0, 1.02, x1, 2.0)
    cv.vias(1, -0.925, 1.02, st + 0.925, 1.46)
    cv.metal(2, x0, -2.0, x1, -1.03)
    # The base strip is only 0.24 um tall, so its via row is placed by hand.
    n = int((st + 1.95 - 0.1 - 0.19) / 0.48) + 1
    xs = -0.975 + (st + 1.95 - ((n - 1) * 0.48 + 0.19)) / 2
    for i in range(n):
        xa = xs + i * 0.48
        cv.box(VIA[1], xa, -1.235, xa + 0.19, -1.045)
    ex0, ex1 = (-3.0, st + 3.0) if long_emitter else (-0.925, st + 0.925)
    cv.metal(2, ex0, -0.785, ex1, 0.77)
    cv.metal(3, ex0, -0.785, ex1, 0.77)
    ne = cv.vias(2, ex0, -0.785, ex1, 0.77)
    if diode:
        cv.metal(2, x0, -2.0, -1.2, 2.0)
        cv.metal(2, st + 1.2, -2.0, x1, 2.0)
    return {"stretch": st, "x0": x0, "x1": x1, "emitter_vias": ne, "pcell_via1": 8 * nx}


def rppd_heads(cv, x, y, w, l):
    """Via1 rows on both heads of an rppd at (x, y) with body w by l; returns the counts."""
    nb = cv.vias(1, x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
    nt = cv.vias(1, x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
    return nb, nt


def cmim_frame(x, y, w):
    """Plates of a cmim of side w at (x, y): MIM, bottom plate Metal5, top plate TopMetal1."""
    return {"mim": (x, y, x + w, y + w), "m5": (x - 0.6, y - 0.6, x + w + 0.6, y + w + 0.6),
            "tm1": (x + 0.49, y + 0.49, x + w - 0.49, y + w - 0.49)}


def draw_half(cv, s, sense, labels):
    """One half of the core in the frame of the p half (x < 0); s is 'p' or 'n'.

    From the top down: Rc over the Q1 pair with C1 on its outer side and Cf on its inner side,
    then Rf1, Rf2 and Rt in a stack, and at the bottom the D and Q3 cluster between Cb and Cd.
    """
    lab = lambda t, m, x, y: labels.append(cv.label(t, m, x, y))
    rec = sense if s == "p" else None

    # Rf2, the sense resistor, in the middle of the stack
    x2 = XC - 60.0
    cv.pcell("rppd", RF2, x2, 0.0)
    rppd_heads(cv, x2, 0.0, 120.0, 14.5)
    # Head straps stay narrow but under the sense tabs, to keep F and tap light.
    # D's cathode and Q3's emitter reach Rf2's two heads by their own wires, the sense wires,
    # apart from the force plates that carry Q1's emitter current.
    fx0, fx1 = XC + 1.5, XC + 9.5       # F sense wire
    tx0, tx1 = XC - 9.5, XC - 1.5       # tap sense wire
    cv.metal(2, x2 + 0.02, -1.5, x2 + 119.98, -0.08)        # bottom head strap, F
    cv.metal(2, fx0, -1.5, fx1, 3.0)
    cv.metal(2, x2 + 0.02, 14.58, x2 + 119.98, 16.3)        # top head strap, tap
    cv.metal(2, tx0, 11.5, tx1, 16.3)

    # Rt, the tail resistor, below Rf2
    xt = XC - 20.0
    yt = YT
    cv.pcell("rppd", RT, xt, yt)
    rppd_heads(cv, xt, yt, 40.0, -3.58 - yt)
    cv.metal(2, xt + 0.02, -4.2, xt + 39.98, -2.9)          # top head strap, F
    cv.metal(2, xt + 0.02, yt - 1.8, xt + 39.98, yt + 0.1)  # bottom head strap, foot

    # Rf1, the upper sense part, above Rf2
    y1 = 22.0
    cv.pcell("rppd", RF1, xt, y1)
    rppd_heads(cv, xt, y1, 40.0, 3.58)
    cv.metal(2, xt + 0.02, 20.6, xt + 39.98, 21.95)         # bottom head strap, tap
    cv.metal(2, xt + 0.02, 25.66, xt + 39.98, 26.9)         # top head strap, e1

    # F force plate between Rf2 and Rt
    # Metal4 doubles Metal3; they are stitched over the two straps, where the current enters.
    cv.metal(3, XC - 66.0, -4.2, XC + 60.0, -0.5)
    cv.metal(4, XC - 66.0, -4.2, XC + 60.0, -0.5)
    cv.vias(3, x2 + 0.02, -1.5, x2 + 119.98, -0.5)
    cv.vias(3, xt + 0.02, -4.2, xt + 39.98, -2.9)
    cv.vias(2, x2 + 0.02, -1.5, x2 + 119.98, -0.5)
    cv.vias(2, xt + 0.02, -4.2, xt + 39.98, -2.9)
    lab("f" + s, 4, XC - 40.0, -2.3)
    if rec is not None:
        rec.plate("f", "F plate, Metal3 and Metal4, Rf2 to Rt", RSH[3] / 2, 3.7, 40.0, 120.0)

    # tap force plate between Rf1 and Rf2
    cv.metal(3, XC - 66.0, 15.4, XC + 60.0, 21.95)
    cv.metal(4, XC - 66.0, 15.4, XC + 60.0, 21.95)
    cv.vias(3, x2 + 0.02, 15.4, x2 + 119.98, 16.3)
    cv.vias(3, XC - 66.0, 20.6, XC + 60.0, 21.95)
    cv.vias(2, x2 + 0.02, 15.4, x2 + 119.98, 16.3)
    cv.vias(2, xt + 0.02, 20.6, xt + 39.98, 21.95)
    lab("tap" + s, 4, XC - 40.0, 18.5)
    if rec is not None:
        rec.plate("tap", "tap plate, Metal3 and Metal4, Rf1 to Rf2", RSH[3] / 2, 6.55, 40.0,
                  120.0)

    # foot bus from Rt to the footer at the centre line
    cv.metal(3, XC - 20.0, FOOT[0], 0.0, FOOT[1])
    cv.metal(4, XC - 20.0, FOOT[0], 0.0, FOOT[1])
    cv.vias(3, XC - 20.0, FOOT[0], XC + 20.0, FOOT[1])
    cv.vias(3, -6.0, FOOT[0], -0.5, FOOT[1])
    cv.vias(2, xt + 0.02, yt - 1.8, xt + 39.98, FOOT[1])

    # Q1 pair above the stack, emitters on YQ
    xa = XC - 16.6
    for xo in (xa, xa + 20.25):
        npn_tile(cv.frame(cv.db.DTrans(xo, YQ)), 8)
    qx0, qx1 = xa - 3.35, xa + 20.25 + 16.3
    # emitter strap across the pair
    cv.metal(3, xa - 0.925, YQ - 0.785, xa + 20.25 + 13.875, YQ + 0.77)
    # base plate join and the tp plate on Metal3
    cv.metal(2, XC - 24.0, YQ - 2.0, qx1, YQ - 1.03)
    # collector plate join
    cv.metal(2, qx0, YQ + 1.02, qx1, YQ + 2.0)

    # tp stack from the base plate to C1's top plate
    cv.metal(2, XC - 24.0, YQ - 4.5, XC - 20.3, YQ - 1.03)
    cv.metal(3, XC - 24.0, YQ - 4.5, XC - 20.3, YQ - 1.25)
    cv.vias(2, XC - 24.0, YQ - 4.5, XC - 20.3, YQ - 1.25)
    cv.metal(4, XC - 24.0, YQ - 4.5, XC - 20.3, YQ - 1.25)
    cv.metal(5, XC - 24.0, YQ - 4.5, XC - 20.3, YQ - 1.25)
    cv.metal(6, XC - 26.0, YQ - 4.5, XC - 20.3, YQ - 1.25)
    for n in (3, 4, 5):
        cv.vias(n, XC - 24.0, YQ - 4.5, XC - 20.3, YQ - 1.25)

    # e1 plate from the emitter strap down to Rf1's top head
    cv.metal(4, XC - 19.9, 25.66, XC + 24.0, YQ + 0.77)
    cv.metal(3, xt + 0.02, 25.66, xt + 39.98, 26.6)
    cv.vias(2, xt + 0.02, 25.66, xt + 39.98, 26.6)
    cv.vias(3, xt + 0.02, 25.66, xt + 39.98, 26.6)
    cv.vias(3, xa - 0.925, YQ - 0.785, xa + 20.25 + 13.875, YQ + 0.77)
    lab("e1" + s, 4, XC, 28.0)

    # C1 on the outer side: top plate tp, bottom plate e1
    c1 = cmim_frame(XC - 60.1, YCAP, 35.0)
    cv.pcell("cmim", C35, XC - 60.1, YCAP)
    cv.metal(3, XC - 40.0, YQ - 0.785, xa - 0.925, YQ + 0.77)
    cv.metal(4, XC - 40.0, YQ - 0.785, XC - 24.9, YQ + 0.77)
    cv.vias(3, XC - 40.0, YQ - 0.785, XC - 24.9, YQ + 0.77)
    cv.vias(4, XC - 40.0, YQ - 0.785, XC - 24.9, YQ + 0.77)

    # Cf on the inner side: top plate e1, bottom plate cj
    cv.pcell("cmim", C35, XC + 25.1, YCAP)
    cv.metal(3, xa + 20.25 + 13.875, YQ - 0.785, XC + 24.0, YQ + 0.77)
    cv.metal(3, XC + 20.3, YQ - 4.0, XC + 24.0, YQ + 4.0)
    cv.metal(4, XC + 20.3, YQ - 4.0, XC + 24.0, YQ + 4.0)
    cv.metal(5, XC + 20.3, YQ - 4.0, XC + 24.0, YQ + 4.0)
    cv.metal(6, XC + 20.3, YQ - 4.0, XC + 26.0, YQ + 4.0)
    for n in (3, 4, 5):
        cv.vias(n, XC + 20.3, YQ - 4.0, XC + 24.0, YQ + 4.0)

    # Rc over the Q1 pair, and the avdd stack
    yr = YQ + 4.85
    cv.pcell("rppd", RC, XC - 5.0, yr)
    rppd_heads(cv, XC - 5.0, yr, 10.0, 1.65)
    cv.metal(2, XC - 4.98, YQ + 1.9, XC + 4.98, yr - 0.08)
    cv.stack(2, 7, XC - 5.0, yr + 1.7, XC + 5.0, yr + 5.0)
    cv.metal(7, XC - 5.0, yr + 1.7, XC + 5.0, YRAIL + 3.0)
    lab("c" + s, 2, XC, YQ + 2.5)

    # sense tabs on Rf2's heads, reached over the resistor body
    cv.metal(3, fx0, -0.2, fx1, 5.0)
    nf2 = cv.vias(2, fx0, -0.2, fx1, 3.0)
    cv.metal(4, fx0, 0.0, fx1, 5.0)
    nf3 = cv.vias(3, fx0, 0.0, fx1, 5.0)
    cv.metal(5, fx0, YCL + 9.8, fx1, 5.0)
    nf4 = cv.vias(4, fx0, 0.0, fx1, 5.0)
    cv.metal(3, tx0, 9.5, tx1, 15.1)
    nt2 = cv.vias(2, tx0, 11.5, tx1, 15.1)
    cv.metal(4, tx0, 9.5, tx1, 14.9)
    nt3 = cv.vias(3, tx0, 9.5, tx1, 14.9)
    cv.metal(5, tx0, YCL + 7.0, tx1, 14.9)
    nt4 = cv.vias(4, tx0, 9.5, tx1, 14.9)

    # D and Q3 cluster: D1 D2 D3 Q3 D4 D5 D6, each tile turned by 90 degrees
    # The row lies on the axis of the Q1 pair and about 61 um from it, so that D's centroid and Q3
    # lie at the same distance from Q1's heat and the row's ends are at most 4 um farther.
    yd = YCL - 8.325            # origin of the Nx=10 tiles
    yq3 = YCL - 0.925           # origin of Q3
    d_tiles = []
    for k in (-3, -2, -1, 1, 2, 3):
        xo = XC + k * TILE + 0.225
        d_tiles.append(npn_tile(cv.frame(cv.db.DTrans(1, False, xo, yd)), 10, diode=True))
        # join the rings to the next tile's at the bottom end
        if k in (-3, -2, 1, 2):
            cv.metal(2, xo + 1.9, yd - 3.35, xo + TILE - 1.9, yd - 1.2)
    xq = XC + 0.225
    q3 = npn_tile(cv.frame(cv.db.DTrans(1, False, xq, yq3)), 2, long_emitter=True)
    # Q3's base plate to D4's ring, and the top bar that joins the two D groups
    cv.metal(2, xq + 1.9, yq3 - 1.0, xq + TILE - 1.9, yq3 + 3.0)
    cv.metal(2, XC - 26.0, yd + 17.85, XC + 26.0, yd + 20.0)
    lab("id" + s, 2, XC + 15.0, yd + 19.0)

    # D emitters on Metal3 straps, joined by a Metal4 bar at the top
    bar_y0, bar_y1 = YCL + 7.0, YCL + 9.2
    cv.metal(4, XC - 26.0, bar_y0, XC + 48.0, bar_y1)
    n_bar3 = 0
    for k in (-3, -2, -1, 1, 2, 3):
        xo = XC + k * TILE + 0.225
        n_bar3 += cv.vias(3, xo - 0.77, bar_y0, xo + 0.785, bar_y1)
    nbar4 = cv.vias(4, tx0, bar_y0, tx1, bar_y1)

    # Q3 emitter: wide Metal3 from the emitter strip up to the F sense wire
    cv.metal(3, XC - 3.3, yq3 - 3.0, XC + 3.3, YCL + 14.0)
    cv.metal(3, XC - 3.3, YCL + 9.8, fx1, YCL + 14.0)
    cv.metal(4, XC - 0.8, YCL + 9.8, fx1, YCL + 14.0)
    nq3 = cv.vias(3, XC - 0.8, YCL + 9.8, fx1, YCL + 14.0)
    nq4 = cv.vias(4, fx0, YCL + 9.8, fx1, YCL + 14.0)

    # tp stack under Q3, and the TopMetal2 wire to C1's top plate
    cv.metal(2, xq - 2.0, YCL - 11.6, xq - 1.02, yq3)
    ts = cv.stack(2, 6, XC - 3.3, YCL - 11.6, XC + 3.3, YCL - 5.6)
    cv.metal(7, XC - 3.3, YCL - 11.6, XC + 3.3, YCL - 5.6)
    cv.vias(6, XC - 3.3, YCL - 11.6, XC + 3.3, YCL - 5.6)
    cv.metal(7, XC - 27.6, YCL - 11.6, XC + 3.3, YCL - 9.6)
    cv.metal(7, XC - 27.6, YCL - 11.6, XC - 25.6, YCAP + 7.0)
    cv.metal(7, XC - 34.0, YCAP + 0.6, XC - 25.6, YCAP + 7.0)
    cv.vias(6, XC - 34.0, c1["tm1"][1], c1["tm1"][2], YCAP + 7.0)
    lab("t" + s, 7, XC - 30.0, YCAP + 4.0)

    # Cb at the bottom left, between the tap and F force plates
    xcb, ycb = XC - 63.6, YCL - 25.4
    cb = cmim_frame(xcb, ycb, 36.5)
    cv.pcell("cmim", CB, xcb, ycb)
    cv.metal(5, cb["m5"][0], cb["m5"][3], XC - 57.0, -0.6)
    cv.vias(4, cb["m5"][0], -4.2, XC - 57.0, -0.6)
    cv.metal(6, XC - 63.1, cb["tm1"][3] - 1.0, XC - 60.5, 13.0)
    cv.metal(5, XC - 63.2, 8.9, XC - 60.4, 13.1)
    cv.vias(5, XC - 63.1, 8.9, XC - 60.5, 13.0)
    cv.metal(4, XC - 66.0, 8.9, XC - 60.4, 21.95)
    cv.vias(4, XC - 63.2, 8.9, XC - 60.4, 13.1)

    # Cd at the right of the cluster: top plate id, bottom plate tap
    xcd, ycd = XC + 27.2, YCL - 11.4
    cd = cmim_frame(xcd, ycd, 20.0)
    cv.pcell("cmim", CD, xcd, ycd)
    cv.vias(4, cd["m5"][0], bar_y0, cd["m5"][2], bar_y1)
    cv.metal(6, cd["tm1"][0], YCL - 16.5, cd["tm1"][2], cd["tm1"][1] + 1.0)
    cv.stack(2, 5, cd["tm1"][0], YCL - 16.5, cd["tm1"][2], YCL - 12.6)
    cv.vias(5, cd["tm1"][0], YCL - 16.5, cd["tm1"][2], YCL - 12.6)
    cv.metal(2, XC + 19.0, YCL - 16.5, cd["tm1"][2], yd - 2.0)

    if rec is not None:
        # tap sense path: D emitters to the top head of Rf2, carrying I_D
        d = d_tiles[0]
        rec.vias("tap", "D emitter fingers (PCell), six devices", 1, 6 * d["pcell_via1"])
        rec.vias("tap", "D emitter strips to straps, six devices", 2,
                 6 * d["emitter_vias"])
        rec.wire("tap", "D straps, half length, six in parallel", 3, 8.3, 6 * 1.555)
        rec.vias("tap", "straps to bar", 3, n_bar3)
        rec.wire("tap", "bar, mean run to the sense wire", 4, 10.0, bar_y1 - bar_y0)
        rec.vias("tap", "bar to sense wire", 4, nbar4)
        rec.wire("tap", "sense wire", 5, 14.9 - bar_y0, tx1 - tx0)
        rec.vias("tap", "sense wire to tab", 4, nt4)
        rec.vias("tap", "tab, Metal4 to Metal3", 3, nt3)
        rec.wire("tap", "tab", 3, 2.0, tx1 - tx0)
        rec.vias("tap", "tab to Rf2's top strap", 2, nt2)
        # F sense path: Q3 emitter to the bottom head of Rf2, carrying I_Q3
        rec.vias("f", "Q3 emitter fingers (PCell)", 1, q3["pcell_via1"])
        rec.vias("f", "Q3 emitter strip to strap", 2, q3["emitter_vias"])
        rec.wire("f", "Q3 strap up the column", 3, YCL + 11.9 - yq3, 6.6)
        rec.vias("f", "strap to Metal4", 3, nq3)
        rec.vias("f", "Metal4 to sense wire", 4, nq4)
        rec.wire("f", "sense wire", 5, 5.0 - (YCL + 9.8), fx1 - fx0)
        rec.vias("f", "sense wire to tab", 4, nf4)
        rec.vias("f", "tab, Metal4 to Metal3", 3, nf3)
        rec.wire("f", "tab", 3, 1.0, fx1 - fx0)
        rec.vias("f", "tab to Rf2's bottom strap", 2, nf2)


def draw_centre(cv, labels):
    """Shared devices on the centre line: Cct, Rct, Rj, the cj bar and the footer Mf."""
    lab = lambda t, m, x, y: labels.append(cv.label(t, m, x, y))

    # cj bar joining the two Cf bottom plates
    cv.metal(4, -45.0, 23.0, 45.0, 25.5)
    cv.vias(4, -45.0, 23.0, -24.3, 25.5)
    cv.vias(4, 24.3, 23.0, 45.0, 25.5)
    lab("cj", 4, -35.0, 24.2)

    # Cct, top plate ct and bottom plate gnd
    cct = cmim_frame(-17.5, 14.6, 35.0)
    cv.pcell("cmim", C35, -17.5, 14.6)

    # Rct from the avdd rail down to ct
    yrct = 28.0
    cv.pcell("rppd", RCT, -2.0, yrct)
    rppd_heads(cv, -2.0, yrct, 4.0, 22.8)
    cv.stack(2, 7, -2.0, yrct + 22.9, 2.0, yrct + 26.0)
    cv.metal(7, -2.0, yrct + 22.9, 2.0, YRAIL + 3.0)
    cv.metal(7, -120.0, YRAIL, 120.0, YRAIL + 3.0)
    lab("avdd", 7, 0.0, YRAIL + 1.5)
    cv.metal(2, -2.0, 10.0, 2.0, yrct - 0.05)
    cv.metal(2, -16.0, 10.0, 2.0, 12.5)
    cv.stack(2, 5, -16.0, 7.0, -8.0, 12.5)
    cv.metal(6, -16.0, 7.0, -8.0, cct["tm1"][1] + 1.0)
    cv.vias(5, -16.0, 7.0, -8.0, 12.5)
    lab("ct", 6, -12.0, 9.0)

    # Rj from cj to gnd, under Cct
    xj, yj = 6.0, 15.0
    cv.pcell("rhigh", RJ, xj, yj)
    cv.metal(1, xj + 0.02, yj + 6.79, xj + 0.48, yj + 7.09)
    cv.box(VIA[1], xj + 0.155, yj + 6.845, xj + 0.345, yj + 7.035)
    cv.metal(2, xj - 0.1, yj + 6.74, xj + 0.6, yj + 9.0)
    cv.box(VIA[2], xj + 0.155, yj + 8.7, xj + 0.345, yj + 8.89)
    cv.metal(3, xj - 0.1, yj + 8.6, xj + 0.6, yj + 9.9)
    cv.box(VIA[3], xj + 0.155, yj + 9.6, xj + 0.345, yj + 9.79)
    cv.box(VIA[1], xj + 0.155, yj - 0.375, xj + 0.345, yj - 0.185)
    for n in (2, 3, 4):
        cv.box(VIA[n], xj + 0.155, yj - 0.375, xj + 0.345, yj - 0.185)
    for m in (2, 3, 4):
        cv.metal(m, xj - 0.1, yj - 0.6, xj + 0.6, yj + 0.04)

    # gnd spine from Cct's bottom plate down to the footer's sources
    ymf = YMF
    cv.metal(5, -3.0, ymf - 2.6, 3.0, cct["m5"][1] + 0.5)
    cv.stack(1, 5, -3.0, ymf - 2.6, 3.0, ymf - 1.0)
    lab("gnd", 5, 0.0, -10.0)

    # Mf, twenty 10 um fingers: sources down to a bar, drains up to a bar, gates joined on top
    xm = -5.25
    cv.pcell("nmos", MF, xm, ymf)
    for i in range(21):
        xs = xm + 0.07 + i * 0.51
        if i % 2 == 0:
            cv.metal(1, xs, ymf - 1.3, xs + 0.16, ymf + 0.2)
        else:
            cv.metal(1, xs, ymf + 9.8, xs + 0.16, ymf + 11.2)
    cv.metal(1, xm, ymf - 2.6, xm + 10.5, ymf - 1.0)
    cv.metal(1, xm, ymf + 10.9, xm + 10.5, ymf + 11.5)
    cv.box(GATPOLY, xm - 1.35, ymf + 10.18, xm + 10.03 + 0.13, ymf + 10.5)
    cv.box(GATPOLY, xm - 1.35, ymf + 10.18, xm - 0.55, ymf + 10.98)
    cv.box(CONT, xm - 1.03, ymf + 10.5, xm - 0.87, ymf + 10.66)
    cv.metal(1, xm - 1.25, ymf + 10.2, xm - 0.65, ymf + 10.96)
    cv.box(VIA[1], xm - 1.045, ymf + 10.48, xm - 0.855, ymf + 10.67)
    cv.metal(2, xm - 2.5, ymf + 10.2, xm - 0.65, ymf + 10.96)
    cv.metal(2, xm - 2.5, ymf - 6.0, xm - 1.7, ymf + 10.96)
    lab("en", 2, xm - 2.1, ymf - 5.0)
    # drains to the foot bus
    cv.vias(1, xm, ymf + 10.9, xm + 10.5, ymf + 11.5)
    cv.metal(2, xm, ymf + 10.9, xm + 10.5, FOOT[1])
    cv.vias(2, xm, FOOT[0], xm + 10.5, FOOT[1])
    lab("foot", 3, 0.0, (FOOT[0] + FOOT[1]) / 2)
    # substrate ties under the sources
    for i in range(7):
        cv.pcell("ptap1", {}, xm + 0.2 + i * 1.5, ymf - 4.2)
    cv.metal(1, xm, ymf - 4.1, xm + 10.5, ymf - 1.0)


def load_kit():
    """Load the kit's PCell library SG13_dev; returns the pya module."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "python")
    if kit not in sys.path:
        sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
    import pya  # noqa: E402  (the kit's PCells need the pya name)
    import sg13g2_pycell_lib  # noqa: F401,E402  (registers SG13_dev)
    return pya


def build(out=None):
    """Draw the core; returns (layout, sense, labels). Writes GDS when out is given.

    The core is the subcircuit core of circuits/core.sp. Its devices are the kit's KLayout PCells
    (library SG13_dev), and every wire, via and label is drawn here.
    """
    pya = load_kit()
    plan(drawn_sizes(read_schematic()))
    print(f"core: Rt drawn {RT['w']} by {RT['l']} as in the schematic")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    root = Canvas(pya, layout, top)
    sense = Sense()
    labels = []
    print("core: drawing the p half")
    draw_half(root, "p", sense, labels)
    print("core: drawing the n half, mirrored")
    draw_half(root.frame(pya.DTrans.M90), "n", sense, labels)
    print("core: drawing the centre column")
    draw_centre(root, labels)
    check_labels(pya, layout, top, labels)
    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        layout.write(out)
        b = top.dbbox()
        print(f"core: wrote {out}, {b.width():.1f} by {b.height():.1f} um")
    return layout, sense, labels


def check_labels(pya, layout, top, labels):
    """Each label must sit on its own metal, or Magic leaves the net unnamed."""
    bad = []
    for text, m, x, y in labels:
        reg = pya.Region(top.begin_shapes_rec(layout.layer(*METAL[m])))
        p = pya.Point(int(round(x * 1000)), int(round(y * 1000)))
        probe = pya.Region(pya.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        if (probe & reg).is_empty():
            bad.append(f"{text} on {MNAME[m]} at ({x:.2f}, {y:.2f})")
    if bad:
        raise SystemExit("core: labels off their metal: " + "; ".join(bad))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/core.gds")
    args = ap.parse_args()
    build(args.out)


if __name__ == "__main__":
    main()
