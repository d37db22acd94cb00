#!/usr/bin/env python3
# --------------------------------------------------------------------------
# spread.py
# Arming threshold over seeds, one block's mismatch at a time
# --------------------------------------------------------------------------
"""python3 doc/arming_spread/spread.py [--corner tt] [--samples 10] [--jobs 2] [--reuse] > TABLE

Each variant simulates the `arming` bench of signoff/bazxing.toml on copies of the cells in
build/arming/spread/CORNER/VARIANT, with the kit's mismatch switched off (mm_ok=0) on every
device outside the block under test. The product's cells are never touched.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ["bias", "tia", "biquad", "postamp", "tcomp", "acomp"]
EXTRACTED = "build/extracted/biquad_merged.spice"
SCHEMATIC = 'schematic = "cells/{cell}.spice"'

# Kit subcircuits that take mm_ok
MISMATCHED = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
              "rppd", "rhigh", "rsil", "cap_cmim"}


class SpreadError(Exception):
    pass


def source(path, commit=None):
    """Text of a project file, from the work tree or from a commit."""
    if commit is None:
        return (ROOT / path).read_text()
    return subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout


# --------------------------------------------------------------------------
# Patched copies
# --------------------------------------------------------------------------

def quiet(text, keep=()):
    """The netlist with mm_ok=0 after the model name of every kit instance not named in keep,
    and the count."""
    lines, count = [], 0
    for line in text.split("\n"):
        body = line.split("$")[0]
        tokens = list(re.finditer(r"\S+", body))
        if tokens and tokens[0].group()[0] in "xX":
            names = [token for token in tokens[1:] if "=" not in token.group()]
            if names and names[-1].group() in MISMATCHED and tokens[0].group() not in keep:
                line = line[:names[-1].end()] + " mm_ok=0" + line[names[-1].end():]
                count += 1
        lines.append(line)
    return "\n".join(lines), count


def variant(corner, name, commit=None):
    """Folder and configuration of one variant, mismatch left on in block `name` alone
    ('all' leaves every block as drawn, 'none' switches it off everywhere)."""
    folder = ROOT / "build" / "arming" / "spread" / corner / name
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    paths = {block: f"cells/{block}.spice" for block in BLOCKS}
    for block, path in paths.items():
        text = source(path, commit)
        if name != "all" and block != name:
            text, count = quiet(text)
            if count == 0:
                raise SpreadError(f"no kit device found in {path}")
        (folder / "cells" / Path(path).name).write_text(text)

    # the drawn biquad is built from the layout, never from a commit
    text = source(EXTRACTED)
    if name not in ("all", "biquad"):
        text = quiet(text)[0]
    (folder / "cells" / Path(EXTRACTED).name).write_text(text)

    config = (ROOT / "signoff" / "bazxing.toml").read_text()
    relative = folder.relative_to(ROOT)
    for old, new in ((SCHEMATIC, f'schematic = "{relative}/cells/{{cell}}.spice"'),
                     (f'extracted = "{EXTRACTED}"', f'extracted = "{relative}/cells/biquad_merged.spice"')):
        if old not in config:
            raise SpreadError(f"signoff/bazxing.toml has no line {old}")
        config = config.replace(old, new)
    (folder / "bazxing.toml").write_text(config)
    return folder


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def simulate(folder, corner, samples, jobs):
    command = ["signoff", "sim", str((folder / "bazxing.toml").relative_to(ROOT)), "arming",
               "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", str((folder / "run").relative_to(ROOT))]
    with open(folder / "sim.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def figures(folder, corner, samples):
    """{seed: (threshold_na, thr_over_noise)}; a seed without both figures fails."""
    result = {}
    for seed in range(1, samples + 1):
        post = folder / "run" / "spec" / "arming" / f"{corner}_sample_{seed}" / "post.log"
        if not post.exists():
            raise SpreadError(f"{post.relative_to(ROOT)} is missing")
        values = dict(re.findall(r"^(\w+) = (\S+)$", post.read_text(), re.M))
        if "threshold_na" not in values or "thr_over_noise" not in values:
            raise SpreadError(f"{post.relative_to(ROOT)} has no threshold")
        result[seed] = (float(values["threshold_na"]), float(values["thr_over_noise"]))
    return result


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read earlier runs, simulate none")
    parser.add_argument("--commit", help="cells of this commit, not of the work tree")
    parser.add_argument("--variants", default=",".join(["none", "all"] + BLOCKS))
    options = parser.parse_args(argv[1:])

    results = {}
    for name in options.variants.split(","):
        samples = 2 if name == "none" else options.samples
        folder = variant(options.corner, name, options.commit)
        if not options.reuse:
            print(f"running {name}", file=sys.stderr)
            simulate(folder, options.corner, samples, options.jobs)
        results[name] = figures(folder, options.corner, samples)

    nominal = results["none"][1][0] if "none" in results else float("nan")
    print(f"# generated by doc/arming_spread/spread.py --corner {options.corner} --samples {options.samples}")
    print(f"# bench arming of signoff/bazxing.toml, cells of {options.commit or 'the work tree'},")
    print(f"# schematic with the extracted biquad, at {options.corner}")
    print(f"# threshold in nA at the input; none = every mm_ok off, {nominal:.1f} nA")
    print()
    print("| mismatch in | mean (nA) | sigma (%) | least | most | lowest seed | mean shift from none (%) |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    for name, seeds in results.items():
        if name == "none":
            continue
        thresholds = [seeds[seed][0] for seed in sorted(seeds)]
        mean, sigma = spread(thresholds)
        lowest = min(seeds, key=lambda seed: seeds[seed][0])
        if name != "all":
            total += (sigma / mean) ** 2
        print(f"| {name} | {mean:.1f} | {100 * sigma / mean:.2f} | {min(thresholds):.1f} | "
              f"{max(thresholds):.1f} | {lowest} | {100 * (mean / nominal - 1):+.1f} |")
    print()
    print(f"Blocks added in quadrature: {100 * math.sqrt(total):.2f} %")
    print()
    names = [name for name in results if name != "none"]
    print("| seed | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for seed in range(1, options.samples + 1):
        print(f"| {seed} | " + " | ".join(f"{results[name][seed][0]:.1f}" for name in names) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
