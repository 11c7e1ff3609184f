"""Largest node move when 1e12 Ohm is added from every node to ground, test mode low and high."""

from common import FILTER, corner, emit, load_filter, set_conditions
from measure.response import MeasurementError

SHUNT_OHMS = 1e12
SIGNAL = "vsig sig 0 0"
INTEGRATOR_NODES = ("xdut.n1p", "xdut.n1n", "xdut.n2p", "xdut.n2n", "outp", "outn")

# A node held by a conducting device or a closed switch moves by microvolts or less under a 1e12 Ohm
# shunt, while one held only by leakage moves by millivolts or more.


def solve(dut, tm_high):
    simulator = load_filter(SIGNAL, dut=dut)
    set_conditions(simulator, vdd, temp, tm_high=tm_high)
    simulator.command("op")
    return simulator.node_voltages(simulator.current_plot())


def balanced(level):
    """A nodeset with the integrator nodes at level, for test mode's unstable equilibrium."""
    return ".nodeset " + " ".join(f"v({node})={level:.6g}" for node in INTEGRATOR_NODES)


def start_from(nodes):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items())


def shunts(nodes):
    return "\n".join(f"rleakage{k} {node} 0 {SHUNT_OHMS:g}" for k, node in enumerate(sorted(nodes)))


def largest_move(label, plain, shunted):
    missing = set(plain) ^ set(shunted)
    if missing:
        raise MeasurementError(f"{label}: the shunts changed the node list ({len(missing)} nodes differ)")
    moves = {node: abs(shunted[node] - plain[node]) * 1e3 for node in plain}
    ranked = sorted(moves, key=moves.get, reverse=True)
    for node in ranked[:5]:
        print(f"{label}: {node} moved {moves[node]:.4g} mV ({plain[node]:.4f} V without the shunts)")
    return moves[ranked[0]]


vdd, temp = corner()

# tm low from a cold start, tm high from the integrator nodes balanced at vcm
low = solve(FILTER, 0)
if "vcm" not in low:
    raise MeasurementError("the operating point has no vcm")
start = balanced(low["vcm"])
high = solve(f"{start}\n{FILTER}", 1)
if set(low) != set(high):
    raise MeasurementError("the two test-mode states have different node lists")
print(f"{len(low)} nodes, each shunted by {SHUNT_OHMS:g} Ohm to ground")

# The same with a resistor from every node of the first operating point to ground, each
# started from its own solution. With the integrator nodes balanced the comparator's input
# sits inside its hysteresis, where out high and out low are both DC solutions, and a cold
# start could land on the other one.
dut = f"{FILTER}\n{shunts(low)}"
shift_low = largest_move("tm low", low, solve(f"{start_from(low)}\n{dut}", 0))
shift_high = largest_move("tm high", high, solve(f"{start_from(high)}\n{dut}", 1))

emit(node_shift_low_mv=shift_low, node_shift_high_mv=shift_high, node_shift_mv=max(shift_low, shift_high))
