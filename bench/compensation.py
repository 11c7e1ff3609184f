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
    """Another filter whose seven cells are `cell` (transconductor_SUFFIX), on the same input."""
    top = (ROOT / "spice" / "jullowpass.spice").read_text()
    top = re.sub(r"\bjullowpass(_core)?\b", rf"jullowpass\1_{suffix}", top)
    top = re.sub(r"\btransconductor$", f"transconductor_{suffix}", top, flags=re.MULTILINE)
    return [
        *cell, top,
        f"x{suffix} vdd 0 iref_{suffix} inp inn outp_{suffix} outn_{suffix} vcm_{suffix} t0 t1 t2 t3 tm kick "
        f"comp_{suffix} jullowpass_{suffix}",
        f"iref_{suffix} vdd iref_{suffix} 1u",
        f"cload_{suffix}_p outp_{suffix} 0 1p",
        f"cload_{suffix}_n outn_{suffix} 0 1p",
    ]


def variant_filters():
    """Filters without the capacitors across R, and with them at their drawn junctions.

    Magic gives each capacitor its whole source net's diffusion as its source junction,
    so the filter on the extracted cell carries about twice the source nets' junction.
    """
    cell = subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "transconductor")
    bare, _ = without_compensation(cell)
    schematic = subcircuit((ROOT / "spice" / "transconductor.spice").read_text(), "transconductor")
    true, _ = with_junctions(cell, drawn_junctions(schematic), "transconductor_true")
    return "\n".join([FILTER, *variant_filter(bare, "bare"), *variant_filter(true, "true")])


def main():
    # The search runs on the filter alone. The three filters side by side then start from its
    # operating point at that code, copied to each, since a cold start of the larger circuit took
    # minutes of gmin and source stepping before the supply ramp.
    vdd, temp = corner()
    single = load_filter("vsig sig 0 dc 0 ac 1")
    code, _ = trim_search(single)
    set_conditions(single, vdd, temp, code=code)
    single.command("op")
    nodes = single.node_voltages(single.current_plot())
    nodeset = dict(nodes)
    for suffix in ("bare", "true"):
        nodeset.update({f"x{suffix}.{name[5:]}": value for name, value in nodes.items() if name.startswith("xdut.")})
        nodeset.update({f"{name}_{suffix}": nodes[name] for name in ("outp", "outn", "vcm", "iref", "comp")})
    simulator = load_filter("vsig sig 0 dc 0 ac 1", dut=variant_filters(), nodeset=nodeset)
    set_conditions(simulator, vdd, temp, code=code)
    simulator.command("ac dec 100 1 1meg")
    freq = simulator.vector("frequency").real
    gains = {}
    outputs = {"with": ("outp", "outn"), "without": ("outp_bare", "outn_bare"), "true": ("outp_true", "outn_true")}
    for name, (p, n) in outputs.items():
        gains[name] = 20 * np.log10(np.abs(simulator.vector(f"v({p})") - simulator.vector(f"v({n})")))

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
