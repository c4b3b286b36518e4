"""Render a layout to a small PNG with the kit's layer colours.

usage: plot.py IN.gds OUT.png
"""
import os
import sys

import klayout.lay as lay

SHOWN = {"65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "79/20", "86/20", "64/20"}


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        key = f"{node.source_layer}/{node.source_datatype}"
        node.visible = key in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 700)


if __name__ == "__main__":
    main()
