from pathlib import Path

import numpy as np
import pytest

from measure.corners import at_point
from measure.count import checked_frame, frame_fields
from measure.response import MeasurementError
from measure.trim import successive_approximation

HEADER = (Path(__file__).parent / "cases" / "header_slow_cold.spice").read_text()


def falling(top=170e3, step=0.95):
    """Ring frequencies that fall by a constant ratio a code."""
    return lambda code: top * step ** code


def test_the_highest_code_at_or_above_the_constant_and_the_nearer_of_two():
    ring = falling()
    tried, last, kept = successive_approximation(ring, 100e3)
    expected_last = max(code for code in range(16) if ring(code) >= 100e3)
    assert last == expected_last == 10
    assert tried[:4] == [8, 12, 10, 11]
    assert kept == min((10, 11), key=lambda code: abs(ring(code) - 100e3))


def test_the_code_below_is_kept_when_it_lies_nearer():
    table = {code: 110e3 - 4e3 * code for code in range(16)}
    # code 2 gives 102 kHz and code 3 gives 98 kHz, 2 kHz either side
    tried, last, kept = successive_approximation(table.__getitem__, 101.5e3)
    assert (last, kept) == (2, 2)
    tried, last, kept = successive_approximation(table.__getitem__, 98.5e3)
    assert (last, kept) == (2, 3)
    assert 3 in tried


def test_a_tie_keeps_the_lower_code():
    table = {code: 110e3 - 4e3 * code for code in range(16)}
    assert successive_approximation(table.__getitem__, 100e3)[2] == 2


def test_the_ends_of_the_range():
    assert successive_approximation(lambda code: 50e3, 100e3)[1:] == (0, 0)
    assert successive_approximation(lambda code: 200e3, 100e3)[1:] == (15, 15)


def test_a_rising_ring_is_not_taken_for_a_falling_one():
    # a swapped sign of the code: the result must differ from the falling case
    rising = lambda code: 170e3 * 0.95 ** (15 - code)
    assert successive_approximation(rising, 100e3)[2] != successive_approximation(falling(), 100e3)[2]


def test_each_code_is_tested_once():
    calls = []

    def ring(code):
        calls.append(code)
        return falling()(code)

    successive_approximation(ring, 100e3)
    assert len(calls) == len(set(calls)) <= 5


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_a_missing_ring_fails(bad):
    with pytest.raises(MeasurementError):
        successive_approximation(lambda code: bad, 100e3)


def test_a_bad_constant_fails():
    with pytest.raises(MeasurementError):
        successive_approximation(falling(), 0.0)


def frame_wave(count, span, supply=1.8, start=100e-6, clock=1e-6, offset=0.0):
    word = f"{count:010b}{span:010b}"
    time = np.linspace(start - 5e-6, start + 25e-6, 3001)
    index = np.floor((time - start) / clock).astype(int)
    level = np.zeros_like(time)
    inside = (index >= 0) & (index < 20)
    level[inside] = [int(word[k]) * supply for k in index[inside]]
    return time, level + offset


def test_a_frame_is_read_count_then_span_msb_first():
    time, sdo = frame_wave(79, 510)
    assert frame_fields(time, sdo, 100e-6, 1.8) == (79, 510)
    time, sdo = frame_wave(510, 79)
    assert frame_fields(time, sdo, 100e-6, 1.8) == (510, 79)


def test_a_bit_at_mid_level_fails():
    time, sdo = frame_wave(79, 510)
    sdo[(time > 103.2e-6) & (time < 103.8e-6)] = 0.9
    with pytest.raises(MeasurementError, match="bit 4"):
        frame_fields(time, sdo, 100e-6, 1.8)


def test_a_frame_cut_short_fails():
    time, sdo = frame_wave(79, 510)
    keep = time < 115e-6
    with pytest.raises(MeasurementError, match="whole frame"):
        frame_fields(time[keep], sdo[keep], 100e-6, 1.8)


def test_a_frame_of_the_wrong_shape_fails():
    time, sdo = frame_wave(79, 510)
    with pytest.raises(MeasurementError):
        frame_fields(time, sdo[:-1], 100e-6, 1.8)
    sdo[10] = np.nan
    with pytest.raises(MeasurementError):
        frame_fields(time, sdo, 100e-6, 1.8)


@pytest.mark.parametrize("count, span", [(79, 511), (66, 506), (97, 507), (132, 508)])
def test_a_steady_ring_passes(count, span):
    assert checked_frame(count, span) == (count, span)


@pytest.mark.parametrize("count, span, match", [
    (0, 0, "timeout"),
    (1, 0, "no frequency"),
    (79, 0, "no frequency"),
    (79, 600, "window"),
    (600, 511, "window"),
    (79, 255, "after the last change"),  # the span's top bit lost
    (79, 127, "after the last change"),
])
def test_a_garbled_frame_fails(count, span, match):
    with pytest.raises(MeasurementError, match=match):
        checked_frame(count, span)


def test_the_trim_point_keeps_the_process():
    text = at_point(HEADER, 1.8, 27)
    lines = text.splitlines()
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert ".temp 0" not in lines and ".param vdd=1.62" not in lines
    assert "parameters_fet_ss" in text and "res_high__cap_high" in text
    assert len(lines) == len(HEADER.splitlines())


@pytest.mark.parametrize("missing", [".temp", ".param vdd"])
def test_the_trim_point_needs_both_lines(missing):
    text = "\n".join(line for line in HEADER.splitlines() if not line.startswith(missing))
    with pytest.raises(MeasurementError, match="0 lines"):
        at_point(text, 1.8, 27)
