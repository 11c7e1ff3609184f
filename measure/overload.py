"""Recovery of the filter from an input overload, against a run without it."""

import numpy as np

from .response import MeasurementError

DIFFERENTIAL_SHARE = 0.01
COMMON_MODE_V = 10e-3


def _traces(time, reference, overloaded):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must be finite and rising")
    pairs = []
    for label, pair in (("reference", reference), ("overloaded", overloaded)):
        if len(pair) != 2:
            raise MeasurementError(f"the {label} run needs a p and an n trace")
        traces = [np.asarray(trace, dtype=float) for trace in pair]
        for trace in traces:
            if trace.shape != time.shape:
                raise MeasurementError(f"a {label} trace holds {trace.size} points against {time.size} time points")
            if not np.all(np.isfinite(trace)):
                raise MeasurementError(f"a {label} trace holds a non-finite value")
        pairs.append(traces)
    return time, pairs


def recovery_time(time, reference, overloaded, release, settled_for):
    """Seconds from release until the overloaded run's output stays with the reference run's.

    reference and overloaded are (p, n) traces of the same node on the same time points. The
    output has recovered once its differential stays within DIFFERENTIAL_SHARE of the reference's
    peak differential after release, and its common mode within COMMON_MODE_V, to the end of the
    run. The run must end at least settled_for after that, so that a node still drifting away is
    not taken for one at rest.
    """
    time, ((ref_p, ref_n), (over_p, over_n)) = _traces(time, reference, overloaded)
    if not time[0] < release < time[-1]:
        raise MeasurementError(f"release at {release * 1e6:g} us lies outside the run")

    after = time >= release
    peak = np.max(np.abs(ref_p - ref_n)[after])
    if peak <= 0:
        raise MeasurementError("the reference output carries no signal after release")
    differential_error = np.abs((over_p - over_n) - (ref_p - ref_n))
    common_error = np.abs((over_p + over_n) / 2 - (ref_p + ref_n) / 2)
    outside = after & ((differential_error > DIFFERENTIAL_SHARE * peak) | (common_error > COMMON_MODE_V))

    recovered = release
    if np.any(outside):
        last = np.nonzero(outside)[0][-1]
        if last == time.size - 1:
            raise MeasurementError(f"the output is still {differential_error[-1] * 1e3:.2f} mV differential and "
                                   f"{common_error[-1] * 1e3:.2f} mV common mode from the reference at the run's end")
        recovered = time[last + 1]
    if time[-1] - recovered < settled_for:
        raise MeasurementError(f"the run ends {(time[-1] - recovered) * 1e6:.1f} us after recovery, less than "
                               f"{settled_for * 1e6:g} us")
    return recovered - release


def stuck_nodes(time, nodes, release, limit=COMMON_MODE_V):
    """Names of the nodes whose common mode ends more than limit from the reference run's.

    nodes maps a name to a (reference, overloaded) pair of (p, n) traces.
    """
    stuck = []
    for name, (reference, overloaded) in nodes.items():
        time_checked, ((ref_p, ref_n), (over_p, over_n)) = _traces(time, reference, overloaded)
        if not time_checked[0] < release < time_checked[-1]:
            raise MeasurementError(f"release at {release * 1e6:g} us lies outside the run")
        error = abs((over_p[-1] + over_n[-1]) / 2 - (ref_p[-1] + ref_n[-1]) / 2)
        if error > limit:
            stuck.append(name)
    return stuck
