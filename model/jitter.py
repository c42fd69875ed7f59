# -----------------------------------------------------------------------------
# jitter.py       ring noise sequences and integrated jitter
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.signal import detrend, periodogram

BAND_LOW  = 10e3        # Hz, integration limits
BAND_HIGH = 50e6
OVERSAMPLE = 8          # phase points per reference period


class JitterError(Exception):
    pass


def frequency_noise(noise, cycles, fref, seed):
    """Per-period phase increments (UI) of the free ring, seeded.

    Each increment is the period's mean frequency deviation times the
    period, drawn with the one-sided spectrum S_f = white + flicker / f.
    """
    if cycles < 16:
        raise JitterError("noise sequence needs at least 16 periods")
    generator = np.random.default_rng(seed)
    frequencies = np.fft.rfftfreq(cycles, 1 / fref)
    spectrum = np.zeros_like(frequencies)
    spectrum[1:] = noise.frequency_psd(frequencies[1:])
    # rfft bins of a real sequence: E|X|^2 = n fs S / 2
    scale = np.sqrt(cycles * fref * spectrum / 4)
    bins = scale * (generator.standard_normal(len(frequencies))
                    + 1j * generator.standard_normal(len(frequencies)))
    if cycles % 2 == 0:
        bins[-1] = scale[-1] * math.sqrt(2) * generator.standard_normal()
    deviation = np.fft.irfft(bins, cycles)
    return deviation / fref


def phase_samples(trace, start, stop, period):
    """DCO phase from its piecewise-linear trace, OVERSAMPLE points a period."""
    times = np.array([point[0] for point in trace])
    phases = np.array([point[1] for point in trace])
    grid = np.arange(start, stop, period / OVERSAMPLE)
    return grid, np.interp(grid, times, phases)


def integrated_jitter(times, phase, frequency, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) of phase (UI) against an ideal clock at frequency."""
    if len(times) < 64:
        raise JitterError("too few phase samples")
    step = times[1] - times[0]
    if (len(times) - 1) * step < 1 / low:
        raise JitterError(f"record of {len(times) * step * 1e6:.1f} us is too short for {low:g} Hz")
    error = detrend(phase - frequency * times)
    frequencies, density = periodogram(error, fs=1 / step, window="hann", scaling="density")
    inside = (frequencies >= low) & (frequencies <= high)
    variance = np.sum(density[inside]) * (frequencies[1] - frequencies[0])
    return math.sqrt(variance) / frequency


def linear_ring_jitter(noise, frequency, error_magnitude, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) of ring noise shaped by the loop's error transfer.

    S_theta(f) = S_f(f) / (2 pi f)^2 |1 - H(f)|^2, theta in UI.
    """
    offsets = np.geomspace(low, high, 2000)
    density = noise.frequency_psd(offsets) / (2 * np.pi * offsets) ** 2
    density = density * np.abs(error_magnitude(offsets)) ** 2
    return math.sqrt(np.trapezoid(density, offsets)) / frequency


def free_ring_jitter(noise, frequency, low=BAND_LOW, high=BAND_HIGH):
    """rms jitter (s) of the free ring over the band, for reference."""
    offsets = np.geomspace(low, high, 2000)
    density = noise.frequency_psd(offsets) / (2 * np.pi * offsets) ** 2
    return math.sqrt(np.trapezoid(density, offsets)) / frequency
