import numpy as np
import pytest

from measure.response import MeasurementError
from measure.spectrum import harmonic_amplitudes, hd3_dbc, integrated_noise
from measure.spice import read_wrdata


def tone(hd3_dbc_value, hd2_dbc_value=-80.0, frequency=10e3, cycles=8, points=5000):
    time = np.linspace(0, (cycles + 1) / frequency, points)
    phase = 2 * np.pi * frequency * time
    amplitude = 0.1
    third = amplitude * 10 ** (hd3_dbc_value / 20)
    second = amplitude * 10 ** (hd2_dbc_value / 20)
    value = 0.9 + amplitude * np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase + 0.7)
    return time, value


@pytest.mark.parametrize("expected", [-40.0, -52.5, -70.0])
def test_hd3_known_answer(expected):
    time, value = tone(expected)
    assert hd3_dbc(time, value, 10e3, 1e-4, 8) == pytest.approx(expected, abs=0.2)


def test_hd3_is_not_hd2():
    time, value = tone(-80.0, hd2_dbc_value=-30.0)
    assert hd3_dbc(time, value, 10e3, 1e-4, 8) == pytest.approx(-80.0, abs=1.0)


def test_fundamental_amplitude():
    time, value = tone(-60.0)
    assert harmonic_amplitudes(time, value, 10e3, 1e-4, 8)[1] == pytest.approx(0.1, rel=1e-3)


def test_hd3_window_outside_waveform_fails():
    time, value = tone(-40.0, cycles=4)
    with pytest.raises(MeasurementError):
        hd3_dbc(time, value, 10e3, 1e-4, 8)


def test_hd3_garbled_fails():
    time, value = tone(-40.0)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        hd3_dbc(time, value, 10e3, 1e-4, 8)
    with pytest.raises(MeasurementError):
        hd3_dbc([], [], 10e3, 0, 8)


def test_white_noise_known_answer():
    freq = np.geomspace(0.1, 1e6, 500)
    density = np.full_like(freq, 400e-9)
    expected = 400e-9 * np.sqrt(100e3 - 1.0)
    assert integrated_noise(freq, density, 1.0, 100e3) == pytest.approx(expected, rel=1e-3)


def test_pink_noise_known_answer():
    freq = np.geomspace(0.1, 1e6, 500)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * np.sqrt(np.log(100e3))
    assert integrated_noise(freq, density, 1.0, 100e3) == pytest.approx(expected, rel=1e-3)


def test_noise_band_matters():
    freq = np.geomspace(0.1, 1e6, 500)
    density = np.full_like(freq, 1e-7)
    narrow = integrated_noise(freq, density, 1.0, 25e3)
    assert integrated_noise(freq, density, 1.0, 100e3) == pytest.approx(2 * narrow, rel=2e-3)


@pytest.mark.parametrize("freq, density", [
    ([], []),
    ([10, 1e3, 1e6], [1e-7, -1e-7, 1e-7]),
    ([10, 1e3, 1e6], [1e-7, float("nan"), 1e-7]),
    ([10, 1e3, 5e4], [1e-7, 1e-7, 1e-7]),
])
def test_garbled_noise_fails(freq, density):
    with pytest.raises(MeasurementError):
        integrated_noise(freq, density, 1.0, 100e3)


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 1.0 2.0 1.0 5.0\n 2.0 3.0 2.0 6.0\n")
    x, (a, b) = read_wrdata(path, 2)
    assert list(x) == [1.0, 2.0] and list(a) == [2.0, 3.0] and list(b) == [5.0, 6.0]


@pytest.mark.parametrize("text", ["", " 1.0 2.0 1.0\n", " 1.0 abc 1.0 5.0\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, 2)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", 1)
