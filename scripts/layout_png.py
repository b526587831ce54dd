#!/usr/bin/env python3
"""Picture of a built GDS with the kit's layer colours, for the README: layout_png.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: layout_png.py GDS PNG [WIDTH]", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (gds, properties):
        if not os.path.isfile(path):
            print(f"layout_png: {path}: missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        print(f"layout_png: {gds}: empty top cell", file=sys.stderr)
        return 1
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(width * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(png, width, height)
    print(f"layout_png: {png}, {box.width():.1f} um x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
