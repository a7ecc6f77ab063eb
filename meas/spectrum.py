"""Energy spectrum of one pulse, its in-band share and its peak."""

import numpy as np
from scipy import fft

from .waveform import MeasurementError

STEP = 1e-12
WINDOW = 4e-9
EDGE_SHARE = 0.01


def pulse_window(wave, start, length=WINDOW, step=STEP):
    """The pulse resampled at step over [start, start + length], less its baseline.

    A window that the record doesn't cover, or whose ends still hold pulse energy, is refused: a cut pulse
    would give a spectrum of the cut."""
    part = wave.resample(step, start, start + length)
    edge = max(1, len(part.value) // 20)
    baseline = float(np.median(part.value[:edge]))
    value = part.value - baseline
    energy = float(np.sum(value ** 2))
    if energy <= 0:
        raise MeasurementError(f"{wave.name or 'waveform'}: no pulse in the window from {start:.4g} s")
    ends = float(np.sum(value[:edge] ** 2) + np.sum(value[-edge:] ** 2))
    if ends > EDGE_SHARE * energy:
        raise MeasurementError(f"{wave.name or 'waveform'}: {100 * ends / energy:.1f}% of the energy lies at the window's ends, "
                               "so the pulse is cut")
    part.value = value
    return part


def spectrum(part, points=1 << 16):
    """(frequency in Hz, energy spectral density) on positive frequencies, zero-padded to points."""
    step = float(np.mean(np.diff(part.time)))
    if not np.allclose(np.diff(part.time), step, rtol=1e-6, atol=1e-18):
        raise MeasurementError("the spectrum needs uniform samples")
    size = fft.next_fast_len(max(points, len(part.value)), real=True)
    density = np.abs(fft.rfft(part.value, n=size) * step) ** 2
    frequency = fft.rfftfreq(size, step)
    return frequency, density


def inband_fraction(part, low=3.1e9, high=4.8e9):
    frequency, density = spectrum(part)
    total = float(np.sum(density))
    if total <= 0:
        raise MeasurementError("the pulse has no energy")
    return float(np.sum(density[(frequency >= low) & (frequency <= high)]) / total)


def spectral_peak(part):
    frequency, density = spectrum(part)
    index = int(np.argmax(density[1:])) + 1
    # parabola through the peak and its neighbours
    if 1 <= index < len(density) - 1:
        left, middle, right = density[index - 1:index + 2]
        bend = left - 2 * middle + right
        shift = 0.5 * (left - right) / bend if bend else 0.0
        return float(frequency[index] + shift * (frequency[1] - frequency[0]))
    return float(frequency[index])
