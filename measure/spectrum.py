"""Harmonic distortion from a transient and integrated noise from a .noise density."""

import numpy as np

from .response import MeasurementError


def uniform(time, value, start, cycles, frequency, points_per_cycle=256):
    """Resample a waveform onto a uniform grid spanning whole cycles from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise MeasurementError("waveform is missing or malformed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError("waveform does not cover the analysis window")
    count = cycles * points_per_cycle
    grid = start + np.arange(count) / (frequency * points_per_cycle)
    return grid, np.interp(grid, time, value)


def harmonic_amplitudes(time, value, frequency, start, cycles, harmonics=(1, 2, 3, 5)):
    """Peak amplitude of each harmonic, by projection over whole cycles."""
    grid, samples = uniform(time, value, start, cycles, frequency)
    samples = samples - samples.mean()
    phase = 2 * np.pi * frequency * (grid - start)
    amplitudes = {}
    for order in harmonics:
        carrier = np.exp(-1j * order * phase)
        amplitudes[order] = float(2 * abs(np.mean(samples * carrier)))
    return amplitudes


def hd3_dbc(time, value, frequency, start, cycles):
    amplitude = harmonic_amplitudes(time, value, frequency, start, cycles, (1, 3))
    if amplitude[1] <= 0:
        raise MeasurementError("no fundamental")
    return float(20 * np.log10(max(amplitude[3], 1e-30) / amplitude[1]))


def integrated_noise(freq, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 3:
        raise MeasurementError("noise density is missing or malformed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise density holds a non-finite value")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasurementError("noise density is not a rising, non-negative spectrum")
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise MeasurementError(f"density does not cover {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 4000)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))
