"""Write doc/montecarlo.rst from the run folders of `make montecarlo`.

Usage: python3 tools/montecarlo_table.py [RUN_FOLDER ...] [--config CONFIG] [--out FILE]
"""

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.phase import phase_and_delay, read_phase  # noqa: E402
from measure.response import MeasurementError  # noqa: E402

PHASE_HZ = [1e3, 10e3, 20e3, 50e3]
PHASE_BENCH = "trim"

# signoff's own limit for a run when the bench sets no minutes
DEFAULT_MINUTES = 30

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(r"(?i)\berror\b|\bfailed\b|too small|not finished|killed|no convergence")
LOG_ORDER = {"run.log": 0, "command.log": 1, "post.log": 2}
TREES = {"clean": "", "modified": " with uncommitted changes"}
GROUP_LINE = re.compile(r"^(\S+) (\S+) mismatch: (?:(\d+) of (\d+) runs failed)?")


class InputError(Exception):
    """A run folder or configuration that cannot be read as a record."""


@dataclass
class Figure:
    name: str
    sense: str = ""
    limit: float = None
    unit: str = ""


@dataclass
class Sample:
    seed: int
    folder: Path
    values: dict = field(default_factory=dict)
    reason: str = ""
    seconds: float = 0.0


@dataclass
class Run:
    bench: str
    corner: str
    samples: int
    part: dict = None
    folder: Path = None
    nominal: Sample = None
    found: list = field(default_factory=list)
    failed_by_signoff: int = 0


def show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# configuration

def load_config(path, seen=()):
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise InputError(f"{path} includes itself")
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"configuration {path}: {error}") from None
    rows, benches = [], {}
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = load_config(include, (*seen, path))
        rows += more_rows
        benches |= more_benches
    rows += text.get("spec", [])
    benches |= {bench["name"]: bench for bench in text.get("bench", [])}
    return rows, benches


def recorded_figures(rows):
    """{bench: [Figure]} of every row with samples, in the order of the configuration."""
    figures = {}
    for row in rows:
        if not row.get("samples"):
            continue
        bench, _, name = row["figure"].rpartition(".")
        sense = "max" if "max" in row else "min" if "min" in row else ""
        figure = Figure(name.lower(), sense, row.get(sense), row.get("unit", ""))
        known = {each.name: each for each in figures.setdefault(bench, [])}
        if figure.name not in known:
            figures[bench].append(figure)
        elif figure.sense and not known[figure.name].sense:
            known[figure.name].sense, known[figure.name].limit = figure.sense, figure.limit
        elif figure.sense and figure.sense != known[figure.name].sense:
            raise InputError(f"rows on {row['figure']} disagree on whether it must stay low or high")
    return figures


# run folder

def read_run_file(folder):
    path = folder / "run.txt"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    run = {"folder": folder, "runs": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, rest = line.partition(" ")
        if key == "run":
            words = rest.split()
            if len(words) != 3 or not words[2].isdigit() or int(words[2]) < 2:
                raise InputError(f"{path}:{number}: a run line is 'run BENCH CORNER SAMPLES'")
            run["runs"].append(Run(words[0], words[1], int(words[2]), run))
        elif key in ("started", "ended", "commit", "tree", "config", "seed", "jobs") and rest and key not in run:
            run[key] = rest.strip()
        else:
            raise InputError(f"{path}:{number}: cannot read {line!r}")
    missing = [key for key in ("started", "ended", "commit", "tree", "config", "seed", "jobs") if key not in run]
    if missing or not run["runs"]:
        raise InputError(f"{path} lacks {', '.join(missing) or 'run lines'}; did the run finish?")
    if run["tree"] not in TREES:
        raise InputError(f"{path}: tree is {run['tree']!r}, not clean or modified")
    if not re.fullmatch(r"[0-9a-f]{40}", run["commit"]):
        raise InputError(f"{path}: commit {run['commit']!r} is not a full hash")
    for key in ("started", "ended"):
        if not re.fullmatch(r"\d{4}-\d\d-\d\d \d\d:\d\d UTC", run[key]):
            raise InputError(f"{path}: {key} {run[key]!r} is not a UTC time")
    return run


def read_logs(folder):
    """Figures printed in a run's logs, the logs' text, the logs in the order written, and the run's seconds."""
    logs = sorted(folder.glob("*.log"), key=lambda log: (LOG_ORDER.get(log.name, len(LOG_ORDER)), log.name))
    if not logs:
        return {}, "", "", 0.0
    values, text = {}, {}
    for log in logs:
        text[log] = log.read_text(errors="replace")
        for line in text[log].splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    values[match[1].lower()] = float(match[2])
                except ValueError:
                    values[match[1].lower()] = math.nan
    started = min((path.stat().st_mtime for path in folder.glob("*.log.cmd")), default=None)
    ended = max(path.stat().st_mtime for path in logs)
    seconds = max(ended - started, 0.0) if started is not None else 0.0
    return values, text, logs, seconds


def failure_reason(texts, logs, seconds, minutes):
    """Why a run printed no figure, in one line, from its logs."""
    if seconds >= 0.98 * minutes * 60:
        return f"stopped by the bench's limit of {minutes:g} minutes a run"
    last_log = logs[-1]
    for log in reversed(logs):
        lines = [line.strip() for line in texts[log].splitlines() if line.strip()]
        if "Traceback" in texts[log] and lines:
            return f"{lines[-1][:200]} ({show(log)})"
        trouble = [line for line in lines if TROUBLE.search(line)]
        if trouble:
            return f"{trouble[-1][:200]} ({show(log)})"
    lines = [line.strip() for line in texts[last_log].splitlines() if line.strip()]
    return f"no figure; the log ends with {lines[-1][:160]!r} ({show(last_log)})" if lines else \
        f"no figure; {show(last_log)} is empty"


def read_sample(folder, seed, figures, minutes):
    values, texts, logs, seconds = read_logs(folder)
    sample = Sample(seed, folder, seconds=seconds)
    if not logs:
        sample.reason = f"no log in {show(folder)}"
        return sample
    sample.values = {figure.name: values[figure.name] for figure in figures
                     if figure.name in values and math.isfinite(values[figure.name])}
    missing = [figure.name for figure in figures if figure.name not in sample.values]
    if missing:
        sample.reason = failure_reason(texts, logs, seconds, minutes)
        if sample.values:
            sample.reason = f"no {', '.join(missing)}: {sample.reason}"
    return sample


def check_values_file(folder, run):
    """signoff writes values.csv once the whole run is through, so it must be there and readable."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"{path} is missing: signoff did not finish the {run.bench} run at {run.corner}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise InputError(f"{path} does not start with signoff's header")
        for number, entry in enumerate(reader, 2):
            if len(entry) != 5:
                raise InputError(f"{path}:{number}: expected 5 fields, found {len(entry)}")
            try:
                float(entry[2])
            except ValueError:
                raise InputError(f"{path}:{number}: value {entry[2]!r} is not a number") from None


def read_group_line(path, run):
    """Failed runs of the mismatch group, as signoff counted them in the run's own log."""
    if not path.is_file():
        raise InputError(f"{path} is missing")
    for line in path.read_text(errors="replace").splitlines():
        match = GROUP_LINE.match(line)
        if match and (match[1], match[2]) == (run.bench, run.corner):
            return int(match[3] or 0)
    raise InputError(f"{path} has no line for the {run.bench} samples at {run.corner}")


def read_run(run, figures, minutes):
    base = run.part["folder"]
    run.folder = base / f"{run.bench}.{run.corner}"
    status = base / f"{run.bench}.{run.corner}.status"
    if not status.is_file() or status.read_text().strip() not in ("0", "1"):
        raise InputError(f"{status} is missing or holds no exit code of a finished signoff sim")
    check_values_file(run.folder, run)
    run.failed_by_signoff = read_group_line(base / f"{run.bench}.{run.corner}.log", run)

    runs = run.folder / "spec" / run.bench
    folders = {}
    for path in runs.glob(f"{run.corner}_sample_*"):
        seed = path.name.rpartition("_")[2]
        if not seed.isdigit():
            raise InputError(f"{path} is not a sample's folder")
        folders[int(seed)] = path
    if len(folders) != run.samples:
        raise InputError(f"{runs} holds {len(folders)} samples at {run.corner}, and run.txt asks for {run.samples}")
    run.found = [read_sample(folders[seed], seed, figures, minutes) for seed in sorted(folders)]
    if (runs / run.corner).is_dir():
        run.nominal = read_sample(runs / run.corner, 0, figures, minutes)
    return run


def phases(run):
    """{(frequency, 'phase' or 'delay'): {seed: value}}, and the nominal run's values."""
    spread, nominal = {}, {}
    for sample in [*run.found, *([run.nominal] if run.nominal else [])]:
        if sample.reason:
            continue
        path = sample.folder / "trim_response.csv"
        try:
            phase, delay = phase_and_delay(*read_phase(path), PHASE_HZ)
        except MeasurementError as error:
            raise InputError(f"{show(path)}: {error}") from None
        for frequency, one_phase, one_delay in zip(PHASE_HZ, phase, delay):
            for kind, value in (("phase", one_phase), ("delay", one_delay)):
                if sample is run.nominal:
                    nominal[frequency, kind] = value
                else:
                    spread.setdefault((frequency, kind), {})[sample.seed] = value
    return spread, nominal


# statistics

def summary(values, sense=""):
    """(count, mean, sigma, worst, least, greatest) of a list; sigma needs two values, worst a sense."""
    values = list(values)
    if any(not math.isfinite(value) for value in values):
        raise InputError("a figure is not finite")
    if not values:
        return 0, None, None, None, None, None
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else None
    worst = max(values) if sense == "max" else min(values) if sense == "min" else None
    return len(values), mean, sigma, worst, min(values), max(values)


def outside(figure, value):
    if figure.limit is None:
        return False
    return value > figure.limit if figure.sense == "max" else value < figure.limit


# document

def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [*lines, rule]


def write(out, parts, runs, figures, phase_tables):
    first = parts[0]
    named = " and ".join(f"{show(part['folder'])} (started {part['started']}, ended {part['ended']})" for part in parts)
    changed = " with uncommitted changes" if any(part["tree"] == "modified" for part in parts) else ""
    lines = [
        f".. generated by tools/montecarlo_table.py from {named} at commit {first['commit']}{changed}; do not edit",
        "",
        "Spread over mismatch",
        "====================",
        "",
        f"These figures come from ``make montecarlo`` on {first['config']}, which runs each bench below at one "
        f"corner with the kit's mismatch models (``signoff sim --seed {first['seed']}``), and each sample is "
        f"named below by its seed. The run started at {parts[0]['started']} and ended at {parts[-1]['ended']}"
        + f", in {len(parts)} parts" * (len(parts) > 1) + ". "
        "Each sample is a whole-filter run with the drawn transconductor, extracted, in all seven places. "
        "Sigma is the sample standard deviation, and the worst value is the largest for a figure with an "
        "upper limit and the least for one with a lower limit. The nominal value is the run without mismatch "
        "at the same corner, where the bench has one.",
        "",
        "Figures",
        "-------",
        "",
    ]
    header = ["Bench", "Figure", "Unit", "Corner", "Samples", "Nominal", "Mean", "Sigma", "Worst", "Least",
              "Greatest", "Limit"]
    rows = []
    for run in runs:
        for figure in figures[run.bench]:
            count, mean, sigma, worst, least, greatest = summary(
                [sample.values[figure.name] for sample in run.found if figure.name in sample.values], figure.sense)
            nominal = run.nominal.values.get(figure.name) if run.nominal else None
            limit = "" if figure.limit is None else f"{'<=' if figure.sense == 'max' else '>='} {figure.limit:g}"
            rows.append([run.bench, figure.name, figure.unit or "-", run.corner, f"{count} of {run.samples}",
                         number(nominal), number(mean), number(sigma, 3), number(worst), number(least),
                         number(greatest), limit])
    lines += simple_table(header, rows)

    if phase_tables:
        lines += [
            "",
            "Phase and group delay",
            "---------------------",
            "",
            "Differential phase from the inputs to the outputs and group delay (-d phase / d omega) at the trimmed "
            "code, at each corner's own supply and temperature, from each sample's trim_response.csv. The phase "
            "is unwrapped from 1 Hz.",
            "",
        ]
        header = ["Corner", "Frequency (kHz)", "Quantity", "Samples", "Nominal", "Mean", "Sigma", "Least",
                  "Greatest"]
        rows = []
        for run, (spread, nominal) in phase_tables:
            for frequency in PHASE_HZ:
                for kind, label in (("phase", "phase (deg)"), ("delay", "delay (us)")):
                    found = spread.get((frequency, kind), {})
                    count, mean, sigma, _, least, greatest = summary(found.values())
                    rows.append([run.corner, f"{frequency / 1e3:g}", label, f"{count} of {run.samples}",
                                 number(nominal.get((frequency, kind))), number(mean), number(sigma, 3),
                                 number(least), number(greatest)])
        lines += simple_table(header, rows)

    lines += ["", "Samples without a figure or outside a limit", "-------------------------------------------", ""]
    listed = []
    for run in runs:
        for sample in run.found:
            if sample.reason:
                listed.append(f"- {run.bench} at {run.corner}, seed {sample.seed}: {sample.reason}")
            for figure in figures[run.bench]:
                value = sample.values.get(figure.name)
                if value is not None and outside(figure, value):
                    listed.append(f"- {run.bench} at {run.corner}, seed {sample.seed}: {figure.name} is "
                                  f"{value:.4g} {figure.unit}, outside {figure.limit:g} {figure.unit}".rstrip())
    lines += listed or ["Every sample gave every figure within its limit."]

    lines += [
        "",
        "Run times",
        "---------",
        "",
        "Each run is one bench on one ngspice thread, timed from its start to the last write of its logs; a "
        "count run away from the nominal typical part simulates its typical reference beside it, in a second "
        "process, so its time counts one of the two. "
        "The runs of each line shared the cores given.",
        "",
    ]
    header = ["Bench", "Corner", "Cores", "Runs", "Failed (signoff)", "Mean (s)", "Longest (s)", "Total (min)"]
    rows = []
    for run in runs:
        times = [sample.seconds for sample in [*run.found, *([run.nominal] if run.nominal else [])]]
        rows.append([run.bench, run.corner, run.part["jobs"], str(len(times)), str(run.failed_by_signoff),
                     f"{statistics.fmean(times):.0f}", f"{max(times):.0f}", f"{sum(times) / 60:.1f}"])
    lines += simple_table(header, rows)
    total = sum(sample.seconds for run in runs for sample in [*run.found, *([run.nominal] if run.nominal else [])])
    lines += ["", f"The runs took {total / 3600:.2f} hours of run time in all, each on one core, with the count "
              "runs' second processes not counted."]

    disagree = [run for run in runs if run.failed_by_signoff != sum(1 for sample in run.found if sample.reason)]
    if disagree:
        lines += ["", "signoff counted a different number of failed runs from the samples without a figure here: "
                  + ", ".join(f"{run.bench} at {run.corner}" for run in disagree)
                  + ". signoff also sets aside a run whose log holds an ngspice warning that voids it, so its "
                  "figures are in the table above. Each line's own log names the first such run."]
    out.write_text("\n".join(lines) + "\n")


def read_parts(folders):
    """The run files of one record, which may have been run in parts."""
    parts = [read_run_file(Path(folder).resolve()) for folder in folders]
    for key in ("commit", "config", "seed"):
        if len({part[key] for part in parts}) > 1:
            raise InputError(f"the run folders differ in their {key}")
    runs = [run for part in parts for run in part["runs"]]
    seen = set()
    for run in runs:
        if (run.bench, run.corner) in seen:
            raise InputError(f"{run.bench} at {run.corner} is in more than one run folder")
        seen.add((run.bench, run.corner))
    return parts, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="*", default=[str(ROOT / "build" / "montecarlo")], metavar="RUN_FOLDER")
    parser.add_argument("--config", help="the configuration of the run, by default the one that run.txt names")
    parser.add_argument("--out", default=str(ROOT / "doc" / "montecarlo.rst"))
    args = parser.parse_args(argv)
    try:
        parts, runs = read_parts(args.runs)
        rows, benches = load_config(args.config or parts[0]["config"])
        figures = recorded_figures(rows)
        for run in runs:
            if run.bench not in figures:
                raise InputError(f"no row with samples in the configuration records bench {run.bench}")
            read_run(run, figures[run.bench], benches.get(run.bench, {}).get("minutes", DEFAULT_MINUTES))
        phase_tables = [(run, phases(run)) for run in runs if run.bench == PHASE_BENCH]
        write(Path(args.out), parts, runs, figures, phase_tables)
    except InputError as error:
        sys.exit(f"montecarlo_table: {error}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
