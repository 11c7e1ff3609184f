import numpy as np
import pytest

from measure.loop import phase_margin, return_ratio
from measure.response import MeasurementError

FREQ = np.geomspace(1e3, 1e9, 2001)


def two_pole(dc_gain, first, second):
    s = 1j * FREQ
    return dc_gain / ((1 + s / first) * (1 + s / second))


def probe_runs(ratio, driver, load):
    """What the two probe runs see for a loop T between a driver and a load impedance.

    The driver side sinks g times the load-side voltage (negative feedback), so
    T = g (driver || load). The series source runs from the driver side to the
    load side, and the shunt source drives 1 A into the load side.
    """
    g = ratio * (driver + load) / (driver * load)
    admittance = g + 1 / driver + 1 / load
    forward = -(1 / driver) / admittance
    returned = forward + 1
    node = 1 / admittance
    current = node / load - 1
    return forward, returned, current


@pytest.mark.parametrize("driver, load", [(1e3, 1e6), (1e6, 1e3), (5e4, 5e4)])
def test_return_ratio_recovers_the_loop(driver, load):
    ratio = two_pole(100.0, 1e5, 5e7)
    forward, returned, current = probe_runs(ratio, driver, load)
    assert np.allclose(return_ratio(forward, returned, current), ratio, rtol=1e-6)


def test_single_pole_margin_is_90():
    margin, unity = phase_margin(FREQ, two_pole(1000.0, 1e4, 1e15))
    assert margin == pytest.approx(90.0, abs=0.5)
    assert unity == pytest.approx(1e7, rel=0.01)


def test_two_pole_margin_known_answer():
    # second pole at the unity-gain frequency of the first gives about 52 degrees
    ratio = two_pole(1000.0, 1e4, 1e7)
    margin, unity = phase_margin(FREQ, ratio)
    expected_unity = 1e7 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(expected_unity / 1e7)), abs=0.5)


def test_margin_falls_with_a_lower_second_pole():
    high, _ = phase_margin(FREQ, two_pole(1000.0, 1e4, 3e7))
    low, _ = phase_margin(FREQ, two_pole(1000.0, 1e4, 3e6))
    assert high > low + 20


def test_sign_of_the_loop_matters():
    margin, _ = phase_margin(FREQ, two_pole(1000.0, 1e4, 1e7))
    flipped, _ = phase_margin(FREQ, -two_pole(1000.0, 1e4, 1e7))
    assert flipped == pytest.approx(180 - margin, abs=0.5)


def test_low_gain_loop_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, two_pole(0.5, 1e4, 1e7))


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, two_pole(1e9, 1e10, 1e11))


@pytest.mark.parametrize("freq, ratio", [([], []), ([1, 2, 3], [10, 1, np.nan]), ([3, 2, 1], [10, 1, 0.1])])
def test_garbled_loop_fails(freq, ratio):
    with pytest.raises(MeasurementError):
        phase_margin(freq, ratio)


def test_probe_runs_of_different_length_fail():
    with pytest.raises(MeasurementError):
        return_ratio([1, 2, 3], [1, 2], [1, 2, 3])
