#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py   Parallel fingers of an extracted netlist as one device
# ==============================================================================
"""Magic writes every finger of a drawn transistor as a device of its own, so a drawn OTA simulates
as 174 devices against 11 in its schematic. Fingers of one model and length whose gate and bulk
share nets and whose source and drain share nets (in either order) are written here as as many
devices as the schematic has instances on those nets, each with its share of the width, areas and
perimeters and ng set to its count of fingers. The schematic splits some devices into separate
instances so that each draws its own mismatch, and that split is kept. Devices with every terminal
on one net are dummies and are dropped. Every other line, capacitors included, is kept as it is.

Magic extracts no device for the kit's isolation box, and LVS leaves the box out, so the schematic's
isolbox lines, on nets that the extraction names alike, are added back with their junctions.

usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED
"""

import re
import sys
from pathlib import Path

BOX = re.compile(r"^x\S+\s+\S+\s+\S+\s+\S+\s+isolbox\b", re.I)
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


def instances(text):
    """How many schematic instances share each key of model, length, gate, bulk and channel nets."""
    counts = {}
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        match = MOS.match(re.sub(r"[$;].*", "", line).strip())
        if match:
            _, drain, gate, source, bulk, model, rest = match.groups()
            values = parameters(rest)
            key = (model.lower(), length_key(values["l"]), gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))))
            counts[key] = counts.get(key, 0) + 1
    return counts


def length_key(text):
    return f"{number(text):.4g}"


def merge(text, schematic):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    groups, kept, before = {}, [], 0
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
        key = (model.lower(), length_key(values["l"]), gate.lower(), bulk.lower(), tuple(sorted((drain.lower(), source.lower()))))
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((name, drain, source, values))

    counts = instances(schematic)
    boxes = [line.strip() for line in re.sub(r"\n\+", " ", schematic).split("\n") if BOX.match(re.sub(r"[$;].*", "", line).strip())]
    if boxes and not any(BOX.match(line.strip()) for line in lines):
        ends = max(index for index, line in enumerate(kept) if isinstance(line, str) and line.strip().lower().startswith(".ends"))
        kept[ends:ends] = ["* isolation boxes of the schematic, which Magic does not extract"] + [re.sub(r"\s*[$;].*", "", box) for box in boxes]

    out, after = [], 0
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        fingers = groups[item]
        parts = max(1, min(counts.get(item, 1), len(fingers)))
        for part in range(parts):
            share = fingers[part::parts]
            out.append(device(share, item))
            after += 1
    return "\n".join(out), before, after


def device(fingers, key):
    """One device line for parallel fingers, named after the first."""
    name, drain, source, first = fingers[0]
    model, _, gate, bulk, _ = key
    merged = dict(first)
    for parameter in SUMMED:
        if parameter in first:
            total = 0.0
            for _, finger_drain, _, values in fingers:
                # a finger drawn the other way round brings its drain side to the source
                side = parameter if finger_drain == drain else FLIPPED.get(parameter, parameter)
                total += number(values[side])
            merged[parameter] = f"{total:.6g}"
    merged["ng"] = str(sum(int(float(values.get("ng", "1"))) for _, _, _, values in fingers))
    text = " ".join(f"{parameter}={value}" for parameter, value in merged.items())
    return f"{name} {drain} {gate} {source} {bulk} {model} {text}"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    source, schematic = Path(argv[1]), Path(argv[2])
    for path in (source, schematic):
        if not path.is_file():
            print(f"merge_fingers.py: {path}: no such file", file=sys.stderr)
            return 1
    try:
        text, before, after = merge(source.read_text(), schematic.read_text())
    except MergeError as error:
        print(f"merge_fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"merge_fingers.py: {source}: no transistor found", file=sys.stderr)
        return 1
    target = Path(argv[3])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}, {source.name} with parallel fingers merged by scripts/merge_fingers.py\n" + text)
    print(f"{source}: {before} devices, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
