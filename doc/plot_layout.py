# ==========================================================================
# doc/plot_layout.py  PNG view of a GDS layout
# ==========================================================================
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers left out of the picture because they cover everything below them
HIDDEN = {(189, 4), (44, 0), (40, 0), (160, 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_layout.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    arguments = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False

    layout = view.cellview(0).layout()
    top = layout.top_cells()[0]
    box = top.dbbox()
    if arguments.window:
        box = db.DBox(*arguments.window)
    view.zoom_box(box.enlarged(1.0, 1.0))

    height = max(1, round(arguments.width * (box.height() + 2) / (box.width() + 2)))
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
