#!/usr/bin/env python3
"""Sense-path resistance of the core layout"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402

# What each sense wire carries, and the sign of its effect on I_E1. The loop holds
# I_E1 * Rf2 = dVbe + I_Q3 * R_F - I_D * R_tap, since Q3's emitter current raises Q3's emitter
# and D's current raises D's cathode above the heads of Rf2.
NETS = {
    "tap": ("tap between Rf1, Rf2, Cb and D (D's cathode to Rf2's top head)", core.I_D, -1),
    "f": ("F between Rf2, Rt, Cb and Q3 (Q3's emitter to Rf2's bottom head)", core.I_Q3, +1),
}


def main():
    """Print each sense net's series resistance and how far D and Q3 sit from Q1.

    The resistance comes from the drawn widths, lengths and via counts and the kit's typical sheet
    and via resistances.
    """
    print("sense: drawing the core in memory")
    _, sense, _ = core.build(out=None)
    sense_v = core.I_E1 * core.RF2_OHM
    print()
    print("Kit values: sheet resistance (ohm/sq) " +
          ", ".join(f"{core.MNAME[m]} {r}" for m, r in core.RSH.items()))
    print("            via resistance (ohm/cut) " +
          ", ".join(f"{core.VNAME[n]} {r}" for n, r in core.RVIA.items()))
    print(f"Sense voltage I_E1 * Rf2 = {core.I_E1 * 1e3:.1f} mA * {core.RF2_OHM:.0f} ohm "
          f"= {sense_v * 1e3:.0f} mV (typical)")
    total_err = 0.0
    for net, (title, current, sign) in NETS.items():
        rows = sense.paths.get(net)
        if not rows:
            sys.exit(f"sense: no path was recorded for the {net} net")
        print()
        print(f"{title}, carrying {current * 1e6:.0f} uA")
        print(f"  {'element':64s} {'ohm':>8s}")
        for what, ohms in rows:
            print(f"  {what:64s} {ohms:8.4f}")
        r = sense.total(net)
        err = 100.0 * sign * current * r / sense_v
        total_err += err
        print(f"  {'series resistance of the sense path':64s} {r:8.4f}")
        print(f"  {'wire carrying Q1 emitter current shared with Rf2':64s} {0.0:8.4f}")
        print(f"  shift of I_E1 by the sense path: {err:+.3f} % ({current * r * 1e6:.1f} uV)")
        # The plate's spread makes each centred tab read beyond the head's mean, which
        # lowers I_E1 on both heads.
        for what, ohms in sense.shared.get(net, []):
            spread = -100.0 * core.I_E1 * ohms / sense_v
            total_err += spread
            print(f"  {what + ', spread as shared ohm':64s} {ohms:8.4f}")
            print(f"  shift of I_E1 by the spread: {spread:+.3f} %")
    print()
    print(f"sense: sense paths and plate spread shift I_E1 by {total_err:+.3f} %; "
          f"a shared ohm would shift it by {100 * core.I_E1 / sense_v:.1f} %")

    # distance of D and Q3 from Q1's heat, centre to centre
    print()
    print("Distance from the middle of the Q1 pair, um")
    q1 = (core.XC, core.YQ)
    q3 = (core.XC, core.YCL)
    d = [(core.XC + k * core.TILE, core.YCL) for k in (-3, -2, -1, 1, 2, 3)]
    dist = lambda p: math.hypot(p[0] - q1[0], p[1] - q1[1])
    print(f"  Q3 {dist(q3):.1f}, D {min(dist(p) for p in d):.1f} to {max(dist(p) for p in d):.1f}, "
          f"D mean of 1/r as a distance {len(d) / sum(1 / dist(p) for p in d):.1f}")


if __name__ == "__main__":
    main()
