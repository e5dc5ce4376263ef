#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py   Parallel fingers of an extracted netlist as one device
# ==============================================================================
"""Magic writes every finger of a drawn transistor as a device of its own, so a drawn OTA simulates
as 174 devices against 11 in its schematic. Fingers of one model and length whose gate and bulk
share nets and whose source and drain share nets (in either order) are written here as one device
with the summed width, areas and perimeters and ng set to their count. Devices with every terminal
on one net are dummies and are dropped. Every other line, capacitors included, is kept as it is.

usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"can't read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def parameters(text):
    found = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"can't read the parameter {word!r}")
        found[name.lower()] = value
    return found


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    groups, order, kept, before = {}, [], [], 0
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "w" not in values or "l" not in values:
            raise MergeError(f"{name} has no w or l")
        if int(float(values.get("m", "1"))) != 1:
            raise MergeError(f"{name} has m other than 1")
        if len({drain, gate, source, bulk}) == 1:
            continue
        key = (model.lower(), values["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        groups[key].append((name, drain, source, values))

    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        model, length, gate, bulk, _ = item
        merged = dict(first)
        for key in SUMMED:
            if key in first:
                total = 0.0
                for _, finger_drain, _, values in fingers:
                    # a finger drawn the other way round brings its drain side to the source
                    side = key if finger_drain == drain else FLIPPED.get(key, key)
                    total += number(values[side])
                merged[key] = f"{total:.6g}"
        merged["ng"] = str(sum(int(float(values.get("ng", "1"))) for _, _, _, values in fingers))
        text = " ".join(f"{key}={value}" for key, value in merged.items())
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")
    return "\n".join(out), before, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge_fingers.py: {source}: no such file", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except MergeError as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"merge_fingers.py: {source}: no transistor found", file=sys.stderr)
        return 1
    target = Path(argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}, {source.name} with parallel fingers merged by scripts/merge_fingers.py\n" + text)
    print(f"{source}: {before} devices, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
