#!/usr/bin/env python3
"""Draw a layout's picture for the datasheet."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"plot: no layout at {args.gds}")

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"plot: wrote {args.png}")


if __name__ == "__main__":
    main()
