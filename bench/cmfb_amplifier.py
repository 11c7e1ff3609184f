"""CMFB amplifier on node 2 with its cells and capacitors, on the netlist that sign-off simulates."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.netlist import subcircuit  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spice import run_deck  # noqa: E402

NEIGHBOURS = ("transconductor", "bias_generator", "comparator", "capacitor_array")
STANDARD_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_2")
FIGURES = ("cm_error_mv", "loop_gain_db", "unity_mhz", "phase_margin_deg",
           "cm_error_test_mv", "loop_gain_test_db", "unity_test_mhz", "phase_margin_test_deg")


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # the analog configuration lists the amplifier alone, so its neighbours come from their schematics
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    standard = library.read_text()
    cells = [line for name in STANDARD_CELLS for line in subcircuit(standard, name)]
    neighbours = [f".include {ROOT / 'spice' / f'{name}.spice'}" for name in NEIGHBOURS]

    # the node 2 fixture of the whole filter's cmfb_cell bench, less its title and .end
    fixture = (ROOT / "bench" / "cmfb_cell.sp").read_text().splitlines()[1:]
    fixture = [line for line in fixture if line.strip().lower() != ".end"]

    deck = "\n".join([
        "jullowpass cmfb amplifier on node 2",
        f".include {header}",
        f".include {netlist}",
        *neighbours,
        *cells,
        *fixture,
        ".end",
    ])
    log = run_deck("cmfb_amplifier", deck)
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"the bench printed no {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"cmfb_amplifier: {error}")
