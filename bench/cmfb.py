"""Loop gain of the three CMFB loops, opened one at a time with the others closed."""

import numpy as np

from common import corner, emit, load_filter, set_conditions
from measure.loop import phase_margin, return_ratio
from measure.response import MeasurementError, worst

NODES = {1: ("n1p", "n1n"), 2: ("n2p", "n2n"), 3: ("outp", "outn")}
TONE_HZ = 90e3
TONE_STOP = 100e-6
STEP_AMPS = 0.2e-6
STEP_SETTLE = 15e-6

# one common-mode step on each node in turn, each once the one before has settled
STEP_AT = {k: 10e-6 + (k - 1) * STEP_SETTLE for k in NODES}
STEP_STOP = STEP_AT[3] + STEP_SETTLE

def step_pulse(k, amps):
    """The pulse source's values for node k's common-mode step."""
    return f"0 {amps:g} {STEP_AT[k]:g} 10n 10n 1 1"


# The core with its CMFB amplifiers outside, a probe in each vcmfb net. With
# four cells off, test mode has no DC damping between nodes 1 and 2, and an
# operating point from a cold start can land in a latched state with the
# outputs in triode. The nodeset starts the solver from balanced nodes, as
# test mode starts from normal mode in use.
DUT = "\n".join(
    [".nodeset " + " ".join(f"v({net})=0.93" for pair in NODES.values() for net in pair)]
    + ["xcore vdd 0 iref inp inn n1p n1n n2p n2n outp outn vcm t0 t1 t2 t3 tm kick comp pd vbn"
     " cmfb_gate1 cmfb_gate2 cmfb_gate3 jullowpass_core"]
    + [f"xcmfb{k} vdd 0 {p} {n} vcm vbn cmfb_out{k} pd pd cmfb_amplifier\n"
       f"vprobe{k} cmfb_out{k} cmfb_gate{k} dc 0 ac 0\n"
       f"iprobe{k} 0 cmfb_gate{k} dc 0 ac 0\n"
       f"istep{k}p 0 {p} dc 0 pulse({step_pulse(k, 0)})\n"
       f"istep{k}n 0 {n} dc 0 pulse({step_pulse(k, 0)})" for k, (p, n) in NODES.items()]
)


def margins(simulator, label):
    # An operating point that ngspice misses makes the filter load the circuit again, which
    # drops the probes' alter, so the point is found before any probe is set.
    simulator.command("op")
    found = {}
    for k in NODES:
        simulator.command(f"alter vprobe{k} acmag=1")
        simulator.command("ac dec 40 1k 100meg")
        freq = simulator.vector("frequency").real
        forward = simulator.vector(f"v(cmfb_gate{k})")
        returned = simulator.vector(f"v(cmfb_out{k})")
        simulator.command(f"alter vprobe{k} acmag=0")

        simulator.command(f"alter iprobe{k} acmag=1")
        simulator.command("ac dec 40 1k 100meg")
        current = simulator.vector(f"vprobe{k}#branch")
        simulator.command(f"alter iprobe{k} acmag=0")

        margin, unity = phase_margin(freq, return_ratio(forward, returned, current))
        found[f"node{k}"] = margin
        print(f"{label} node {k}: phase margin {margin:.1f} deg at {unity / 1e6:.3f} MHz")
    return found


def set_tone(simulator, peak):
    simulator.command(f"alter vsig sin = [ 0 {peak:g} {TONE_HZ:g} ]")


def set_steps(simulator, amps):
    # on the sources themselves, since a parameter would need a reset, which parses the kit's models again
    for k in NODES:
        for side in "pn":
            simulator.command(f"alter istep{k}{side} pulse = [ {step_pulse(k, amps)} ]")


def step_overshoots(simulator, vdd, temp):
    """Overshoot of each node's common mode after a common-mode current step, every loop closed, input quiet."""
    set_conditions(simulator, vdd, temp, tm_high=0)
    set_tone(simulator, 0)
    set_steps(simulator, STEP_AMPS)
    simulator.command(f"tran 10n {STEP_STOP:g} 0 20n")
    time = simulator.vector("time")
    found = {}
    for k, (p, n) in NODES.items():
        start, stop = STEP_AT[k], STEP_AT[k] + STEP_SETTLE
        level = (simulator.vector(f"v({p})") + simulator.vector(f"v({n})")) / 2
        before = np.mean(level[(time > start - 2e-6) & (time < start)])
        after = np.mean(level[(time > stop - 3e-6) & (time <= stop)])
        if abs(after - before) < 1e-5:
            raise MeasurementError(f"node {k}: the common-mode step moved the node by less than 10 uV")
        response = (level[(time > start) & (time <= stop)] - before) / (after - before)
        found[f"node{k}"] = max(0.0, response.max() - 1) * 100
        print(f"node {k}: a {STEP_AMPS * 1e6:g} uA common-mode step moves the node by {(after - before) * 1e3:.2f} mV, "
              f"overshoot {found[f'node{k}']:.1f} %")
    return found


def common_mode_errors(simulator, tone):
    errors = {}
    if tone:
        simulator.command(f"tran 50n {TONE_STOP:g} 0 200n")
        time = simulator.vector("time")
        window = time >= TONE_STOP - 2 / TONE_HZ
    else:
        simulator.command("op")
    reference = simulator.vector("v(vcm)")
    for k, (p, n) in NODES.items():
        level = (simulator.vector(f"v({p})") + simulator.vector(f"v({n})")) / 2 - reference
        errors[f"node{k}"] = abs(np.mean(level[window]) if tone else level[0]) * 1e3
    return errors


simulator = load_filter(f"vsig sig 0 dc 0 ac 0 sin(0 0 {TONE_HZ:g})", dut=DUT)
vdd, temp = corner()

set_conditions(simulator, vdd, temp, tm_high=0)
normal = margins(simulator, "normal mode")
quiet = common_mode_errors(simulator, tone=False)
set_tone(simulator, 0.2)
loud = common_mode_errors(simulator, tone=True)
for k in NODES:
    print(f"node {k}: common-mode error {quiet[f'node{k}']:.2f} mV quiet, "
          f"{loud[f'node{k}']:.2f} mV with a 400 mVpp {TONE_HZ / 1e3:g} kHz input")

overshoot = step_overshoots(simulator, vdd, temp)

# test mode: four cells off, two CMFB units on each node
set_steps(simulator, 0)
set_conditions(simulator, vdd, temp, tm_high=1)
test = margins(simulator, "test mode")

emit(
    phase_margin_deg=worst(normal, "min")[1],
    phase_margin_test_deg=worst(test, "min")[1],
    cm_error_mv=worst(quiet, "max")[1],
    cm_error_tone_mv=worst(loud, "max")[1],
    cm_step_overshoot_pct=worst(overshoot, "max")[1],
)
