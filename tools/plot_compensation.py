"""Response near the edge with and without the excess-phase capacitors, from compensation runs.

Usage: python3 tools/plot_compensation.py OUT.png RUN_FOLDER [RUN_FOLDER ...]
Each folder holds the compensation.txt that bench/compensation.py wrote at one corner: the filter on
the extracted cell, without the capacitors, and with them at their drawn junctions.
"""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(out, folders):
    figure, (axis, difference) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.8), dpi=100,
                                              gridspec_kw={"height_ratios": [2, 1]})
    for folder in folders:
        path = Path(folder) / "compensation.txt"
        label = Path(folder).name
        freq, with_caps, without_caps, true_caps = np.loadtxt(path, unpack=True)
        without = without_caps - without_caps[0]
        line, = axis.plot(freq / 1e3, with_caps - with_caps[0], label=f"{label}, with, as extracted")
        axis.plot(freq / 1e3, true_caps - true_caps[0], ":", color=line.get_color(),
                  label=f"{label}, with, drawn junctions")
        axis.plot(freq / 1e3, without, "--", color=line.get_color(), label=f"{label}, without")
        difference.plot(freq / 1e3, (with_caps - with_caps[0]) - without, color=line.get_color(),
                        label=f"{label}, as extracted")
        difference.plot(freq / 1e3, (true_caps - true_caps[0]) - without, ":", color=line.get_color(),
                        label=f"{label}, drawn junctions")
    axis.set_xlim(20, 130)
    axis.set_ylim(-1.5, 0.25)
    axis.set_xscale("log")
    axis.set_ylabel("gain re DC (dB)")
    axis.axhline(-0.5, color="grey", linewidth=0.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    difference.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    difference.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    difference.set_xticks([20, 30, 50, 70, 100, 130])
    difference.set_xlabel("frequency (kHz)")
    difference.set_ylabel("with - without (dB)")
    difference.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])
