import numpy as np
import pytest

from measure.response import MeasurementError, impulse_gain_db, passband_edge

STEP = 10e-9
CORNER_HZ = 100e3
TAU = 1 / (2 * np.pi * CORNER_HZ)


def first_order(amplitude=0.1, gain=1.0, length=40000):
    """Samples of a first-order lowpass after a held pulse of one step, exactly."""
    n = np.arange(1, length + 1)
    return gain * amplitude * (1 - np.exp(-STEP / TAU)) * np.exp(-(n - 1) * STEP / TAU)


FREQ = np.geomspace(1.0, 20e6, 701)


def test_first_order_gain_and_edge():
    gain = impulse_gain_db(first_order(), STEP, 0.1, FREQ)
    expected = -10 * np.log10(1 + (FREQ / CORNER_HZ) ** 2)
    low = FREQ < 1e6
    assert np.max(np.abs(gain[low] - expected[low])) < 0.01
    assert gain[0] == pytest.approx(0.0, abs=1e-3)
    # the 0.5 dB point of a first-order lowpass
    assert passband_edge(FREQ, gain) == pytest.approx(CORNER_HZ * np.sqrt(10 ** 0.05 - 1), rel=1e-3)


def test_gain_scales_with_the_response_not_the_pulse():
    half = impulse_gain_db(first_order(amplitude=0.05, gain=0.5), STEP, 0.05, FREQ)
    assert half[0] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("samples, step, amplitude, freq", [
    (first_order()[:8], STEP, 0.1, FREQ),
    (np.where(np.arange(40000) == 500, np.nan, first_order()), STEP, 0.1, FREQ),
    (first_order(length=800), STEP, 0.1, FREQ),
    (np.zeros(40000), STEP, 0.1, FREQ),
    (first_order(), STEP, 0.0, FREQ),
    (first_order(), STEP, 0.1, np.array([1e3, 60e6])),
])
def test_garbled_record_fails(samples, step, amplitude, freq):
    with pytest.raises(MeasurementError):
        impulse_gain_db(samples, step, amplitude, freq)
