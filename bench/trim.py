"""Trim search at 27 C and 1.8 V, then the held code over supply and temperature."""

import numpy as np

from common import (
    CODES, CROSSINGS, SIDES, TARGET_HZ, corner, emit, load_filter, mismatch_seed, percent, response, save_curve,
    set_conditions, trim_edge, trim_search,
)
from measure.phase import phase_and_delay
from measure.response import attenuation_db, passband_edge, residual_drift_pct, ripple_db, worst

# carrier frequencies of the bioimpedance channel, for phase and group delay
CARRIERS_HZ = (1e3, 10e3, 20e3, 50e3)

simulator = load_filter("vsig sig 0 dc 0 ac 1")

# The nominal part's sixteen edges make the trim table. A mismatch sample needs only its code and
# the codes either side of it, for the step.
code, edges = trim_search(simulator, every_code=mismatch_seed() is None)
for neighbour in (code - 1, code + 1):
    if neighbour in CODES and neighbour not in edges:
        edges[neighbour] = trim_edge(simulator, neighbour)
for each in sorted(edges):
    print(f"code {each:2d}: edge {edges[each] / 1e3:8.3f} kHz")
save_curve("trim_edges.csv", ["code", "edge_hz"], ([each, f"{edges[each]:.6g}"] for each in sorted(edges)))

# held code at the corner's own point, the four crossings and the middle of each side
# The side points split the drift into its supply and temperature parts in the log.
vdd, temp = corner()
points = {f"{vdd}V_{temp}C": (vdd, temp)}
points.update({f"{supply}V_{heat}C": (supply, heat) for supply, heat in CROSSINGS + SIDES})
drift, held, ripple, attenuation = {}, {}, {}, {}
for name, (supply, heat) in points.items():
    set_conditions(simulator, supply, heat, code=code)
    freq, gain = response(simulator)
    edge = passband_edge(freq, gain)

    # the corner's own point, kept for the datasheet's plot and the phase at the carriers
    if (supply, heat) == (vdd, temp):
        phase = np.degrees(np.angle(simulator.vector("v(outp)") - simulator.vector("v(outn)")))
        save_curve("trim_response.csv", ["frequency_hz", "gain_db", "phase_deg", "code"],
                   ([f"{f:.6g}", f"{g:.6g}", f"{d:.6g}", code] for f, g, d in zip(freq, gain, phase)))
        carriers = dict(zip(CARRIERS_HZ, zip(*phase_and_delay(freq, phase, CARRIERS_HZ))))
    drift[name] = abs(percent(edge, TARGET_HZ))
    held[name] = edge
    ripple[name] = ripple_db(freq, gain)
    attenuation[name] = attenuation_db(freq, gain)
    print(f"{name}: edge {edge / 1e3:.3f} kHz, ripple {ripple[name]:.3f} dB, "
          f"attenuation {attenuation[name]:.2f} dB")

below = percent(edges[code - 1], edges[code]) if code > 0 else 0.0
above = percent(edges[code + 1], edges[code]) if code < 15 else 0.0
worst_drift = worst(drift, "max")
worst_ripple = worst(ripple, "max")
worst_attenuation = worst(attenuation, "min")

# a part that the nearest code leaves half the larger neighbouring step from 100 kHz
step = max(abs(below), abs(above))
residual_point, residual = residual_drift_pct(held, edges[code], step, TARGET_HZ)
print(f"part half a step ({step / 2:.2f} %) off, worst held at {residual_point}: {residual:.2f} %")
print(f"worst: drift at {worst_drift[0]}, ripple at {worst_ripple[0]}, "
      f"attenuation at {worst_attenuation[0]}")
emit(
    trim_code=code,
    edge_error_pct=abs(percent(edges[code], TARGET_HZ)),
    edge_drift_pct=worst_drift[1],
    edge_held_residual_pct=residual,
    ripple_db=worst_ripple[1],
    attenuation_db=worst_attenuation[1],
    step_below_pct=below,
    step_above_pct=above,
    **{f"phase_{f / 1e3:g}k_deg": carriers[f][0] for f in CARRIERS_HZ},
    **{f"group_delay_{f / 1e3:g}k_us": carriers[f][1] for f in CARRIERS_HZ},
)
