"""HD3 for a 200 mVpp differential output at 10 kHz, trimmed code."""

import numpy as np

from common import corner, emit, load_filter, set_conditions, trim_search
from measure.response import worst
from measure.spectrum import hd3_dbc

TONE_HZ = 10e3
OUTPUT_PEAK = 0.1
SETTLE = 50e-6
CYCLES = 4

# the source amplitude is set from the measured 10 kHz gain
simulator = load_filter(f"vsig sig 0 dc 0 ac 1 sin(0 0.2 {TONE_HZ:g})")
code, _ = trim_search(simulator)

vdd, temp = corner()
stop = SETTLE + CYCLES / TONE_HZ
results = {}
for name, offset in (("cm_at_vcm", 0.0), ("cm_50mv_low", -0.05)):
    set_conditions(simulator, vdd, temp, code=code, cm_offset=offset)
    simulator.command(f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}")
    gain = abs(simulator.vector("v(outp)")[0] - simulator.vector("v(outn)")[0])
    amplitude = OUTPUT_PEAK / gain

    simulator.command(f"alter vsig sin = [ 0 {amplitude:.6g} {TONE_HZ:g} ]")
    simulator.command(f"tran 20n {stop:g} 0 100n")
    time = simulator.vector("time")
    output = simulator.vector("v(outp)") - simulator.vector("v(outn)")
    results[name] = hd3_dbc(time, output, TONE_HZ, SETTLE, CYCLES)
    swing = np.ptp(output[time >= SETTLE])
    print(f"{name}: input {2 * amplitude * 1e3:.1f} mVpp, output {swing * 1e3:.1f} mVpp, "
          f"HD3 {results[name]:.2f} dBc")

name, value = worst(results, "max")
print(f"trim code {code}, worst case {name}")
emit(hd3_dbc=value, hd3_cm_at_vcm_dbc=results["cm_at_vcm"], hd3_cm_low_dbc=results["cm_50mv_low"])
