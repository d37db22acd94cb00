# --------------------------------------------------------------------------
# bench.py
# Model bench: block runs, fit and walk comparison
# --------------------------------------------------------------------------
"""Channel model against the transistors.

    python3 model/bench.py                 the model bench, in $SIGNOFF_DIR
    python3 model/bench.py records RUN OUT walk records of a fitted run

The bench simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
fits model/bazxing.va to them, and compares the model's walk with the
transistor walk at the levels of the walk bench.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import fit  # noqa: E402
from meas import waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
WALK_LEVELS = ["2u", "6.32u", "20u", "63.2u", "200u", "632u", "2m", "6.32m", "20m"]
STRETCH_LEVELS = WALK_LEVELS + ["50m"]
RECORD_LEVELS = WALK_LEVELS + ["50m"]
RECORD_WIDTHS = ["2n", "2.5n", "3n"]
ECHO_PEAK = 6e-9
KIT_MODELS = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def write_spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_MODELS:
        path = osdi / f"{name}.osdi"
        if not path.is_file():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, name, replace):
    text = (DECKS / name).read_text()
    for key, value in replace.items():
        text = text.replace(f"@{key}@", value)
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise BenchError(f"{name} keeps a placeholder")
    (folder / name).write_text(text)
    return name


def run_deck(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck} with exit {result.returncode} (see {log.name})")
    text = log.read_text(errors="replace")
    for marker in ("Error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise BenchError(f"{deck} reports '{marker}' (see {log.name})")


def compile_model(folder):
    target = folder / "bazxing.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "bazxing.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}")


# --------------------------------------------------------------------------
# Walk curves
# --------------------------------------------------------------------------

def delays(folder, prefix, levels, vdd):
    result = {}
    for level in levels:
        data = waveform.read_wrdata(folder / f"{prefix}_{level}.txt", ["tout"], stop=14e-9)
        edge = waveform.first_crossing(data["time"], data["tout"], vdd / 2, "rise", after=ECHO_PEAK - 4e-9)
        result[level] = edge - ECHO_PEAK
    return result


def walk_error(model, transistor, levels):
    """Largest difference of the two curves once the constant delay that best
    aligns them is taken out (half the spread of their difference)."""
    difference = np.array([model[level] - transistor[level] for level in levels])
    offset = 0.5 * (difference.max() + difference.min())
    return float(np.max(np.abs(difference - offset))), offset


def table(model, transistor, offset):
    lines = ["| echo | transistors (ps) | model (ps) | difference (ps) |", "|---|---|---|---|"]
    base = transistor["2u"]
    for level in STRETCH_LEVELS:
        modelled = (model[level] - offset - base) * 1e12
        if level in transistor:
            measured = (transistor[level] - base) * 1e12
            lines.append(f"| {level}A | {measured:.1f} | {modelled:.1f} | {modelled - measured:+.1f} |")
        else:
            lines.append(f"| {level}A | not simulated | {modelled:.1f} | |")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    replace = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": str(ROOT),
               "VDD": repr(vdd), "FWHM": "2.5n", "LEVELS": " ".join(STRETCH_LEVELS)}
    write_spiceinit(folder)
    compile_model(folder)

    # The transistor walk is the longest run, so it starts first beside the blocks.
    blocks = ["tia_dc.spice", "chain_ac.spice", "stages_dc.spice", "converter.spice"]
    decks = [write_deck(folder, name, replace) for name in ["walk.spice"] + blocks]
    with ThreadPoolExecutor(max_workers=2) as pool:
        walk_run = pool.submit(run_deck, folder, decks[0])
        for deck in decks[1:]:
            run_deck(folder, deck)
        walk_run.result()

    params, quality = fit.fit(folder, vdd)
    fit.write(folder, params, quality)
    run_deck(folder, write_deck(folder, "model_walk.spice", replace))

    transistor = delays(folder, "walk", WALK_LEVELS, vdd)
    model = delays(folder, "model", STRETCH_LEVELS, vdd)
    error, offset = walk_error(model, transistor, WALK_LEVELS)
    (folder / "model_walk.md").write_text(table(model, transistor, offset))

    referred = max(abs((model[level] - model["2u"]) - (transistor[level] - transistor["2u"])) for level in WALK_LEVELS)
    figures = {
        "walk_error_ps": error * 1e12,
        "walk_error_from_2u_ps": referred * 1e12,
        "walk_pp_ps": waveform.span([model[level] for level in WALK_LEVELS]) * 1e12,
        "walk_pp_50ma_ps": waveform.span(model.values()) * 1e12,
        "transistor_walk_pp_ps": waveform.span(transistor.values()) * 1e12,
        "r_f_kohm": params["r_f"] / 1e3,
        "c_in_pf": params["c_in"] * 1e12,
        "f_bq_mhz": params["f_bq"] / 1e6,
        "q_bq": params["q_bq"],
        "gain_pa": params["gain_pa1"] * params["gain_pa2"],
        "converter_step_rms_ps": quality["converter_step_rms_ps"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# --------------------------------------------------------------------------
# Records of the fitted model
# --------------------------------------------------------------------------

def records(run, out):
    """Model walk for 2, 2.5 and 3 ns echoes up to 50 mA, from a fitted run."""
    run, out = Path(run), Path(out)
    for name in ("params.model", "bazxing.osdi"):
        if not (run / name).is_file():
            raise BenchError(f"{run / name} is missing: run the model bench first")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    rows = {}
    for width in RECORD_WIDTHS:
        folder = out / f"fwhm_{width}"
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("params.model", "bazxing.osdi"):
            (folder / name).write_bytes((run / name).read_bytes())
        replace = {"VDD": repr(vdd), "FWHM": width, "LEVELS": " ".join(RECORD_LEVELS)}
        run_deck(folder, write_deck(folder, "model_walk.spice", replace))
        rows[width] = delays(folder, "model", RECORD_LEVELS, vdd)
    lines = ["| echo | " + " | ".join(f"{width}s FWHM (ps)" for width in RECORD_WIDTHS) + " |",
             "|---|" + "---|" * len(RECORD_WIDTHS)]
    for level in RECORD_LEVELS:
        cells = [f"{(rows[width][level] - rows[width]['2u']) * 1e12:.1f}" for width in RECORD_WIDTHS]
        lines.append(f"| {level}A | " + " | ".join(cells) + " |")
    spans = []
    for width in RECORD_WIDTHS:
        to_20 = waveform.span([rows[width][level] for level in WALK_LEVELS]) * 1e12
        to_50 = waveform.span(rows[width].values()) * 1e12
        spans.append(f"| {width}s | {to_20:.1f} | {to_50:.1f} |")
    return "\n".join(lines) + "\n", "\n".join(["| FWHM | walk 2 uA to 20 mA (ps) | walk 2 uA to 50 mA (ps) |",
                                                 "|---|---|---|"] + spans) + "\n"


def main(argv):
    try:
        if len(argv) == 1:
            bench()
        elif len(argv) == 4 and argv[1] == "records":
            delays_table, spans = records(argv[2], argv[3])
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                    text=True).stdout.strip() or "unknown"
            print("<!-- Generated by make model-records from the fitted model in "
                  f"{argv[2]}, tree of commit {commit}. Do not edit by hand. -->")
            print("# Channel model records\n")
            print("These records come from the Verilog-A model with the parameters that its bench fitted at tt. "
                  "Each walk is taken against the 2 uA echo of the same width.\n")
            print(spans)
            print("The delay of each echo against the 2 uA echo is listed below.\n")
            print(delays_table)
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (BenchError, fit.FitError, waveform.MeasureError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
