# --------------------------------------------------------------------------
# matched.py
# Signal-to-noise ratio of shaping filters on an echo
# --------------------------------------------------------------------------
"""Noise densities are one-sided, in V/sqrt(Hz), as ngspice's onoise_spectrum."""

import numpy as np

from meas.waveform import MeasureError

STEP = 5e-12


def _spectrum(time, pulse):
    """(frequency, transform in V s) of a pulse, resampled on a uniform grid and padded."""
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.shape != pulse.shape or time.size < 16 or np.any(np.diff(time) <= 0):
        raise MeasureError("the pulse needs at least 16 points in rising time")
    grid = np.arange(time[0], time[-1], STEP)
    samples = np.interp(grid, time, pulse)
    count = 1 << int(np.ceil(np.log2(16 * grid.size)))
    transform = np.fft.rfft(samples, count) * STEP
    return np.fft.rfftfreq(count, STEP), transform, count


def _noise_power(frequency, density, where):
    """Noise power density (V^2/Hz) at the frequencies where, inside the swept band only."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 10 or np.any(density <= 0):
        raise MeasureError("the noise spectrum needs at least 10 positive points")
    inside = (where >= frequency[0]) & (where <= frequency[-1])
    power = np.interp(where[inside], frequency, density ** 2)
    return inside, power


def matched_snr(time, pulse, frequency, density):
    """Peak signal over rms noise of the filter matched to the pulse in this noise."""
    where, transform, _ = _spectrum(time, pulse)
    inside, power = _noise_power(frequency, density, where)
    step = where[1] - where[0]
    return float(np.sqrt(4 * np.sum(np.abs(transform[inside]) ** 2 / power) * step))


def crossing_rate(time, pulse, frequency, density):
    """Zero up-crossing rate (Rice) of the noise at the output of the matched filter."""
    where, transform, _ = _spectrum(time, pulse)
    inside, power = _noise_power(frequency, density, where)
    weight = np.abs(transform[inside]) ** 2 / power
    return float(np.sqrt(np.sum(where[inside] ** 2 * weight) / np.sum(weight)))


def first_sign(pulse):
    """Sign of the first lobe: the first excursion past a third of the largest."""
    pulse = np.asarray(pulse, dtype=float)
    large = np.nonzero(np.abs(pulse) > np.max(np.abs(pulse)) / 3)[0]
    if large.size == 0:
        raise MeasureError("the pulse is flat")
    return float(np.sign(pulse[large[0]]))


def shaped_snr(time, pulse, frequency, density, corner):
    """Second lobe over rms noise after a CR-RC with both corners at corner."""
    where, transform, count = _spectrum(time, pulse)
    inside, power = _noise_power(frequency, density, where)
    ratio = 1j * where / corner
    response = ratio / (1 + ratio) ** 2
    shaped = np.fft.irfft(transform * response, count) / STEP
    second = float(np.max(-first_sign(pulse) * shaped))
    step = where[1] - where[0]
    noise = float(np.sqrt(np.sum(np.abs(response[inside]) ** 2 * power) * step))
    return second / noise
