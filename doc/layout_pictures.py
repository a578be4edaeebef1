import os
import sys

import klayout.lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 800, 500


def picture(gds, png):
    view = klayout.lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_pictures.py GDS PNG")
    picture(*sys.argv[1:])
