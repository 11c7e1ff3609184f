import numpy as np
import pytest

from measure.response import (
    MeasurementError, attenuation_db, dc_gain_db, passband_edge, residual_drift_pct, ripple_db, worst,
)

# doubly terminated elliptic prototype, 0.5 dB ripple, 40 dB stopband from 3 times the edge
C1 = C3 = 1.5172
L2 = 1.0131
C2 = 0.1025
EDGE_HZ = 100e3


def ladder_gain_db(freq, edge=EDGE_HZ):
    s = 1j * np.asarray(freq) / edge
    bridge = 1 / (s * L2) + s * C2
    node1 = 1 + s * C1 + bridge
    node3 = 1 + s * C3 + bridge
    v3 = bridge / (node1 * node3 - bridge ** 2)
    return 20 * np.log10(np.abs(v3))


FREQ = np.geomspace(1.0, 20e6, 6001)


def test_prototype_figures():
    gain = ladder_gain_db(FREQ)
    assert dc_gain_db(FREQ, gain) == pytest.approx(-6.0206, abs=1e-3)
    assert passband_edge(FREQ, gain) == pytest.approx(100e3, rel=2e-3)
    assert ripple_db(FREQ, gain, 1, 100e3) == pytest.approx(0.5, abs=0.01)
    assert attenuation_db(FREQ, gain, 300e3) == pytest.approx(40.0, abs=0.1)


def test_edge_scales_with_the_response():
    for edge in (62e3, 100e3, 138e3):
        assert passband_edge(FREQ, ladder_gain_db(FREQ, edge)) == pytest.approx(edge, rel=2e-3)


def test_edge_is_the_last_crossing_not_the_first():
    # a single-pole response at 200 kHz reaches -0.5 dB near 70 kHz
    gain = -10 * np.log10(1 + (FREQ / 200e3) ** 2)
    expected = 200e3 * np.sqrt(10 ** 0.05 - 1)
    assert passband_edge(FREQ, gain) == pytest.approx(expected, rel=2e-3)


def test_ripple_of_a_narrow_band_is_small():
    gain = ladder_gain_db(FREQ)
    assert ripple_db(FREQ, gain, 1, 30e3) < ripple_db(FREQ, gain, 1, 80e3)


def test_peaking_counts_as_ripple():
    gain = ladder_gain_db(FREQ) + 1.5 * np.exp(-((np.log(FREQ / 60e3)) ** 2) / 0.01)
    assert ripple_db(FREQ, gain, 1, 80e3) > 1.4


def test_attenuation_sign():
    gain = ladder_gain_db(FREQ)
    assert attenuation_db(FREQ, gain, 300e3) > 0
    assert attenuation_db(FREQ, gain + 3.0, 300e3) == pytest.approx(40.0, abs=0.1)


def test_attenuation_sees_a_stopband_bump():
    gain = ladder_gain_db(FREQ).copy()
    gain[(FREQ > 5e6) & (FREQ < 6e6)] = -20.0
    assert attenuation_db(FREQ, gain, 300e3) == pytest.approx(14.0, abs=0.05)


@pytest.mark.parametrize("sense, expected", [("max", ("b", 3.0)), ("min", ("a", -1.0))])
def test_worst_in_both_orders(sense, expected):
    assert worst({"a": -1.0, "b": 3.0}, sense) == expected
    assert worst({"b": 3.0, "a": -1.0}, sense) == expected


@pytest.mark.parametrize("freq, gain", [
    ([], []),
    ([1, 2, 3], [0, 0]),
    ([1, 3, 2, 4], [0, 0, 0, 0]),
    ([1, 2, 3, 4], [0, float("nan"), 0, 0]),
    ([0, 1, 2, 3], [0, 0, 0, 0]),
])
def test_garbled_response_fails(freq, gain):
    with pytest.raises(MeasurementError):
        passband_edge(freq, gain)


def test_short_sweep_fails():
    short = FREQ[FREQ < 200e3]
    with pytest.raises(MeasurementError):
        attenuation_db(short, ladder_gain_db(short), 300e3)
    late = FREQ[FREQ > 500]
    with pytest.raises(MeasurementError):
        ripple_db(late, ladder_gain_db(late))


def test_flat_response_has_no_edge():
    with pytest.raises(MeasurementError):
        passband_edge(FREQ, np.zeros_like(FREQ))


def test_missing_value_in_worst_fails():
    with pytest.raises(MeasurementError):
        worst({"a": 1.0, "b": None}, "max")
    with pytest.raises(MeasurementError):
        worst({}, "max")


def test_residual_drift_takes_half_a_step_each_way():
    # held 7% low at one point: a part trimmed 3% low ends near 9.8% low
    name, value = residual_drift_pct({"cold": 104e3, "hot": 93e3}, 100e3, 6.0)
    assert name == "hot low"
    assert value == pytest.approx(100 * (1 - 0.97 * 0.93), rel=1e-9)


def test_residual_drift_picks_the_worst_in_either_order():
    high = {"cold": 108e3, "hot": 97e3}
    assert residual_drift_pct(high, 100e3, 4.0) == ("cold high", pytest.approx(100 * (1.02 * 1.08 - 1)))
    reordered = dict(reversed(list(high.items())))
    assert residual_drift_pct(reordered, 100e3, 4.0)[0] == "cold high"


def test_residual_drift_is_relative_to_the_trimmed_edge():
    # a part trimmed to 102 kHz with no drift has only the half step left
    name, value = residual_drift_pct({"same": 102e3}, 102e3, 6.0)
    assert value == pytest.approx(3.0)


@pytest.mark.parametrize("held, trimmed, step", [
    ({}, 100e3, 6.0),
    ({"hot": float("nan")}, 100e3, 6.0),
    ({"hot": None}, 100e3, 6.0),
    ({"hot": 95e3}, 0.0, 6.0),
    ({"hot": 95e3}, 100e3, 0.0),
    ({"hot": 95e3}, 100e3, float("nan")),
])
def test_residual_drift_rejects_bad_input(held, trimmed, step):
    with pytest.raises(MeasurementError):
        residual_drift_pct(held, trimmed, step)

