"""Routed logic picture"""
import os
import sys

import pya

WIDTH = 700
LIMIT_KB = 150


def fail(message):
    print(f"logic plot: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    """Render the flow's final GDS of band_cal with the kit's layer colours into a PNG.

    KLayout runs it in batch mode, as make logic-plot does, with the files given as
    -rd gds=build/flow/.../6_final.gds -rd png=doc/img/logic.png.
    """
    source = globals().get("gds")
    target = globals().get("png")
    if not source or not target:
        fail("give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(source):
        fail(f"there is no file {source}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        fail(f"the kit's layer properties are missing ({lyp})")

    print(f"logic plot: reading {source}")
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(lyp)
    # Top level only: the routing and the power grid, with each cell as its frame. The cells'
    # own shapes would hide the routing and triple the file.
    view.min_hier_levels = 0
    view.max_hier_levels = 1
    view.set_config("cell-box-color", "#b0b0b0")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(100, int(WIDTH * box.height() / box.width()))

    # Oversampling 1 and a thin pen keep the file small.
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    view.save_image_with_options(target, WIDTH, height, 1, 1, 0, box, False)
    size_kb = os.path.getsize(target) / 1024
    print(f"logic plot: wrote {target}, {WIDTH} by {height} pixels, {size_kb:.0f} kB")
    if size_kb > LIMIT_KB:
        fail(f"{target} is over {LIMIT_KB} kB")


main()
