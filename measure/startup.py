"""Start-up of the integrator nodes after a supply ramp."""

import numpy as np

from .response import MeasurementError

SETTLE_V = 10e-3
QUIET_V = 1e-3
QUIET_S = 50e-6
QUIET_SHARE = 0.02

# A filter that never starts still holds still, so the end state is judged too.
# A running filter sits within a few mV of vcm with zero input. One whose bias
# never started draws little more than its reference current, and a running one
# draws tens of times that.
COMMON_MODE_V = 25e-3
DIFFERENTIAL_V = 20e-3
RUNNING_RATIO = 10


def _trace(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise MeasurementError(f"{name} holds {values.size} points against {size} time points")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return values


def settle_time(time, supply, vcm, current, nodes, reference):
    """Seconds from the supply's 90% point until every node holds its final common mode and differential.

    nodes maps a name to its (p, n) traces, current is the supply current drawn (positive), and
    reference is the reference current into iref, which the supply current includes.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be finite and rising")
    supply = _trace("supply", supply, time.size)
    vcm = _trace("vcm", vcm, time.size)
    current = _trace("supply current", current, time.size)
    if not nodes:
        raise MeasurementError("no nodes to judge")
    if not (np.isfinite(reference) and reference > 0):
        raise MeasurementError(f"reference current {reference!r} A is not positive")

    crossed = np.nonzero(supply >= 0.9 * supply[-1])[0]
    if supply[-1] <= 0 or crossed.size == 0:
        raise MeasurementError("the supply never reaches 90%")
    start = time[crossed[0]]
    tail = time >= time[-1] - QUIET_S
    if time[-1] - QUIET_S <= start:
        raise MeasurementError(f"the run ends less than {QUIET_S * 1e6:g} us after the supply is up")

    # end state
    drawn = np.mean(current[tail])
    if drawn < RUNNING_RATIO * reference:
        raise MeasurementError(f"the filter ends drawing {drawn * 1e6:.2f} uA, less than {RUNNING_RATIO} times "
                               f"its {reference * 1e6:.3g} uA reference")
    if np.ptp(current[tail]) > QUIET_SHARE * drawn:
        raise MeasurementError(f"the supply current still moves in the last {QUIET_S * 1e6:g} us")
    vcm_end = np.mean(vcm[tail])

    settle = start
    for name, (positive, negative) in nodes.items():
        positive = _trace(f"{name} p", positive, time.size)
        negative = _trace(f"{name} n", negative, time.size)
        common = (positive + negative) / 2
        differential = positive - negative
        if abs(common[-1] - vcm_end) > COMMON_MODE_V:
            raise MeasurementError(f"{name} ends with its common mode {(common[-1] - vcm_end) * 1e3:.1f} mV "
                                   f"from vcm")
        if abs(differential[-1]) > DIFFERENTIAL_V:
            raise MeasurementError(f"{name} ends at {differential[-1] * 1e3:.1f} mV differential")

        for part, trace in (("common mode", common), ("differential", differential)):
            if np.ptp(trace[tail]) > QUIET_V:
                raise MeasurementError(f"{name} {part} still moves in the last {QUIET_S * 1e6:g} us")
            outside = np.nonzero(np.abs(trace - trace[-1]) > SETTLE_V)[0]
            if outside.size:
                settle = max(settle, time[min(outside[-1] + 1, time.size - 1)])

    return settle - start


def end_state(time, vcm, current, nodes):
    """Supply current, and the largest common-mode error from vcm and differential of the nodes,
    averaged over the run's last QUIET_S."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be rising")
    if not nodes:
        raise MeasurementError("no nodes to judge")
    tail = time >= time[-1] - QUIET_S
    vcm_end = np.mean(_trace("vcm", vcm, time.size)[tail])
    drawn = np.mean(_trace("supply current", current, time.size)[tail])
    common, differential = 0.0, 0.0
    for name, (positive, negative) in nodes.items():
        positive = _trace(f"{name} p", positive, time.size)[tail]
        negative = _trace(f"{name} n", negative, time.size)[tail]
        common = max(common, abs(np.mean((positive + negative) / 2) - vcm_end))
        differential = max(differential, abs(np.mean(positive - negative)))
    return drawn, common, differential
