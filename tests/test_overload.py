import numpy as np
import pytest

from measure.overload import recovery_time, stuck_nodes
from measure.response import MeasurementError

TIME = np.arange(0, 500e-6, 0.2e-6)
RELEASE = 200e-6
VCM = 0.93
PEAK = 0.1
TONE = 2 * np.pi * 10e3


def pair(common, differential):
    return common + differential / 2, common - differential / 2


def reference():
    return pair(VCM + 0 * TIME, 2 * PEAK * np.sin(TONE * TIME))


def overloaded(differential_tau=20e-6, common_tau=5e-6, common_step=0.2):
    """The overloaded run leaves its differential error of 40 mV to decay with differential_tau,
    within 1% of the 200 mV peak (2 mV) after tau ln 20, and its common mode 0.2 V off, within
    10 mV after common_tau ln 20."""
    after = np.clip(TIME - RELEASE, 0, None)
    gate = TIME >= RELEASE
    differential = 2 * PEAK * np.sin(TONE * TIME) + np.where(gate, 0.04 * np.exp(-after / differential_tau), 0.5)
    common = VCM + np.where(gate, common_step * np.exp(-after / common_tau), common_step)
    return pair(common, differential)


def test_differential_decay_sets_the_time():
    measured = recovery_time(TIME, reference(), overloaded(), RELEASE, 50e-6)
    assert measured == pytest.approx(20e-6 * np.log(20), abs=0.3e-6)


def test_common_mode_sets_the_time_when_it_is_slower():
    measured = recovery_time(TIME, reference(), overloaded(differential_tau=1e-6, common_tau=30e-6),
                             RELEASE, 50e-6)
    assert measured == pytest.approx(30e-6 * np.log(20), abs=0.3e-6)


def test_no_error_recovers_at_release():
    assert recovery_time(TIME, reference(), reference(), RELEASE, 50e-6) == pytest.approx(0, abs=0.3e-6)


def test_a_run_that_never_recovers_fails():
    stuck = overloaded(common_tau=1.0)
    with pytest.raises(MeasurementError, match="run's end"):
        recovery_time(TIME, reference(), stuck, RELEASE, 50e-6)


def test_recovery_too_near_the_end_fails():
    with pytest.raises(MeasurementError, match="after recovery"):
        recovery_time(TIME, reference(), overloaded(differential_tau=90e-6), RELEASE, 50e-6)


def test_silent_reference_fails():
    silent = pair(VCM + 0 * TIME, 0 * TIME)
    with pytest.raises(MeasurementError, match="no signal"):
        recovery_time(TIME, silent, overloaded(), RELEASE, 50e-6)


@pytest.mark.parametrize("broken", ["short", "nan", "single"])
def test_garbled_traces_fail(broken):
    p, n = overloaded()
    if broken == "short":
        bad = (p[:-1], n)
    elif broken == "nan":
        bad = (np.where(TIME > 300e-6, np.nan, p), n)
    else:
        bad = (p,)
    with pytest.raises(MeasurementError):
        recovery_time(TIME, reference(), bad, RELEASE, 50e-6)


def test_release_outside_the_run_fails():
    with pytest.raises(MeasurementError, match="outside"):
        recovery_time(TIME, reference(), overloaded(), 600e-6, 50e-6)


@pytest.mark.parametrize("order", [("node 1", "node 2"), ("node 2", "node 1")])
def test_stuck_node_is_named_in_either_order(order):
    nodes = {order[0]: (reference(), overloaded(common_tau=1.0)), order[1]: (reference(), overloaded())}
    assert stuck_nodes(TIME, nodes, RELEASE) == [order[0]]
