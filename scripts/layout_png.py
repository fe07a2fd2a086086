#!/usr/bin/env python3
"""Layout picture of a drawn cell"""

import argparse
import os
import sys

# kit colours for the drawing layers, with the text and boundary layers hidden
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
HIDDEN = {(235, 4), (83, 44)}
WIDTH = 1200
LIMIT_BYTES = 60_000


def main():
    parser = argparse.ArgumentParser(description="Render a GDS file to a PNG picture with KLayout.")
    parser.add_argument("--gds", default="build/layout/pbp_biquad1.gds")
    parser.add_argument("--out", default="doc/biquad1_layout.png")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    args = parser.parse_args()

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        print("layout_png: this Python has no klayout module; run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    for path in (args.gds, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            print(f"layout_png: {path}: no such file", file=sys.stderr)
            return 1

    # load the layout with the kit's layer colours
    print(f"layout_png: drawing {args.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        print(f"layout_png: {args.gds} holds no top cell", file=sys.stderr)
        return 1

    # hide the layers that only label or bound
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False

    # keep the picture's shape that of the cell
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, db.DBox(), False)

    size = os.path.getsize(args.out)
    print(f"layout_png: {args.out}, {args.width} x {height} pixels, {size // 1024} kB", flush=True)
    if size > LIMIT_BYTES:
        print(f"layout_png: {args.out} is larger than {LIMIT_BYTES // 1000} kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
