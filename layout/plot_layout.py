#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn register core
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH = 640
HEIGHT = 640


def main(gds, png):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # the kit's device cells carry a label on every pin, which would cover
    # the drawing at this size
    view.set_config("text-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
