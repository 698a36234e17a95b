"""Small picture of a layout, for the datasheet: python3 layout/plot.py GDS PNG."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, width=1600, height=420):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
