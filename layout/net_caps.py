#!/usr/bin/env python3
"""Wiring capacitance of named nets in a Magic extraction, in total and to each other net."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class CapError(Exception):
    pass


def value(text):
    digits = text.rstrip("mpunfa")
    try:
        return float(digits) * SCALE[text[len(digits):]]
    except (ValueError, KeyError):
        raise CapError(f"not a capacitance: {text!r}") from None


def net_caps(path, nets):
    """Per net: its total parasitic capacitance and the part to each other net, in F."""
    path = Path(path)
    if not path.is_file():
        raise CapError(f"{path}: no such extraction")
    totals = {net: 0.0 for net in nets}
    shares = {net: defaultdict(float) for net in nets}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise CapError(f"{path}:{number}: a capacitor without two nodes and a value")
        a, b, farads = fields[1], fields[2], value(fields[3])
        for here, there in ((a, b), (b, a)):
            if here in totals:
                totals[here] += farads
                shares[here][there] += farads
    missing = [net for net, total in totals.items() if total == 0.0]
    if missing:
        raise CapError(f"{path}: no parasitic capacitance on {', '.join(missing)}")
    return totals, shares


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", help="Magic's netlist, before the fingers are merged")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--most", type=int, default=4, help="largest shares printed per net")
    arguments = parser.parse_args()
    try:
        totals, shares = net_caps(arguments.extraction, arguments.nets)
    except CapError as error:
        print(f"error: net_caps: {error}", file=sys.stderr)
        return 1
    for net in arguments.nets:
        largest = sorted(shares[net].items(), key=lambda item: -item[1])[:arguments.most]
        parts = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in largest)
        print(f"{net}: {totals[net] * 1e15:.2f} fF ({parts})")
    if len(arguments.nets) == 2:
        first, second = arguments.nets
        print(f"{first} - {second}: {(totals[first] - totals[second]) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
