"""The whole filter loaded once in ngspice, for the command benches."""

import csv
import os
import re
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

FILTER = "xdut vdd 0 iref inp inn outp outn vcm t0 t1 t2 t3 tm kick comp pd jullowpass"


def mismatch_seed():
    """The mismatch sample's seed that signoff gives the run, or None for the nominal part."""
    seed = os.environ.get("SIGNOFF_SEED", "0")
    return None if seed in ("", "0") else seed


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


class Filter:
    """The filter loaded in ngspice, with every operating point checked to be a DC solution.

    Newton and gmin stepping can miss the whole filter's operating point from a cold start or
    after a large change of supply and temperature, and ngspice's own last resort, the end of a
    short transient, is not a DC solution. When they miss we ramp the supply up in a transient of
    our own, load the circuit again with the end state as a nodeset, and let Newton converge from
    there. A point that neither finds fails the bench.
    """

    def __init__(self, lines, nodeset=None):
        self.lines = lines + nodeset_lines(nodeset or {})
        self.params = {}
        self.temp = None
        self.alters = {}
        self.simulator = Ngspice(self.lines)
        self._settings()

    def _settings(self):
        self.simulator.command("set num_threads=1")

        # Newton and gmin stepping, no source stepping, and no transient of ngspice's own: a stop
        # time of zero leaves it out, so a failed point returns within seconds to our supply ramp
        self.simulator.command("optran 1 1 0 0 0 0")

    def __getattr__(self, name):
        return getattr(self.simulator, name)

    def set_conditions(self, vdd, temp, **params):
        wanted = dict(self.params, **params, vdd=vdd)
        changed = {name for name, value in wanted.items() if self.params.get(name) != value}
        quick = changed <= QUICK
        self.params = wanted
        self.temp = temp
        if quick:
            self._alter()
        else:
            self._apply()

    def _apply(self):
        for name, value in self.params.items():
            self.simulator.command(f"alterparam {name}={value}")
        self.simulator.command("reset")
        if self.temp is not None:
            self.simulator.command(f"option temp={self.temp}")
        for text in self.alters.values():
            self.simulator.command(text)

    def _alter(self):
        """Code, supply, test mode, input common mode and temperature set on the sources themselves.

        A reset parses the kit's models again, about 7 s each time, which was most of a trim
        search. The fixture's sources are all that these parameters reach.
        """
        vdd = self.params["vdd"]
        code = int(self.params.get("code", 8))
        for bit in range(4):
            self.simulator.command(f"alter vbit{bit} dc={vdd * (code >> bit & 1):g}")
        self.simulator.command(f"alter vtm dc={vdd * self.params.get('tm_high', 0):g}")
        self.simulator.command(f"alter vcm_offset dc={self.params.get('cm_offset', 0):g}")
        self.simulator.command(f"alter vsupply pwl = [ 0 {vdd:g} {self.params.get('supply_ramp', 1e-6):g} {vdd:g} ]")
        if self.temp is not None:
            self.simulator.command(f"option temp={self.temp}")

    def context(self):
        words = [f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}"]
        if mismatch_seed():
            words.append(f"sample {mismatch_seed()}")
        words += [f"{name} {value}" for name, value in self.params.items()]
        if self.temp is not None:
            words.append(f"{self.temp} C")
        return ", ".join(words)

    def command(self, text):
        words = text.split()
        if words[0].lower() == "alter":
            # kept, so that a reload puts the bench's own source settings back
            found = re.match(r"alter\s+(\S+)\s+(\w+)\s*=", text, flags=re.IGNORECASE)
            if not found:
                raise MeasurementError(f"cannot keep the alter command {text!r}")
            self.alters[found.group(1, 2)] = text
        if words[0].lower() not in ANALYSES:
            return self.simulator.command(text)

        # Every plot keeps every node, and a trim search's plots reached gigabytes. Benches copy
        # what they read before the next analysis, so the earlier plots can go.
        self.simulator.command("destroy all")

        # Newton and gmin stepping first, then our supply ramp. ngspice's own last resort, a transient
        # from the full supply, ground on past a run's time limit for one mismatch sample even when
        # cut to 50 fs, and for two minutes from a point where Newton had given NaN, so it is left
        # out, and a miss costs seconds.
        method = operating_point_method(self._attempt(text))
        if method is None:
            self._restart()
            method = operating_point_method(self._attempt(text))
            if method is None:
                raise MeasurementError(f"no DC operating point at {self.context()}")
            method += " from the end of a supply ramp"
        print(f"operating point by {method} ({self.context()})")

    def _attempt(self, text):
        try:
            return self.simulator.command(text)
        except MeasurementError as error:
            return [str(error)]

    def _restart(self):
        """Load the circuit again with the end of a supply ramp as its nodeset."""
        if "vdd" in self.params:
            self.simulator.command(f"alter vsupply pwl = [ 0 0 {RAMP_S:g} {self.params['vdd']:g} ]")
        else:
            self.simulator.command("alterparam supply_start=0")
            self.simulator.command(f"alterparam supply_ramp={RAMP_S:g}")
            self.simulator.command("reset")
            if self.temp is not None:
                self.simulator.command(f"option temp={self.temp}")
        self.simulator.command(f"tran {RAMP_STEP_S:g} {RAMP_STOP_S:g}")
        nodes = self.simulator.node_voltages(self.simulator.current_plot())
        if not nodes:
            raise MeasurementError(f"the supply ramp left no node voltages at {self.context()}")
        self.simulator.load(self.lines + nodeset_lines(nodes))
        self._settings()

        # a fresh circuit holds the deck's own values, which the sources take at once
        if "vdd" in self.params and set(self.params) <= QUICK:
            self._alter()
        elif self.params or self.temp is not None:
            self._apply()
            return
        for text in self.alters.values():
            self.simulator.command(text)


# parameters that _alter sets on the sources, with no reset
QUICK = {"code", "vdd", "cm_offset", "tm_high"}

# analyses that start from an operating point
ANALYSES = ("op", "ac", "dc", "tran", "noise")

# the supply ramp that gives the nodeset when ngspice's own methods fail
RAMP_S = 10e-6
RAMP_STEP_S = 0.5e-6
RAMP_STOP_S = 50e-6


def nodeset_lines(nodes):
    return [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]


def operating_point_method(lines):
    """How ngspice found an analysis's operating point, from what it printed; None for no DC solution."""
    text = "\n".join(lines).lower()
    if "transient op" in text or "operating point could not" in text or "ngspice failed" in text:
        return None
    if "gmin stepping completed" in text:
        return "gmin stepping"
    if "source stepping completed" in text:
        return "source stepping"
    return "Newton"


def load_filter(signal, code=8, cm_offset=0.0, dut=FILTER, nodeset=None):
    """The filter in its fixture, driven by `signal` (a source line for node sig)."""
    lines = filter_deck("jullowpass command bench", code=code, cm_offset=cm_offset, dut=dut)
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    lines += [
        ".param tm_high=0",
        "vtm tm_src 0 {vdd*tm_high}",
        "vkick kick_src 0 0",
        "vpd pd_src 0 0",
        *signal.splitlines(),
    ]
    return Filter(lines, nodeset)


def set_conditions(simulator, vdd, temp, **params):
    simulator.set_conditions(vdd, temp, **params)


def response(simulator, start=1.0, stop=20e6, per_decade=50):
    """Differential gain in dB from node sig to the outputs."""
    simulator.command(f"ac dec {per_decade} {start} {stop}")
    freq = simulator.vector("frequency").real
    gain = simulator.vector("v(outp)") - simulator.vector("v(outn)")
    return freq, 20 * np.log10(np.abs(gain))


def trim_edge(simulator, code):
    set_conditions(simulator, TRIM_VDD, TRIM_TEMP, code=code)
    return passband_edge(*response(simulator, 10.0, 1e6, 40))


def trim_search(simulator, every_code=False):
    """The code whose edge at 27 C and 1.8 V is nearest 100 kHz, and the edges simulated on the way.

    The edge falls as the code rises. With every_code all sixteen are simulated, for the trim
    table; otherwise a bisection finds the two codes either side of 100 kHz in five or six
    analyses in place of sixteen. Edges that do not fall with the code, which a bisection cannot
    trust, bring in every code.
    """
    edges = {}
    low, high = CODES[0], CODES[-1]
    for code in (low, high):
        edges[code] = trim_edge(simulator, code)
    # edges[low] above the target and edges[high] at or below it, unless the span misses it
    while not every_code and high - low > 1 and edges[low] > TARGET_HZ >= edges[high]:
        middle = (low + high) // 2
        edges[middle] = trim_edge(simulator, middle)
        if edges[middle] > TARGET_HZ:
            low = middle
        else:
            high = middle
    ordered = sorted(edges)
    if every_code or any(edges[a] <= edges[b] for a, b in zip(ordered, ordered[1:])):
        edges.update({code: trim_edge(simulator, code) for code in CODES if code not in edges})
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
