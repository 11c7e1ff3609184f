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


def test_spice_numbers_and_element_values():
    from measure.netlist import element_value, spice_number
    assert spice_number("30f") == pytest.approx(30e-15)
    assert spice_number("1p") == pytest.approx(1e-12)
    assert spice_number("2.2meg") == pytest.approx(2.2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("1e-12") == pytest.approx(1e-12)
    text = "cw_n1p n1p vss 30f\nCW_N1N n1n vss 45f\ncload_p outp 0 1p\n"
    assert element_value(text, "cw_n1n") == pytest.approx(45e-15)
    assert element_value(text, "cload_p") == pytest.approx(1e-12)


@pytest.mark.parametrize("text, name", [
    ("cw_n1p n1p vss 30f\n", "cw_n2p"),
    ("cw_n1p n1p vss 30f\ncw_n1p n1p vss 30f\n", "cw_n1p"),
    ("cw_n1p n1p vss thirty\n", "cw_n1p"),
    ("cw_n1p n1p vss\n", "cw_n1p"),
])
def test_missing_or_garbled_element_fails(text, name):
    from measure.netlist import element_value
    with pytest.raises(MeasurementError):
        element_value(text, name)
