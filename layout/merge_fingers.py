#!/usr/bin/env python3
"""Merges the single-finger MOS devices of a Magic extraction back into multi-finger devices, and
the series segments of each folded resistor back into one resistor."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZE = re.compile(r"^(as|ad|ps|pd|w|l)=([0-9.eE+-]+)([fpnum]?)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse(line):
    """Terminals, model, sizes and other parameters of one MOS line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or "mos" not in fields[5]:
        return None
    sizes, rest = {}, []
    for field in fields[6:]:
        found = SIZE.match(field)
        if found:
            sizes[found.group(1)] = float(found.group(2)) * SCALE[found.group(3)]
        else:
            rest.append(field)
    if set(sizes) != {"as", "ad", "ps", "pd", "w", "l"}:
        raise SystemExit(f"error: a MOS line without all of as, ad, ps, pd, w and l: {line.strip()}")
    return fields[1:5], fields[5], sizes, rest


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        device = parse(line)
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        (drain, gate, source, body), model, sizes, rest = device

        # a finger drawn the other way round is the same device with drain and source swapped
        if drain > source:
            drain, source = source, drain
            sizes["as"], sizes["ad"] = sizes["ad"], sizes["as"]
            sizes["ps"], sizes["pd"] = sizes["pd"], sizes["ps"]
        key = (drain, gate, source, body, model, round(sizes["w"] * 1e9), round(sizes["l"] * 1e9), " ".join(rest))
        if key not in groups:
            groups[key] = {"count": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "w": sizes["w"], "l": sizes["l"]}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for name in ("as", "ad", "ps", "pd"):
            group[name] += sizes[name]

    text = []
    index = 0
    for item in out:
        if isinstance(item, tuple):
            drain, gate, source, body, model, _, _, rest = item
            group = groups[item]
            count = group["count"]
            text.append(f"XM{index} {drain} {gate} {source} {body} {model} w={group['w'] * count * 1e6:.6g}u "
                        f"l={group['l'] * 1e6:.6g}u ng={count} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                        f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u {rest}".rstrip())
            index += 1
        else:
            text.append(item)
    return text, sum(group["count"] for group in groups.values()), len(groups)


RESISTOR = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (rhigh|rppd|rsil) (.*)$")


def join_segments(lines):
    """Joins resistor segments whose shared node reaches nothing but the two segments and wiring
    capacitors; that node's capacitors move to the joined resistor's first end."""
    ports = set()
    for line in lines:
        if line.startswith(".subckt"):
            ports.update(line.split()[2:])
    while True:
        segments = {}
        uses = {}
        for number, line in enumerate(lines):
            fields = line.split()
            if not fields or fields[0].startswith("*") or fields[0].startswith("."):
                continue
            found = RESISTOR.match(line)
            if found:
                sizes = dict(field.split("=") for field in found.group(6).split() if "=" in field)
                segments[number] = (found.group(2), found.group(3), found.group(4), found.group(5), sizes)
                nets = [found.group(2), found.group(3)]
            elif fields[0].upper().startswith("C"):
                continue
            else:
                nets = [field for field in fields[1:] if "=" not in field][:-1]
            for net in nets:
                uses.setdefault(net, []).append(number)
        joined = None
        for net, users in uses.items():
            if net in ports or len(users) != 2 or not all(user in segments for user in users):
                continue
            first, second = (segments[user] for user in users)
            if first[2:4] != second[2:4] or first[4].get("w") != second[4].get("w"):
                continue
            joined = (net, users, first, second)
            break
        if joined is None:
            return lines
        net, users, first, second = joined
        ends = [end for end in (first[0], first[1], second[0], second[1]) if end != net]
        length = sum(float(segment[4]["l"].rstrip("u")) for segment in (first, second))
        name = lines[users[0]].split()[0]
        lines[users[0]] = f"{name} {ends[0]} {ends[1]} {first[2]} {first[3]} l={length:.6g}u w={first[4]['w']}"
        lines[users[1]] = ""
        for number, line in enumerate(lines):
            fields = line.split()
            if fields and fields[0].upper().startswith("C") and net in fields[1:3]:
                fields[fields.index(net, 1)] = ends[0]
                lines[number] = " ".join(fields)
        lines = [line for line in lines if line != ""]


SMALL = 1e-16


def fold_small(lines, ground="VSS"):
    """Moves each coupling capacitor under 0.1 fF to ground at both of its nets, and joins every
    net's capacitors to ground into one. ngspice's sparse solver re-orders its matrix at every
    step when hundreds of attoffarad couplings sit in it, which made one run 50 times slower."""
    to_ground = OrderedDict()
    kept = []
    for line in lines:
        fields = line.split()
        if not (fields and fields[0].upper().startswith("C") and len(fields) == 4):
            kept.append(line)
            continue
        first, second, value = fields[1], fields[2], float(fields[3])
        if first == second:
            continue
        if ground in (first, second) or value < SMALL:
            for net in (first, second):
                if net != ground:
                    to_ground[net] = to_ground.get(net, 0.0) + value
        else:
            kept.append(line)
    end = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    grounded = [f"Cg{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(to_ground.items())]
    return kept[:end] + grounded + kept[end:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    source = Path(arguments.extracted)
    if not source.is_file():
        raise SystemExit(f"error: {source}: no such netlist")
    lines = source.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {source}: no .subckt")
    text, fingers, devices = merge(fold_small(join_segments(lines)))
    header = f"* generated by layout/merge_fingers.py from {source}: {fingers} fingers as {devices} devices"
    Path(arguments.merged).write_text("\n".join([header] + text) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
