from pathlib import Path

import pytest

from measure.netlist import subcircuit, without_compensation
from measure.response import MeasurementError

CELL = (Path(__file__).parent / "cases" / "cell_with_compensation.spice").read_text()


def test_subcircuit_joins_continuations_and_stops_at_ends():
    lines = subcircuit(CELL, "transconductor")
    assert lines[0].startswith(".subckt transconductor")
    assert lines[-1] == ".ends"
    assert lines[1].endswith("w=20 l=1")
    assert len(lines) == 9


def test_missing_or_unfinished_subcircuit_fails():
    with pytest.raises(MeasurementError):
        subcircuit(CELL, "comparator")
    with pytest.raises(MeasurementError):
        subcircuit(CELL.replace(".ends\n", "", 2), "transconductor")


def test_bare_cell_drops_exactly_the_capacitors_across_r():
    bare, dropped = without_compensation(subcircuit(CELL, "transconductor"))
    assert dropped == 2
    assert bare[0].startswith(".subckt transconductor_bare ")
    names = [line.split()[0] for line in bare[1:-1]]
    assert names == ["X0", "X1", "X4", "X5", "C0"]


def test_bare_cell_needs_the_input_pair_and_a_capacitor():
    lines = subcircuit(CELL, "transconductor")
    with pytest.raises(MeasurementError):
        without_compensation([line for line in lines if not line.startswith("X1 ")])
    with pytest.raises(MeasurementError):
        without_compensation([line for line in lines if not line.startswith(("X2 ", "X3 "))])
