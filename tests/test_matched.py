# --------------------------------------------------------------------------
# test_matched.py
# Matched and shaped filters against known answers
# --------------------------------------------------------------------------

import math

import numpy as np
import pytest

from meas import matched
from meas.waveform import MeasureError

WIDTH = 1e-9
DENSITY = 1e-8


def gaussian(amplitude=1e-3, step=10e-12):
    time = np.arange(0.0, 40e-9, step)
    return time, amplitude * np.exp(-0.5 * ((time - 20e-9) / WIDTH) ** 2)


def white(density=DENSITY):
    frequency = np.logspace(3, 12, 400)
    return frequency, np.full(frequency.shape, density)


def test_matched_snr_in_white_noise_is_root_of_two_energy_over_n0():
    time, pulse = gaussian()
    energy = 1e-3 ** 2 * WIDTH * math.sqrt(math.pi)
    expected = math.sqrt(2 * energy / DENSITY ** 2)
    assert matched.matched_snr(time, pulse, *white()) == pytest.approx(expected, rel=0.01)


def test_matched_snr_scales_with_amplitude_not_twice():
    time, pulse = gaussian(2e-3)
    _, small = gaussian(1e-3)
    ratio = matched.matched_snr(time, pulse, *white()) / matched.matched_snr(time, small, *white())
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_crossing_rate_of_gaussian_matched_filter():
    time, pulse = gaussian()
    expected = 1 / (2 * math.pi * WIDTH * math.sqrt(2))
    assert matched.crossing_rate(time, pulse, *white()) == pytest.approx(expected, rel=0.02)


def test_shaped_snr_stays_below_matched():
    time = np.arange(0.0, 40e-9, 10e-12)
    ring = np.where(time > 10e-9, np.sin(2 * math.pi * 250e6 * (time - 10e-9)) * np.exp(-(time - 10e-9) / 4e-9), 0.0)
    ideal = matched.matched_snr(time, ring, *white())
    for corner in (50e6, 120e6, 300e6):
        assert 0 < matched.shaped_snr(time, ring, *white(), corner) < ideal


def test_first_sign_in_both_orders():
    time = np.arange(0.0, 10e-9, 10e-12)
    lobes = np.sin(2 * math.pi * 250e6 * time) * np.exp(-time / 4e-9)
    assert matched.first_sign(lobes) == 1.0
    assert matched.first_sign(-lobes) == -1.0


def test_truncated_pulse_fails():
    time, pulse = gaussian()
    with pytest.raises(MeasureError):
        matched.matched_snr(time[:5], pulse[:5], *white())


def test_garbled_noise_spectrum_fails():
    time, pulse = gaussian()
    frequency, density = white()
    with pytest.raises(MeasureError):
        matched.matched_snr(time, pulse, frequency, density[:-3])
    with pytest.raises(MeasureError):
        matched.matched_snr(time, pulse, frequency, -density)
