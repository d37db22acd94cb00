# --------------------------------------------------------------------------
# share.py
# Crossing delay of each chain block against echo size
# --------------------------------------------------------------------------
"""Share of each block in the walk between small echoes.

    python3 benches/share/share.py                        the bench, in $SIGNOFF_DIR
    python3 benches/share/share.py summary CORNER=RUN...  table over corners of finished runs

The whole channel is run first and the biquad output of each echo is kept.
The post-amplifier and the comparators are then run alone on that recorded
output, so a change to either block is judged on the same echo. With
SHARE_SHAPES set to an earlier run folder of the same corner, its recorded
outputs are used and the channel is not run again.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from meas import waveform  # noqa: E402
from model.bench import BenchError, run_deck, write_spiceinit  # noqa: E402

DECKS = Path(__file__).resolve().parent
LEVELS = ["2u", "20u", "200u", "632u"]
ECHO_PEAK = 6e-9
STOP = 14e-9
BASELINE = 2.5e-9

# Post-amplifier nodes, then the comparator stages found in the cell
POSTAMP = [("biquad", "bq_p", "bq_n", ""), ("pair1", "x1p", "x1n", "xpostamp."),
           ("pair2", "x2p", "x2n", "xpostamp."), ("postamp", "pa_p", "pa_n", "")]


class Chain:
    """Nodes of the chain and the vectors that record them."""

    def __init__(self, stages):
        self.pairs = POSTAMP + [(f"stage{k}", f"y{k}p", f"y{k}n", "xtcomp.") for k in range(1, stages + 1)]
        self.nodes = [pair[0] for pair in self.pairs] + ["tfast", "tout"]
        self.columns = [name for pair in self.pairs for name in pair[1:3]] + ["tfast", "tout"]
        self.blocks = [("post-amplifier", "biquad", "postamp"), ("comparator stages 1 and 2", "postamp", "stage2"),
                       (f"comparator stages 3 to {stages}", "stage2", f"stage{stages}"),
                       ("buffer and inverters", f"stage{stages}", "tfast"), ("delay D and latches", "tfast", "tout")]

    def vectors(self, top):
        names = [f"v({top}{where}{name})" for _, positive, negative, where in self.pairs
                 for name in (positive, negative)]
        return " ".join(names + [f"v({top}xtcomp.tfast)", "v(tout)"])


def comparator_stages(netlist):
    """Limiting stages of the tcomp cell, counted by their output nets."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt tcomp .*?^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise BenchError(f"{netlist} holds no tcomp cell")
    stages = 0
    while re.search(rf"\by{stages + 1}p\b", found[0]):
        stages += 1
    if stages < 2:
        raise BenchError("the tcomp cell has fewer than two limiting stages")
    return stages


# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------

def lobe_crossing(time, difference):
    """End of the first lobe: the first zero crossing of the swing after it passes
    a third of its largest excursion."""
    swing = difference - float(np.interp(BASELINE, time, difference))
    late = time > 3e-9
    largest = float(np.max(np.abs(swing[late])))
    if largest <= 0:
        raise waveform.MeasureError("the node does not move")
    start = time[late][np.argmax(np.abs(swing[late]) > largest / 3)]
    sign = np.sign(np.interp(start, time, swing))
    return waveform.first_crossing(time, sign * swing, 0, "fall", after=start)


def crossings(path, chain, vdd):
    data = waveform.read_wrdata(path, chain.columns, stop=STOP)
    time = data["time"]
    result = {}
    for node, positive, negative, _ in chain.pairs:
        result[node] = lobe_crossing(time, data[positive] - data[negative]) - ECHO_PEAK
    result["tfast"] = waveform.first_crossing(time, data["tfast"], vdd / 2, "fall", after=3e-9) - ECHO_PEAK
    result["tout"] = waveform.first_crossing(time, data["tout"], vdd / 2, "rise", after=3e-9) - ECHO_PEAK
    return result


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def write_deck(folder, source, target, replace):
    text = (DECKS / source).read_text()
    for key, value in replace.items():
        text = text.replace(f"@{key}@", value)
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise BenchError(f"{source} keeps a placeholder")
    (folder / target).write_text(text)
    return target


def write_shape(channel_file, shape_file):
    """Biquad output of a channel run as two PWL sources. The recorded file
    holds the two outputs as its first two vectors."""
    data = read_first(channel_file)
    lines = []
    for name, column in (("vbq_p bq_p 0", 1), ("vbq_n bq_n 0", 3)):
        points = " ".join(f"{t:.5e} {v:.7e}" for t, v in zip(data[:, 0], data[:, column]))
        lines.append(f"{name} pwl({points})")
    shape_file.write_text("\n".join(lines) + "\n")


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    chain = Chain(comparator_stages(os.environ["SIGNOFF_NETLIST"]))
    replace = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": str(ROOT),
               "LEVELS": " ".join(LEVELS)}
    write_spiceinit(folder)

    shapes = os.environ.get("SHARE_SHAPES")
    source = Path(shapes) if shapes else folder
    runs = ["block"]
    if not shapes:
        run_deck(folder, write_deck(folder, "channel.spice", "channel.spice",
                                    dict(replace, VECTORS=chain.vectors("xdut."))))
        runs.insert(0, "channel")

    decks = []
    for level in LEVELS:
        shape = folder / f"shape_{level}.inc"
        write_shape(source / f"channel_{level}.txt", shape)
        decks.append(write_deck(folder, "block.spice", f"block_{level}.spice",
                                dict(replace, SHAPE=str(shape), OUTPUT=f"block_{level}.txt",
                                     VECTORS=chain.vectors(""))))
    for deck in decks:
        run_deck(folder, deck)

    tables = []
    for run in runs:
        found = {level: crossings(folder / f"{run}_{level}.txt", chain, vdd) for level in LEVELS}
        for level in LEVELS:
            for node in chain.nodes:
                print(f"{run}_{node}_{level}_ps = {found[level][node] * 1e12:.6g}")
        for level in LEVELS[1:]:
            for node in chain.nodes:
                late = (found["2u"][node] - found[level][node]) * 1e12
                print(f"{run}_{node}_2u_after_{level}_ps = {late:.6g}")
        tables += [f"{run}, 2 uA against {label(level)}\n\n" + table(found, chain, level) for level in LEVELS[1:]]
    (folder / "share.md").write_text("\n".join(tables))


def read_first(path):
    """Rows of a wrdata file as an array, for its first vectors."""
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: too few rows")
    return np.array(rows)


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def label(level):
    return f"{level[:-1]} {level[-1]}A"


def table(found, chain, against):
    """Each block's addition to the lateness of 2 uA against another echo."""
    late = {node: (found["2u"][node] - found[against][node]) * 1e12 for node in chain.nodes}
    lines = [f"| block | 2 uA after {label(against)} at its output (ps) | added by the block (ps) |", "|---|---|---|",
             f"| biquad output | {round(late['biquad']):d} | |"]
    for name, start, end in chain.blocks:
        lines.append(f"| {name} | {round(late[end]):d} | {round(late[end] - late[start]):+d} |")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Summary over corners
# --------------------------------------------------------------------------

def read_figures(path, run="block"):
    """Crossings and stage count of a finished run from its printed figures."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith(run + "_"):
            figures[name[len(run) + 1:]] = float(value) * 1e-12
    stages = 0
    while f"stage{stages + 1}_2u_ps" in figures:
        stages += 1
    chain = Chain(stages)
    found = {}
    for level in LEVELS:
        missing = [node for node in chain.nodes if f"{node}_{level}_ps" not in figures]
        if missing:
            raise BenchError(f"{path}: no crossing of {', '.join(missing)} for {level}")
        found[level] = {node: figures[f"{node}_{level}_ps"] for node in chain.nodes}
    return found, chain


def summary(arguments):
    runs = {}
    for argument in arguments:
        corner, _, path = argument.partition("=")
        runs[corner] = read_figures(Path(path) / "command.log")
    for against in LEVELS[1:]:
        print(f"2 uA against {label(against)}, ps added by each block (block runs)\n")
        print("| block | " + " | ".join(runs) + " |")
        print("|---|" + "---|" * len(runs))
        late = [{node: (found["2u"][node] - found[against][node]) * 1e12 for node in chain.nodes}
                for found, chain in runs.values()]
        print("| biquad output | " + " | ".join(f"{round(each['biquad']):d}" for each in late) + " |")
        first = next(iter(runs.values()))[1]
        for index, (name, _, _) in enumerate(first.blocks):
            cells = []
            for each, (_, chain) in zip(late, runs.values()):
                _, start, end = chain.blocks[index]
                cells.append(f"{round(each[end] - each[start]):+d}")
            print(f"| {name} | " + " | ".join(cells) + " |")
        cells = [f"{round((found['2u']['tout'] - found[against]['tout']) * 1e12):d}" for found, _ in runs.values()]
        print("| 2 uA after it at tout | " + " | ".join(cells) + " |\n")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "summary":
            summary(sys.argv[2:])
        else:
            bench()
    except (BenchError, waveform.MeasureError) as error:
        print(f"share: {error}", file=sys.stderr)
        sys.exit(1)
