"""Running ngspice for the command benches and reading what it writes."""

import os
import subprocess
from pathlib import Path

import numpy as np

from .response import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (x, [y...])."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasurementError(f"{path.name} line {number} is not numeric") from None
    if not rows:
        raise MeasurementError(f"{path.name} is empty")
    width = 2 * columns
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path.name} does not hold {columns} vectors")
    table = np.array(rows)
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_deck(name, body, timeout=1800):
    """Write and run one deck in the work folder; return its log text."""
    folder = work_dir()
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    log = folder / f"{name}.log"
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout
    )
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed on {name}: {' | '.join(bad[:5]) or result.returncode}")
    return text
