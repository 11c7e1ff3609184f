"""Passband edge and 10 kHz tone gain of the whole filter at the mid trim code."""

import numpy as np

from common import corner, emit, load_filter, response, set_conditions
from measure.response import passband_edge

TONE_HZ = 10e3
TONE_PEAK = 0.2
# the filter's slowest pole decays in about 10 us, so 100 us settles it; two periods are measured
SETTLE = 100e-6
STOP = 300e-6
STEP = 0.2e-6

simulator = load_filter(f"vsig sig 0 dc 0 ac 1 sin(0 {TONE_PEAK:g} {TONE_HZ:g})")
vdd, temp = corner()
set_conditions(simulator, vdd, temp, code=8)

freq, gain = response(simulator, 1.0, 20e6, 100)
dc_gain = gain[0]
edge = passband_edge(freq, gain)

# 10 kHz tone, 400 mVpp differential in
simulator.command(f"tran {STEP:g} {STOP:g}")
time = simulator.vector("time")
output = simulator.vector("v(outp)") - simulator.vector("v(outn)")
window = output[time >= SETTLE]
tone_gain = 20 * np.log10(np.ptp(window) / (2 * TONE_PEAK))

emit(dc_gain_db=dc_gain, edge_khz=edge / 1e3, tone_gain_db=tone_gain)
