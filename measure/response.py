"""Passband edge, ripple and attenuation of a lowpass magnitude response."""

import numpy as np


class MeasurementError(ValueError):
    """A response or waveform that cannot be measured."""


def checked_response(freq, gain_db):
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if freq.ndim != 1 or freq.shape != gain_db.shape:
        raise MeasurementError("frequency and gain differ in shape")
    if freq.size < 3:
        raise MeasurementError("too few points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain_db))):
        raise MeasurementError("response holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return freq, gain_db


def dc_gain_db(freq, gain_db, dc_limit=100.0):
    freq, gain_db = checked_response(freq, gain_db)
    if freq[0] > dc_limit:
        raise MeasurementError(f"response starts at {freq[0]:g} Hz, above {dc_limit:g} Hz")
    return float(gain_db[0])


def passband_edge(freq, gain_db, tolerance_db=0.5):
    """Highest frequency at which the gain is within tolerance_db of the DC gain."""
    freq, gain_db = checked_response(freq, gain_db)
    deviation = np.abs(gain_db - dc_gain_db(freq, gain_db))
    inside = np.nonzero(deviation <= tolerance_db)[0]
    last = inside[-1]
    if last == freq.size - 1:
        raise MeasurementError("the gain never leaves the passband")

    # interpolate the crossing on a log frequency axis
    d0, d1 = deviation[last], deviation[last + 1]
    share = (tolerance_db - d0) / (d1 - d0)
    log_f = np.log(freq[last]) + share * (np.log(freq[last + 1]) - np.log(freq[last]))
    return float(np.exp(log_f))


def band(freq, gain_db, low, high):
    freq, gain_db = checked_response(freq, gain_db)
    if freq[0] > low * 1.0001 or freq[-1] < high * 0.9999:
        raise MeasurementError(f"response does not cover {low:g} to {high:g} Hz")
    inside = (freq >= low * 0.9999) & (freq <= high * 1.0001)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"too few points from {low:g} to {high:g} Hz")
    return gain_db[inside]


def ripple_db(freq, gain_db, low=1.0, high=80e3):
    """Peak-to-peak gain from low to high."""
    passband = band(freq, gain_db, low, high)
    return float(passband.max() - passband.min())


def attenuation_db(freq, gain_db, stop=300e3, high=20e6):
    """DC gain less the largest gain from stop to high."""
    stopband = band(freq, gain_db, stop, high)
    return float(dc_gain_db(freq, gain_db) - stopband.max())


def worst(values, sense):
    """The worst of named values: sense 'max' picks the largest, 'min' the smallest."""
    if not values:
        raise MeasurementError("no values to pick from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"value {name} is missing")
    pick = max if sense == "max" else min if sense == "min" else None
    if pick is None:
        raise MeasurementError(f"unknown sense {sense!r}")
    name = pick(values, key=values.get)
    return name, values[name]


def impulse_gain_db(samples, step, amplitude, freq):
    """Gain in dB at freq of a system whose input was `amplitude` for one step, from its sampled output.

    The held pulse has a sinc spectrum, which is divided out, so the result is the gain of the system
    itself. The output must have settled by the end of the record.
    """
    samples = np.asarray(samples, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise MeasurementError("impulse response is missing or too short")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("impulse response holds a non-finite value")
    if not (step > 0 and amplitude != 0 and np.isfinite(amplitude)):
        raise MeasurementError("step and amplitude must be positive and finite")
    if freq.ndim != 1 or freq.size == 0 or np.any(freq <= 0) or np.any(freq >= 0.5 / step):
        raise MeasurementError("frequencies must lie between zero and half the sample rate")
    peak = np.max(np.abs(samples))
    if peak == 0 or np.max(np.abs(samples[-samples.size // 10:])) > 1e-4 * peak:
        raise MeasurementError("impulse response is empty or has not settled")

    index = np.arange(samples.size)
    gain = np.empty(freq.size, dtype=complex)
    for start in range(0, freq.size, 64):
        omega = 2 * np.pi * freq[start:start + 64, None] * step
        gain[start:start + 64] = np.exp(-1j * omega * index) @ samples
    held = np.sinc(freq * step)
    return 20 * np.log10(np.abs(gain) / (abs(amplitude) * held))


def residual_drift_pct(held, trimmed, step_pct, target=100e3):
    """Worst held-edge error of a part that the trim leaves half a step from target.

    held maps each supply and temperature point to the edge with the code held, and trimmed is the
    same code's edge at the trim point. The part's own edge at the trim point lies half of step_pct
    above or below target, and drifts by each point's ratio held / trimmed.
    """
    if not held:
        raise MeasurementError("no held points")
    if not (np.isfinite(trimmed) and trimmed > 0):
        raise MeasurementError("the trimmed edge must be positive and finite")
    if not (np.isfinite(step_pct) and 0 < step_pct < 100):
        raise MeasurementError(f"trim step of {step_pct!r} % is out of range")
    errors = {}
    for name, edge in held.items():
        if edge is None or not (np.isfinite(edge) and edge > 0):
            raise MeasurementError(f"held edge {name} is missing")
        for sign in (1, -1):
            part = target * (1 + sign * step_pct / 200)
            errors[f"{name} {'high' if sign > 0 else 'low'}"] = abs(100 * (part * edge / trimmed - target) / target)
    return worst(errors, "max")

