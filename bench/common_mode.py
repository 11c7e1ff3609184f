"""Common-mode error of the integrator nodes, and PSRR and CMRR, at the operating point."""

import numpy as np

from common import corner, emit, load_filter, set_conditions
from measure.response import worst

FREQUENCIES = (1e3, 10e3, 100e3)

# the ladder's differential gain in the passband, against which both rejections are taken
LADDER_GAIN = 0.5

# Every source carries an AC term, switched on one at a time. The reference current
# is the fixture's ideal 1 uA source, so PSRR is that of the filter and its bias generator.
SOURCES = {"differential": "vsig", "supply": "vsupply", "common_mode": "vcm_offset"}

simulator = load_filter("vsig sig 0 dc 0 ac 0")
vdd, temp = corner()
set_conditions(simulator, vdd, temp, code=8)

simulator.command("op")
reference = simulator.vector("v(vcm)")[0]
errors = {}
for k, (p, n) in {1: ("xdut.n1p", "xdut.n1n"), 2: ("xdut.n2p", "xdut.n2n"), 3: ("outp", "outn")}.items():
    errors[f"node{k}"] = 1e3 * ((simulator.vector(f"v({p})")[0] + simulator.vector(f"v({n})")[0]) / 2 - reference)
    print(f"node {k}: common mode {errors[f'node{k}']:+.2f} mV from vcm ({reference:.4f} V)")

# differential output per volt at each source, one source at a time
gains = {}
for name, source in SOURCES.items():
    simulator.command(f"alter {source} acmag=1")
    simulator.command(f"ac dec 10 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}")
    simulator.command(f"alter {source} acmag=0")
    freq = simulator.vector("frequency").real
    output = np.abs(simulator.vector("v(outp)") - simulator.vector("v(outn)"))
    gains[name] = np.interp(FREQUENCIES, freq, output)

# At 100 kHz the code-8 edge of a slow part is already passed, so the rejection is taken against
# the passband gain rather than the gain at that frequency, which is printed beside it.
rejection = {}
for name in ("supply", "common_mode"):
    for f, wanted, spurious in zip(FREQUENCIES, gains["differential"], gains[name]):
        rejection[(name, f)] = 20 * np.log10(LADDER_GAIN / spurious)
        print(f"{name} rejection at {f / 1e3:g} kHz: {rejection[(name, f)]:.1f} dB "
              f"(differential gain {20 * np.log10(wanted):.2f} dB there)")

psrr = worst({f: value for (name, f), value in rejection.items() if name == "supply"}, "min")
cmrr = worst({f: value for (name, f), value in rejection.items() if name == "common_mode"}, "min")
emit(
    cm_error_mv=worst({k: abs(v) for k, v in errors.items()}, "max")[1],
    psrr_db=psrr[1],
    psrr_at_khz=psrr[0] / 1e3,
    cmrr_db=cmrr[1],
    cmrr_at_khz=cmrr[0] / 1e3,
)
