"""The whole filter loaded once in ngspice, for the command benches."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.response import MeasurementError, passband_edge  # noqa: E402
from measure.libngspice import Ngspice  # noqa: E402

TARGET_HZ = 100e3
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
CODES = range(16)

# the crossings of the supply and temperature ranges
CROSSINGS = [(1.62, 0.0), (1.62, 70.0), (1.98, 0.0), (1.98, 70.0)]
SIDES = [(1.8, 0.0), (1.8, 70.0), (1.62, 27.0), (1.98, 27.0)]

# When Newton, gmin and source stepping all fail, ngspice finds the operating point by a
# transient. Its default 10 us did not settle the off kick source and comparator at some
# trim codes, and a search then lost every later code, so it runs for 200 us. Decks that
# signoff runs get the same line from the configuration's spice init.
OPERATING_POINT = "optran 1 1 1 1u 200u 0"

FILTER = "xdut vdd 0 iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp jullowpass"


def corner():
    """The corner's own supply and temperature, from the sign-off environment."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_VDD and SIGNOFF_TEMP must be set") from None


def filter_deck(title, header=None, code=8, cm_offset=0.0, dut=FILTER):
    """Title, models, cells, top and fixture; the caller adds sources and analyses."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'jullowpass.spice'}",
        f".param code={code} cm_offset={cm_offset}",
        ".param supply_start=1 supply_ramp=1u",
        f".include {ROOT / 'bench' / 'filter_fixture.spice'}",
        *dut.splitlines(),
    ]


def load_filter(signal, code=8, cm_offset=0.0, dut=FILTER):
    """The filter in its fixture, driven by `signal` (a source line for node sig)."""
    lines = filter_deck("jullowpass command bench", code=code, cm_offset=cm_offset, dut=dut)
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    lines += [
        ".param tm_high=0",
        "vtm tm_src 0 {vdd*tm_high}",
        "vkick kick_src 0 0",
        *signal.splitlines(),
    ]
    simulator = Ngspice(lines)
    simulator.command("set num_threads=1")
    simulator.command(OPERATING_POINT)
    return simulator


def set_conditions(simulator, vdd, temp, **params):
    for name, value in dict(params, vdd=vdd).items():
        simulator.command(f"alterparam {name}={value}")
    simulator.command("reset")
    simulator.command(f"option temp={temp}")


def response(simulator, start=1.0, stop=20e6, per_decade=50):
    """Differential gain in dB from node sig to the outputs."""
    simulator.command(f"ac dec {per_decade} {start} {stop}")
    freq = simulator.vector("frequency").real
    gain = simulator.vector("v(outp)") - simulator.vector("v(outn)")
    return freq, 20 * np.log10(np.abs(gain))


def trim_search(simulator):
    """Edge of every code at 27 C and 1.8 V; the code nearest 100 kHz."""
    edges = {}
    for code in CODES:
        set_conditions(simulator, TRIM_VDD, TRIM_TEMP, code=code)
        edges[code] = passband_edge(*response(simulator, 10.0, 1e6, 40))
    code = min(edges, key=lambda each: abs(edges[each] - TARGET_HZ))
    return code, edges


def percent(value, reference):
    return 100.0 * (value - reference) / reference


def save_curve(name, columns, rows):
    """A curve kept as CSV in the run folder, for the datasheet's plots."""
    with (Path(os.environ.get("SIGNOFF_DIR", ".")) / name).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def emit(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
