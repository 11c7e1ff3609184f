"""Long runs of the real-number model at the three corners' parameters: spectra and the trim sweep."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.count import ring_frequency, window_count  # noqa: E402
from measure.icarus import STEP, compile_model, model_gain_db, run_model  # noqa: E402
from measure.response import (  # noqa: E402
    MeasurementError, attenuation_db, passband_edge, ripple_db,
)
from measure.spectrum import harmonic_amplitudes  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
CODES = range(16)
TARGET_HZ = 100e3
FREQ = np.geomspace(1.0, 20e6, 731)
JOBS = 2

# test mode as the controller runs it: first clock edge on tm at 10.5 us, 37 edges of kick and wait
CLOCK_HZ = 1e6
FIRST_EDGE = 10.5e-6
TEST_STOP = 1.08e-3

TONES = (1e3, 3e3, 10e3, 30e3)
OUTPUT_MVPP = (50, 100, 150, 200, 250, 300, 350, 400)
SETTLE = 200e-6


def params(corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run make model-params")
    return path


def response(vvp, folder, corner, code):
    return model_gain_db(vvp, params(corner), folder, f"impulse_{corner}_{code}", code, FREQ)


def edge_row(vvp, folder, corner, code):
    gain = response(vvp, folder, corner, code)
    edge = passband_edge(FREQ, gain)
    table, changes = run_model(vvp, params(corner), folder, f"test_{corner}_{code}", "test", code, TEST_STOP,
                               every=10)
    count, span, opened = window_count(changes, FIRST_EDGE, CLOCK_HZ, stop=TEST_STOP)
    ring = ring_frequency(count, span, CLOCK_HZ) if count >= 2 else 0.0
    ring_end = 0.0
    if opened is not None:
        closed = opened + 512 / CLOCK_HZ
        near = (table[:, 0] > closed - 20e-6) & (table[:, 0] <= closed)
        ring_end = 0.5 * np.ptp(table[near, 2]) * 1e3
    return dict(corner=corner, code=code, edge_khz=edge / 1e3, ripple_db=ripple_db(FREQ, gain),
                attenuation_db=attenuation_db(FREQ, gain), count=count, span=span, ring_khz=ring / 1e3,
                ring_end_mv=ring_end, count_per_edge=count / (edge / 1e3))


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def trim(folder, vvp):
    jobs = [(corner, code) for corner in CORNERS for code in CODES]
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda job: edge_row(vvp, folder, *job), jobs))
    write_csv(folder / "trim.csv", rows)

    # A tester trims by count, or by the frequency from count and span, against typical code 8 scaled to 100 kHz.
    typical = next(row for row in rows if row["corner"] == "typical" and row["code"] == 8)
    target_count = typical["count_per_edge"] * TARGET_HZ / 1e3
    target_ring = typical["ring_khz"] / typical["edge_khz"] * TARGET_HZ / 1e3
    summary = []
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        by_edge = min(mine, key=lambda row: abs(row["edge_khz"] - TARGET_HZ / 1e3))
        by_count = min(mine, key=lambda row: (abs(row["count"] - target_count), abs(row["edge_khz"] - TARGET_HZ / 1e3)))
        by_ring = min(mine, key=lambda row: abs(row["ring_khz"] - target_ring))
        ratios = np.array([row["count_per_edge"] for row in mine])
        ring_ratios = np.array([row["ring_khz"] / row["edge_khz"] for row in mine])
        summary.append(dict(
            corner=corner, code_by_edge=by_edge["code"], edge_by_edge_khz=by_edge["edge_khz"],
            code_by_count=by_count["code"], edge_by_count_khz=by_count["edge_khz"],
            code_by_ring=by_ring["code"], edge_by_ring_khz=by_ring["edge_khz"], target_count=target_count,
            count_ratio_spread_pct=100 * (ratios.max() - ratios.min()) / typical["count_per_edge"],
            ring_ratio_spread_pct=100 * (ring_ratios.max() - ring_ratios.min()) / ring_ratios.mean(),
            count_ratio_code8_deviation_pct=100 * (mine[8]["count_per_edge"] / typical["count_per_edge"] - 1),
        ))
    write_csv(folder / "trim_summary.csv", summary)
    for row in rows:
        print(f"{row['corner']:9s} code {row['code']:2d}: edge {row['edge_khz']:8.3f} kHz, ripple "
              f"{row['ripple_db']:.3f} dB, attenuation {row['attenuation_db']:.2f} dB, count {row['count']}, "
              f"span {row['span']}, ring {row['ring_khz']:.3f} kHz, node 2 {row['ring_end_mv']:.1f} mV at window end")
    for row in summary:
        print(", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                        for key, value in row.items()))


def trimmed_code(vvp, folder, corner):
    """The code whose model edge at the corner's own parameters is nearest 100 kHz, and its gain."""
    gains = {code: response(vvp, folder, corner, code) for code in CODES}
    code = min(gains, key=lambda code: abs(passband_edge(FREQ, gains[code]) - TARGET_HZ))
    return code, gains[code]


def spectrum_row(vvp, folder, corner, code, response_db, tone, output_mvpp):
    gain = 10 ** (np.interp(np.log(tone), np.log(FREQ), response_db) / 20)
    amplitude = output_mvpp / 2e3 / gain
    cycles = 2 if tone < 10e3 else 4
    stop = SETTLE + cycles / tone
    every = max(1, int(1 / (tone * STEP * 4096)))
    table, _ = run_model(vvp, params(corner), folder, f"sine_{corner}_{tone:g}_{output_mvpp}", "sine", code,
                         stop + (every + 2) * STEP, record_from=SETTLE - 5e-6, every=every,
                         amplitude=amplitude, frequency=tone)
    harmonics = harmonic_amplitudes(table[:, 0], table[:, 1], tone, SETTLE, cycles, (1, 3, 5))
    return dict(corner=corner, code=code, frequency_hz=tone, output_mvpp=2e3 * harmonics[1],
                input_mvpp=2e3 * amplitude,
                hd3_dbc=20 * np.log10(max(harmonics[3], 1e-30) / harmonics[1]),
                hd5_dbc=20 * np.log10(max(harmonics[5], 1e-30) / harmonics[1]))


def spectra(folder, vvp):
    trimmed = {}
    for corner in CORNERS:
        trimmed[corner] = trimmed_code(vvp, folder, corner)
        print(f"{corner}: code {trimmed[corner][0]}, the model's edge nearest 100 kHz at this corner")
    jobs = [(corner, *trimmed[corner], tone, mvpp) for corner in CORNERS for tone in TONES for mvpp in OUTPUT_MVPP]
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda job: spectrum_row(vvp, folder, *job), jobs))
    write_csv(folder / "spectra.csv", rows)
    for row in rows:
        print(f"{row['corner']:9s} code {row['code']:2d}, {row['frequency_hz'] / 1e3:4g} kHz, "
              f"{row['output_mvpp']:6.1f} mVpp out ({row['input_mvpp']:6.1f} in): "
              f"HD3 {row['hd3_dbc']:7.2f} dBc, HD5 {row['hd5_dbc']:7.2f} dBc")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("spectra", "trim"):
        sys.exit("usage: model_records.py spectra|trim FOLDER")
    folder = (ROOT / sys.argv[2]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_model(folder)
    (spectra if sys.argv[1] == "spectra" else trim)(folder, vvp)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model records: {error}")
