"""Differential output noise from 1 Hz to 100 kHz at the trimmed code."""

from collections import defaultdict

import numpy as np

from common import corner, emit, load_filter, set_conditions, trim_search
from measure.spectrum import integrated_noise

LOW, HIGH = 1.0, 100e3

simulator = load_filter("vsig sig 0 dc 0 ac 1")
code, _ = trim_search(simulator)

vdd, temp = corner()
set_conditions(simulator, vdd, temp, code=code)
simulator.command(f"noise v(outp,outn) vsig dec 40 {LOW / 2:g} {2 * HIGH:g}")
simulator.command("setplot noise1")
freq = simulator.vector("frequency").real
total = integrated_noise(freq, simulator.vector("onoise_spectrum").real, LOW, HIGH)

# each device's share of the output noise power, grouped by cell
shares = defaultdict(float)
names = simulator.vector_names("noise1")
for name in names:
    if not name.startswith("onoise_") or name == "onoise_spectrum":
        continue
    density = simulator.vector(name).real
    part = integrated_noise(freq, np.sqrt(np.abs(density)), LOW, HIGH) if density.min() >= 0 else 0.0
    device = name[len("onoise_"):]
    shares[device] += part ** 2
ranked = sorted(shares.items(), key=lambda item: -item[1])
for device, power in ranked[:15]:
    print(f"share {100 * power / total ** 2:6.2f} %  {device}")
cells = defaultdict(float)
for device, power in shares.items():
    parts = device.split(".")
    cells[parts[1] if len(parts) > 2 else parts[0]] += power
for cell, power in sorted(cells.items(), key=lambda item: -item[1]):
    print(f"cell share {100 * power / total ** 2:6.2f} %  {cell}")

print(f"trim code {code}")
emit(noise_uvrms=total * 1e6)
