"""Report of a Monte Carlo run of the ota_offset bench: samples, mean, sigma, 3 sigma and the seeds."""

import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mirscap.numbers import finite, three_sigma_ends, worse_end

# values.csv keeps only the row's two bounds, so the samples come from each run's log and the seeds from
# each run's deck, and the bounds must follow from the samples.
ROW = "ota_offset"
BENCH = "ota_offset"
FIGURE = "offset_mv"
CORNER = "tt"
UNIT = "mV"
COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^{FIGURE} = ({NUMBER})\s*$")
SEED_LINE = re.compile(r"^\.option\s+seed=(\d+)\b", re.I)
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b")


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    samples: list          # offset_mv of each sample, in sample order
    seeds: list            # .option seed of each sample's deck
    bounds: tuple          # mean - 3 sigma and mean + 3 sigma as values.csv gives them
    netlist: str           # schematic or layout

    @property
    def mean(self):
        return statistics.fmean(self.samples)

    @property
    def sigma(self):
        return statistics.stdev(self.samples)

    def first(self, count):
        """Samples 1 to count of this run, with the bounds of those samples alone."""
        if not 2 <= count <= len(self.samples):
            raise ReportError(f"samples 1 to {count} asked for, of a run of {len(self.samples)}")
        samples = self.samples[:count]
        return replace(self, samples=samples, seeds=self.seeds[:count], bounds=three_sigma_ends(samples))


def _number(text, what):
    return finite(text, what, ReportError)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None


# VALUES.CSV

def read_bounds(path, samples):
    """The row's two 3-sigma bounds at tt, which must be of the number of samples asked for."""
    text = _read(path)
    try:
        reader = csv.DictReader(text.splitlines())
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}: no column {', '.join(missing)}")
        rows = [row for row in reader if row["row"] == ROW]
    except csv.Error as error:
        raise ReportError(f"{path}: not a CSV file ({error})") from None

    bounds, netlists = [], set()
    for row in rows:
        match = WHERE.match(row["where"] or "")
        if not match:
            raise ReportError(f"{path}: {ROW} at {row['where']!r}, not '<corner>, 3sigma of <N> samples'")
        if match.group(1) != CORNER:
            continue
        if int(match.group(2)) != samples:
            raise ReportError(f"{path}: {ROW} at {CORNER} is of {match.group(2)} samples, not the {samples} asked for")
        if row["unit"] != UNIT:
            raise ReportError(f"{path}: {ROW} in {row['unit']!r}, not {UNIT}")
        bounds.append(_number(row["value"], f"{path}: {ROW} value"))
        netlists.add(row["netlist"])
    if len(bounds) != 2:
        raise ReportError(f"{path}: {len(bounds)} {ROW} values at {CORNER}, not the two 3-sigma bounds")
    if len(netlists) != 1:
        raise ReportError(f"{path}: the {ROW} bounds are of different netlists {sorted(netlists)}")
    return (min(bounds), max(bounds)), netlists.pop()


# SAMPLE RUNS

def read_samples(folder, samples):
    """offset_mv and the seed of each tt sample run, which must be samples 1 to N and no other."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"{folder}: no run folders of the {BENCH} bench")
    runs = {}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if match and entry.is_dir():
            runs[int(match.group(1))] = entry
    if sorted(runs) != list(range(1, samples + 1)):
        raise ReportError(f"{folder}: {len(runs)} {CORNER} sample runs, not samples 1 to {samples}")

    values, seeds = [], []
    for number in sorted(runs):
        values.append(_value(runs[number] / "run.log"))
        seeds.append(_seed(runs[number] / "run.sp"))
    if len(set(seeds)) != len(seeds):
        raise ReportError(f"{folder}: two sample runs have one seed, so they are one draw")
    return values, seeds


def _value(log):
    lines = _read(log).splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.match(line)]
    if errors:
        raise ReportError(f"{log}: ngspice printed {errors[0]!r}, so the run is void")
    found = [line for line in lines if line.startswith(FIGURE)]
    if len(found) != 1:
        raise ReportError(f"{log}: {len(found)} {FIGURE} lines, not one")
    match = VALUE_LINE.match(found[0])
    if not match:
        raise ReportError(f"{log}: unreadable figure {found[0]!r}")
    return _number(match.group(1), f"{log}: {FIGURE}")


def _seed(deck):
    found = [match.group(1) for match in map(SEED_LINE.match, _read(deck).splitlines()) if match]
    if len(found) != 1:
        raise ReportError(f"{deck}: {len(found)} .option seed lines, not one")
    return int(found[0])


# THE RUN

def read_run(folder, samples):
    """Every sample of a signoff sim folder of the bench, checked against the bounds that signoff wrote."""
    if samples < 2:
        raise ReportError(f"a spread needs 2 samples or more, not {samples}")
    folder = Path(folder)
    bounds, netlist = read_bounds(folder / "spec" / "values.csv", samples)
    values, seeds = read_samples(folder / "spec" / BENCH, samples)
    run = Run(values, seeds, bounds, netlist)
    if run.sigma <= 0:
        raise ReportError(f"{folder}: every sample gives {run.mean} {UNIT}, so mismatch was off")
    for bound, expected in zip(bounds, three_sigma_ends(values)):
        if not math.isclose(bound, expected, rel_tol=1e-9, abs_tol=1e-9):
            raise ReportError(f"{folder}: bound {bound} {UNIT} of values.csv does not follow from the sample runs "
                              f"({expected:.10g} {UNIT}), so they are not of one run")
    return run


def ranges(numbers):
    """1-30, 41 for [1, ..., 30, 41]."""
    numbers, parts, start = sorted(numbers), [], None
    for index, number in enumerate(numbers):
        if start is None:
            start = number
        if index + 1 == len(numbers) or numbers[index + 1] != number + 1:
            parts.append(f"{start}" if start == number else f"{start}-{number}")
            start = None
    return ", ".join(parts)


# REPORT

def hand_model_sigma():
    """One-sigma input offset of the OTA hand model at tt, mV. Its figure is 3 sigma at the integrator input,
    which at code 0 has the factor (4 + 0)/(4 + 0) = 1, so it is the OTA's own."""
    from mirscap.model import ota
    return ota.evaluate(ota.read_sizes(), CORNER).offset_mv[0] / 3


def report(run, folder, command, model_sigma=None, first=None):
    """The note of a run; first, a run of its first samples (Run.first), adds a line of its own."""
    parts = [run] if first is None else [first, run]
    lines = [
        "# OTA input-referred offset, long Monte Carlo",
        "",
        f"Written by benches/offset_report.py from {folder}; `make mc` writes it again. The bench is",
        "benches/ota_offset.sp: the OTA in a DC servo that sets its differential input for zero differential",
        "output, with the summing nodes at VCMI and an ideal common-mode sense holding the outputs at VCM. The",
        "offset is V(INP) - V(INN) of that input, one value a sample.",
        "",
        f"Command: `{command}`",
        "",
        f"| corner | netlist | samples | seeds | mean ({UNIT}) | sigma ({UNIT}) | 3 sigma ({UNIT}) | mean - 3 sigma "
        f"| mean + 3 sigma | worse end | least | greatest |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for part in parts:
        low, high = part.bounds
        lines.append(f"| {CORNER} | {part.netlist} | {len(part.samples)} | {ranges(part.seeds)} | {part.mean:.4f} "
                     f"| {part.sigma:.4f} | {3 * part.sigma:.4f} | {low:.4f} | {high:.4f} | {worse_end(part.bounds):+.4f} "
                     f"| {min(part.samples):.4f} | {max(part.samples):.4f} |")
    lines += [
        "",
        f"Seeds: `.option seed=` {ranges(run.seeds)}, one a sample, as signoff wrote them in each run's deck",
        "(spec/ota_offset/tt_sample_K/run.sp). signoff sim draws seed K for sample K unless it is given --seed.",
    ]
    if first is not None:
        count = len(first.samples)
        lines += [
            f"The line of {count} samples is samples 1 to {count} of this run, seeds 1 to {count}, which are the seeds",
            f"that a run of {count} samples draws.",
        ]
    lines += [
        "",
        "Sigma is the sample standard deviation (n - 1), as signoff takes it. The row ota_offset bounds both",
        "ends, mean - 3 sigma and mean + 3 sigma, and its figure is the end of larger magnitude (worse end).",
    ]
    if model_sigma is not None:
        lines += [
            "",
            f"Hand model (mirscap.model.ota at {CORNER}, pair, sinks and pfet sources): sigma {model_sigma:.4f} {UNIT}, "
            f"3 sigma {3 * model_sigma:.4f} {UNIT};",
            f"the simulated sigma of {len(run.samples)} samples is {run.sigma / model_sigma:.3f} of it.",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the folder of signoff sim CONFIG ota_offset, e.g. build/signoff/integrator.sim.ota_offset")
    parser.add_argument("--samples", type=int, required=True, help="the samples asked for; any other count fails")
    parser.add_argument("--output", type=Path, required=True, help="the report to write")
    parser.add_argument("--command", required=True, help="the command that made the run, for the report")
    parser.add_argument("--hand-model", action="store_true", help="add the hand model's sigma at tt")
    parser.add_argument("--first", type=int, help="add a line for samples 1 to N, the draws of a run of N samples")
    arguments = parser.parse_args(argv)
    try:
        run = read_run(arguments.folder, arguments.samples)
        first = None if arguments.first is None else run.first(arguments.first)
    except ReportError as error:
        print(f"offset_report: {error}", file=sys.stderr)
        return 2
    try:
        model_sigma = hand_model_sigma() if arguments.hand_model else None
    except ValueError as error:     # the model's, the tables' and the kit reader's errors
        print(f"offset_report: hand model: {error}", file=sys.stderr)
        return 2
    text = report(run, arguments.folder, arguments.command, model_sigma, first)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
