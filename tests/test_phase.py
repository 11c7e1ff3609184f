import numpy as np
import pytest

from measure.phase import phase_and_delay, read_phase
from measure.response import MeasurementError

# the trim bench's grid: 50 points a decade from 1 Hz to 20 MHz
FREQ = np.logspace(0, np.log10(20e6), int(round(50 * np.log10(20e6))) + 1)
AT = [1e3, 10e3, 20e3, 50e3]


def first_order(freq, corner):
    phase = -np.degrees(np.arctan(freq / corner))
    delay_us = 1e6 / (2 * np.pi * corner * (1 + (freq / corner) ** 2))
    return phase, delay_us


def test_first_order_lowpass():
    phase, _ = first_order(FREQ, 100e3)
    want_phase, want_delay = first_order(np.array(AT), 100e3)
    got_phase, got_delay = phase_and_delay(FREQ, phase, AT)
    assert got_phase == pytest.approx(want_phase, abs=2e-3)
    assert got_delay == pytest.approx(want_delay, rel=1e-3)


def test_phase_unwrapped_past_minus_180():
    # a 20 us delay after a 100 kHz pole: 360 degrees are lost by 50 kHz
    delay = 20e-6
    pole, pole_delay = first_order(FREQ, 100e3)
    wrapped = np.degrees(np.angle(np.exp(1j * np.radians(pole - 360 * FREQ * delay))))
    want_phase = first_order(np.array(AT), 100e3)[0] - 360 * np.array(AT) * delay
    want_delay = first_order(np.array(AT), 100e3)[1] + delay * 1e6
    got_phase, got_delay = phase_and_delay(FREQ, wrapped, AT)
    assert want_phase[-1] < -360
    assert got_phase == pytest.approx(want_phase, abs=0.05)
    assert got_delay == pytest.approx(want_delay, rel=1e-3)


def test_zero_above_the_band_is_left_alone():
    # the phase steps by 180 degrees at a transmission zero at 300 kHz
    phase, _ = first_order(FREQ, 100e3)
    stepped = np.where(FREQ > 300e3, phase + 180, phase)
    assert phase_and_delay(FREQ, stepped, AT)[0] == pytest.approx(phase_and_delay(FREQ, phase, AT)[0])


def test_frequency_on_the_grid_ends():
    phase, _ = first_order(FREQ, 100e3)
    got_phase, got_delay = phase_and_delay(FREQ, phase, [FREQ[0], FREQ[-1]])
    want_phase, want_delay = first_order(np.array([FREQ[0], FREQ[-1]]), 100e3)
    assert got_phase == pytest.approx(want_phase, abs=0.05)
    assert got_delay == pytest.approx(want_delay, rel=2e-2)


@pytest.mark.parametrize("at", [[0.5], [30e6]])
def test_frequency_outside_the_response_fails(at):
    phase, _ = first_order(FREQ, 100e3)
    with pytest.raises(MeasurementError, match="covers"):
        phase_and_delay(FREQ, phase, at)


def test_bad_inputs_fail():
    phase, _ = first_order(FREQ, 100e3)
    with pytest.raises(MeasurementError, match="shape"):
        phase_and_delay(FREQ, phase[:-1], AT)
    with pytest.raises(MeasurementError, match="non-finite"):
        phase_and_delay(FREQ, np.where(FREQ > 1e4, np.nan, phase), AT)
    with pytest.raises(MeasurementError, match="rising"):
        phase_and_delay(FREQ[::-1], phase, AT)


def test_read_phase(tmp_path):
    path = tmp_path / "trim_response.csv"
    path.write_text("frequency_hz,gain_db,phase_deg,code\n1,-6.02,-0.001,8\n10,-6.02,-0.01,8\n100,-6.02,-0.1,8\n")
    freq, phase = read_phase(path)
    assert list(freq) == [1, 10, 100]
    assert list(phase) == [-0.001, -0.01, -0.1]


def test_missing_phase_column_fails(tmp_path):
    path = tmp_path / "trim_response.csv"
    path.write_text("frequency_hz,gain_db,code\n1,-6.02,8\n10,-6.02,8\n100,-6.02,8\n")
    with pytest.raises(MeasurementError, match="no column phase_deg"):
        read_phase(path)


def test_unreadable_value_fails(tmp_path):
    path = tmp_path / "trim_response.csv"
    path.write_text("frequency_hz,gain_db,phase_deg,code\n1,-6.02,-0.001,8\n10,-6.02,oops,8\n")
    with pytest.raises(MeasurementError, match="not a number"):
        read_phase(path)
