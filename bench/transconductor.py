"""Transconductor cell bench on the netlist that sign-off simulates, schematic or extracted."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.netlist import drawn_junctions, subcircuit, with_junctions, without_compensation  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spice import run_deck  # noqa: E402

NEIGHBOURS = ("bias_generator", "cmfb_amplifier")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = Path(netlist).read_text()
    cell = subcircuit(text, "transconductor")
    bare, dropped = without_compensation(cell)
    print(f"transconductor_bare: {dropped} compensation devices left out")

    # Magic gives a capacitor whose drain and source share a net that whole net's diffusion
    # as its source junction, so a copy with the drawn junctions gives the true excess phase.
    schematic = subcircuit((ROOT / "spice" / "transconductor.spice").read_text(), "transconductor")
    true, restored = with_junctions(cell, drawn_junctions(schematic), "transconductor_true")
    print(f"transconductor_true: {restored} compensation devices with their drawn junctions")

    # the analog configuration lists the cell alone, so its neighbours come from their schematics
    defined = {words[1] for words in (line.split() for line in text.splitlines())
               if len(words) > 1 and words[0].lower() == ".subckt"}
    neighbours = [f".include {ROOT / 'spice' / f'{name}.spice'}" for name in NEIGHBOURS if name not in defined]

    deck = "\n".join([
        "jullowpass transconductor cell bench",
        f".include {header}",
        f".include {netlist}",
        *neighbours,
        *bare,
        *true,
        (ROOT / "bench" / "transconductor_cell.spice").read_text(),
        ".end",
    ])
    log = run_deck("transconductor", deck)
    figures = [line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]
    if len(figures) < 10:
        raise MeasurementError(f"the cell bench printed {len(figures)} figures")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"transconductor: {error}")
