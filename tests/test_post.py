# --------------------------------------------------------------------------
# test_post.py
# Edge matching, loop gain, bandwidth and the arming log
# --------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import loop, post, waveform
from meas.waveform import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# --------------------------------------------------------------------------
# tout edges against echoes
# --------------------------------------------------------------------------

def pulses(edges, stop=100e-9, step=10e-12, width=5e-9):
    time = np.arange(0.0, stop, step)
    value = np.zeros(time.shape)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = 1.2
    return time, value


def test_one_edge_per_echo_matches():
    time, tout = pulses([13e-9, 53e-9])
    edges, missing, extra = post.matched_edges(time, tout, 0.6, [(12e-9, 14e-9), (52e-9, 54e-9)])
    assert edges == pytest.approx([13e-9, 53e-9], abs=20e-12)
    assert (missing, extra) == (0, 0)


def test_missing_and_extra_edges_are_counted():
    time, tout = pulses([30e-9, 53e-9])
    edges, missing, extra = post.matched_edges(time, tout, 0.6, [(12e-9, 14e-9), (52e-9, 54e-9)])
    assert (len(edges), missing, extra) == (1, 1, 1)


def test_late_edge_is_not_taken_for_its_echo():
    time, tout = pulses([17e-9])
    _, missing, extra = post.matched_edges(time, tout, 0.6, [(12e-9, 14e-9)])
    assert (missing, extra) == (1, 1)


def test_window_follows_the_delayed_comparator():
    # tcmp high for the delayed first lobe, 11 to 13.5 ns, for an echo at 10 ns
    time, tcmp = pulses([11e-9], width=2.5e-9)
    windows = post.timing_windows(time, tcmp, 0.6, [10e-9])
    assert windows[0] == pytest.approx((13.5e-9 - post.EARLY_SLACK, 13.5e-9 + post.LATE_SLACK), abs=20e-12)


def test_edge_one_period_late_misses_the_window():
    time, tcmp = pulses([11e-9, 15e-9], width=2.5e-9)
    _, tout = pulses([17.6e-9])
    windows = post.timing_windows(time, tcmp, 0.6, [10e-9])
    _, missing, extra = post.matched_edges(time, tout, 0.6, windows)
    assert (missing, extra) == (1, 1)


def test_silent_comparator_fails():
    time, tcmp = pulses([])
    with pytest.raises(MeasureError):
        post.timing_windows(time, tcmp, 0.6, [10e-9])


# --------------------------------------------------------------------------
# Loop gain
# --------------------------------------------------------------------------

def test_double_injection_gives_known_loop_gain():
    # ngspice probe of a 10 mS stage with 10 kohm, into a 1k/1k divider: T = 10m * (10k || 2k) / 2
    driver = 9.821397e-01 - 1.75211e-03j
    load = -1.78603e-02 - 1.75211e-03j
    current = -9.10715e-01 - 1.59283e-04j
    gain = loop.loop_gain(driver, load, current)
    assert abs(gain) == pytest.approx(10e-3 * (1 / (1 / 10e3 + 1 / 2e3)) / 2, rel=2e-3)


def test_single_pole_loop_margin():
    frequency = np.logspace(3, 10, 701)
    gain = 100 / (1 + 1j * frequency / 1e6) / (1 + 1j * frequency / 1e9)
    margins = loop.phase_margins(frequency, gain)
    assert len(margins) == 1
    crossing, margin = margins[0]
    assert crossing == pytest.approx(99.5e6, rel=0.02)
    expected = 180 - math.degrees(math.atan(crossing / 1e6)) - math.degrees(math.atan(crossing / 1e9))
    assert margin == pytest.approx(expected, abs=0.2)


def test_resonant_loop_has_two_margins():
    frequency = np.logspace(6, 10, 801)
    s = 1j * frequency / 250e6
    gain = 5 * s / (1 + s / 1.5 + s ** 2)
    assert len(loop.phase_margins(frequency, gain)) == 2


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError):
        loop.phase_margins([1e6, 1e7, 1e8], [0.5, 0.4, 0.1])


# --------------------------------------------------------------------------
# Bandwidth
# --------------------------------------------------------------------------

def test_upper_corner_of_first_order_low_pass():
    frequency = np.logspace(5, 10, 1001)
    magnitude = 20e3 / np.sqrt(1 + (frequency / 280e6) ** 2)
    peak, corner = waveform.upper_corner(frequency, magnitude)
    assert peak == pytest.approx(20e3, rel=1e-3)
    assert corner == pytest.approx(280e6, rel=0.01)


def test_upper_corner_needs_a_fall():
    with pytest.raises(MeasureError):
        waveform.upper_corner([1e6, 1e7, 1e8], [1.0, 2.0, 3.0])


# --------------------------------------------------------------------------
# Arming log
# --------------------------------------------------------------------------

def test_arming_log_is_read():
    runs, bracket, reference = post.arming_runs((CASES / "arming_run.log").read_text())
    assert len(runs) == 8
    assert bracket == pytest.approx((6.9e-07, 7.1e-07))
    assert reference == pytest.approx(12.61e-9)


def test_arming_log_without_reference_fails():
    text = (CASES / "arming_run.log").read_text()
    cut = "\n".join(line for line in text.split("\n") if "reference" not in line)
    with pytest.raises(MeasureError, match="reference"):
        post.arming_runs(cut)


def test_arming_log_with_seven_runs_fails():
    text = (CASES / "arming_run.log").read_text()
    cut = "\n".join(line for line in text.split("\n") if "1.000e-07" not in line)
    with pytest.raises(MeasureError, match="7 of 8"):
        post.arming_runs(cut)


def test_garbled_arming_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        post.arming_runs("arming_run 1e-7 0.0\n")


# --------------------------------------------------------------------------
# TIA operating point in the ac deck
# --------------------------------------------------------------------------

@pytest.mark.parametrize("log, message", [
    ("no levels here\n", "no TIA levels"),
    ("tia_levels 0.50 0.85\n", "off its operating point"),
])
def test_ac_refuses_a_tia_off_its_operating_point(tmp_path, monkeypatch, log, message):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match=message):
        post.ac()


# --------------------------------------------------------------------------
# Noise band
# --------------------------------------------------------------------------

def test_flat_noise_over_the_band():
    spectrum = waveform.read_wrdata(CASES / "noise_flat.txt", ["onoise"])
    rms = post.band_rms(spectrum["time"], spectrum["onoise"])
    assert rms == pytest.approx(10e-9 * math.sqrt(10e9 - 1e6), rel=1e-6)


def test_noise_sweep_cut_at_1ghz_fails():
    spectrum = waveform.read_wrdata(CASES / "noise_flat_truncated.txt", ["onoise"])
    with pytest.raises(MeasureError, match="does not span"):
        post.band_rms(spectrum["time"], spectrum["onoise"])


def test_noise_sweep_starting_late_fails():
    spectrum = waveform.read_wrdata(CASES / "noise_flat.txt", ["onoise"])
    late = spectrum["time"] >= 10e6
    with pytest.raises(MeasureError, match="does not span"):
        post.in_band(spectrum["time"][late], spectrum["onoise"][late])
