#!/usr/bin/env python3
"""Layout picture"""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    parser.add_argument("--no-text", action="store_true", help="leave the labels out")
    arguments = parser.parse_args()

    # Load the layout with the kit's layer colours
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(arguments.gds):
        sys.exit(f"render: {arguments.gds} is missing")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    if arguments.no_text:
        view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write a small picture
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"render: wrote {arguments.png}")


if __name__ == "__main__":
    main()
