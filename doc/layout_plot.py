"""PNG of a drawn cell in the kit's layer colours, for the README."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    parser.add_argument("--height", type=int, default=480)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_plot: no layout at {args.gds}")
    properties = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_plot: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
