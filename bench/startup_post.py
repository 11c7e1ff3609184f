"""Settling time of the integrator nodes after the supply ramp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.spice import read_wrdata  # noqa: E402

TOLERANCE = 10e-3
QUIET = 1e-3

time, columns = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt", 7)
supply = columns[0]
crossed = np.nonzero(supply >= 0.9 * supply[-1])[0]
if crossed.size == 0:
    sys.exit("startup: the supply never reaches 90%")
start = time[crossed[0]]

settle = start
for name, index in (("node 1", 1), ("node 2", 3), ("node 3", 5)):
    for part, trace in (("common mode", (columns[index] + columns[index + 1]) / 2),
                        ("differential", columns[index] - columns[index + 1])):
        final = trace[-1]
        tail = time >= time[-1] - 50e-6
        if np.ptp(trace[tail]) > QUIET:
            sys.exit(f"startup: {name} {part} still moves in the last 50 us")
        outside = np.nonzero(np.abs(trace - final) > TOLERANCE)[0]
        if outside.size:
            settle = max(settle, time[min(outside[-1] + 1, time.size - 1)])

print(f"settle_us = {(settle - start) * 1e6:.3f}")
