# --------------------------------------------------------------------------
# datasheet.py
# Datasheet tables and plots from a sign-off run
# --------------------------------------------------------------------------
"""python3 -m meas.datasheet [CHANNEL_RUN [LAYOUT_RUN]] [--commit HASH], run by make datasheet."""

import argparse
import csv
import fnmatch
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from meas import waveform
from meas.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent

CHANNEL_RUN = "build/signoff/bazxing"
LAYOUT_RUN = "build/signoff/biquad"
CONFIG = "signoff/bazxing.toml"
PENDING = "signoff/pending"
SHEET = "doc/datasheet.md"
OUTPUT = "doc/datasheet"

WHOLE_VERDICTS = {"PASS", "OPEN", "FAIL"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WALK_LEVELS = ["2u", "6.32u", "20u", "63.2u", "200u", "632u", "2m", "6.32m", "20m"]
LOGIC_BENCHES = ["logic", "reset", "flow"]
MODEL_BENCHES = ["model"]

FIGURE_LINE = re.compile(r"(\w+) = ([-+0-9.eE]+|nan|inf)")


class DatasheetError(Exception):
    pass


# --------------------------------------------------------------------------
# Reading the run
# --------------------------------------------------------------------------

def read_config(path, root=ROOT):
    """Corners (as tables) and every [[spec]] row of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = [], []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(Path(root) / name, root)
        corners += more_corners
        rows += [dict(row, origin="specification") for row in more_rows]
    corners += config.get("corner", [])
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
        rows.append(dict(row, origin=row.get("origin", "project")))
    return corners, rows


def split_where(text, path, number):
    """(corner, seed) of a values.csv 'where' cell, seed None for a nominal run."""
    found = re.fullmatch(r"(\w+)(?: sample (\d+))?", text.strip())
    if not found:
        raise DatasheetError(f"{path}:{number}: where '{text}' is neither CORNER nor 'CORNER sample N'")
    return found[1], int(found[2]) if found[2] else None


def read_values(path):
    """{row: {corner: {"nominal": value or None, "seeds": {seed: value}}}}, units and netlists by row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the run left no values")
    rows, units, netlists = {}, {}, {}
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        missing = [name for name in VALUE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)} (has {', '.join(reader.fieldnames or [])})")
        for number, record in enumerate(reader, 2):
            if None in record.values() or None in record:
                raise DatasheetError(f"{path}:{number}: {len(record)} cells, expected {len(VALUE_COLUMNS)}")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value '{record['value']}' is not finite")
            corner, seed = split_where(record["where"], path, number)
            entry = rows.setdefault(record["row"], {}).setdefault(corner, {"nominal": None, "seeds": {}})
            if seed is None:
                entry["nominal"] = value
            else:
                entry["seeds"][seed] = value
            units[record["row"]] = record["unit"]
            netlists[record["row"]] = record["netlist"]
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows, units, netlists


def read_report(run):
    """report.json of a whole run. A partial run or an unknown verdict stops the datasheet."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so there is no sign-off run to read")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    verdict = str(report.get("verdict", "")).removeprefix("SIGNOFF ").strip()
    if verdict not in WHOLE_VERDICTS:
        raise DatasheetError(f"{path}: verdict '{report.get('verdict')}' is not that of a whole run")
    if report.get("not_run"):
        raise DatasheetError(f"{path}: checks left out of the run: {', '.join(map(str, report['not_run']))}")
    return report


def printed_figures(folder):
    """Figures that a deck and its post script printed as 'name = value', post.log last."""
    found = {}
    for name in ("run.log", "post.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").split("\n"):
                match = FIGURE_LINE.fullmatch(line.strip())
                if match:
                    found[match[1]] = float(match[2])
    return found


def bench_figures(run, bench, corner, needed=()):
    folder = Path(run) / "spec" / bench / corner
    found = printed_figures(folder)
    missing = [name for name in needed if name not in found]
    if missing:
        raise DatasheetError(f"{folder}: no {', '.join(missing)} in run.log or post.log")
    return found


def netlist_kind(run):
    """'schematic', or 'schematic with the extracted biquad' when the run simulated a cell's layout."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder, so the netlists of the run are unknown")
    extracted = sorted(path.name.removesuffix(".spice") for path in folder.glob("*.spice")
                       if not path.name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    return "schematic with the extracted " + ", ".join(extracted)


def read_pending(path):
    """[(key, reason)] of a pending list, in its order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    items = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: '{key}' has no reason")
        items.append((key, reason.strip()))
    return items


def run_commit(run, commit):
    """The commit named for the run. Without one, HEAD, if the run's own inputs match its tree."""
    if commit:
        if not re.fullmatch(r"[0-9a-fA-F]{7,40}", commit):
            raise DatasheetError(f"commit '{commit}' is not a hash")
        return commit[:7]
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("no git tree to read the commit from, so give it with --commit") from None

    # build/ holds the run's own products, which a rebuild may change byte for byte
    report = read_report(run)
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = (ROOT / name).resolve()
        relative = path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else name
        if relative.startswith("build/"):
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    if changed:
        raise DatasheetError(f"the run's inputs differ from the tree at {head} ({', '.join(sorted(set(changed)))}), "
                             "so give the run's commit with --commit")
    return head


# --------------------------------------------------------------------------
# Judging rows
# --------------------------------------------------------------------------

def margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances) if distances else math.inf


def worst(values, low, high):
    """(value, where) of the least margin; values are (where, value) pairs."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to pick the worst from")
    where, value = min(values, key=lambda pair: margin(pair[1], low, high))
    return value, where


def corner_values(entry, corner):
    """(where, value) pairs of one corner, the nominal first."""
    pairs = []
    if entry["nominal"] is not None:
        pairs.append((corner, entry["nominal"]))
    pairs += [(f"{corner} seed {seed}", value) for seed, value in sorted(entry["seeds"].items())]
    return pairs


def row_corners(row, corners):
    return row.get("corners", corners)


def judge(row, values, corners, pending_keys, name="bazxing"):
    """Status text of a row against its limits over every value of the run."""
    low, high = row.get("min"), row.get("max")
    pairs = [pair for corner in row_corners(row, corners) if corner in values
             for pair in corner_values(values[corner], corner)]
    stretch = row.get("stretch", False)
    pending = any(fnmatch.fnmatchcase(f"{name}:spec:{row['name']}", key) for key in pending_keys)
    if not pairs:
        state = "not run"
    elif all(margin(value, low, high) >= 0 for _, value in pairs):
        state = "met"
    else:
        state = "missed"
    if stretch:
        return f"stretch, {state}"
    if state != "met" and pending:
        return f"{state}, open item"
    return state


# --------------------------------------------------------------------------
# Text
# --------------------------------------------------------------------------

def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


def cell_text(entry):
    parts = []
    if entry["nominal"] is not None:
        parts.append(number(entry["nominal"]))
    seeds = list(entry["seeds"].values())
    if seeds:
        parts.append(f"{number(min(seeds))} to {number(max(seeds))} ({len(seeds)} seeds)")
    return ", ".join(parts)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def unit_of(row, units):
    return row.get("unit") or units.get(row["name"], "")


# Rows whose bench is no transistor run name their own source
SOURCES = {"model": "Verilog-A model fitted to the {kind}", "logic": "RTL in Icarus", "reset": "RTL in Icarus",
           "flow": "routed layout of the stock flow"}


def source_of(row, commit, kind):
    bench = row["figure"].split(".", 1)[0]
    return f"{commit}, " + SOURCES.get(bench, "{kind}").format(kind=kind)


def electrical_rows(rows, values, units, corners, pending_keys, commit, kind):
    body = []
    for row in rows:
        found = values.get(row["name"], {})
        wanted = row_corners(row, corners)
        cells = []
        for corner in corners:
            if corner in found:
                cells.append(cell_text(found[corner]))
            elif corner in wanted:
                cells.append("not run")
            else:
                cells.append("")
        pairs = [pair for corner in wanted if corner in found for pair in corner_values(found[corner], corner)]
        if pairs:
            value, where = worst([(where, value) for where, value in pairs], row.get("min"), row.get("max"))
            worst_text = f"{number(value)} at {where}"
        else:
            worst_text = ""
        body.append([f"`{row['name']}`", limit_text(row), unit_of(row, units), *cells, worst_text,
                     judge(row, found, corners, pending_keys), source_of(row, commit, kind)])
    return table(["row", "limit", "unit", *corners, "worst", "status", "run"], body)


def definition_rows(rows):
    body = [[f"`{row['name']}`", f"`{row['figure']}`", row.get("about", "")] for row in rows]
    return table(["row", "figure", "definition"], body)


def bench_rows(rows, benches, values, units, run, corners, pending_keys):
    """Rows judged on the given benches, and every other figure that those benches printed."""
    chosen = [row for row in rows if row["figure"].split(".")[0] in benches]
    body = []
    for row in chosen:
        found = values.get(row["name"], {})
        shown = "; ".join(f"{cell_text(entry)} at {corner}" for corner, entry in found.items())
        body.append([f"`{row['name']}`", f"`{row['figure']}`", limit_text(row), unit_of(row, units),
                     shown or "not run in this run", judge(row, found, corners, pending_keys)])
    text = table(["row", "figure", "limit", "unit", "value", "status"], body)
    printed = []
    for bench in benches:
        for folder in sorted((Path(run) / "spec" / bench).glob("*")):
            for name, value in printed_figures(folder).items():
                printed.append([f"`{bench}.{name}`", folder.name, number(value)])
    if printed:
        text += "\n\nThe same benches printed the figures below.\n\n" + table(["figure", "where", "value"], printed)
    return text


# --------------------------------------------------------------------------
# Curves
# --------------------------------------------------------------------------

def level_amps(label):
    found = re.fullmatch(r"([\d.]+)([um])", label)
    return float(found[1]) * {"u": 1e-6, "m": 1e-3}[found[2]]


def walk_curves(run, corners):
    """{corner: [(amps, delay ps)]} from the walk bench's post.log."""
    curves = {}
    for corner in corners:
        names = [f"delay_{label.replace('.', 'p')}_ps" for label in WALK_LEVELS]
        found = bench_figures(run, "walk", corner, names)
        curves[corner] = [(level_amps(label), found[name]) for label, name in zip(WALK_LEVELS, names)]
    return curves


def ac_curves(run, corners):
    """{corner: (frequency, zt ohm, output noise V/rtHz)} from the ac bench's wrdata files."""
    curves = {}
    for corner in corners:
        folder = Path(run) / "spec" / "ac" / corner
        try:
            zt = waveform.read_wrdata(folder / "ac_zt.txt", ["zt"])
            noise = waveform.read_wrdata(folder / "ac_noise.txt", ["onoise"])
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
        if len(zt["time"]) != len(noise["time"]) or abs(zt["time"] - noise["time"]).max() > 1e-6 * zt["time"].max():
            raise DatasheetError(f"{folder}: the ac and noise sweeps differ in frequency")
        curves[corner] = (zt["time"], zt["zt"], noise["onoise"])
    return curves


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100})
    return plt


def save(figure, path):
    # A 64-colour palette keeps each plot near 20 kB, against about 60 kB in full colour,
    # and the PNG carries no software or date stamp, so a rerun gives the same bytes.
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)


def plot_walk(curves, path, run_label):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, points in curves.items():
        amps = [point[0] for point in points]
        delays = [point[1] - points[0][1] for point in points]
        axes.plot(amps, delays, marker="o", markersize=3, color=COLOURS.get(corner), label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("echo peak current (A)")
    axes.set_ylabel("delay relative to 2 uA (ps)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Walk, walk bench, run {run_label}")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_ac(curves, path, run_label):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    for corner, (frequency, zt, onoise) in curves.items():
        typical = corner == "tt"
        style = {"color": COLOURS.get(corner), "linewidth": 1.2 if typical else 0.8,
                 "alpha": 1.0 if typical else 0.35, "label": corner}
        upper.plot(frequency, zt / 1e3, **style)
        lower.plot(frequency, onoise / zt * 1e12, **style)
    upper.set_xscale("log")
    upper.set_yscale("log")
    lower.set_yscale("log")
    upper.set_xlim(3e6, 3e9)
    upper.set_ylim(0.1, 50)
    lower.set_ylim(1, 1000)
    upper.set_ylabel("transimpedance (kohm)")
    lower.set_ylabel("input noise (pA/rtHz)")
    lower.set_xlabel("frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", linewidth=0.3)
    upper.legend(loc="upper right", ncol=2)
    upper.set_title(f"Comparator input, ac bench, run {run_label}")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_arming(entries, row, corners, path, run_label):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for index, corner in enumerate(corners):
        entry = entries.get(corner)
        if entry is None:
            continue
        seeds = sorted(entry["seeds"].items())
        offsets = [index + 0.25 * (seed - (len(seeds) + 1) / 2) / max(len(seeds), 1) for seed, _ in seeds]
        axes.plot(offsets, [value for _, value in seeds], "o", markersize=4, color=COLOURS.get(corner))
        if entry["nominal"] is not None:
            axes.plot([index], [entry["nominal"]], "D", markersize=6, color=COLOURS.get(corner),
                      markerfacecolor="none")
    for limit in (row.get("min"), row.get("max")):
        if limit is not None:
            axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylabel(f"threshold ({row.get('unit', '')})")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_title(f"Arming threshold, one dot a seed, arming bench, run {run_label}")
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# --------------------------------------------------------------------------
# Blocks
# --------------------------------------------------------------------------

def header(commit, channel_run, layout_run):
    return (f"Generated by make datasheet (meas/datasheet.py) from the sign-off run of commit {commit} in "
            f"{channel_run} and {layout_run}. Do not edit by hand.")


def walk_block(run, corners, curves, run_label, image):
    levels = []
    for index, label in enumerate(WALK_LEVELS):
        levels.append([label.replace("u", " uA").replace("m", " mA")]
                      + [number(curves[corner][index][1] - curves[corner][0][1]) for corner in corners])
    walk = table(["echo", *corners], levels)
    timing = []
    names = [("walk", "delay_2u_ps", "delay of a 2 uA echo after its peak (ps)"),
             ("walk", "walk_pp_ps", "walk, 2 uA to 20 mA (ps)"),
             ("walk", "d_20m_ns", "D on a 20 mA echo (ns)"),
             ("walk", "lobe_20m_ns", "first lobe of a 20 mA echo at the comparator (ns)"),
             ("arming_late", "d_ns", "D on the smallest echo that arms (ns)"),
             ("arming_late", "decision_ns", "arming decision on that echo (ns)"),
             ("arming_late", "d_after_decision_ns", "D after that decision (ns)")]
    for bench, name, text in names:
        timing.append([text] + [number(bench_figures(run, bench, corner, [name])[name]) for corner in corners])
    return (f"The delay of each echo relative to the 2 uA echo is given below in ps (`walk` bench, every "
            f"corner, run {run_label}).\n\n{walk}\n\n"
            f"The timing figures of the same run are listed below.\n\n{table(['figure', *corners], timing)}\n\n"
            f"![walk]({image})\n\n"
            f"Figure 1. Delay relative to the 2 uA echo against echo peak current (`walk` bench, every corner, "
            f"run {run_label}).")


def noise_block(run, corners, run_label, image):
    names = [("ac", "zt_peak_kohm", "peak transimpedance (kohm)"),
             ("ac", "f_upper_mhz", "upper -3 dB frequency (MHz)"),
             ("ac", "noise_out_mv", "rms noise at the comparator input (mV)"),
             ("ac", "noise_in_na", "input-referred noise, estimate (nA rms)"),
             ("precision", "slope_mv_per_ns", "zero-crossing slope at SNR 12 (mV/ns)"),
             ("precision", "sigma_t_ps", "precision at SNR 12, estimate (ps rms)")]
    body = [[text] + [number(bench_figures(run, bench, corner, [name])[name]) for corner in corners]
            for bench, name, text in names]
    return (f"The figures of the `ac` and `precision` benches are listed below (nominal, every corner, "
            f"run {run_label}).\n\n{table(['figure', *corners], body)}\n\n"
            f"![transimpedance and noise]({image})\n\n"
            f"Figure 2. Transimpedance from `in` to the comparator input and input-referred noise density, "
            f"tt in full and the other corners faint (`ac` bench, run {run_label}).")


def arming_block(entries, row, corners, run_label, image):
    count = max((len(entries[corner]["seeds"]) for corner in corners if corner in entries), default=0)
    body = []
    for seed in range(1, count + 1):
        body.append([str(seed)] + [number(entries[corner]["seeds"][seed])
                                   if corner in entries and seed in entries[corner]["seeds"] else ""
                                   for corner in corners])
    low, high = row.get("min"), row.get("max")
    outside = sum(1 for corner in corners if corner in entries
                  for value in entries[corner]["seeds"].values() if margin(value, low, high) < 0)
    total = sum(len(entries[corner]["seeds"]) for corner in corners if corner in entries)
    return (f"The arming threshold of each seed is listed below in {row.get('unit', '')} "
            f"(`arming` bench, run {run_label}). {total - outside} of {total} seeds lie within "
            f"{limit_text(row)}.\n\n{table(['seed', *corners], body)}\n\n"
            f"![arming threshold]({image})\n\n"
            f"Figure 3. Arming threshold over the input-referred noise at each corner, one dot a seed, limits "
            f"dashed (`arming` bench, run {run_label}).")


def layout_block(layout_report, layout_values, commit):
    body = []
    for check in ("drc", "lvs", "pex"):
        for item in layout_report.get("checks", {}).get(check, {}).get("items", []):
            body.append([check.upper(), item["status"], item["text"]])
    for name, value in layout_report.get("figures", {}).items():
        if not name.startswith("spec."):
            body.append([f"`{name}`", "", number(value)])
    rows, units, netlists = layout_values
    judged = {item["name"]: item["status"] for item in layout_report.get("checks", {}).get("spec", {}).get("items", [])}
    for name, found in rows.items():
        netlist = "extracted" if netlists[name] == "layout" else netlists[name]
        for corner, entry in found.items():
            body.append([f"`{name}` at {corner}", judged.get(name, ""),
                         f"{cell_text(entry)} {units[name]} ({netlist})"])
    for item in layout_report.get("checks", {}).get("faults", {}).get("items", []):
        # The fault's text lists every device that moved, too long for a table cell
        body.append([f"fault `{item['name']}`", item["status"], item["text"].partition(": ")[0]])
    verdict = layout_report.get("verdict")
    return (f"The drawn biquad was signed off on its own (`signoff run signoff/biquad.toml`, commit {commit}, "
            f"verdict {verdict}) with the results below.\n\n{table(['check', 'status', 'result'], body)}")


def corner_block(corner_tables):
    body = [[f"`{corner['name']}`", corner.get("process", ""), number(corner["vdd"]), number(corner["temp"]),
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corner_tables]
    return ("The benches run at the corners below, which the sign-off configuration locks. A row that names "
            "fewer corners gives its reason in signoff/bazxing.limits.toml.\n\n" + table(["corner", "MOS", "vdd (V)", "temperature (C)", "rppd", "cap_cmim"], body))


def pending_block(items, statuses):
    body = []
    for key, reason in items:
        body.append([f"`{key}`", statuses.get(key, "").removesuffix(", open item"), reason])
    return ("Every open item of signoff/pending is listed below with its reason, and for a specification row "
            f"with its status in this run.\n\n{table(['item', 'this run', 'reason'], body)}")


# --------------------------------------------------------------------------
# Writing
# --------------------------------------------------------------------------

def replace_blocks(text, blocks, path):
    """text with the body between each pair of datasheet markers replaced."""
    for name, body in blocks.items():
        begin, end = f"<!-- datasheet:begin {name} -->", f"<!-- datasheet:end {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"{path}: no single pair of markers for the block '{name}'")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = f"{head}{begin}\n{body}\n{end}{tail}"
    return text


def build(channel_run, layout_run, commit=None, root=ROOT, sheet=SHEET, output=OUTPUT):
    root = Path(root)
    channel_run, layout_run = Path(channel_run), Path(layout_run)

    # Run and configuration
    read_report(channel_run)
    layout_report = read_report(layout_run)
    commit = run_commit(channel_run, commit)
    corner_tables, rows = read_config(root / CONFIG, root)
    corners = [corner["name"] for corner in corner_tables]
    values, units, _ = read_values(channel_run / "spec" / "values.csv")
    layout_values = read_values(layout_run / "spec" / "values.csv")
    pending = read_pending(root / PENDING)
    pending_keys = [key for key, _ in pending]
    run_label = f"{commit}, {netlist_kind(channel_run)}"

    # Curves
    # Every input is read before the first file is written, to avoid a datasheet half
    # rewritten from a broken run.
    walk = walk_curves(channel_run, corners)
    ac = ac_curves(channel_run, corners)
    arming_row = next((row for row in rows if row["name"] == "arming"), None)
    if arming_row is None:
        raise DatasheetError(f"{root / CONFIG}: no arming row")
    path = root / sheet
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file to fill")
    out = root / output
    images = {name: (out / f"{name}.png").relative_to(path.parent).as_posix() for name in ("walk", "ac", "arming")}

    # Tables
    locked = [row for row in rows if row["origin"] == "specification"]
    own = [row for row in rows if row["origin"] == "project"]
    statuses = {f"bazxing:spec:{row['name']}": judge(row, values.get(row["name"], {}), corners, pending_keys)
                for row in rows}
    note = header(commit, channel_run.as_posix(), layout_run.as_posix())
    blocks = {
        "header": f"<!-- {note} -->",
        "corners": corner_block(corner_tables),
        "electrical": (f"Every row of the specification is listed below at each corner (run {run_label}). A "
                       f"cell gives the nominal figure and, where seeds run, their range. An empty cell is a "
                       f"corner that the row does not require.\n\n"
                       f"{electrical_rows(locked, values, units, corners, pending_keys, commit, netlist_kind(channel_run))}"),
        "project": (f"The project holds itself to the rows below as well (same run).\n\n"
                    f"{electrical_rows(own, values, units, corners, pending_keys, commit, netlist_kind(channel_run))}"),
        "definitions": f"The rows are defined as follows.\n\n{definition_rows(rows)}",
        "walk": walk_block(channel_run, corners, walk, run_label, images["walk"]),
        "noise": noise_block(channel_run, corners, run_label, images["ac"]),
        "arming": arming_block(values.get("arming", {}), arming_row, corners, run_label, images["arming"]),
        "logic": ("The rows of the logic benches are listed below with what the run holds of them.\n\n"
                  + bench_rows(rows, LOGIC_BENCHES, values, units, channel_run, corners, pending_keys)),
        "layout": layout_block(layout_report, layout_values, commit),
        "model": ("The rows of the model bench are listed below with what the run holds of them.\n\n"
                  + bench_rows(rows, MODEL_BENCHES, values, units, channel_run, corners, pending_keys)),
        "pending": pending_block(pending, statuses),
    }

    # Fragments and the datasheet
    titles = {"corners": "Corners", "electrical": "Electrical characteristics", "project": "Rows of the project",
              "definitions": "Row definitions", "walk": "Walk and timing", "noise": "Noise and precision",
              "arming": "Arming", "logic": "Logic", "layout": "Layout", "model": "Model",
              "pending": "Open items"}
    fragments = [f"<!-- {note} -->", "", "# Datasheet tables", "", note, ""]
    for name, title in titles.items():
        body = re.sub(r"\]\(([^)]+\.png)\)", lambda match: "](" + Path(match[1]).name + ")", blocks[name])
        fragments += [f"## {title}", "", body, ""]
    sheet_text = replace_blocks(path.read_text(), blocks, path)

    # Plots and files
    out.mkdir(parents=True, exist_ok=True)
    plot_walk(walk, out / "walk.png", run_label)
    plot_ac(ac, out / "ac.png", run_label)
    plot_arming(values.get("arming", {}), arming_row, corners, out / "arming.png", run_label)
    (out / "tables.md").write_text("\n".join(fragments))
    path.write_text(sheet_text)
    return commit


def main(argv):
    parser = argparse.ArgumentParser(prog="meas.datasheet")
    parser.add_argument("channel_run", nargs="?", default=CHANNEL_RUN)
    parser.add_argument("layout_run", nargs="?", default=LAYOUT_RUN)
    parser.add_argument("--commit", help="commit of the tree that made the run (default: HEAD, checked)")
    arguments = parser.parse_args(argv)
    try:
        commit = build(arguments.channel_run, arguments.layout_run, arguments.commit)
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make datasheet: {SHEET} and {OUTPUT}/ from the run of {commit} in {arguments.channel_run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
