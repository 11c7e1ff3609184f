"""Negative conductance of the kick source and the amplitude where it limits, from kick_curve.txt."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.conductance import limit_amplitude, small_signal  # noqa: E402
from measure.spice import read_wrdata  # noqa: E402

voltage, (current,) = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "kick_curve.txt", 1)
print(f"conductance_us = {small_signal(voltage, current) * 1e6:.4f}")
print(f"limit_amplitude_mv = {limit_amplitude(voltage, current) * 1e3:.2f}")
