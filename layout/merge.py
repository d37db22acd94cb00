#!/usr/bin/env python3
# --------------------------------------------------------------------------
# merge.py
# Parallel fingers of an extracted netlist merged
# --------------------------------------------------------------------------
"""python3 layout/merge.py EXTRACTED MERGED

Magic writes every finger of a drawn transistor as its own instance, which
makes the extracted biquad about five times slower to simulate than its
schematic. Fingers with the same terminals, model and length become one
instance with the summed width, areas and perimeters and ng set to their
count, as the schematic writes them. Every other line is copied unchanged.
"""

import re
import sys
from pathlib import Path

FLOAT = re.compile(r"^(Rfloat\S*\s+\S+\s+0)\s+1e15$")
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", text)
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found[1]) * SCALE[found[2]]


def merge(lines):
    groups, order, kept = {}, [], []
    for line in lines:
        floating = FLOAT.match(line)
        if floating:
            kept.append(f"{floating[1]} 1e9")
            continue
        found = MOS.match(line)
        if not found:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = dict(word.split("=", 1) for word in rest.split())
        extra = {key: value for key, value in values.items() if key not in SUMMED}
        if extra.get("ng", "1") != "1" or extra.get("m", "1") != "1":
            raise ValueError(f"{name}: already has ng or m")
        key = (model, gate, body, frozenset((drain, source)), extra.get("l"), tuple(sorted(extra.items())))
        if key not in groups:
            groups[key] = {"name": name, "terminals": (drain, gate, source, body), "model": model,
                           "extra": extra, "count": 0, **{item: 0.0 for item in SUMMED}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        if (drain, source) != (group["terminals"][0], group["terminals"][2]):
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        for item in SUMMED:
            group[item] += number(values.get(item, "0"))
    merged = []
    for key in order:
        group = groups[key]
        sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
        others = " ".join(f"{item}={value}" for item, value in group["extra"].items())
        merged.append(f"{group['name']} {' '.join(group['terminals'])} {group['model']} {sizes} ng={group['count']} {others}")
    return kept, merged


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    lines = Path(argv[1]).read_text().split("\n")
    if any(line.startswith("+") for line in lines):
        print("merge.py: continuation lines are not expected", file=sys.stderr)
        return 1
    kept, merged = merge(lines)
    end = max(index for index, line in enumerate(kept) if line.startswith(".ends"))
    output = kept[:end] + merged + kept[end:]
    Path(argv[2]).write_text("\n".join(output))
    count = sum(1 for line in lines if MOS.match(line))
    print(f"merge.py: {count} transistor instances into {len(merged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
