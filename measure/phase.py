"""Phase and group delay of a measured response at chosen frequencies."""

import csv

import numpy as np

from .response import MeasurementError, checked_response


def phase_and_delay(freq, phase_deg, at):
    """Phase in degrees and group delay in us at each frequency of `at`.

    The phase is unwrapped from the lowest frequency up to the highest one asked for, so a
    transmission zero further up, where the phase steps by 180 degrees, does not disturb it.
    Each point comes from a parabola in log frequency through the three nearest samples.
    """
    freq, phase_deg = checked_response(freq, phase_deg)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size == 0 or not np.all(np.isfinite(at)):
        raise MeasurementError("no frequencies asked for")
    if at.min() < freq[0] or at.max() > freq[-1]:
        raise MeasurementError(f"response covers {freq[0]:g} to {freq[-1]:g} Hz, not {at.min():g} to {at.max():g} Hz")

    # unwrap only as far as needed
    last = max(min(int(np.searchsorted(freq, at.max())) + 2, freq.size), 3)
    log_f = np.log(freq[:last])
    phase = np.unwrap(np.radians(phase_deg[:last]))

    phases, delays = [], []
    for target in at:
        # the three samples nearest the target
        x = np.log(target)
        above = int(np.searchsorted(log_f, x))
        nearest = above if above < last and (above == 0 or log_f[above] - x < x - log_f[above - 1]) else above - 1
        middle = int(np.clip(nearest, 1, last - 2))
        near = slice(middle - 1, middle + 2)
        offset = log_f[near] - x
        curve = np.polyfit(offset, phase[near], 2)
        phases.append(np.degrees(curve[2]))

        # d phase / d omega = (d phase / d ln f) / omega
        delays.append(-curve[1] / (2 * np.pi * target) * 1e6)
    return np.array(phases), np.array(delays)


def read_phase(path):
    """Frequency and phase columns of a response file such as trim_response.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasurementError(f"{path} holds no points")
    for column in ("frequency_hz", "phase_deg"):
        if column not in rows[0]:
            raise MeasurementError(f"{path} has no column {column}")
    try:
        freq = np.array([float(row["frequency_hz"]) for row in rows])
        phase = np.array([float(row["phase_deg"]) for row in rows])
    except (TypeError, ValueError):
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    return freq, phase
