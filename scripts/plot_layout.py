#!/usr/bin/env python3
"""Draw a GDS as a small PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import pya

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 1200, 700


def main(gds, png, size=None):
    width, height = (int(value) for value in size.split("x")) if size else (WIDTH, HEIGHT)
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
