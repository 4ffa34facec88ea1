"""Coherent tone extraction from transient records."""

import numpy as np

from .records import RecordError


def _window(time, value, start, length, points):
    stop = start + length
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RecordError(
            f"record spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {stop:.4g} s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8:
        raise RecordError(f"only {inside} samples in the window")
    grid = start + np.arange(points) * (length / points)
    return np.interp(grid, time, value)


def _check_coherent(frequencies, length):
    for frequency in np.atleast_1d(frequencies):
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise RecordError(f"{frequency:.6g} Hz is not coherent with a {length:.6g} s window "
                              f"({cycles:.6f} cycles)")


def spectrum(time, value, start, length, points=1 << 18):
    """Peak amplitude at every bin of a coherent window (bin spacing 1/length)."""
    samples = _window(time, value, start, length, points)
    amplitudes = np.abs(np.fft.rfft(samples)) * 2 / points
    amplitudes[0] /= 2
    frequencies = np.arange(amplitudes.size) / length
    return frequencies, amplitudes


def tone_phasors(time, value, start, length, frequencies, points=1 << 18):
    """Complex peak phasors P of the given tones, so that value ~ Re(P exp(j 2 pi f (t - start))).

    Each tone must be a whole number of cycles in the window. The phase is
    referred to the window start, not to time zero.
    """
    _check_coherent(frequencies, length)
    samples = _window(time, value, start, length, points)
    bins = np.fft.rfft(samples) * 2 / points
    bins[0] /= 2
    indices = np.rint(np.atleast_1d(frequencies) * length).astype(int)
    if np.any(indices >= bins.size):
        raise RecordError("tone above the resampled band")
    return bins[indices]


def tone_amplitudes(time, value, start, length, frequencies, points=1 << 18):
    """Peak amplitudes of the given tones, each a whole number of cycles in the window."""
    return np.abs(tone_phasors(time, value, start, length, frequencies, points))


def clean_ratio_db(time, value, start, length, tone, low, high, points=1 << 18):
    """Tone over the largest other component between low and high, in dB."""
    _check_coherent([tone], length)
    frequencies, amplitudes = spectrum(time, value, start, length, points)
    index = int(round(tone * length))
    band = (frequencies >= low) & (frequencies <= high)
    band[index] = False
    if not band.any():
        raise RecordError("no other bin in the band")
    other = amplitudes[band].max()
    if other <= 0 or amplitudes[index] <= 0:
        raise RecordError("zero amplitude in the band")
    return 20 * np.log10(amplitudes[index] / other)
