"""Settling time of the integrator nodes after the supply ramp or the end of power-down."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.netlist import element_value  # noqa: E402
from measure.response import MeasurementError  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402
from measure.startup import end_state, settle_time  # noqa: E402

if len(sys.argv) != 3:
    sys.exit("usage: startup_post.py DATA_FILE FIGURE (for example startup.txt settle_us)")
data_name, figure = sys.argv[1:]

# The time counts from the first column's 90% point. The startup deck writes the supply
# there, and the power-down deck writes vdd - v(pd), which rises to the supply as pd falls,
# so its wake-up counts from pd's 10% point.
try:
    time, columns = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / data_name, 9)
    start, vcm, current, *ends = columns
    nodes = {"node 1": ends[0:2], "node 2": ends[2:4], "node 3": ends[4:6]}
    reference = element_value((ROOT / "bench" / "filter_fixture.spice").read_text(), "iref")
    settle = settle_time(time, start, vcm, -current, nodes, reference)
    drawn, common, differential = end_state(time, vcm, -current, nodes)
except MeasurementError as error:
    sys.exit(f"{data_name}: {error}")

print(f"{figure} = {settle * 1e6:.3f}")
print(f"end_current_ua = {drawn * 1e6:.3f}")
print(f"end_cm_error_mv = {common * 1e3:.3f}")
print(f"end_differential_mv = {differential * 1e3:.3f}")
