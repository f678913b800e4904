#!/usr/bin/env python3
#==============================================================================
# plot_flow.py   routed controller picture from the flow's GDS
#==============================================================================
"""Usage: plot_flow.py GDS PNG

Writes the picture of doc/plots/blechop_ctrl_layout.png (make flow-plot).
"""

import os
import sys

import klayout.lay as lay

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LAYER_PROPERTIES = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "sg13g2.lyp")

WIDTH_PIXELS  = 800
HEIGHT_PIXELS = 800


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_flow.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = arguments
    for path in (gds, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            print(f"plot_flow.py: {path}: missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PIXELS, HEIGHT_PIXELS)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
