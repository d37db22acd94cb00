#!/usr/bin/env python3
# --------------------------------------------------------------------------
# pull_study.py
# Both input limits and a pull from the clamp
# --------------------------------------------------------------------------
"""Ideal front end with both input limits and a pull taken from the upper clamp.

Analysis with ideal elements, not part of the IP. Run from the project root:
python3 doc/clamp_study/pull_study.py > doc/clamp_study/pull_study.txt
"""

import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas import waveform  # noqa: E402

# Rest of in and supply of each corner (second cut, walk bench)
CORNERS = {
    "tt":      (1.20, 0.53),
    "ss_cold": (1.08, 0.61),
    "ss_hot":  (1.08, 0.54),
    "ff_cold": (1.32, 0.53),
}
LIMIT_BEYOND_V = 0.3
LEVELS_A = [2e-6, 632e-6, 2e-3, 6.32e-3, 11.2e-3, 20e-3, 50e-3, 200e-3]
WIDTHS_S = [2.0e-9, 2.5e-9, 3.0e-9]
PEAK_S = 10e-9
STOP_S = 24e-9

R_IN = 375.0
C_CHIP = 1.1e-12
TIA_GAIN = 7.0
TIA_SWING = (-0.6, 0.5)
BIQUAD_LIMIT_V = 0.18
F_LOWPASS = 220e6
Q_LOWPASS = 0.7

# Pull settings: place, scale, leak (s), saturation. Places are the input
# (volts at in), a current sunk at in (mA per pC, mA), and the TIA output after
# its clip (volts of the biquad input per pC, volts).
SETTINGS = {
    "none":       ("input", 0.0, 4e-9, 1.0),
    "input":      ("input", 0.04, 3e-9, 0.4),
    "current":    ("current", 0.4, 3e-9, 2.0),
    "tia_none":   ("tia", 0.0, 4e-9, 1.0),
    "tia_chosen": ("tia", 0.1, 4e-9, 0.40),
    "tia_low":    ("tia", 0.1, 4e-9, 0.35),
    "tia_high":   ("tia", 0.1, 4e-9, 0.45),
    "tia_weak":   ("tia", 0.05, 4e-9, 0.40),
    "tia_strong": ("tia", 0.2, 4e-9, 0.40),
    "tia_short":  ("tia", 0.1, 2.5e-9, 0.40),
    "tia_nosat":  ("tia", 0.1, 4e-9, 10.0),
}


def deck(corner, width, setting):
    vdd, rest = CORNERS[corner]
    top = vdd + LIMIT_BEYOND_V
    bottom = -LIMIT_BEYOND_V
    place, scale, leak, saturation = SETTINGS[setting]
    sigma = width / 2.3548
    w0 = 2 * math.pi * F_LOWPASS
    sink = ""
    if place == "input":
        source = f"v(in) - {rest} - v(pull)"
    elif place == "current":
        source = f"v(in) - {rest}"
        sink = "bsink in 0 i = 1e-3 * v(pull)"
    else:
        low, high = TIA_SWING
        tia = f"min(max({TIA_GAIN} * (v(in) - {rest}), {low}), {high})"
        source = f"{BIQUAD_LIMIT_V} * tanh(({tia} - v(pull)) / {BIQUAD_LIMIT_V})"
    return f"""* pull study
.param amp=2u
bapd 0 in i = amp*exp(-0.5*((time-{PEAK_S})/{sigma:.6e})^2)
capd in 0 1p
cchip in 0 {C_CHIP}
rin in rest {R_IN}
vrest rest 0 {rest}

* limits 0.3 V beyond either rail, 2 ohm each
btop in 0 i = v(in) > {top} ? (v(in) - {top}) / 2 : 0
bbottom in 0 i = v(in) < {bottom} ? (v(in) - {bottom}) / 2 : 0

* copy of the upper clamp current into 1 pF with its leak, so 1 V is 1 pC
bcopy 0 charge i = {scale} * (v(in) > {top} ? (v(in) - {top}) / 2 : 0)
ccharge charge 0 1p
rcharge charge 0 {leak / 1e-12:.6e}
bpull pull 0 v = {saturation} * tanh(v(charge) / {saturation})
{sink}

lind in mid 250n
rind mid vbl 8.7
cind in vbl 0.1p
lbl vbl bl 0.5n
cbl bl 0 100n
.ic v(bl)={rest} v(vbl)={rest} v(in)={rest}

* buffered second-order low-pass
bbuf b0 0 v = {source}
rlp b0 b1 100
llp b1 lp {Q_LOWPASS * 100 / w0:.6e}
clp lp 0 {1 / (Q_LOWPASS * 100 * w0):.6e}
.options reltol=1e-5
.control
set num_threads=1
foreach level {" ".join(f"{a:.4g}" for a in LEVELS_A)}
  alterparam amp = $level
  reset
  tran 2p {STOP_S} uic
  wrdata wave_{{$level}}.txt v(in) v(lp) v(pull)
end
.endc
.end
"""


def measure(folder, level):
    wave = waveform.read_wrdata(folder / f"wave_{level:.4g}.txt", ["in", "lp", "pull"], stop=STOP_S)
    time = wave["time"]
    output = wave["lp"] - wave["lp"][0]
    top, _ = waveform.peak(time, output, before=PEAK_S + 6e-9)
    falls = [t for t in waveform.crossings(time, output, 0, "fall") if PEAK_S - 2e-9 < t < PEAK_S + 6e-9]
    first = falls[0] - PEAK_S if falls else math.nan
    after_top = waveform.first_crossing(time, output, 0, "fall", after=top) - PEAK_S
    return {
        "first": first,
        "crossing": after_top,
        "falls": len(falls),
        "in_max": float(np.max(wave["in"])),
        "in_min": float(np.min(wave["in"])),
        "pull": float(np.max(wave["pull"])),
    }


def run(folder, corner, width, setting):
    (folder / "deck.sp").write_text(deck(corner, width, setting))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    return {level: measure(folder, level) for level in LEVELS_A}


def label(level):
    return f"{level * 1e3:g}m" if level >= 1e-3 else f"{level * 1e6:g}u"


def table(folder, cases):
    heads = " ".join(f"{label(a):>7}" for a in LEVELS_A[1:])
    print(f"setting     corner   fwhm_ns  {heads}  walk_ps  falls_50m  pull_20m_v  in_max_v  in_min_v")
    for setting, corner, width in cases:
        result = run(folder, corner, width, setting)
        base = result[LEVELS_A[0]]["first"]
        shifts = [(result[a]["first"] - base) * 1e12 for a in LEVELS_A]
        walk = max(shifts[:6]) - min(shifts[:6])
        cells = " ".join(f"{s:7.0f}" for s in shifts[1:])
        print(f"{setting:11} {corner:8} {width * 1e9:7.1f}  {cells}  {walk:7.0f}  {result[50e-3]['falls']:9d}"
              f"  {result[20e-3]['pull']:10.3f}  {result[20e-3]['in_max']:8.3f}  {result[20e-3]['in_min']:8.3f}",
              flush=True)


def main():
    folder = Path(tempfile.mkdtemp(prefix="pull_"))
    try:
        print("# generated by doc/clamp_study/pull_study.py (ideal elements, ngspice)")
        print("# first falling crossing of the low-pass output, in ps after that of 2 uA;")
        print("# walk over 2 uA to 20 mA; falls_50m counts falling crossings of 50 mA in its first 8 ns")
        print()
        print("## settings at tt, 2.5 ns")
        table(folder, [(s, "tt", 2.5e-9) for s in SETTINGS])
        print()
        print("## chosen setting and no pull, every corner and width")
        cases = []
        for setting in ("tia_none", "tia_chosen"):
            for corner in CORNERS:
                for width in WIDTHS_S:
                    cases.append((setting, corner, width))
        table(folder, cases)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    main()
