#!/usr/bin/env python3
"""Writes the small layouts that test layout/rules.py into tests/cases/ (generated, not committed)."""

import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
ACTIV, CONT, PSD, METAL1, METAL2 = (1, 0), (6, 0), (14, 0), (8, 0), (10, 0)


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def write(name, tie_gap, line_gap):
    """An N+ strip tie_gap um from a tie, and two wide Metal2 lines line_gap um apart."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rule_case")
    tie(cell, layout, 0, 0)
    box(cell, layout, ACTIV, 1 + tie_gap, 0, 3 + tie_gap, 1)
    box(cell, layout, METAL2, 0, 10, 2, 15)
    box(cell, layout, METAL2, 2 + line_gap, 10, 4 + line_gap, 15)
    box(cell, layout, METAL1, 0, 20, 0.2, 25)
    box(cell, layout, METAL1, 0.4, 20, 0.6, 25)
    path = HERE / f"{name}.gds"
    layout.write(str(path))
    return path


CASES = {"rules_clean": (10.0, 0.3), "rules_tie_far": (25.0, 0.3), "rules_wide_close": (10.0, 0.2)}


def main():
    for name, (tie_gap, line_gap) in CASES.items():
        print(write(name, tie_gap, line_gap))
    return 0


if __name__ == "__main__":
    sys.exit(main())
