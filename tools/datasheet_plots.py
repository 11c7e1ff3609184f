"""The datasheet's plots, from a signoff build folder and the model's records."""

import argparse
import csv
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
PLOTS = ["response", "edge", "hd3", "noise", "count"]
LARGEST_BYTES = 100_000

# model records, as made by make model-trim and make model-spectra
MODEL_TRIM = "trim.csv"
MODEL_SPECTRA = "spectra.csv"
HD3_FREQUENCY_HZ = 10e3


class InputError(Exception):
    pass


def read_table(path, columns, made_by):
    """Rows of a CSV file as a dict of float arrays, plus its text columns."""
    if not path.is_file():
        raise InputError(f"{path} is missing ({made_by})")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise InputError(f"{path} has no rows ({made_by})")
    absent = [name for name in columns if name not in rows[0]]
    if absent:
        raise InputError(f"{path} has no column {', '.join(absent)}")
    table = {}
    for name in rows[0]:
        try:
            table[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError):
            if name in columns and name != "corner":
                raise InputError(f"{path}: column {name} holds a value that is not a number") from None
            table[name] = np.array([row[name] for row in rows])
            continue
        if not np.all(np.isfinite(table[name])):
            raise InputError(f"{path}: column {name} holds a value that is not finite")
    return table


def bench_tables(signoff, bench, name, columns, corners):
    """One CSV file a corner from a bench's run folders, with the paths read."""
    paths = [signoff / "spec" / bench / corner / name for corner in corners]
    tables = [read_table(path, columns, f"written by the {bench} bench") for path in paths]
    return list(zip(corners, tables)), paths


def stamp(paths):
    newest = max(path.stat().st_mtime for path in paths)
    return datetime.fromtimestamp(newest, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def new_figure():
    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axis.grid(True, which="both", linewidth=0.3)
    return figure, axis


def save(figure, out, source):
    figure.text(0.995, 0.005, source, fontsize=6, color="grey", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)
    size = out.stat().st_size
    if size > LARGEST_BYTES:
        out.unlink()
        raise InputError(f"{out} is {size} bytes, more than {LARGEST_BYTES}")
    print(f"wrote {out} ({size} bytes)")


def transistor_source(signoff, paths, corners):
    return f"transistors, {signoff}, {', '.join(corners)}, files of {stamp(paths)}"


def model_source(model, paths, corners):
    return f"real-number model, {model}, {', '.join(corners)}, files of {stamp(paths)}"


# magnitude response at the trimmed code
def plot_response(signoff, model, corners, out):
    figure, axis = new_figure()
    tables, paths = bench_tables(signoff, "trim", "trim_response.csv", ["frequency_hz", "gain_db", "code"], corners)
    for corner, data in tables:
        code = int(data["code"][0])
        axis.semilogx(data["frequency_hz"] / 1e3, data["gain_db"], color=COLOURS[corner],
                      label=f"{corner}, code {code}")
    axis.axvline(100, color="grey", linewidth=0.6)
    axis.axvline(300, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlim(1, 3000)
    axis.set_ylim(-80, 0)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("differential gain (dB)")
    axis.legend(fontsize=8)
    save(figure, out, transistor_source(signoff, paths, corners))


# passband edge against trim code
def plot_edge(signoff, model, corners, out):
    figure, axis = new_figure()
    tables, paths = bench_tables(signoff, "trim", "trim_edges.csv", ["code", "edge_hz"], corners)
    for corner, data in tables:
        axis.plot(data["code"], data["edge_hz"] / 1e3, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, transistors")
    sources = [transistor_source(signoff, paths, corners)]

    # The model's sweep is added when its records exist, since the trim bench alone makes this plot.
    records = model / MODEL_TRIM
    if records.is_file():
        data = read_table(records, ["corner", "code", "edge_khz"], "made by make model-trim")
        for corner in corners:
            chosen = data["corner"] == corner
            if not chosen.any():
                raise InputError(f"{records} has no rows for {corner}")
            axis.plot(data["code"][chosen], data["edge_khz"][chosen], "x--", markersize=4,
                      color=COLOURS[corner], label=f"{corner}, model")
        sources.append(f"model {stamp([records])}")
    axis.axhspan(95, 105, color="grey", alpha=0.15, linewidth=0)
    axis.set_xticks(range(16))
    axis.set_xlabel("trim code")
    axis.set_ylabel("passband edge (kHz)")
    axis.legend(fontsize=7)
    save(figure, out, "; ".join(sources))


# HD3 against output amplitude at 10 kHz
def plot_hd3(signoff, model, corners, out):
    figure, axis = new_figure()
    path = model / MODEL_SPECTRA
    data = read_table(path, ["corner", "frequency_hz", "output_mvpp", "hd3_dbc"], "made by make model-spectra")
    for corner in corners:
        chosen = (data["corner"] == corner) & np.isclose(data["frequency_hz"], HD3_FREQUENCY_HZ)
        if not chosen.any():
            raise InputError(f"{path} has no rows for {corner} at {HD3_FREQUENCY_HZ / 1e3:g} kHz")
        order = np.argsort(data["output_mvpp"][chosen])
        axis.plot(data["output_mvpp"][chosen][order], data["hd3_dbc"][chosen][order], "o-",
                  markersize=3, color=COLOURS[corner], label=corner)
    axis.axhline(-40, color="grey", linewidth=0.6)
    axis.axvline(200, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel(f"differential output (mVpp), {HD3_FREQUENCY_HZ / 1e3:g} kHz")
    axis.set_ylabel("HD3 (dBc)")
    axis.legend(fontsize=8)
    save(figure, out, model_source(model, [path], corners))


# output noise density at the trimmed code
def plot_noise(signoff, model, corners, out):
    figure, axis = new_figure()
    tables, paths = bench_tables(signoff, "noise", "noise_density.csv",
                                 ["frequency_hz", "density_v_per_rthz", "code"], corners)
    for corner, data in tables:
        code = int(data["code"][0])
        axis.loglog(data["frequency_hz"], data["density_v_per_rthz"] * 1e9, color=COLOURS[corner],
                    label=f"{corner}, code {code}")
    axis.axvline(100e3, color="grey", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/rtHz)")
    axis.legend(fontsize=8)
    save(figure, out, transistor_source(signoff, paths, corners))


# test-mode count against the edge over the trim codes
def plot_count(signoff, model, corners, out):
    figure, axis = new_figure()
    path = model / MODEL_TRIM
    data = read_table(path, ["corner", "code", "edge_khz", "count"], "made by make model-trim")
    for corner in corners:
        chosen = data["corner"] == corner
        if not chosen.any():
            raise InputError(f"{path} has no rows for {corner}")
        axis.plot(data["edge_khz"][chosen], data["count"][chosen], "o", markersize=4,
                  color=COLOURS[corner], label=corner)
    axis.axvline(100, color="grey", linewidth=0.6)
    axis.set_xlabel("passband edge (kHz)")
    axis.set_ylabel("test-mode count")
    axis.legend(fontsize=8)
    save(figure, out, model_source(model, [path], corners))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff", type=Path, help="signoff build folder, such as build/signoff/jullowpass")
    parser.add_argument("model", type=Path, help="model records folder, such as build/model")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    options = parser.parse_args()

    makers = {"response": plot_response, "edge": plot_edge, "hd3": plot_hd3, "noise": plot_noise,
              "count": plot_count}
    failed = []
    for name in options.only:
        out = options.out / f"datasheet_{name}.png"
        try:
            makers[name](options.signoff, options.model, options.corners, out)
        except InputError as error:
            plt.close("all")
            failed.append(name)
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"datasheet_plots: no plot made for {', '.join(failed)}")


if __name__ == "__main__":
    main()
