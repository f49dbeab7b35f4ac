#!/usr/bin/env python3
"""Merge the fingers of the extracted ring into one device with m each.

Magic writes every drawn finger as its own transistor, which triples the devices that ngspice evaluates in the
ring. Fingers with the same model, gate, bulk, width and length between the same two nets are one device drawn
in parts, so each group becomes one instance with m (and the kit's mult, which scales mismatch) set to its count, and its junction areas and perimeters
become the group's average (ngspice multiplies them back by m). Capacitors and everything else pass unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict


class NetlistError(Exception):
    pass


def parse_device(line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"a transistor needs four nets and a model: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator or not value:
            raise NetlistError(f"unreadable parameter '{field}' in: {line.strip()}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor {name} has no {key}")
    return name, drain, gate, source, bulk, model, params


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    if not match or match.group(2).lower() not in scale:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def merge(lines):
    groups = OrderedDict()
    placed = []
    for line in lines:
        if line[:1] in "Xx" and "sky130_fd_pr__" in line:
            name, drain, gate, source, bulk, model, params = parse_device(line)
            key = (model, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"])
            if key not in groups:
                groups[key] = []
                placed.append(("device", key))
            groups[key].append((name, drain, source, params))
        else:
            placed.append(("line", line))

    out = []
    for kind, item in placed:
        if kind == "line":
            out.append(item)
            continue
        model, gate, bulk, _, width, length = item
        members = groups[item]
        name, drain, source, first = members[0]
        count = sum(int(number(params.get("m", "1"))) for _, _, _, params in members)
        fields = [name, drain, gate, source, bulk, model]
        for key in ("ad", "pd", "as", "ps"):
            total = 0.0
            for _, member_drain, _, params in members:
                # a finger drawn the other way round has its drain on our source
                swapped = member_drain != drain
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
                total += number(params.get(side, "0")) * int(number(params.get("m", "1")))
            fields.append(f"{key}={total / count:.6g}")
        fields += [f"w={width}", f"l={length}", f"m={count}", f"mult={count}"]
        out.append(" ".join(fields) + "\n")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.source} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in merged if line[:1] in "Xx")
    with open(args.target, "w") as handle:
        handle.writelines(merged)
    print(f"merge_fingers: {args.target}, {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
