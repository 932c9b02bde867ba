#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=1400)
    ap.add_argument("--box", help="x1,y1,x2,y2 in um, to zoom on a part")
    args = ap.parse_args()

    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(args.gds):
        sys.exit(f"plot: there is no file {args.gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"plot: the kit's layer properties are missing ({lyp})")

    print(f"plot: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    if args.box:
        x1, y1, x2, y2 = (float(v) for v in args.box.split(","))
        box = db.DBox(x1, y1, x2, y2)
    else:
        box = view.active_cellview().cell.dbbox().enlarged(3.0, 3.0)
    height = max(100, int(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.png) or ".", exist_ok=True)
    # Oversampling 1 and a thin pen keep the file small.
    view.save_image_with_options(args.png, args.width, height, 1, 1, 0, box, False)
    print(f"plot: wrote {args.png}, {args.width} by {height} pixels, "
          f"{os.path.getsize(args.png) / 1024:.0f} kB")


if __name__ == "__main__":
    main()
