#!/usr/bin/env python3
"""Merges the fingers and folded resistors of a Magic extraction into the schematic's form, the
netlist that the benches simulate and on which the band holds (the README, Set-up, make extract)."""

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


RESISTOR = re.compile(r"^l=([0-9.eE+-]+)([mun])$")


def resistor(line):
    """Ends, body, model, length in um and the other fields of a resistor line, or None."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[4] not in ("rhigh", "rppd", "rsil"):
        return None
    lengths = [RESISTOR.match(field) for field in fields[5:]]
    found = [match for match in lengths if match]
    if len(found) != 1:
        raise SystemExit(f"error: a resistor line without one length: {line.strip()}")
    rest = tuple(field for field, match in zip(fields[5:], lengths) if not match)
    length = float(found[0].group(1)) * SCALE[found[0].group(2)] * 1e6
    return fields[1], fields[2], fields[3], fields[4], length, rest


def join_series(lines, ground="VSS"):
    """Joins the segments of each folded resistor back into one resistor. Magic extracts a
    meander as one resistor per straight run, each a kit device with its own thermal node and
    two internal nodes, which made the matrix half again as large. A node joins two segments
    when it has exactly two segment ends of the same model, width and body, and nothing else but
    its capacitor to ground; its name must be one that Magic made up (net_...), so that a labelled
    net always stays. The joined nodes' capacitance goes half to each end of the resistor."""
    segments = {}
    ends = {}
    other = set()
    to_ground = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        device = resistor(line)
        if device is not None:
            segments[index] = device
            for net in device[:2]:
                ends.setdefault(net, []).append(index)
            continue
        if fields[0].upper().startswith("C") and len(fields) == 4 and fields[2] == ground:
            to_ground[fields[1]] = to_ground.get(fields[1], 0.0) + float(fields[3])
            continue
        if fields[0].startswith(".subckt"):
            other.update(fields[2:])
        elif fields[0][0].upper() in "XCRLVIMDQ":
            other.update(field for field in fields[1:] if "=" not in field)

    def inner(net):
        joined = ends.get(net, [])
        if not net.startswith("net_") or net in other or len(joined) != 2:
            return False
        first, second = (segments[index] for index in joined)
        return first[2:4] == second[2:4] and first[5] == second[5]

    done = set()
    joined_lines = {}
    inside = set()
    for index in segments:
        if index in done:
            continue
        chain = [index]
        done.add(index)
        outer, nets = [], []
        for net in segments[index][:2]:
            previous = index
            while inner(net):
                following = [item for item in ends[net] if item != previous][0]
                if following in done:
                    break
                done.add(following)
                chain.append(following)
                nets.append(net)
                a, b = segments[following][:2]
                net, previous = (b if a == net else a), following
            outer.append(net)
        if len(chain) == 1:
            continue
        first = segments[index]
        length = sum(segments[member][4] for member in chain)
        joined_lines[index] = (f"XJ{sum(1 for line in joined_lines.values() if line)} {outer[0]} {outer[1]} {first[2]} {first[3]} "
                               f"l={length:.6g}u {' '.join(first[5])}").rstrip()
        for member in chain[1:]:
            joined_lines[member] = None
        share = sum(to_ground.get(net, 0.0) for net in nets) / 2
        for net in outer:
            to_ground[net] = to_ground.get(net, 0.0) + share
        inside.update(nets)

    out = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index in joined_lines:
            if joined_lines[index] is not None:
                out.append(joined_lines[index])
            continue
        if fields and fields[0].upper().startswith("C") and len(fields) == 4 and fields[2] == ground:
            continue
        if fields and fields[0].startswith(".ends"):
            out += [f"Cg{number} {net} {ground} {value:.6g}"
                    for number, (net, value) in enumerate(item for item in to_ground.items() if item[0] not in inside)]
        out.append(line)
    count = sum(1 for line in joined_lines.values() if line is not None)
    return out, len(joined_lines), count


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
    if sum(line.startswith(".subckt") for line in lines) != 1:
        raise SystemExit(f"error: {source}: one .subckt expected")
    folded, pieces, resistors = join_series(fold_small(lines))
    text, fingers, devices = merge(folded)
    header = (f"* generated by layout/merge_fingers.py from {source}: {fingers} fingers as {devices} devices, "
              f"{pieces} resistor segments as {resistors} resistors")
    Path(arguments.merged).write_text("\n".join([header] + text) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
