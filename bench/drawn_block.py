"""A block's short bench on the netlist of its analog configuration, neighbours from their schematics.

Usage: python3 bench/drawn_block.py FIXTURE NEIGHBOUR...
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.netlist import subcircuit  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spice import run_deck  # noqa: E402


def main(fixture_path, neighbours):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # the fixture less its title and .end
    fixture = (ROOT / fixture_path).read_text().splitlines()[1:]
    fixture = [line for line in fixture if line.strip().lower() != ".end"]

    # the analog configuration lists the block alone, so the kit's standard cells come from its library
    standard_names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(fixture))))
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    standard = library.read_text() if standard_names else ""
    cells = [line for name in standard_names for line in subcircuit(standard, name)]

    name = Path(fixture_path).stem
    deck = "\n".join([
        f"jullowpass {name} fixture on the drawn block",
        f".include {header}",
        f".include {netlist}",
        *[f".include {ROOT / 'spice' / f'{cell}.spice'}" for cell in neighbours],
        *cells,
        *fixture,
        ".end",
    ])
    log = run_deck(name, deck)
    figures = [line.strip() for line in log.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]
    if not figures:
        raise MeasurementError(f"the {name} fixture printed no figures")
    print("\n".join(figures))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1], sys.argv[2:])
    except MeasurementError as error:
        sys.exit(f"drawn_block: {error}")
