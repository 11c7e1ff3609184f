import numpy as np
import pytest

from measure.conductance import limit_amplitude, small_signal
from measure.response import MeasurementError

VOLTAGE = np.linspace(-0.4, 0.4, 401)
G1 = 0.3e-6
AMPLITUDE = 0.15
G3 = 4 * G1 / (3 * AMPLITUDE**2)


def cubic(voltage, offset=0.0):
    return -G1 * voltage + G3 * voltage**3 + offset


def test_cubic_has_known_slope_and_limit():
    assert small_signal(VOLTAGE, cubic(VOLTAGE)) == pytest.approx(-G1, rel=0.01)
    assert limit_amplitude(VOLTAGE, cubic(VOLTAGE)) == pytest.approx(AMPLITUDE, rel=0.01)


def test_limit_is_not_the_chord_crossing():
    # the chord crosses zero at sqrt(G1/G3), 0.866 of the describing-function amplitude
    assert limit_amplitude(VOLTAGE, cubic(VOLTAGE)) > 1.1 * np.sqrt(G1 / G3)


def test_common_offset_is_ignored():
    curve = cubic(VOLTAGE, offset=10e-9)
    assert small_signal(VOLTAGE, curve) == pytest.approx(-G1, rel=0.01)
    assert limit_amplitude(VOLTAGE, curve) == pytest.approx(AMPLITUDE, rel=0.01)


def test_positive_conductance_has_no_limit():
    with pytest.raises(MeasurementError):
        limit_amplitude(VOLTAGE, -cubic(VOLTAGE))


def test_conductance_that_never_turns():
    with pytest.raises(MeasurementError):
        limit_amplitude(VOLTAGE, -G1 * VOLTAGE)


@pytest.mark.parametrize("voltage, current", [
    (VOLTAGE[:-1], cubic(VOLTAGE)),
    (VOLTAGE + 0.05, cubic(VOLTAGE)),
    (VOLTAGE[::-1], cubic(VOLTAGE)),
    (VOLTAGE, np.where(VOLTAGE > 0.2, np.nan, cubic(VOLTAGE))),
    (VOLTAGE[:5], cubic(VOLTAGE[:5])),
])
def test_garbled_curve_fails(voltage, current):
    with pytest.raises(MeasurementError):
        limit_amplitude(voltage, current)


def test_odd_polynomial_recovers_the_cubic():
    from measure.conductance import odd_polynomial
    voltage = np.linspace(-0.3, 0.3, 61)
    current = 6.6e-6 * voltage - 1.8e-6 * voltage**3 + 2e-6 * voltage**5 + 3e-9 + 1e-7 * voltage**2
    linear, cubic = odd_polynomial(voltage, current, 0.25)
    assert linear == pytest.approx(6.6e-6, rel=1e-6)
    assert cubic == pytest.approx(-1.8e-6, rel=1e-4)
    # a sign or factor of 2 in the curve shows in both
    linear, cubic = odd_polynomial(voltage, -2 * current, 0.25)
    assert (linear, cubic) == (pytest.approx(-13.2e-6, rel=1e-6), pytest.approx(3.6e-6, rel=1e-4))


def test_odd_polynomial_needs_the_span():
    from measure.conductance import odd_polynomial
    voltage = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(MeasurementError):
        odd_polynomial(voltage, voltage, 0.25)
