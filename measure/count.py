"""The test controller's count and span, from the comparator's change times."""

import numpy as np

from .response import MeasurementError


def window_count(changes, first_edge, clock_hz=1e6, wait=37, cycles=512, stop=None):
    """Count and span as the controller forms them, and the time its window opens.

    changes holds (time, level) pairs of the comparator output, which starts low. first_edge is the
    first clock edge that samples test_mode high (edge p). The output is sampled on every clock edge,
    and the window opens on the first sampled change at p + wait or later.
    """
    changes = np.asarray(changes, dtype=float).reshape(-1, 2)
    if np.any(~np.isfinite(changes)):
        raise MeasurementError("a change holds a non-finite value")
    if np.any(np.diff(changes[:, 0]) < 0):
        raise MeasurementError("change times run backwards")
    if not np.all(np.isin(changes[:, 1], (0, 1))):
        raise MeasurementError("a change level is neither 0 nor 1")
    period = 1 / clock_hz
    last_edge = first_edge + (wait + 2 * cycles) * period
    if stop is not None and stop < last_edge:
        raise MeasurementError("the record ends before the window can close")

    edges = first_edge + np.arange(wait + 2 * cycles + 1) * period
    seen = np.searchsorted(changes[:, 0], edges, side="right")
    levels = np.concatenate([[0], changes[:, 1]])
    sampled = levels[seen]
    changed = np.nonzero(sampled[1:] != sampled[:-1])[0] + 1

    opening = changed[(changed >= wait) & (changed < wait + cycles)]
    if opening.size == 0:
        return 0, 0, None
    m0 = opening[0]
    counted = changed[(changed >= m0) & (changed < m0 + cycles)]
    return int(counted.size), int(counted[-1] - m0), float(edges[m0])


def ring_frequency(count, span, clock_hz=1e6):
    """The tester's frequency from count and span."""
    if count < 2 or span <= 0:
        raise MeasurementError(f"count {count} and span {span} give no frequency")
    return (count - 1) / (2 * span) * clock_hz


def checked_trace(time, trace, name):
    """time and one trace as arrays, when the run holds finite points in time order."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("the run holds no time points")
    if trace.shape != time.shape:
        raise MeasurementError(f"{name} holds {trace.size} points against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))):
        raise MeasurementError("the run holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, trace


def frames_seen(time, valid, level):
    """Frames the controller sent in a run: rises of sdo_valid through level."""
    time, valid = checked_trace(time, valid, "sdo_valid")
    if not (np.isfinite(level) and level > 0):
        raise MeasurementError(f"threshold {level!r} V is not a positive level")

    high = valid > level
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def frame_fields(time, sdo, start, supply, clock_hz=1e6, bits=20):
    """Count and span from sdo, each bit read half a clock period into it, at the falling edge.

    start is the rise of sdo_valid. A bit that sits between a fifth and four fifths of the supply
    at its sampling point is not a clean level, so the frame is taken as garbled.
    """
    time, sdo = checked_trace(time, sdo, "sdo")
    if not (np.isfinite(supply) and supply > 0):
        raise MeasurementError(f"supply {supply!r} V is not a positive level")
    samples = start + (np.arange(bits) + 0.5) / clock_hz
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise MeasurementError("the record does not hold the whole frame")
    levels = np.interp(samples, time, sdo) / supply
    unclear = np.nonzero((levels > 0.2) & (levels < 0.8))[0]
    if unclear.size:
        raise MeasurementError(f"frame bit {unclear[0] + 1} reads {levels[unclear[0]]:.2f} of the supply")
    word = "".join("1" if level >= 0.8 else "0" for level in levels)
    half = bits // 2
    return int(word[:half], 2), int(word[half:], 2)


def checked_frame(count, span, cycles=512):
    """count and span, when they can come from one steady ring in the controller's window.

    The window counts changes sampled on cycles clock edges, so the span is below cycles and the
    count at most one more than the span. A steady ring keeps changing until the window closes,
    so the last counted change lies within one half period, plus a cycle, of the window's end.
    """
    if count == 0 and span == 0:
        raise MeasurementError("the frame is the controller's timeout (count 0, span 0): no ring")
    if count < 2 or span < 1:
        raise MeasurementError(f"count {count} and span {span} give no frequency")
    if span > cycles - 1 or count > span + 1:
        raise MeasurementError(f"count {count} and span {span} cannot come from a {cycles}-cycle window")
    half_period = span / (count - 1)
    if cycles - 1 - span > half_period + 1:
        raise MeasurementError(f"count {count} and span {span} leave {cycles - 1 - span} cycles after the last "
                               f"change, against a half period of {half_period:.1f}")
    return count, span
