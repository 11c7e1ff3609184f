"""Test-mode count through the RTL, against the passband edge, corner and typical."""

import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from common import Filter, ROOT, emit, filter_deck, mismatch_seed, percent
from measure.corners import typical_header, without_mismatch
from measure.count import frame_fields, frames_seen, ring_frequency
from measure.response import MeasurementError, passband_edge
from measure.spice import read_wrdata, run_deck

CLOCK_HZ = 1e6
RESET_RELEASE = 5e-6
TM_RISE = 10e-6
STOP = TM_RISE + 600e-6
MAX_STEP = 200e-9
KICK_CYCLES = 4
FRAME_BITS = 20

# co-simulation warnings that mean the RTL and the analog time lines parted
COSIM_TROUBLE = ("time reversal", "behind vtime", "impossible delay", "in the past")


def deck(label, header, body, held_input=0.0, code=8):
    return "\n".join(filter_deck(f"jullowpass count bench, {label}", header, code=code)
                     + [f"vsig sig 0 dc {held_input:g} ac 1", body, ".end"])


# The clock is a digital source, so its edges set no analog breakpoints.
# Every bridge into the RTL has in_low equal to in_high, because an X between
# them is a second edge.
# d_cosim cuts an analog step back to an RTL output that comes more than its
# delay before the step's end, and when the shortened step then fails, ngspice
# retreats behind Icarus, which cannot go back in time. With the delay at the
# largest step, every output is sent straight away and no step is cut back.
# ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices; xtrtol puts
# back the value that every other bench of the filter runs with.
# The count, the span and the ring amplitude need no more than ngspice's default
# reltol of 1e-3 in place of the configuration's 1e-4, with steps of up to 200 ns:
# at typical both settings gave count 79, span 510 and 142.3 mV at window end,
# in a third of the time.
TRAN = f"""
aclock [dclk] clock
.model clock d_source input_file="clock.txt"
vrst rst_src 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 10e-9:g} {{vdd}})
vtm tm_src 0 pwl(0 0 {TM_RISE:g} 0 {TM_RISE + 10e-9:g} {{vdd}})
vpd pd_src 0 0
xbuf_rst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
abridge [rst_n tm comp] [drst_n dtm dcomp] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}
acontroller [dclk drst_n dtm dcomp] [dkick dsdo dvalid ddone] controller
.model controller d_cosim simulation="ivlng" sim_args=["test_controller.vvp"] delay={MAX_STEP:g}
aback [dkick dsdo dvalid ddone] [kick_src sdo sdo_valid done] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=10n t_fall=10n
csdo sdo 0 5f
cvalid sdo_valid 0 5f
cdone done 0 5f
.option reltol=1e-3
.control
set num_threads=1
set xtrtol=7
save vdd kick sdo sdo_valid done comp xdut.n2p xdut.n2n
tran 20n {STOP:g} 0 {MAX_STEP:g}
wrdata tran_{{label}}.txt v(vdd) v(kick) v(sdo) v(sdo_valid) v(done) v(comp) v(xdut.n2p)-v(xdut.n2n)
.endc
"""


def write_clock(path):
    """The 1 MHz clock as d_source rows: low from zero, rising at half a period."""
    period = 1 / CLOCK_HZ
    rows = ["0 0s"]
    for cycle in range(int(STOP / period) + 1):
        rows.append(f"{(cycle + 0.5) * period:.9g} 1s")
        rows.append(f"{(cycle + 1) * period:.9g} 0s")
    Path(path).write_text("\n".join(rows) + "\n")


def crossings(time, trace, level, rising=True):
    above = trace > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + share * (time[index + 1] - time[index])


def changes(time, trace, level):
    return np.sort(np.concatenate([crossings(time, trace, level, True), crossings(time, trace, level, False)]))


def operating_point(label, header, held_input, edge=True, code=8):
    """The tm-low operating point as a nodeset and, when asked, the passband edge, both on a checked DC solution.

    The co-simulated transient starts from this nodeset, so its own operating point is found
    by Newton. Its log is checked for ngspice's transient fallback all the same.
    """
    lines = filter_deck(f"jullowpass count bench, {label}", header, code=code) + [
        f"vsig sig 0 dc {held_input:g} ac 1", "vtm tm_src 0 0", "vkick kick_src 0 0", "vpd pd_src 0 0"]
    simulator = Filter(lines)
    simulator.command("op")
    nodes = simulator.node_voltages(simulator.current_plot())
    nodeset = [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]
    if not edge:
        return None, nodeset
    simulator.command("ac dec 50 10 1meg")
    freq = simulator.vector("frequency").real
    gain = 20 * np.log10(np.abs(simulator.vector("v(outp)") - simulator.vector("v(outn)")))
    return passband_edge(freq, gain), nodeset


def transient(label, header, held_input, nodeset, code=8):
    body = "\n".join(nodeset + [TRAN.replace("{label}", label)])
    log = run_deck(f"tran_{label}", deck(label, header, body, held_input, code), timeout=None)
    trouble = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in COSIM_TROUBLE)]
    if trouble:
        raise MeasurementError(f"{label}: the co-simulation lost step with the analog time: {trouble[0]}")
    if "transient op" in log.lower():
        raise MeasurementError(f"{label}: the transient's operating point is not a DC solution")


def measure(label, header, held_input=0.0, code=8, nodeset=None):
    """The frame of one test-mode transient; a caller that has the operating point gives it as nodeset lines."""
    if nodeset is None:
        edge, nodeset = operating_point(label, header, held_input, edge=not held_input, code=code)
    else:
        edge = None
    transient(label, header, held_input, nodeset, code)
    time, (supply, kick, sdo, valid, done, comp, node2) = read_wrdata(f"tran_{label}.txt", 7)
    half = supply[-1] / 2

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

    # read the frame half a clock period into each bit, at the falling edge
    count, span = frame_fields(time, sdo, valid_rise[0], supply[-1], CLOCK_HZ, FRAME_BITS)
    if count < 2 or span == 0:
        print(f"{label}: the ring gave count {count} and span {span}, kick {kick_us:.3f} us, frame {frame_us:.3f} us")
        return dict(frames=frames, count=count, span=span, oscillation=0.0, kick=kick_us, frame=frame_us,
                    ring_start=0.0, ring_end=0.0, edge=edge)

    # ring amplitude where the window opens and closes, the kick taken back by the controller's output delay
    comp_changes = changes(time, comp, half)
    opened = comp_changes[comp_changes > kick_fall[0] - MAX_STEP + 30e-6][0]
    closed = opened + 512 / CLOCK_HZ
    oscillation = ring_frequency(count, span, CLOCK_HZ)
    period = 1 / oscillation
    amplitude = {}
    for name, at in (("start", opened), ("end", closed)):
        near = (time >= at - period) & (time <= at)
        amplitude[name] = 0.5 * np.ptp(node2[near]) * 1e3

    print(f"{label}: count {count}, span {span}, ring {oscillation / 1e3:.3f} kHz, "
          f"node 2 {amplitude['start']:.1f} mV at window start and {amplitude['end']:.1f} mV at its end, "
          f"kick {kick_us:.3f} us, frame {frame_us:.3f} us", flush=True)
    return dict(frames=frames, count=count, span=span, oscillation=oscillation, kick=kick_us, frame=frame_us,
                ring_start=amplitude["start"], ring_end=amplitude["end"], edge=edge)


def prepare():
    """The run folder with the controller's object and the clock file, made the working folder."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    os.chdir(folder)
    target = folder / "test_controller.vvp"
    built = ROOT / "build" / "cosim" / "test_controller.vvp"
    if not built.is_file():
        raise MeasurementError("build/cosim/test_controller.vvp is missing; run make build")
    if not target.exists():
        target.symlink_to(built)
    write_clock(folder / "clock.txt")
    return folder


def main():
    held_input = float(sys.argv[sys.argv.index("--input") + 1]) if "--input" in sys.argv else 0.0
    folder = prepare()

    header = Path(os.environ["SIGNOFF_HEADER"])
    label = os.environ.get("SIGNOFF_CORNER", "corner")
    if held_input:
        here = measure(label, header, held_input)
        print(f"input held at {held_input:g} V differential when test mode starts")
        emit(frames_seen=here["frames"])
        if here["frames"] == 1:
            emit(count=here["count"], span=here["span"], frame_us=here["frame"])
        return

    # The corner and the typical reference run side by side, each in its own process with its own ngspice.
    # A mismatch sample is held against the nominal typical part, with no mismatch.
    sample = mismatch_seed() is not None
    if label == "typical" and not sample:
        here = reference = measure(label, header)
    else:
        text = header.read_text()
        if label != "typical":
            text = typical_header(text)
        if sample:
            text = without_mismatch(text)
        typical_path = folder / "typical_header.spice"
        typical_path.write_text(text)
        with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn")) as pool:
            corner_run = pool.submit(measure, label, header)
            reference_run = pool.submit(measure, "reference_typical", typical_path)
            here, reference = corner_run.result(), reference_run.result()
    if here["count"] < 2:
        raise MeasurementError(f"the ring gave count {here['count']}")
    print(f"{label}: edge {here['edge'] / 1e3:.3f} kHz")
    if reference is not here:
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
