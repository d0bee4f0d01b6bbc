#!/usr/bin/env python3
"""Render the drawn core to a PNG for the README and the datasheet."""

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/raife_core.gds")
    parser.add_argument("-o", "--output", default="doc/raife_core.png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(arguments.width * box.height() / box.width())
    view.save_image(arguments.output, arguments.width, height)


if __name__ == "__main__":
    main()
