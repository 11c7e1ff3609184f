"""Transconductor cell bench on the netlist that sign-off simulates, schematic or extracted."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.response import MeasurementError  # noqa: E402
from measure.spice import run_deck  # noqa: E402

NEIGHBOURS = ("bias_generator", "cmfb_amplifier")


def subcircuit(text, name):
    """The lines of one .subckt block, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise MeasurementError(f"the netlist holds no complete subcircuit {name}")


def source_nets(lines):
    """The nets on the sources of the input pair, found by the pair's gates."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and "sky130_fd_pr__nfet_01v8" in words and words[2] in ("inp", "inn"):
            found[words[2]] = words[3]
    if set(found) != {"inp", "inn"}:
        raise MeasurementError("no input device with its gate on inp or inn")
    return set(found.values())


def without_compensation(lines):
    """The cell as a subcircuit transconductor_bare, less the nfet capacitors across R.

    Those are the nfets whose drain, gate and source all sit on the two source nets.
    """
    sources = source_nets(lines)
    kept, dropped = [], 0
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and "sky130_fd_pr__nfet_01v8" in words and set(words[1:4]) <= sources:
            dropped += 1
            continue
        kept.append(line)
    if dropped == 0:
        raise MeasurementError("no compensation capacitor found across R")
    kept[0] = re.sub(r"^(\.subckt\s+)transconductor\b", r"\1transconductor_bare", kept[0], flags=re.I)
    return kept, dropped


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = Path(netlist).read_text()
    bare, dropped = without_compensation(subcircuit(text, "transconductor"))
    print(f"transconductor_bare: {dropped} compensation devices left out")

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
