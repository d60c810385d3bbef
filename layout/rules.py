#!/usr/bin/env python3
"""Substrate-tie distance (LU.b) and wide-line spacing of a drawn cell, from its GDS."""

import argparse
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

ACTIV, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (6, 0), (7, 0), (14, 0), (31, 0)
TIE_REACH_UM = 20.0
SAMPLE_UM = 0.5

# layer, width above which a line is wide, run above which the rule holds, least space (um)
SPACING = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """A layout that can't be measured."""


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def points_of(area, dbu):
    """Sample points over an area: every vertex, and a grid inside each polygon."""
    step = int(round(SAMPLE_UM / dbu))
    points = []
    for polygon in area.each():
        for point in polygon.each_point_hull():
            points.append((point.x, point.y))
        box = polygon.bbox()
        xs = np.arange(box.left, box.right + 1, step)
        ys = np.arange(box.bottom, box.top + 1, step)
        for x in xs:
            for y in ys:
                if polygon.inside(db.Point(int(x), int(y))):
                    points.append((x, y))
    return np.array(points, dtype=float)


def distance_to_edges(points, edges):
    """Least distance from each point to a set of segments, in database units."""
    start = edges[:, 0:2]
    direction = edges[:, 2:4] - start
    length = np.maximum((direction ** 2).sum(axis=1), 1.0)
    best = np.full(len(points), np.inf)
    for first in range(0, len(points), 2000):
        chunk = points[first:first + 2000, None, :]
        share = np.clip(((chunk - start) * direction).sum(axis=2) / length, 0.0, 1.0)
        nearest = start + share[..., None] * direction
        best[first:first + 2000] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    return best


def tie_distance(layout, top):
    """Largest distance in um from any N+ area outside a well to the nearest substrate tie."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    wells = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - wells
    ties = (activ & psd - wells).interacting(region(layout, top, CONT))
    if nplus.is_empty():
        raise RuleError("no N+ area outside a well: nothing to measure")
    if ties.is_empty():
        raise RuleError("no substrate tie in the layout")

    # N+ and tie areas never overlap, so the nearest tie edge gives the distance
    points = points_of(nplus, dbu)
    edges = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()], dtype=float)
    return float(distance_to_edges(points, edges).max() * dbu)


def wide_spacing(layout, top, layer, width_um, run_um, space_um):
    """Count of places where a line wider than width_um has a neighbour closer than space_um over a run."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return 0
    half = int(round(width_um / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.space_check(int(round(space_um / dbu)), False, db.Metrics.Projection, None,
                              int(round(run_um / dbu)) + 1)
    count = 0
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            probe = db.Region(db.Box(middle.x - 2, middle.y - 2, middle.x + 2, middle.y + 2))
            if not wide.interacting(probe).is_empty():
                count += 1
                break
    return count


def check_ports(layout, top, netlist):
    """The netlist's subcircuit must be this cell, with every port labelled in the layout's top cell."""
    path = Path(netlist)
    if not path.is_file():
        raise RuleError(f"{netlist}: no such netlist")
    ports = None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == top.name:
            ports = fields[2:]
    if ports is None:
        raise RuleError(f"{netlist}: no subcircuit {top.name}")
    labels = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise RuleError(f"ports {' '.join(missing)} of {top.name} have no label in the layout")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file holds more than one")
    parser.add_argument("--netlist", help="netlist whose subcircuit this layout must be")
    arguments = parser.parse_args()
    try:
        layout, top = load(arguments.gds, arguments.cell)
        if arguments.netlist:
            check_ports(layout, top, arguments.netlist)
        distance = tie_distance(layout, top)
        violations = 0
        for name, layer, width, run, space in SPACING:
            found = wide_spacing(layout, top, layer, width, run, space)
            if found:
                print(f"{name}: {found} spaces under {space} um beside lines wider than {width} um", file=sys.stderr)
            violations += found
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tie_distance_um = {distance:.3f}")
    print(f"spacing_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
