from measure.netlist import subcircuit, without_compensation

NFET = "sky130_fd_pr__nfet_01v8 w=10 l=1"


def cell(*devices):
    return "\n".join([".subckt transconductor vdd vss inp inn outp outn", *devices, ".ends transconductor"])


def test_schematic_drops_both_capacitors():
    text = open("spice/transconductor.spice").read()
    kept, dropped = without_compensation(subcircuit(text, "transconductor"))
    assert dropped == 2
    assert kept[0].split()[1] == "transconductor_bare"
    assert not any(line.startswith("Xcompensation") for line in kept)
    assert any(line.startswith("Xinput_p ") for line in kept)


def test_fingers_in_either_order():
    text = cell(
        f"X1 drain_p inp source_p vss {NFET}",
        f"X2 source_p inp drain_p vss {NFET}",
        f"X3 source_n inn drain_n vss {NFET}",
        f"X4 drain_n inn source_n vss {NFET}",
        f"X5 source_n source_p source_n vss {NFET}",
        f"X6 source_p source_n source_p vss {NFET}",
        f"X7 outn cascode_gate drain_p vss {NFET}",
        f"X8 source_p tail_gate vss vss {NFET}",
    )
    kept, dropped = without_compensation(subcircuit(text, "transconductor"))
    assert dropped == 2
    assert [line.split()[0] for line in kept[1:-1]] == ["X1", "X2", "X3", "X4", "X7", "X8"]
