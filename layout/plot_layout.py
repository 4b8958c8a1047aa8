#!/usr/bin/env python3
"""PNG of the preamplifier core layout, in the kit's layer colours."""
import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(5.0, 5.0)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width()) + 1
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
