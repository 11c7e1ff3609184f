"""Loop gain from a two-injection probe, and its phase margin."""

import numpy as np

from .response import MeasurementError


def return_ratio(forward, returned, probe_current):
    """Return ratio T from the two runs of a probe that breaks the loop at one net.

    Run 1 drives the series voltage source: forward is the voltage on the side
    that drives the rest of the loop (the load side) and returned the voltage on
    the side the loop comes back to. Run 2 drives the shunt current source into
    the load side: probe_current is the current through the series source. T is
    positive at low frequency for negative feedback.
    """
    forward = np.asarray(forward, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if not (forward.shape == returned.shape == probe_current.shape) or forward.size < 3:
        raise MeasurementError("probe runs differ in length or are empty")
    if np.any(forward == 0) or np.any(probe_current == -1):
        raise MeasurementError("probe run holds a zero where a ratio is taken")
    voltage_ratio = -returned / forward
    current_ratio = -probe_current / (1 + probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freq, ratio):
    """Phase margin and unity-gain frequency of a return ratio T(f).

    The margin is 180 degrees less the size of T's phase where |T| last falls
    through 1. A loop whose open-loop part is itself unstable (T below -1 at low
    frequency) is judged the same way, so closed-loop stability needs its own run.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if freq.shape != ratio.shape or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("loop gain is missing or malformed")
    if not np.all(np.isfinite(ratio)):
        raise MeasurementError("loop gain holds a non-finite value")
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain at the lowest frequency is not above 1")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasurementError("loop gain never falls below 1")
    index = falling[-1] + 1
    share = (0 - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    log_f = np.log(freq[index - 1]) + share * (np.log(freq[index]) - np.log(freq[index - 1]))
    phase = np.unwrap(np.angle(ratio[index - 1:index + 1]))
    crossing = phase[0] + share * (phase[1] - phase[0])
    wrapped = (np.degrees(crossing) + 180) % 360 - 180
    return float(180 - abs(wrapped)), float(np.exp(log_f))
