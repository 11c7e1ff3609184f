import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from leakage import largest_move, moves_mv, worst  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

PLAIN = {"vcm": 0.930, "xdut.n2p": 0.931, "island": 0.600}


def test_moves_in_millivolts():
    shunted = {"vcm": 0.930001, "xdut.n2p": 0.931, "island": 0.0}
    moves = moves_mv("state", PLAIN, shunted)
    assert moves["island"] == pytest.approx(600.0)
    assert moves["vcm"] == pytest.approx(0.001)
    assert moves["xdut.n2p"] == 0.0


def test_a_move_either_way_counts():
    up = moves_mv("state", PLAIN, dict(PLAIN, island=0.602))
    down = moves_mv("state", PLAIN, dict(PLAIN, island=0.598))
    assert up["island"] == pytest.approx(2.0)
    assert down["island"] == pytest.approx(2.0)


def test_largest_move_names_the_island(capsys):
    shift = largest_move("pd tm low", PLAIN, dict(PLAIN, island=0.1, vcm=0.9301))
    assert shift == pytest.approx(500.0)
    printed = capsys.readouterr().out
    assert "1 of 3 nodes moved by more than 1 mV" in printed
    assert printed.index("island") < printed.index("vcm")


def test_worst_of_the_states_in_either_order():
    assert worst({"tm_low": 0.002, "pd_tm_high": 600.0}) == ("pd_tm_high", 600.0)
    assert worst({"pd_tm_high": 600.0, "tm_low": 0.002}) == ("pd_tm_high", 600.0)
    assert worst({"tm_high": 3.0, "pd_tm_low": 2.0}) == ("tm_high", 3.0)


def test_a_changed_node_list_fails():
    with pytest.raises(MeasurementError):
        moves_mv("state", PLAIN, {"vcm": 0.93, "xdut.n2p": 0.931})


def test_no_nodes_or_no_states_fail():
    with pytest.raises(MeasurementError):
        moves_mv("state", {}, {})
    with pytest.raises(MeasurementError):
        worst({})
