"""Wake-up time of the integrator nodes after power-down ends."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.netlist import element_value  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402
from measure.startup import end_state, settle_time  # noqa: E402

# The release trace is vdd - v(pd), which rises to the supply as pd falls, so the startup
# measurement counts from pd's 10% point.
try:
    time, columns = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake_up.txt", 9)
    release, vcm, current, *ends = columns
    nodes = {"node 1": ends[0:2], "node 2": ends[2:4], "node 3": ends[4:6]}
    reference = element_value((ROOT / "bench" / "filter_fixture.spice").read_text(), "iref")
    wake = settle_time(time, release, vcm, -current, nodes, reference)
    drawn, common, differential = end_state(time, vcm, -current, nodes)
except MeasurementError as error:
    sys.exit(f"power_down: {error}")

print(f"wake_up_us = {wake * 1e6:.3f}")
print(f"end_current_ua = {drawn * 1e6:.3f}")
print(f"end_cm_error_mv = {common * 1e3:.3f}")
print(f"end_differential_mv = {differential * 1e3:.3f}")
