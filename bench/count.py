"""Test-mode count through the RTL, against the passband edge, corner and typical."""

import os
import sys
from pathlib import Path

import numpy as np

from common import Filter, ROOT, emit, filter_deck, percent
from measure.corners import typical_header
from measure.count import frames_seen, ring_frequency
from measure.response import MeasurementError, passband_edge
from measure.spice import read_wrdata, run_deck

CLOCK_HZ = 1e6
TM_RISE = 20e-6
STOP = 630e-6
KICK_CYCLES = 4
FRAME_BITS = 20
MAX_STEPS = ("20n", "13n")


def deck(label, header, body, held_input=0.0):
    return "\n".join(filter_deck(f"jullowpass count bench, {label}", header)
                     + [f"vsig sig 0 dc {held_input:g} ac 1", body, ".end"])


# The clock and test_mode have 10 ns edges. Every bridge into the RTL has
# in_low equal to in_high, because an X between them is a second posedge.
# The step is held to 20 ns because Icarus cannot go back in time: with 100 ns,
# ngspice rejected a step after the RTL had taken an event and stopped on a time
# reversal in the co-simulation. It still did once at 20 ns (fast_hot_low), so a
# run that stops on a time reversal is made again at 13 ns.
TRAN = f"""
vclk clk 0 pulse(0 {{vdd}} 500n 10n 10n 490n 1u)
vrst rst_src 0 pwl(0 0 5u 0 5.01u {{vdd}})
vtm tm_src 0 pwl(0 0 {TM_RISE:g} 0 {TM_RISE + 10e-9:g} {{vdd}})
xbuf_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
abridge [clk rst_n tm comp] [dclk drst_n dtm dcomp] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
acontroller [dclk drst_n dtm dcomp] [dkick dsdo dvalid ddone] controller
.model controller d_cosim simulation="ivlng" sim_args=["test_controller.vvp"]
aback [dkick dsdo dvalid ddone] [kick_src sdo sdo_valid done] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=10n t_fall=10n
csdo sdo 0 5f
cvalid sdo_valid 0 5f
cdone done 0 5f
.control
set num_threads=1
save clk kick sdo sdo_valid done comp xdut.n2p xdut.n2n
tran 20n {STOP:g} 0 {{max_step}}
wrdata tran_{{label}}.txt v(clk) v(kick) v(sdo) v(sdo_valid) v(done) v(comp) v(xdut.n2p)-v(xdut.n2n)
.endc
"""


def crossings(time, trace, level, rising=True):
    above = trace > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + share * (time[index + 1] - time[index])


def changes(time, trace, level):
    return np.sort(np.concatenate([crossings(time, trace, level, True), crossings(time, trace, level, False)]))


def operating_point(label, header, held_input):
    """The passband edge and the tm-low operating point as a nodeset, both on a checked DC solution.

    The co-simulated transient starts from this nodeset, so its own operating point is found
    by Newton. Its log is checked for ngspice's transient fallback all the same.
    """
    lines = filter_deck(f"jullowpass count bench, {label}", header) + [
        f"vsig sig 0 dc {held_input:g} ac 1", "vtm tm_src 0 0", "vkick kick_src 0 0"]
    simulator = Filter(lines)
    simulator.command("op")
    nodes = simulator.node_voltages(simulator.current_plot())
    simulator.command("ac dec 50 10 1meg")
    freq = simulator.vector("frequency").real
    gain = 20 * np.log10(np.abs(simulator.vector("v(outp)") - simulator.vector("v(outn)")))
    nodeset = [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]
    return passband_edge(freq, gain), nodeset


def transient(label, header, held_input, nodeset):
    """The test-mode transient, once more at a smaller step if the co-simulation reverses time."""
    body = "\n".join(nodeset + [TRAN.replace("{label}", label)])
    for step in MAX_STEPS:
        try:
            log = run_deck(f"tran_{label}", deck(label, header, body.replace("{max_step}", step), held_input))
        except MeasurementError as error:
            if "time reversal" not in str(error) or step == MAX_STEPS[-1]:
                raise
            print(f"{label}: time reversal in the co-simulation at a {step} step, run again")
            continue
        if "transient op" in log.lower():
            raise MeasurementError(f"{label}: the transient's operating point is not a DC solution")
        return log


def measure(label, header, held_input=0.0):
    edge, nodeset = operating_point(label, header, held_input)
    transient(label, header, held_input, nodeset)
    time, (clock, kick, sdo, valid, done, comp, node2) = read_wrdata(f"tran_{label}.txt", 7)
    vdd = clock.max()
    half = vdd / 2

    # A held-input run with other than one frame returns that number as its figure instead of failing below.
    frames = frames_seen(time, valid, half)
    if held_input and frames != 1:
        print(f"{label}: {frames} frames with the input held")
        return dict(frames=frames, edge=edge)

    # kick length and frame length count RTL clock edges, so a doubled clock shows here
    kick_rise, kick_fall = crossings(time, kick, half, True), crossings(time, kick, half, False)
    valid_rise, valid_fall = crossings(time, valid, half, True), crossings(time, valid, half, False)
    if not (kick_rise.size == 1 and kick_fall.size == 1 and valid_rise.size == 1 and valid_fall.size == 1):
        raise MeasurementError(f"{label}: expected one kick and one frame, got {kick_rise.size} and {valid_rise.size}")
    kick_us = (kick_fall[0] - kick_rise[0]) * 1e6
    frame_us = (valid_fall[0] - valid_rise[0]) * 1e6
    if abs(kick_us - KICK_CYCLES) > 0.05 or abs(frame_us - FRAME_BITS) > 0.05:
        raise MeasurementError(f"{label}: kick {kick_us:.3f} us and frame {frame_us:.3f} us do not match the clock")

    # read the frame at falling clock edges while sdo_valid is high
    samples = [t for t in crossings(time, clock, half, False) if valid_rise[0] < t < valid_fall[0]]
    if len(samples) != FRAME_BITS:
        raise MeasurementError(f"{label}: frame holds {len(samples)} bits")
    bits = [int(np.interp(t, time, sdo) > half) for t in samples]
    count = int("".join(map(str, bits[:10])), 2)
    span = int("".join(map(str, bits[10:])), 2)
    if count < 2 or span == 0:
        print(f"{label}: the ring gave count {count} and span {span}, kick {kick_us:.3f} us, frame {frame_us:.3f} us")
        return dict(frames=frames, count=count, span=span, oscillation=0.0, kick=kick_us, frame=frame_us,
                    ring_start=0.0, ring_end=0.0, edge=edge)

    # ring amplitude where the window opens and closes
    comp_changes = changes(time, comp, half)
    opened = comp_changes[comp_changes > kick_fall[0] + 30e-6][0]
    closed = opened + 512 / CLOCK_HZ
    oscillation = ring_frequency(count, span, CLOCK_HZ)
    period = 1 / oscillation
    amplitude = {}
    for name, at in (("start", opened), ("end", closed)):
        near = (time >= at - period) & (time <= at)
        amplitude[name] = 0.5 * np.ptp(node2[near]) * 1e3

    print(f"{label}: count {count}, span {span}, ring {oscillation / 1e3:.3f} kHz, "
          f"node 2 {amplitude['start']:.1f} mV at window start and {amplitude['end']:.1f} mV at its end, "
          f"kick {kick_us:.3f} us, frame {frame_us:.3f} us")
    return dict(frames=frames, count=count, span=span, oscillation=oscillation, kick=kick_us, frame=frame_us,
                ring_start=amplitude["start"], ring_end=amplitude["end"], edge=edge)


def main():
    held_input = float(sys.argv[sys.argv.index("--input") + 1]) if "--input" in sys.argv else 0.0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    os.chdir(folder)
    target = folder / "test_controller.vvp"
    built = ROOT / "build" / "cosim" / "test_controller.vvp"
    if not built.is_file():
        raise MeasurementError("build/cosim/test_controller.vvp is missing; run make build")
    if not target.exists():
        target.symlink_to(built)

    header = Path(os.environ["SIGNOFF_HEADER"])
    label = os.environ.get("SIGNOFF_CORNER", "corner")
    here = measure(label, header, held_input)
    if held_input:
        print(f"input held at {held_input:g} V differential when test mode starts")
        emit(frames_seen=here["frames"])
        if here["frames"] == 1:
            emit(count=here["count"], span=here["span"], frame_us=here["frame"])
        return
    if here["count"] < 2:
        raise MeasurementError(f"the ring gave count {here['count']}")
    print(f"{label}: edge {here['edge'] / 1e3:.3f} kHz")

    if label == "typical":
        reference = here
    else:
        typical_path = folder / "typical_header.spice"
        typical_path.write_text(typical_header(header.read_text()))
        reference = measure("reference_typical", typical_path)
        if reference["count"] < 2:
            raise MeasurementError(f"the typical reference gave count {reference['count']}")
        print(f"reference_typical: edge {reference['edge'] / 1e3:.3f} kHz")

    ratio = here["count"] / here["edge"]
    ratio_typical = reference["count"] / reference["edge"]
    emit(
        count=here["count"],
        span=here["span"],
        oscillation_khz=here["oscillation"] / 1e3,
        edge_khz=here["edge"] / 1e3,
        ring_start_mv=here["ring_start"],
        ring_end_mv=here["ring_end"],
        kick_us=here["kick"],
        frame_us=here["frame"],
        ratio_deviation_pct=abs(percent(ratio, ratio_typical)),
    )


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"count: {error}")
