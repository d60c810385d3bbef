#!/usr/bin/env python3
"""Writes a PNG of a drawn cell from its GDS, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        sys.exit(f"error: {arguments.gds}: no such layout")
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"error: {colours}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, 0)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(arguments.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(arguments.png, arguments.width, height)
    print(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
