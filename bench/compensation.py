"""The whole filter with and without the excess-phase capacitors, side by side, at the trimmed code."""

import os
import re
from pathlib import Path

import numpy as np

from common import FILTER, ROOT, corner, emit, load_filter, set_conditions, trim_search
from measure.netlist import subcircuit, without_compensation
from measure.response import MeasurementError, passband_edge, ripple_db

NEAR_EDGE = (50e3, 110e3)


def bare_filter():
    """A second filter whose seven cells lack the capacitors across R, on the same input."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell, _ = without_compensation(subcircuit(netlist, "transconductor"))
    top = (ROOT / "spice" / "jullowpass.spice").read_text()
    top = re.sub(r"\bjullowpass(_core)?\b", r"jullowpass\1_bare", top)
    top = re.sub(r"\btransconductor$", "transconductor_bare", top, flags=re.MULTILINE)
    return "\n".join([
        FILTER, *cell, top,
        "xbare vdd 0 iref_bare inp inn outp_bare outn_bare vcm_bare t0 t1 t2 t3 tm kick comp_bare jullowpass_bare",
        "iref_bare vdd iref_bare 1u",
        "cload_bare_p outp_bare 0 1p",
        "cload_bare_n outn_bare 0 1p",
    ])


def main():
    simulator = load_filter("vsig sig 0 dc 0 ac 1", dut=bare_filter())
    code, _ = trim_search(simulator)
    vdd, temp = corner()
    set_conditions(simulator, vdd, temp, code=code)
    simulator.command("ac dec 100 1 1meg")
    freq = simulator.vector("frequency").real
    gains = {}
    for name, (p, n) in {"with": ("outp", "outn"), "without": ("outp_bare", "outn_bare")}.items():
        gains[name] = 20 * np.log10(np.abs(simulator.vector(f"v({p})") - simulator.vector(f"v({n})")))

    near = (freq >= NEAR_EDGE[0]) & (freq <= NEAR_EDGE[1])
    figures = {}
    for name, gain in gains.items():
        figures[f"edge_{name}_khz"] = passband_edge(freq, gain) / 1e3
        figures[f"ripple_{name}_db"] = ripple_db(freq, gain)
        figures[f"peak_{name}_db"] = float(np.max(gain[near]) - gain[0])
    np.savetxt("compensation.txt", np.column_stack([freq, gains["with"], gains["without"]]),
               header=f"frequency_hz gain_with_db gain_without_db  code {code}, {vdd} V, {temp} C")
    emit(trim_code=code, **figures)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"compensation: {error}")
