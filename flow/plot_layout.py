#!/usr/bin/env python3
"""Draws the routed larix_top from its final GDS into a PNG."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# asap7 GDS layer, name and colour; the cell drawings under M1 would only grey the picture
LAYERS = [
    ((100, 0), "cell outlines", 0xc8c8c8, False),
    ((19, 0), "M1", 0x9a9a9a, True),
    ((20, 0), "M2", 0x3366cc, True),
    ((30, 0), "M3", 0x2ca02c, True),
    ((40, 0), "M4", 0xff7f0e, True),
    ((50, 0), "M5", 0xd62728, True),
    ((60, 0), "M6", 0x9467bd, True),
    ((235, 0), "die", 0x000000, False),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=640, help="width and height of the picture")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"no layout at {args.gds}, run make flow first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), False)
    view.clear_layers()
    for (layer, datatype), name, colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.frame_color = colour
        node.fill_color = colour
        node.dither_pattern = 0 if filled else 1
        node.transparent = filled
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, args.pixels)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        raise SystemExit(f"klayout wrote no picture at {args.png}")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
