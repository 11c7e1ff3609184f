"""Largest node move when 1e12 Ohm is added from every node to ground, in both tm states with pd low and high."""

from common import FILTER, corner, emit, load_filter, set_conditions
from measure.response import MeasurementError

SHUNT_OHMS = 1e12
SIGNAL = "vsig sig 0 0"
INTEGRATOR_NODES = ("xdut.n1p", "xdut.n1n", "xdut.n2p", "xdut.n2n", "outp", "outn")

# (figure, tm high, pd high)
STATES = (
    ("tm_low", 0, 0),
    ("tm_high", 1, 0),
    ("pd_tm_low", 0, 1),
    ("pd_tm_high", 1, 1),
)

# A node held by a conducting device or a closed switch moves by microvolts or less under a 1e12 Ohm
# shunt, while one held only by leakage moves by millivolts or more.


def solve(dut, vdd, temp, tm_high, pd_high):
    print(f"solving with tm {'high' if tm_high else 'low'} and pd {'high' if pd_high else 'low'}")
    simulator = load_filter(SIGNAL, dut=dut)
    set_conditions(simulator, vdd, temp, tm_high=tm_high)
    simulator.command(f"alter vpd dc={vdd * pd_high:g}")
    simulator.command("op")
    return simulator.node_voltages(simulator.current_plot())


def balanced(level):
    """A nodeset with the integrator nodes at level, for test mode's unstable equilibrium."""
    return ".nodeset " + " ".join(f"v({node})={level:.6g}" for node in INTEGRATOR_NODES)


def start_from(nodes):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items())


def shunts(nodes):
    return "\n".join(f"rleakage{k} {node} 0 {SHUNT_OHMS:g}" for k, node in enumerate(sorted(nodes)))


def moves_mv(label, plain, shunted):
    """Each node's move in mV between the plain and the shunted solution."""
    missing = set(plain) ^ set(shunted)
    if missing:
        raise MeasurementError(f"{label}: the shunts changed the node list ({len(missing)} nodes differ)")
    if not plain:
        raise MeasurementError(f"{label}: no node voltages")
    return {node: abs(shunted[node] - plain[node]) * 1e3 for node in plain}


def largest_move(label, plain, shunted, shown=5):
    moves = moves_mv(label, plain, shunted)
    ranked = sorted(moves, key=moves.get, reverse=True)
    over = sum(1 for node in ranked if moves[node] > 1.0)
    print(f"{label}: {over} of {len(ranked)} nodes moved by more than 1 mV")
    for node in ranked[:shown]:
        print(f"{label}: {node} moved {moves[node]:.4g} mV ({plain[node]:.4f} V without the shunts)")
    return moves[ranked[0]]


def worst(shifts):
    """The state with the largest move, and that move."""
    if not shifts:
        raise MeasurementError("no state was solved")
    state = max(shifts, key=shifts.get)
    return state, shifts[state]


def main():
    vdd, temp = corner()

    # tm low from a cold start, and the rest from their own cold starts except test mode, which
    # starts from the integrator nodes balanced at vcm
    plain = {}
    for name, tm_high, pd_high in STATES:
        start = ""
        if tm_high and not pd_high:
            if "vcm" not in plain.get("tm_low", {}):
                raise MeasurementError("the tm low operating point has no vcm")
            start = balanced(plain["tm_low"]["vcm"])
        plain[name] = solve(f"{start}\n{FILTER}".strip(), vdd, temp, tm_high, pd_high)
    node_lists = {frozenset(nodes) for nodes in plain.values()}
    if len(node_lists) != 1:
        raise MeasurementError("the four states have different node lists")
    print(f"{len(plain['tm_low'])} nodes, each shunted by {SHUNT_OHMS:g} Ohm to ground")

    # The same with a resistor from every node to ground, each started from its own solution.
    # With the integrator nodes balanced the comparator's input sits inside its hysteresis, where
    # out high and out low are both DC solutions, and a cold start could land on the other one.
    dut = f"{FILTER}\n{shunts(plain['tm_low'])}"
    shifts = {}
    for name, tm_high, pd_high in STATES:
        shunted = solve(f"{start_from(plain[name])}\n{dut}", vdd, temp, tm_high, pd_high)
        shifts[name] = largest_move(name.replace("_", " "), plain[name], shunted)

    state, shift = worst(shifts)
    print(f"largest move with {state.replace('_', ' ')}")
    emit(**{f"node_shift_{name}_mv": value for name, value in shifts.items()}, node_shift_mv=shift)


if __name__ == "__main__":
    main()
