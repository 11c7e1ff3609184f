import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.response import MeasurementError
from measure.startup import end_state, settle_time

TIME = np.arange(0, 400e-6, 0.1e-6)
RAMP = 10e-6
VDD = 1.8
VCM = 0.93
REFERENCE = 1e-6
DRAWN = 72e-6


def decay(size, tau):
    return np.where(TIME > RAMP, size * np.exp(-(TIME - RAMP) / tau), size)


def good_run(slow_node="node 2", tau=20e-6):
    """Supply ramps over 10 us, so it reaches 90% at 9 us. Node common modes fall
    from +0.3 V with 5 us (within 10 mV after 17.0 us), and one node's differential
    decays from 50 mV with tau (within 10 mV after tau ln 5)."""
    supply = VDD * np.clip(TIME / RAMP, 0, 1)
    vcm = VCM * np.clip(TIME / RAMP, 0, 1)
    current = DRAWN * np.clip(TIME / RAMP, 0, 1)
    nodes = {}
    for name in ("node 1", "node 2", "node 3"):
        common = VCM + decay(0.3, 5e-6)
        differential = decay(0.05, tau) if name == slow_node else np.zeros_like(TIME)
        nodes[name] = (common + differential / 2, common - differential / 2)
    return supply, vcm, current, nodes


@pytest.mark.parametrize("slow_node", ["node 1", "node 3"])
def test_settling_follows_the_slowest_node(slow_node):
    supply, vcm, current, nodes = good_run(slow_node)
    expected = RAMP + 20e-6 * np.log(5) - 9e-6
    assert settle_time(TIME, supply, vcm, current, nodes, REFERENCE) == pytest.approx(expected, abs=0.15e-6)


def test_common_mode_sets_the_time_when_the_differential_is_fast():
    supply, vcm, current, nodes = good_run(tau=1e-6)
    expected = RAMP + 5e-6 * np.log(30) - 9e-6
    assert settle_time(TIME, supply, vcm, current, nodes, REFERENCE) == pytest.approx(expected, abs=0.15e-6)


def test_nodes_stuck_at_zero_fail():
    supply, vcm, current, _ = good_run()
    stuck = {name: (np.zeros_like(TIME), np.zeros_like(TIME)) for name in ("node 1", "node 2", "node 3")}
    with pytest.raises(MeasurementError, match="common mode"):
        settle_time(TIME, supply, vcm, current, stuck, REFERENCE)


def test_node_at_the_rail_fails():
    supply, vcm, current, nodes = good_run()
    nodes["node 3"] = (supply, supply)
    with pytest.raises(MeasurementError, match="node 3"):
        settle_time(TIME, supply, vcm, current, nodes, REFERENCE)


def test_latched_differential_fails():
    supply, vcm, current, nodes = good_run()
    nodes["node 2"] = (vcm + 0.2, vcm - 0.2)
    with pytest.raises(MeasurementError, match="differential"):
        settle_time(TIME, supply, vcm, current, nodes, REFERENCE)


@pytest.mark.parametrize("drawn", [64e-6, 80e-6, 120e-6])
def test_any_running_current_passes(drawn):
    supply, vcm, current, nodes = good_run()
    expected = RAMP + 20e-6 * np.log(5) - 9e-6
    settle = settle_time(TIME, supply, vcm, current * drawn / DRAWN, nodes, REFERENCE)
    assert settle == pytest.approx(expected, abs=0.15e-6)


def test_filter_that_never_starts_fails():
    """Bias never up: vcm and every node stay at 0 V, and only the reference and leakage flow."""
    supply, _, _, _ = good_run()
    zero = np.zeros_like(TIME)
    stuck = {name: (zero, zero) for name in ("node 1", "node 2", "node 3")}
    current = (REFERENCE + 0.2e-6) * np.clip(TIME / RAMP, 0, 1)
    with pytest.raises(MeasurementError, match="reference"):
        settle_time(TIME, supply, zero, current, stuck, REFERENCE)


def test_no_current_fails():
    supply, vcm, _, nodes = good_run()
    with pytest.raises(MeasurementError, match="reference"):
        settle_time(TIME, supply, vcm, np.zeros_like(TIME), nodes, REFERENCE)


def test_supply_current_still_moving_fails():
    supply, vcm, current, nodes = good_run()
    current = current * (1 + 0.05 * np.sin(2 * np.pi * 1e5 * TIME))
    with pytest.raises(MeasurementError, match="supply current still moves"):
        settle_time(TIME, supply, vcm, current, nodes, REFERENCE)


def test_node_still_moving_fails():
    supply, vcm, current, nodes = good_run()
    p, n = nodes["node 1"]
    nodes["node 1"] = (p + 2e-3 * np.sin(2 * np.pi * 1e5 * TIME), n + 2e-3 * np.sin(2 * np.pi * 1e5 * TIME))
    with pytest.raises(MeasurementError, match="still moves"):
        settle_time(TIME, supply, vcm, current, nodes, REFERENCE)


def test_missing_or_garbled_input_fails():
    supply, vcm, current, nodes = good_run()
    with pytest.raises(MeasurementError):
        settle_time(TIME, supply[:-5], vcm, current, nodes, REFERENCE)
    broken = supply.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        settle_time(TIME, broken, vcm, current, nodes, REFERENCE)
    with pytest.raises(MeasurementError):
        settle_time(TIME, supply, vcm, current, {}, REFERENCE)
    with pytest.raises(MeasurementError, match="90%"):
        settle_time(TIME, np.zeros_like(TIME), vcm, current, nodes, REFERENCE)
    with pytest.raises(MeasurementError):
        settle_time(TIME, supply, vcm, current[:-5], nodes, REFERENCE)
    with pytest.raises(MeasurementError, match="reference current"):
        settle_time(TIME, supply, vcm, current, nodes, np.nan)


def test_end_state_picks_the_largest_offsets_in_both_orders():
    supply, vcm, current, nodes = good_run()
    offsets = {"node 1": (0.004, 0.001), "node 2": (-0.007, 0.003), "node 3": (0.002, -0.006)}
    for order in (list(offsets), list(reversed(offsets))):
        shifted = {}
        for name in order:
            common, differential = offsets[name]
            p, n = nodes[name]
            shifted[name] = (p + common + differential / 2, n + common - differential / 2)
        drawn, common, differential = end_state(TIME, vcm, current, shifted)
        assert drawn == pytest.approx(DRAWN, rel=1e-9)
        assert common == pytest.approx(0.007, abs=1e-6)
        assert differential == pytest.approx(0.006, abs=1e-6)


def test_end_state_with_a_short_trace_fails():
    supply, vcm, current, nodes = good_run()
    nodes["node 2"] = (nodes["node 2"][0][:-1], nodes["node 2"][1])
    with pytest.raises(MeasurementError):
        end_state(TIME, vcm, current, nodes)


# post script on a data file
POST = Path(__file__).resolve().parents[1] / "bench" / "startup_post.py"


def write_wrdata(path, supply, vcm, current, nodes):
    """Columns as the startup deck writes them, each vector after its own time column.
    The supply's branch current is negative while it delivers current."""
    vectors = [supply, vcm, -current]
    for name in ("node 1", "node 2", "node 3"):
        vectors.extend(nodes[name])
    rows = np.column_stack([column for vector in vectors for column in (TIME, vector)])
    np.savetxt(path, rows, fmt="%.9e")


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(POST), *arguments], env=environment, capture_output=True, text=True, timeout=60
    )


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


@pytest.mark.parametrize("name, figure", [("startup.txt", "settle_us"), ("wake_up.txt", "wake_up_us")])
def test_post_prints_the_settle_time_under_the_given_name(tmp_path, name, figure):
    write_wrdata(tmp_path / name, *good_run())
    result = run_post(tmp_path, name, figure)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {figure, "end_current_ua", "end_cm_error_mv", "end_differential_mv"}
    assert printed[figure] == pytest.approx((RAMP + 20e-6 * np.log(5) - 9e-6) * 1e6, abs=0.15)
    assert printed["end_current_ua"] == pytest.approx(DRAWN * 1e6, abs=0.01)
    assert abs(printed["end_cm_error_mv"]) < 0.01
    assert abs(printed["end_differential_mv"]) < 0.01


def test_post_without_its_data_file_fails(tmp_path):
    result = run_post(tmp_path, "startup.txt", "settle_us")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    assert "was not written" in result.stderr


def test_post_with_a_garbled_data_file_fails(tmp_path):
    data = tmp_path / "startup.txt"
    write_wrdata(data, *good_run())
    lines = data.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 3)
    data.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path, "startup.txt", "settle_us")
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_post_with_a_missing_vector_fails(tmp_path):
    data = tmp_path / "startup.txt"
    write_wrdata(data, *good_run())
    data.write_text("\n".join(" ".join(line.split()[:-2]) for line in data.read_text().splitlines()) + "\n")
    result = run_post(tmp_path, "startup.txt", "settle_us")
    assert result.returncode != 0
    assert "9 vectors" in result.stderr


@pytest.mark.parametrize("arguments", [(), ("startup.txt",), ("startup.txt", "settle_us", "extra")])
def test_post_with_the_wrong_arguments_fails(tmp_path, arguments):
    write_wrdata(tmp_path / "startup.txt", *good_run())
    result = run_post(tmp_path, *arguments)
    assert result.returncode != 0
    assert "usage" in result.stderr
