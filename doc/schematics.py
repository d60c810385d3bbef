#!/usr/bin/env python3
"""Exports each leaf schematic from xschem as a PNG for the documents."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib.image
import numpy

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vco_pair", "vco_tail", "vco_bank", "vco_buffer"]
MARGIN_PX = 20


def export_svg(sheet, svg, rcfile):
    # light colours for paper, and undo in memory since several xschem runs may share HOME
    command = ["xschem", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set dark_colorscheme 0; set undo_type memory",
               "--svg", "--plotfile", str(svg), str(sheet)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
        raise RuntimeError(f"xschem wrote no {svg.name}: {result.stderr.strip()}")


def render(svg, png, width):
    result = subprocess.run(["rsvg-convert", "-b", "white", "-w", str(width), str(svg), "-o", str(png)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not png.is_file():
        raise RuntimeError(f"rsvg-convert failed on {svg.name}: {result.stderr.strip()}")


def crop(source, target):
    """Cuts the page's empty border, keeping a small margin."""
    image = matplotlib.image.imread(source)
    ink = numpy.any(image[:, :, :3] < 0.95, axis=2)
    rows = numpy.flatnonzero(ink.any(axis=1))
    columns = numpy.flatnonzero(ink.any(axis=0))
    if rows.size == 0:
        raise RuntimeError(f"{source.name} is blank")
    top, bottom = max(rows[0] - MARGIN_PX, 0), min(rows[-1] + MARGIN_PX, image.shape[0])
    left, right = max(columns[0] - MARGIN_PX, 0), min(columns[-1] + MARGIN_PX, image.shape[1])
    matplotlib.image.imsave(target, image[top:bottom, left:right, :3])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures"))
    parser.add_argument("--width", type=int, default=2400, help="page width in pixels before the crop")
    arguments = parser.parse_args()

    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    for tool in ("xschem", "rsvg-convert"):
        if shutil.which(tool) is None:
            print(f"error: schematics: {tool} is not on PATH", file=sys.stderr)
            return 1
    if not rcfile.is_file():
        print(f"error: schematics: no xschemrc at {rcfile}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for leaf in LEAVES:
            sheet = ROOT / "xschem" / f"{leaf}.sch"
            svg = Path(scratch) / f"{leaf}.svg"
            page = Path(scratch) / f"{leaf}.png"
            try:
                export_svg(sheet, svg, rcfile)
                render(svg, page, arguments.width)
                crop(page, out / f"schematic_{leaf}.png")
            except (RuntimeError, subprocess.TimeoutExpired) as error:
                print(f"error: schematics: {leaf}: {error}", file=sys.stderr)
                return 1
            print(f"wrote {out / f'schematic_{leaf}.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
