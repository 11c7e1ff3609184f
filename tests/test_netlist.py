from pathlib import Path

import pytest

from measure.netlist import drawn_junctions, subcircuit, with_junctions, without_compensation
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


DRAWN = {"ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58, "w": 4.0, "l": 0.5}


def test_true_cell_gets_the_drawn_junctions_and_nothing_else():
    lines = subcircuit(CELL, "transconductor")
    true, restored = with_junctions(lines, DRAWN, "transconductor_true")
    assert restored == 2
    assert true[0] == ".subckt transconductor_true vdd vss inp inn outp outn"
    assert true[3] == "X2 s2 s1 s2 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5"
    assert true[4] == "X3 s1 s2 s1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5"
    assert true[1:3] + true[5:] == lines[1:3] + lines[5:]


def test_drawn_junctions_come_from_the_schematic_capacitors():
    terms = "ad=1.16 as=1.16 pd=8.58 ps=8.58 w=4 l=0.5"
    schematic = [
        ".subckt transconductor vdd vss inp inn outp outn",
        "Xinput_p drain_p inp source_p vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58",
        "Xinput_n drain_n inn source_n vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58",
        f"Xcompensation_p source_n source_p source_n vss sky130_fd_pr__nfet_01v8 {terms}",
        f"Xcompensation_n source_p source_n source_p vss sky130_fd_pr__nfet_01v8 {terms}",
        ".ends transconductor",
    ]
    assert drawn_junctions(schematic) == DRAWN
    schematic[4] = schematic[4].replace("w=4", "w=5")
    with pytest.raises(MeasurementError):
        drawn_junctions(schematic)


@pytest.mark.parametrize("old, new", [
    (" as=9.02", ""),
    (" ad=1.16", " ad=1.16 ad=1.16"),
    ("ps=70.32", "ps=seventy"),
    ("ps=70.32", "ps="),
    ("w=4 l=0.5", "w=6 l=0.5"),
])
def test_garbled_capacitor_fails(old, new):
    lines = subcircuit(CELL, "transconductor")
    lines[3] = lines[3].replace(old, new)
    with pytest.raises(MeasurementError):
        with_junctions(lines, DRAWN, "transconductor_true")


def test_true_cell_needs_the_capacitors():
    lines = [line for line in subcircuit(CELL, "transconductor") if not line.startswith(("X2 ", "X3 "))]
    with pytest.raises(MeasurementError):
        with_junctions(lines, DRAWN, "transconductor_true")
