#!/usr/bin/env python3
# --------------------------------------------------------------------------
# merge.py
# Parallel fingers of an extracted netlist merged
# --------------------------------------------------------------------------
"""python3 layout/merge.py EXTRACTED MERGED

Magic writes every finger of a drawn transistor as its own instance, which
makes the extracted biquad about five times slower to simulate. Fingers with
the same terminals, model, length, width and other parameters become one
instance with m set to their count and the mean junction areas and
perimeters, so the total of each is kept. Every other line is copied.

The merge uses m, never ng. The kit's model card divides the outer fringe
capacitance per width (cfrw) by ng, so one instance with ng fingers carries
the fringe of a single finger, while Magic's netlist carries it on every
finger (doc/extracted_netlist.md).
"""

import re
import sys
from pathlib import Path

FLOAT = re.compile(r"^(Rfloat\S*\s+\S+\s+0)\s+1e15$")
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
MOS_NAME = re.compile(r"\bsg13_(lv|hv)_[np]mos\b")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# the kit computes every junction value itself when as is below this
AS_UNSET = 1e-50


class MergeError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not found:
        raise MergeError(f"not a number: {text}")
    return float(found[1]) * SCALE[found[2]]


def parameters(name, rest):
    values = {}
    for word in rest.split():
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MergeError(f"{name}: parameter without a value: {word}")
        if key in values:
            raise MergeError(f"{name}: {key} given twice")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{name}: no {key}")
    if values.get("ng", "1") != "1" or values.get("m", "1") != "1":
        raise MergeError(f"{name}: already has ng or m")
    return values


# --------------------------------------------------------------------------
# Grouping
# --------------------------------------------------------------------------

def merge(lines):
    groups, order, kept = {}, [], []
    for number_of_line, line in enumerate(lines, 1):
        floating = FLOAT.match(line)
        if floating:
            kept.append(f"{floating[1]} 1e9")
            continue
        found = MOS.match(line)
        if not found:
            if MOS_NAME.search(line) and not line.lstrip().startswith("*"):
                raise MergeError(f"line {number_of_line}: transistor line not understood: {line}")
            kept.append(line)
            continue

        name, drain, gate, source, body, model, rest = found.groups()
        values = parameters(name, rest)
        width = number(values["w"])
        length = number(values["l"])
        junction = {key: number(values.get(key, "0")) for key in JUNCTION}
        unset = junction["as"] <= AS_UNSET
        extra = {key: value for key, value in values.items() if key not in JUNCTION + ("w", "l", "ng", "m")}
        key = (model, gate, body, frozenset((drain, source)), length, width, unset, tuple(sorted(extra.items())))

        if key not in groups:
            groups[key] = {"name": name, "terminals": (drain, gate, source, body), "model": model,
                           "w": values["w"], "l": values["l"], "extra": extra, "unset": unset,
                           "count": 0, **{item: 0.0 for item in JUNCTION}}
            order.append(key)
        group = groups[key]
        group["count"] += 1

        # a finger drawn the other way round brings its drain values to the source side
        if (drain, source) != (group["terminals"][0], group["terminals"][2]):
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        for item in JUNCTION:
            group[item] += junction[item]

    merged = []
    for key in order:
        group = groups[key]
        count = group["count"]
        if group["unset"]:
            sizes = "ad=0 as=0 pd=0 ps=0"
        else:
            sizes = " ".join(f"{item}={group[item] / count:.9g}" for item in JUNCTION)
        others = "".join(f" {item}={value}" for item, value in group["extra"].items())
        multiplier = f" m={count}" if count > 1 else ""
        merged.append(f"{group['name']} {' '.join(group['terminals'])} {group['model']} "
                      f"w={group['w']} l={group['l']} {sizes}{multiplier}{others}")
    return kept, merged


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def merge_text(text):
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected")
    kept, merged = merge(lines)
    ends = [index for index, line in enumerate(kept) if line.startswith(".ends")]
    if not ends:
        raise MergeError("no .ends line")
    end = ends[-1]
    count = sum(1 for line in lines if MOS.match(line))
    return "\n".join(kept[:end] + merged + kept[end:]), count, len(merged)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text, count, merged = merge_text(Path(argv[1]).read_text())
    except MergeError as error:
        print(f"merge.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"merge.py: {count} transistor instances into {merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
