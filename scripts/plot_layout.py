#!/usr/bin/env python3
"""Quantizer layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds = os.environ.get("QUANTIZER_GDS", "build/layout/quantizer.gds")
    png = os.environ.get("LAYOUT_PNG", "doc/quantizer_layout.png")
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: {gds} is missing; run make layout first")

    # render the top cell with the kit's layer colours
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 560)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main()
