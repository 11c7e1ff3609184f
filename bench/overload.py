"""Recovery from four times the nominal input, against a run without the overload, at the mid trim code."""

import sys

import numpy as np

from common import corner, emit, load_filter, set_conditions
from measure.overload import recovery_time, stuck_nodes
from measure.response import MeasurementError

TONE_HZ = 10e3
TONE_PEAK = 0.2
OVERLOAD = 4
# two whole periods, so the amplitude steps at a zero crossing
RELEASE = 200e-6
STOP = 400e-6
STEP = 0.2e-6
# a node must hold its recovered value for this long before the run ends
SETTLED_FOR = 100e-6
NODES = {"node 1": ("xdut.n1p", "xdut.n1n"), "node 2": ("xdut.n2p", "xdut.n2n"), "node 3": ("outp", "outn")}

# The tone's amplitude is OVERLOAD times nominal while vgate is 1 and nominal after it falls.
# The reference run holds vgate at 0.
GATE_ON = f"0 1 {RELEASE:g} 1 {RELEASE + 1e-9:g} 0"
GATE_OFF = "0 0 1 0"
SIGNAL = f"""vgate gate 0 pwl({GATE_ON})
bsig sig 0 v = {TONE_PEAK:g} * (1 + {OVERLOAD - 1:g} * v(gate)) * sin({2 * np.pi * TONE_HZ:.9g} * time)"""


def run(simulator, gate):
    simulator.command(f"alter vgate pwl = [ {gate} ]")
    simulator.command(f"tran {STEP:g} {STOP:g} 0 {STEP:g}")
    time = simulator.vector("time")
    return time, {name: [simulator.vector(f"v({net})") for net in nets] for name, nets in NODES.items()}


simulator = load_filter(SIGNAL)
vdd, temp = corner()
set_conditions(simulator, vdd, temp, code=8)

reference_time, reference = run(simulator, GATE_OFF)
overload_time, overloaded = run(simulator, GATE_ON)

# both runs on the reference's time points
time = reference_time
overloaded = {name: [np.interp(time, overload_time, trace) for trace in traces]
              for name, traces in overloaded.items()}
try:
    stuck = stuck_nodes(time, {name: (reference[name], overloaded[name]) for name in NODES}, RELEASE)
    if stuck:
        raise MeasurementError(f"common mode stuck after the overload on {', '.join(stuck)}")
    recovery = recovery_time(time, reference["node 3"], overloaded["node 3"], RELEASE, SETTLED_FOR)
    nodes = max(recovery_time(time, reference[name], overloaded[name], RELEASE, SETTLED_FOR)
                for name in ("node 1", "node 2"))
except MeasurementError as error:
    sys.exit(f"overload: {error}")

during = time < RELEASE
common = {name: np.max(np.abs((overloaded[name][0] + overloaded[name][1]) / 2
                              - (reference[name][0] + reference[name][1]) / 2)[during]) for name in NODES}
# output during the overload's last period against four times the reference's, in dB
last = (time >= RELEASE - 1 / TONE_HZ) & during
swing = np.ptp((overloaded["node 3"][0] - overloaded["node 3"][1])[last])
nominal = np.ptp((reference["node 3"][0] - reference["node 3"][1])[last])
emit(recovery_us=recovery * 1e6, node_recovery_us=nodes * 1e6,
     overload_cm_shift_mv=max(common.values()) * 1e3,
     overload_compression_db=20 * np.log10(swing / (OVERLOAD * nominal)))
