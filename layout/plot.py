import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Text, marker and pin layers only clutter a picture of the whole cell.
HIDDEN = {(63, 0), (51, 0), (10, 2), (10, 25), (8, 2), (5, 2), (31, 2), (40, 0)}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    # make layout, then this writes doc/ota1_layout.png
    plot(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/ota1.gds", "doc/ota1_layout.png")))
