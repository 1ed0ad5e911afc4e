#!/usr/bin/env python3
# ==============================================================================
# layout_view.py    Small PNG of a drawn cell for the datasheet
# ==============================================================================
"""Usage: layout_view.py LAYOUT.gds OUTPUT.png [WIDTH]. Needs the klayout module."""

import os
import sys

import klayout.lay as lay


def main(layout, output, width="800"):
    if not os.path.isfile(layout):
        print(f"error: {layout} is missing", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    pixels = int(width)
    height = max(1, int(pixels * box.height() / box.width()))
    view.save_image(output, pixels, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
