"""Differential output noise from 1 Hz to 100 kHz at the trimmed code."""

from collections import defaultdict

from common import corner, emit, load_filter, save_curve, set_conditions, trim_search
from measure.response import MeasurementError
from measure.spectrum import integrated_noise

LOW, HIGH = 1.0, 100e3


def device_totals(names):
    """Per-device totals: the names that have components (name_thermal, name.id) below them."""
    parts = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    prefixes = {name for name in parts for other in parts if other.startswith((name + "_", name + "."))}
    return sorted(prefixes)


def cell_of(device):
    """The instance path below the filter top, as xg_in or xcmfb1."""
    path = device.replace("onoise.m.", "").replace("onoise_r.", "").replace("onoise_", "").split(".")
    for skip in ("xdut", "xcore"):
        if path and path[0] == skip:
            path = path[1:]
    return path[0] if len(path) > 1 else "bench"


simulator = load_filter("vsig sig 0 dc 0 ac 1")
code, _ = trim_search(simulator)

vdd, temp = corner()
set_conditions(simulator, vdd, temp, code=code)
simulator.command(f"noise v(outp,outn) vsig dec 40 {LOW / 2:g} {2 * HIGH:g} 1")
plot = next((name for name in simulator.plot_names() if name.startswith("noise")
             and "onoise_spectrum" in simulator.vector_names(name)), None)
if plot is None:
    raise MeasurementError("the noise analysis left no spectrum")
freq = simulator.vector(f"{plot}.frequency").real
spectrum = simulator.vector(f"{plot}.onoise_spectrum").real
total = integrated_noise(freq, spectrum, LOW, HIGH)
save_curve("noise_density.csv", ["frequency_hz", "density_v_per_rthz", "code"],
           ([f"{f:.6g}", f"{d:.6g}", code] for f, d in zip(freq, spectrum)))

# each device's share of the output noise power, and the sum by cell
shares = {}
for device in device_totals(simulator.vector_names(plot)):
    density = simulator.vector(f"{plot}.{device}").real
    shares[device] = integrated_noise(freq, density, LOW, HIGH) ** 2
accounted = sum(shares.values()) / total ** 2
cells = defaultdict(float)
for device, power in shares.items():
    cells[cell_of(device)] += power
for device, power in sorted(shares.items(), key=lambda item: -item[1])[:20]:
    print(f"share {100 * power / total ** 2:6.2f} %  {device}")
for cell, power in sorted(cells.items(), key=lambda item: -item[1]):
    print(f"cell share {100 * power / total ** 2:6.2f} %  {cell}")
print(f"trim code {code}, device shares add up to {100 * accounted:.1f} % of the total")

emit(noise_uvrms=total * 1e6)
