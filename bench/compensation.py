"""The whole filter with and without the excess-phase capacitors, side by side, at the trimmed code."""

import os
import re
from pathlib import Path

import numpy as np

from common import FILTER, ROOT, corner, emit, load_filter, set_conditions, trim_search
from measure.netlist import drawn_junctions, subcircuit, with_junctions, without_compensation
from measure.response import MeasurementError, passband_edge, ripple_db

NEAR_EDGE = (50e3, 110e3)


def variant_filter(cell, suffix):
    """The filter with its seven cells taken from `cell` (transconductor_SUFFIX), placed as xdut."""
    top = (ROOT / "spice" / "jullowpass.spice").read_text()
    top = re.sub(r"\bjullowpass(_core)?\b", rf"jullowpass\1_{suffix}", top)
    top = re.sub(r"\btransconductor$", f"transconductor_{suffix}", top, flags=re.MULTILINE)
    return "\n".join([*cell, top, FILTER.replace("jullowpass", f"jullowpass_{suffix}")])


def variants():
    """The filter without the capacitors across R, and with them at their drawn junctions.

    Magic gives each capacitor its whole source net's diffusion as its source junction,
    so the filter on the extracted cell carries about twice the source nets' junction.
    """
    cell = subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "transconductor")
    bare, _ = without_compensation(cell)
    schematic = subcircuit((ROOT / "spice" / "transconductor.spice").read_text(), "transconductor")
    true, _ = with_junctions(cell, drawn_junctions(schematic), "transconductor_true")
    return {"without": variant_filter(bare, "bare"), "true": variant_filter(true, "true")}


def gain_db(simulator):
    simulator.command("ac dec 100 1 1meg")
    freq = simulator.vector("frequency").real
    return freq, 20 * np.log10(np.abs(simulator.vector("v(outp)") - simulator.vector("v(outn)")))


def main():
    # The search runs on the filter as drawn. Each variant then starts from its operating point
    # at that code: the node names are the same, and a cold start would redo gmin and source
    # stepping and the supply ramp for each.
    vdd, temp = corner()
    simulator = load_filter("vsig sig 0 dc 0 ac 1")
    code, _ = trim_search(simulator)
    set_conditions(simulator, vdd, temp, code=code)
    simulator.command("op")
    nodes = simulator.node_voltages(simulator.current_plot())
    freq, gain = gain_db(simulator)
    gains = {"with": gain}
    for name, dut in variants().items():
        variant = load_filter("vsig sig 0 dc 0 ac 1", dut=dut, nodeset=nodes)
        set_conditions(variant, vdd, temp, code=code)
        gains[name] = gain_db(variant)[1]

    near = (freq >= NEAR_EDGE[0]) & (freq <= NEAR_EDGE[1])
    figures = {}
    for name, gain in gains.items():
        figures[f"edge_{name}_khz"] = passband_edge(freq, gain) / 1e3
        figures[f"ripple_{name}_db"] = ripple_db(freq, gain)
        figures[f"peak_{name}_db"] = float(np.max(gain[near]) - gain[0])
    np.savetxt("compensation.txt", np.column_stack([freq, gains["with"], gains["without"], gains["true"]]),
               header=f"frequency_hz gain_with_db gain_without_db gain_true_db  code {code}, {vdd} V, {temp} C")
    emit(trim_code=code, **figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"compensation: {error}")
