import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 1500
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # drawing layers only, so that the plot reads at a small size
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown.next()

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
