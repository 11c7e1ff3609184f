"""The tester's trim on transistors: successive approximation on the counted ring at 27 C and 1.8 V."""

import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from common import TARGET_HZ, TRIM_TEMP, TRIM_VDD, emit, load_filter, percent, set_conditions, trim_edge, trim_search
from count import CLOCK_HZ, measure, prepare
from measure.corners import at_point
from measure.count import checked_frame, ring_frequency
from measure.response import MeasurementError
from measure.trim import successive_approximation

# the tester's constant, datasheet section Production test and trim
CONSTANT_HZ = 77.9e3

# A code whose ring, estimated from its AC edge and a counted code's ratio, lies within this share
# of the constant is counted as well. The ratio moves by about 1% over all sixteen codes.
DOUBT = 0.02


class Uncounted(Exception):
    """The procedure reached a code whose decision the AC edge cannot settle."""

    def __init__(self, code):
        super().__init__(code)
        self.code = code


def operating_points(simulator, codes):
    """Each code's operating point at the trim point, as nodeset lines, from the circuit already loaded.

    A fresh load for each code cost about 20 s, and a cold start there often needed the supply ramp.
    """
    nodesets = {}
    for code in codes:
        set_conditions(simulator, TRIM_VDD, TRIM_TEMP, code=code)
        simulator.command("op")
        nodes = simulator.node_voltages(simulator.current_plot())
        nodesets[code] = [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]
    return nodesets


def count_codes(codes, simulator, header, label):
    """Count transients at the codes, two side by side, each frame checked for a steady ring."""
    labels = {code: f"{label}_code{code}" for code in codes}
    nodesets = operating_points(simulator, codes)
    with ProcessPoolExecutor(min(2, len(codes)), mp_context=multiprocessing.get_context("spawn")) as pool:
        runs = {code: pool.submit(measure, labels[code], header, code=code, nodeset=nodesets[code]) for code in codes}
        results = {code: run.result() for code, run in runs.items()}

    counted = {}
    for code, result in results.items():
        count, span = checked_frame(result["count"], result["span"])
        counted[code] = dict(result, ring=ring_frequency(count, span, CLOCK_HZ))
    return counted


def main():
    folder = prepare()
    label = os.environ.get("SIGNOFF_CORNER", "corner")
    header = folder / "trim_point_header.spice"
    header.write_text(at_point(Path(os.environ["SIGNOFF_HEADER"]).read_text(), TRIM_VDD, TRIM_TEMP))

    # AC edges at 27 C and 1.8 V, and the code that edge_trimmed picks from them
    simulator = load_filter("vsig sig 0 dc 0 ac 1")
    ac_code, edges = trim_search(simulator)

    def edge(code):
        if code not in edges:
            edges[code] = trim_edge(simulator, code)
        return edges[code]

    # The two codes either side of the constant by their AC edges and the constant's own ratio.
    # Codes a step or more away are not in doubt.
    ratio = CONSTANT_HZ / TARGET_HZ
    upper = max((code for code in edges if edges[code] * ratio >= CONSTANT_HZ), default=0)
    first = [code for code in (upper, upper + 1) if code < 16]
    for code in first:
        edge(code)
    counted = count_codes(first, simulator, header, label)

    def ring(code):
        if code in counted:
            return counted[code]["ring"]
        nearest = min(counted, key=lambda each: (abs(each - code), each))
        estimate = edge(code) * counted[nearest]["ring"] / edge(nearest)
        if abs(estimate / CONSTANT_HZ - 1) < DOUBT:
            raise Uncounted(code)
        return estimate

    # The last two codes are always counted, because the nearer of the two is a close call.
    while True:
        try:
            tried, last, kept = successive_approximation(ring, CONSTANT_HZ)
        except Uncounted as doubt:
            print(f"code {doubt.code}: too near the constant to decide from its AC edge, counted as well")
            counted.update(count_codes([doubt.code], simulator, header, label))
            continue
        missing = [code for code in (last, last + 1) if code < 16 and code not in counted]
        if not missing:
            break
        print(f"codes {' '.join(map(str, missing))}: the last two codes, counted as well")
        counted.update(count_codes(missing, simulator, header, label))

    print(f"tester's constant {CONSTANT_HZ / 1e3:.2f} kHz, trim at {TRIM_VDD:g} V and {TRIM_TEMP:g} C")
    for code in tried:
        frequency = ring(code)
        side = "at or above" if frequency >= CONSTANT_HZ else "below"
        if code in counted:
            found = counted[code]
            how = f"count {found['count']}, span {found['span']}, ratio {frequency / edge(code):.4f}"
        else:
            how = "estimated from the AC edge, not counted"
        print(f"code {code:2d}: ring {frequency / 1e3:.3f} kHz ({how}), {side}, edge {edge(code) / 1e3:.3f} kHz")
    error = abs(percent(edge(kept), TARGET_HZ))
    ac_error = abs(percent(edges[ac_code], TARGET_HZ))
    print(f"codes tried {' '.join(map(str, tried))}, highest at or above the constant {last}, kept {kept}")
    print(f"tester keeps code {kept} ({error:.3f} %), the AC edge picks code {ac_code} ({ac_error:.3f} %)")

    emit(
        edge_error_pct=error,
        trim_code=kept,
        ac_trim_code=ac_code,
        ac_edge_error_pct=ac_error,
        ring_khz=counted[kept]["ring"] / 1e3,
        count=counted[kept]["count"],
        span=counted[kept]["span"],
        ratio=counted[kept]["ring"] / edge(kept),
        constant_khz=CONSTANT_HZ / 1e3,
        transients=len(counted),
    )


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tester: {error}")
