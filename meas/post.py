# --------------------------------------------------------------------------
# post.py
# Figures of each bench from its run folder
# --------------------------------------------------------------------------
"""python3 -m meas.post BENCH, run by signoff after the deck, in the project root.

The deck's files are read from $SIGNOFF_DIR. Each figure is printed as 'name = value'.
Any figure that can't be found stops the script with an error.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import loop, matched, waveform
from meas.waveform import MeasureError

WALK_LEVELS = ["2u", "6.32u", "20u", "63.2u", "200u", "632u", "2m", "6.32m", "20m"]
NOISE_BAND = (1e6, 10e9)


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(where)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def amps(label):
    number = re.fullmatch(r"([\d.]+)([um])", label)
    return float(number[1]) * {"u": 1e-6, "m": 1e-3}[number[2]]


def show(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def in_band(frequency, density, band=NOISE_BAND):
    """Frequency and density inside the band, refused unless the sweep spans it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size == 0 or frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise MeasureError(f"the noise sweep does not span {band[0]:.3g} Hz to {band[1]:.3g} Hz")
    keep = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if keep.sum() < 10:
        raise MeasureError("the noise sweep has fewer than ten points in the band")
    return frequency[keep], density[keep]


def band_rms(frequency, density, band=NOISE_BAND):
    return waveform.integrate(*in_band(frequency, density, band))


# --------------------------------------------------------------------------
# Edges of tout against echoes
# --------------------------------------------------------------------------

EARLY_SLACK = 0.2e-9
LATE_SLACK = 1e-9


def matched_edges(time, tout, threshold, windows):
    """(matched edge times, missing, extra): one rising edge expected inside each (start, end) window."""
    rises = waveform.edges(time, tout, threshold, "rise")
    matched, used = [], set()
    for start, end in windows:
        inside = [moment for moment in rises if start <= moment <= end]
        if inside:
            matched.append(inside[0])
            used.add(inside[0])
    extra = len([moment for moment in rises if moment not in used])
    return matched, len(windows) - len(matched), extra


def expected_edge(time, tcmp, threshold, after):
    """The echo's first crossing delayed by D: the first falling edge of the delayed comparator
    output after the echo begins, on a run without noise, where nothing toggles it before."""
    return waveform.first_crossing(time, tcmp, threshold, "fall", after=after)


def timing_windows(time, tcmp, threshold, peaks):
    """A window around each echo's own crossing plus D, from the start of its first lobe."""
    windows = []
    for peak in peaks:
        expected = expected_edge(time, tcmp, threshold, peak - 4e-9)
        windows.append((expected - EARLY_SLACK, expected + LATE_SLACK))
    return windows


def function():
    vdd = supply()
    data = waveform.read_wrdata(folder() / "function.txt", ["tout", "armed", "rearm", "tcmp"], stop=650e-9)
    peaks = [100e-9, 300e-9, 500e-9]
    windows = timing_windows(data["time"], data["tcmp"], vdd / 2, peaks)
    edges, missing, extra = matched_edges(data["time"], data["tout"], vdd / 2, windows)
    for label, peak, (start, _) in zip(["2u", "20m", "20u"], peaks, windows):
        show(f"expected_{label}_ns", (start + EARLY_SLACK - peak) * 1e9)
        inside = [edge for edge in edges if start <= edge <= start + EARLY_SLACK + LATE_SLACK]
        if inside:
            show(f"delay_{label}_ns", (inside[0] - peak) * 1e9)
    show("missing", missing)
    show("extra", extra)
    show("edge_errors", missing + extra)


def echo():
    vdd = supply()
    data = waveform.read_wrdata(folder() / "echo.txt", ["tout", "rearm", "tcmp"], stop=400e-9)
    peaks = [50e-9, 250e-9, 350e-9]
    windows = timing_windows(data["time"], data["tcmp"], vdd / 2, peaks)
    edges, missing, extra = matched_edges(data["time"], data["tout"], vdd / 2, windows)
    if missing or extra:
        raise MeasureError(f"echo bench: {missing} missing and {extra} extra tout edges")
    delays = [edge - peak for edge, peak in zip(edges, peaks)]
    show("alone_ns", delays[0] * 1e9)
    show("after_ns", delays[2] * 1e9)
    show("shift_ps", abs(delays[2] - delays[0]) * 1e12)


# --------------------------------------------------------------------------
# Walk
# --------------------------------------------------------------------------

WALK_PEAK = 6e-9
WALK_VECTORS = ["tout", "in", "tcmp", "tfast", "fmid", "cg"]
WALK_GATES = ["in", "fmid", "cg"]


def walk():
    vdd = supply()
    delays, peaks, lows, gates = {}, {}, {}, {}
    for label in WALK_LEVELS:
        data = waveform.read_wrdata(folder() / f"walk_{label}.txt", WALK_VECTORS, stop=14e-9)
        edge = waveform.first_crossing(data["time"], data["tout"], vdd / 2, "rise", after=WALK_PEAK - 4e-9)
        delays[label] = edge - WALK_PEAK
        peaks[label] = float(np.max(data["in"]))
        lows[label] = float(np.min(data["in"][data["time"] > WALK_PEAK]))
        gates[label] = max(float(np.max(data[name])) for name in WALK_GATES)
        show(f"delay_{label.replace('.', 'p')}_ps", delays[label] * 1e12)
        show(f"in_peak_{label.replace('.', 'p')}_v", peaks[label])
    show("in_over_vdd_20m_v", peaks["20m"] - vdd)
    show("in_low_v", min(lows.values()))

    # Highest gate that follows in, over every level
    show("gate_max_v", max(gates.values()))

    # First lobe of 20 mA at the comparator, which D must not outlast
    data = waveform.read_wrdata(folder() / "walk_20m.txt", WALK_VECTORS, stop=14e-9)
    # A comparator that rests high has no rising edge, and its lobe is counted from 0.5 ns.
    time = data["time"]
    opened = WALK_PEAK - 5.5e-9
    crossing = waveform.first_crossing(time, data["tfast"], vdd / 2, "fall", after=opened)
    rises = [moment for moment in waveform.edges(time, data["tfast"], vdd / 2, "rise") if opened < moment < crossing]
    start = rises[-1] if rises else opened
    delayed = waveform.first_crossing(time, data["tcmp"], vdd / 2, "fall", after=crossing)
    show("lobe_20m_ns", (crossing - start) * 1e9)
    show("d_20m_ns", (delayed - crossing) * 1e9)
    show("walk_pp_ps", waveform.span(delays.values()) * 1e12)


def large_echo():
    vdd = supply()
    delays = {}
    for label in ["2u", "50m", "200m"]:
        data = waveform.read_wrdata(folder() / f"large_{label}.txt", ["tout", "in"], stop=14e-9)
        rises = [edge for edge in waveform.edges(data["time"], data["tout"], vdd / 2, "rise") if edge > WALK_PEAK - 4e-9]
        name = label.replace(".", "p")
        show(f"edges_{name}", len(rises))
        show(f"in_peak_{name}_v", float(np.max(data["in"])))
        if not rises:
            raise MeasureError(f"large_echo: no tout edge for {label}")
        delays[label] = rises[0] - WALK_PEAK
        show(f"delay_{name}_ps", delays[label] * 1e12)
    show("lead_50m_ps", (delays["2u"] - delays["50m"]) * 1e12)
    show("lead_200m_ps", (delays["2u"] - delays["200m"]) * 1e12)


def frontend():
    tia, biquad = {}, {}
    for label in ["2u", "20u", "200u", "2m", "20m"]:
        data = waveform.read_wrdata(folder() / f"frontend_{label}.txt", ["out", "ref", "p", "n"], stop=25e-9)
        time = data["time"]
        for name, signal, store in (("tia", data["ref"] - data["out"], tia), ("biquad", data["p"] - data["n"], biquad)):
            swing = signal - float(np.interp(10e-9, time, signal))
            top, _ = waveform.peak(time, swing, after=12e-9, before=22e-9)
            store[label] = waveform.first_crossing(time, swing, 0, "fall", after=top) - 15e-9
            show(f"{name}_crossing_{label}_ps", store[label] * 1e12)
    show("tia_spread_ps", waveform.span(tia.values()) * 1e12)
    show("biquad_spread_ps", waveform.span(biquad.values()) * 1e12)


# --------------------------------------------------------------------------
# Small signal and noise
# --------------------------------------------------------------------------

TIA_LEVEL_SLACK = 0.02


def ac():
    found = re.search(r"tia_levels\s+(\S+)\s+(\S+)", (folder() / "run.log").read_text())
    if not found:
        raise MeasureError("the deck printed no TIA levels")
    level_in, level_out = float(found[1]), float(found[2])
    if abs(level_out - level_in) > TIA_LEVEL_SLACK:
        raise MeasureError(f"the TIA rests at in {level_in:.3f} V and out {level_out:.3f} V, off its operating point")
    zt = waveform.read_wrdata(folder() / "ac_zt.txt", ["zt"])
    peak, corner = waveform.upper_corner(zt["time"], zt["zt"])
    noise = waveform.read_wrdata(folder() / "ac_noise.txt", ["onoise"])
    rms = band_rms(noise["time"], noise["onoise"])
    show("zt_peak_kohm", peak / 1e3)
    show("f_upper_mhz", corner / 1e6)
    show("noise_out_mv", rms * 1e3)
    show("noise_in_na", rms / peak * 1e9)


def precision():
    noise = waveform.read_wrdata(folder() / "precision_noise.txt", ["onoise"])
    rms = band_rms(noise["time"], noise["onoise"])
    data = waveform.read_wrdata(folder() / "precision_tran.txt", ["p", "n"], stop=30e-9)
    time, difference = data["time"], data["p"] - data["n"]
    base = float(np.interp(10e-9, time, difference))
    swing = difference - base
    late = time > 12e-9
    largest = float(np.max(np.abs(swing[late])))
    lobe_time, _ = waveform.peak(time, swing, after=12e-9)
    crossing = waveform.first_crossing(time, swing, 0, "fall", after=lobe_time)
    slope = abs(waveform.slope_at(time, swing, crossing))
    show("noise_mv", rms * 1e3)
    show("snr", largest / rms)
    show("slope_mv_per_ns", slope * 1e3 / 1e9)
    show("sigma_t_ps", rms / slope * 1e12)


def stab():
    figures = {}
    for name, label in (("tia", "tia_pm_deg"), ("cm1", None), ("cm2", None)):
        voltage = waveform.read_wrdata_complex(folder() / f"stab_{name}_v.txt", ["driver", "load"])
        current = waveform.read_wrdata_complex(folder() / f"stab_{name}_i.txt", ["probe"])
        gain = loop.loop_gain(voltage["driver"], voltage["load"], current["probe"])
        margins = loop.phase_margins(voltage["frequency"], gain)
        for index, (frequency, margin) in enumerate(margins):
            show(f"{name}_crossing{index + 1}_mhz", frequency / 1e6)
            show(f"{name}_pm{index + 1}_deg", margin)
        figures[name] = min(margin for _, margin in margins)
    show("tia_pm_deg", figures["tia"])
    show("cmfb_pm_deg", min(figures["cm1"], figures["cm2"]))


# --------------------------------------------------------------------------
# Start-up
# --------------------------------------------------------------------------

STARTUP_NODES = ["vdd", "in", "vbl", "tia_out", "tia_ref", "bq_p", "bq_n", "vbn", "vbp", "vbg", "armed", "tout"]


def startup():
    vdd = supply()
    data = waveform.read_wrdata(folder() / "startup.txt", STARTUP_NODES, stop=100e-6)
    final = {name: float(data[name][-1]) for name in STARTUP_NODES}
    final["bq_cm"] = (final["bq_p"] + final["bq_n"]) / 2
    final["in_minus_vbl"] = final["in"] - final["vbl"]
    final["vdd_minus_vbp"] = final["vdd"] - final["vbp"]
    limits = {
        "in": (0.40, 0.70), "vbl": (0.40, 0.70), "in_minus_vbl": (-0.02, 0.02),
        "tia_out": (0.35, 0.80), "tia_ref": (0.35, 0.80), "bq_cm": (0.62, 0.85),
        "vbn": (0.30, 0.65), "vdd_minus_vbp": (0.45, 0.80), "vbg": (0.30, 0.65),
        "armed": (-0.05, 0.1 * vdd), "tout": (-0.05, 0.1 * vdd),
    }
    errors = 0
    for name, (low, high) in limits.items():
        inside = low <= final[name] <= high
        errors += not inside
        print(f"node {name:14} {final[name]:8.4f} V  [{low:.3f}, {high:.3f}]  {'ok' if inside else 'OUT'}")
    show("errors", errors)


# --------------------------------------------------------------------------
# Arming threshold
# --------------------------------------------------------------------------

def input_noise(zt_file, noise_file):
    zt = waveform.read_wrdata(folder() / zt_file, ["zt"])
    peak, _ = waveform.upper_corner(zt["time"], zt["zt"])
    noise = waveform.read_wrdata(folder() / noise_file, ["onoise"])
    return band_rms(noise["time"], noise["onoise"]) / peak


def arming_runs(log, count=8):
    """[(amplitude, early, timed, supply)], the final bracket and the reference edge from the deck's echo lines."""
    runs, bracket, reference = [], None, None
    for line in log.split("\n"):
        words = line.split()
        if words[:1] == ["arming_reference"]:
            if len(words) != 2:
                raise MeasureError(f"garbled line: {line.strip()}")
            reference = float(words[1])
        elif words[:1] == ["arming_run"]:
            if len(words) != 5:
                raise MeasureError(f"garbled line: {line.strip()}")
            runs.append(tuple(float(word) for word in words[1:]))
        elif words[:1] == ["arming_bracket"]:
            if len(words) != 3:
                raise MeasureError(f"garbled line: {line.strip()}")
            bracket = (float(words[1]), float(words[2]))
    if len(runs) != count or bracket is None:
        raise MeasureError(f"the bisection made {len(runs)} of {count} runs")
    if reference is None:
        raise MeasureError("the deck printed no reference edge")
    return runs, bracket, reference


def bisection(count):
    """Threshold current of the deck's bisection, checked for early edges and an open bracket."""
    runs, (low, high), reference = arming_runs((folder() / "run.log").read_text(), count)
    early = sum(1 for _, before, _, supply in runs if before > supply / 2)
    if early:
        raise MeasureError(f"tout rose before the echo in {early} of {count} runs")
    if not any(timed > supply / 2 for _, _, timed, supply in runs):
        raise MeasureError("no run armed, so the threshold lies above the bracket")
    if all(timed > supply / 2 for _, _, timed, supply in runs):
        raise MeasureError("every run armed, so the threshold lies below the bracket")
    return math.sqrt(low * high), reference


def arming():
    noise = input_noise("arming_zt.txt", "arming_noise.txt")
    threshold, reference = bisection(6)
    show("threshold_na", threshold * 1e9)
    show("noise_in_na", noise * 1e9)
    show("thr_over_noise", threshold / noise)
    show("reference_ns", reference * 1e9)


def arming_late():
    threshold, reference = bisection(7)
    show("threshold_na", threshold * 1e9)

    # Rice's formula at the threshold pair, from .noise (an estimate)
    pair = waveform.read_wrdata(folder() / "arming_pair.txt", ["p", "n", "pa_p", "pa_n"], stop=14e-9)
    lobe = pair["p"] - pair["n"]
    base = float(np.interp(3e-9, pair["time"], lobe))
    _, level = waveform.peak(pair["time"], np.abs(lobe - base), after=4e-9)
    spectrum = waveform.read_wrdata(folder() / "arming_pair_noise.txt", ["onoise"])
    frequency, density = in_band(spectrum["time"], spectrum["onoise"])
    rms = waveform.integrate(frequency, density)
    crossing_rate = waveform.integrate(frequency, density * frequency) / rms
    show("pair_lobe_mv", level * 1e3)
    show("pair_noise_mv", rms * 1e3)
    show("false_arm_per_us", crossing_rate * math.exp(-level ** 2 / (2 * rms ** 2)) * 1e-6)

    # Ideal filter matched to the echo, the bound on false arming
    echo = pair["pa_p"] - pair["pa_n"]
    echo = echo - float(np.interp(3e-9, pair["time"], echo))
    comparator = waveform.read_wrdata(folder() / "arming_noise.txt", ["onoise"])
    noise_frequency, noise_density = in_band(comparator["time"], comparator["onoise"])
    noise_rms = waveform.integrate(noise_frequency, noise_density)
    ideal = matched.matched_snr(pair["time"], echo, noise_frequency, noise_density)
    rate = matched.crossing_rate(pair["time"], echo, noise_frequency, noise_density)
    show("comparator_noise_mv", noise_rms * 1e3)
    show("ideal_snr_at_threshold", ideal)
    show("ideal_false_arm_per_us", rate * math.exp(-ideal ** 2 / 2) * 1e-6)

    # Echoes just above the threshold must give one edge, in time, or none
    late = 0
    window = None
    for factor in ("1.05", "1.4", "2"):
        data = waveform.read_wrdata(folder() / f"arming_late_{factor}.txt",
                                    ["tout", "vdd", "armed", "tcmp", "tfast"], stop=19e-9)
        half = float(data["vdd"][-1]) / 2
        rises = waveform.edges(data["time"], data["tout"], half, "rise")
        late += sum(1 for moment in rises if moment > reference + LATE_SLACK)
        if window is None and waveform.edges(data["time"], data["armed"], half, "rise"):
            window = (factor, delay_window(data, half))
    show("late_edges", late)

    # Window of D on the smallest echo that arms
    if window is None:
        raise MeasureError("no echo of 1.05, 1.4 or 2 times the threshold armed")
    factor, (delay, decision) = window
    show("window_factor", float(factor))
    show("d_ns", delay * 1e9)
    show("decision_ns", decision * 1e9)
    show("d_after_decision_ns", (delay - decision) * 1e9)


def delay_window(data, half):
    """(D, arming decision) after the first crossing, from tfast, tcmp and armed."""
    time = data["time"]
    crossing = waveform.first_crossing(time, data["tfast"], half, "fall", after=3e-9)
    delayed = waveform.first_crossing(time, data["tcmp"], half, "fall", after=crossing)
    armed = waveform.first_crossing(time, data["armed"], half, "rise", after=3e-9)
    return delayed - crossing, armed - crossing


# --------------------------------------------------------------------------
# Edges with input noise
# --------------------------------------------------------------------------

NOISE_SEEDS = 10
NOISE_PEAK = 6e-9


def noise_edges():
    vdd = supply()
    log = (folder() / "run.log").read_text()
    found = re.search(r"noise_out_rms\s+(\S+)", log)
    if not found:
        raise MeasureError("the deck printed no noise level")
    target = float(found[1])
    early, late, missing = 0, 0, 0
    for size, label in ((0, "large"), (1, "double")):
        names = ["tout", "pa_p", "pa_n"]
        reference = waveform.read_wrdata(folder() / f"noise_edges_{size}_ref.txt", names, stop=15e-9)
        expected = waveform.first_crossing(reference["time"], reference["tout"], vdd / 2, "rise", after=4e-9)
        show(f"reference_{label}_ns", (expected - NOISE_PEAK) * 1e9)
        for seed in range(1, NOISE_SEEDS + 1):
            data = waveform.read_wrdata(folder() / f"noise_edges_{size}_{seed}.txt", names, stop=15e-9)
            rises = [moment for moment in waveform.edges(data["time"], data["tout"], vdd / 2, "rise") if moment > 3.1e-9]
            if not rises:
                missing += 1
            elif rises[0] < expected - LATE_SLACK:
                early += 1
            elif rises[0] > expected + LATE_SLACK:
                late += 1
    show("noise_target_mv", target * 1e3)
    show("early_edges", early)
    show("late_edges", late)
    show("missing_edges", missing)


BENCHES = {"function": function, "echo": echo, "walk": walk, "ac": ac, "precision": precision,
           "stab": stab, "startup": startup, "arming": arming, "frontend": frontend,
           "large_echo": large_echo,
           "arming_late": arming_late, "noise_edges": noise_edges}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
