import numpy as np
import pytest

from measure.count import frames_seen, ring_frequency, window_count
from measure.response import MeasurementError

CLOCK = 1e-6
FIRST_EDGE = 10.5e-6


def square(frequency, start, stop, phase=0.0):
    """Change times of a square wave starting low, its first change at start + phase."""
    times = np.arange(start + phase, stop, 0.5 / frequency)
    return np.column_stack([times, (np.arange(times.size) + 1) % 2])


def sampled_count(changes, first_edge, wait=37, cycles=512):
    """The same rule written as a loop over clock edges."""
    level, index, sampled = 0, 0, []
    for k in range(wait + 2 * cycles + 1):
        edge = first_edge + k * CLOCK
        while index < len(changes) and changes[index][0] <= edge:
            level = int(changes[index][1])
            index += 1
        sampled.append(level)
    changed = [k for k in range(1, len(sampled)) if sampled[k] != sampled[k - 1]]
    opening = [k for k in changed if wait <= k < wait + cycles]
    if not opening:
        return 0, 0
    counted = [k for k in changed if opening[0] <= k < opening[0] + cycles]
    return len(counted), counted[-1] - opening[0]


@pytest.mark.parametrize("frequency, phase", [(62e3, 0.13e-6), (78e3, 0.71e-6), (102e3, 3.3e-6)])
def test_count_and_span_of_a_square_wave(frequency, phase):
    changes = square(frequency, 20e-6, 1.2e-3, phase)
    count, span, opened = window_count(changes, FIRST_EDGE)
    assert (count, span) == sampled_count(changes, FIRST_EDGE)
    # 512 cycles hold 2 x 512 us x f changes, less one at most
    assert abs(count - 2 * 512e-6 * frequency) <= 1.01
    assert ring_frequency(count, span) == pytest.approx(frequency, rel=0.005)
    assert opened >= FIRST_EDGE + 37 * CLOCK


def test_change_during_the_wait_does_not_open_the_window():
    early = np.array([[FIRST_EDGE + 20.2 * CLOCK, 1]])
    later = square(78e3, FIRST_EDGE + 60.2 * CLOCK, 1.2e-3)
    later[:, 1] = 1 - later[:, 1]
    count, span, opened = window_count(np.vstack([early, later]), FIRST_EDGE)
    assert opened == pytest.approx(FIRST_EDGE + 61 * CLOCK)


def test_stuck_comparator_gives_zero():
    assert window_count(np.empty((0, 2)), FIRST_EDGE)[:2] == (0, 0)
    assert window_count(np.array([[1e-6, 1]]), FIRST_EDGE)[:2] == (0, 0)


def test_frequency_needs_two_changes():
    with pytest.raises(MeasurementError):
        ring_frequency(1, 0)


@pytest.mark.parametrize("changes", [
    np.array([[30e-6, 1], [20e-6, 0]]),
    np.array([[20e-6, 1], [30e-6, 2]]),
    np.array([[20e-6, np.nan]]),
])
def test_garbled_changes_fail(changes):
    with pytest.raises(MeasurementError):
        window_count(changes, FIRST_EDGE)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        window_count(square(78e3, 20e-6, 400e-6), FIRST_EDGE, stop=400e-6)


def valid_trace(pulses, stop=630e-6, step=0.1e-6, vdd=1.8):
    """sdo_valid sampled every step, high for 20 us from each start in pulses."""
    time = np.arange(0, stop, step)
    valid = np.zeros_like(time)
    for start in pulses:
        valid[(time >= start) & (time < start + 20e-6)] = vdd
    return time, valid


@pytest.mark.parametrize("pulses", [[], [560e-6], [200e-6, 560e-6]])
def test_frames_seen_counts_rises_of_sdo_valid(pulses):
    time, valid = valid_trace(pulses)
    assert frames_seen(time, valid, 0.9) == len(pulses)


def test_sdo_valid_high_from_the_start_is_no_frame():
    time, valid = valid_trace([])
    valid[:50] = 1.8
    assert frames_seen(time, valid, 0.9) == 0


def test_garbled_or_missing_sdo_valid_fails():
    time, valid = valid_trace([560e-6])
    with pytest.raises(MeasurementError):
        frames_seen(time, valid[:-3], 0.9)
    with pytest.raises(MeasurementError):
        frames_seen(time[:0], valid[:0], 0.9)
    broken = valid.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        frames_seen(time, broken, 0.9)
    with pytest.raises(MeasurementError):
        frames_seen(time[::-1], valid, 0.9)
    with pytest.raises(MeasurementError):
        frames_seen(time, valid, np.nan)
