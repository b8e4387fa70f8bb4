"""Monte Carlo offset of the pair bench against the Pelgrom estimate of the kit's models."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mirscap.model.mismatch import KitError, cell_size, pair_offset
from mirscap.numbers import finite, three_sigma_ends

ROW = "pair_offset"
CORNER = "tt"
SAMPLES = 30
LOW, HIGH = 2 / 3, 3 / 2     # a factor of 2 either way falls outside
COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^offset_mv = ({NUMBER})\s*$")
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
INSTANCE = re.compile(r"^X\S*\s.*\s(diff_pair_\S+)\s*$", re.I)


class RunError(ValueError):
    pass


# VALUES.CSV

def read_row(path):
    """The two 3-sigma bounds that signoff wrote for the pair row at tt, and its sample count."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise RunError(f"{path}: no column {', '.join(missing)}")
            rows = [row for row in reader if row["row"] == ROW]
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from None
    except csv.Error as error:
        raise RunError(f"{path}: not a CSV file ({error})") from None

    bounds, count = [], None
    for row in rows:
        match = WHERE.match(row["where"] or "")
        if not match:
            raise RunError(f"{path}: {ROW} at {row['where']!r}, not '<corner>, 3sigma of <N> samples'")
        if match.group(1) != CORNER:
            continue
        if count is not None and int(match.group(2)) != count:
            raise RunError(f"{path}: {ROW} rows give {count} and {match.group(2)} samples")
        count = int(match.group(2))
        if row["unit"] != "mV":
            raise RunError(f"{path}: {ROW} in {row['unit']!r}, not mV")
        bounds.append(_number(row["value"], f"{path}: {ROW} value"))
    if not bounds:
        raise RunError(f"{path}: no {ROW} row at {CORNER}")
    if len(bounds) != 2:
        raise RunError(f"{path}: {len(bounds)} {ROW} values at {CORNER}, not the two 3-sigma bounds")
    if count != SAMPLES:
        raise RunError(f"{path}: {count} samples at {CORNER}, not {SAMPLES}")
    return min(bounds), max(bounds), count


def _number(text, what):
    return finite(text, what, RunError)


# SAMPLE RUNS

def read_samples(folder):
    """offset_mv of every tt sample run of the pair bench, and the cell that the runs held."""
    if not folder.is_dir():
        raise RunError(f"{folder}: no run folders of the pair bench")
    runs = {}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if match and entry.is_dir():
            runs[int(match.group(1))] = entry
    if sorted(runs) != list(range(1, SAMPLES + 1)):
        raise RunError(f"{folder}: {len(runs)} {CORNER} sample runs, not samples 1 to {SAMPLES}")

    values, cells = [], set()
    for number in sorted(runs):
        log = runs[number] / "run.log"
        try:
            lines = log.read_text().splitlines()
        except OSError as error:
            raise RunError(f"{log}: cannot read ({error.strerror})") from None
        found = [line for line in lines if line.startswith("offset_mv")]
        if len(found) != 1:
            raise RunError(f"{log}: {len(found)} offset_mv lines, not one")
        match = FIGURE.match(found[0])
        if not match:
            raise RunError(f"{log}: unreadable figure {found[0]!r}")
        values.append(_number(match.group(1), f"{log}: offset_mv"))
        cells.add(_cell(runs[number] / "run.sp"))
    if len(cells) != 1:
        raise RunError(f"{folder}: the sample runs hold different cells {sorted(cells)}")
    return values, cells.pop()


def _cell(deck):
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise RunError(f"{deck}: cannot read ({error.strerror})") from None
    names = {match.group(1) for match in map(INSTANCE.match, lines) if match}
    if len(names) != 1:
        raise RunError(f"{deck}: {len(names)} diff_pair instances, not one")
    return names.pop()


# COMPARISON

def compare(values_csv):
    """Measured sigma, estimate, ratio and the cell, from a run's values.csv and its sample runs."""
    values_csv = Path(values_csv)
    low, high, _ = read_row(values_csv)

    # values.csv keeps only mean - 3 sigma and mean + 3 sigma of the row, so the samples are read
    # from the run folders beside it and checked against those two values.
    samples, cell = read_samples(values_csv.parent / "pair")
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)

    for bound, expected in zip((low, high), three_sigma_ends(samples)):
        if not math.isclose(bound, expected, rel_tol=1e-6, abs_tol=1e-6):
            raise RunError(f"{values_csv}: bound {bound} mV does not follow from the sample runs "
                           f"({expected:.6g} mV), so they are not of one run")
    if sigma <= 0:
        raise RunError(f"{values_csv.parent / 'pair'}: every sample gives {mean} mV, so mismatch was off")

    estimate = pair_offset(*cell_size(cell))
    return sigma, estimate, sigma / estimate.pair_sigma_mv, cell


def within(ratio):
    return LOW <= ratio <= HIGH


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values_csv", help="spec/values.csv of a signoff run of the pair bench")
    arguments = parser.parse_args(argv)
    try:
        sigma, estimate, ratio, cell = compare(arguments.values_csv)
    except (RunError, KitError) as error:
        print(f"pair_pelgrom: {error}", file=sys.stderr)
        return 2

    print(f"cell = {cell}")
    print(f"measured_sigma_mv = {sigma:.5g}")
    print(f"estimate_sigma_mv = {estimate.pair_sigma_mv:.5g}")
    print(f"ratio = {ratio:.4f}")
    if not within(ratio):
        print(f"pair_pelgrom: ratio {ratio:.4f} is outside {LOW:.4f} to {HIGH:.4f}", file=sys.stderr)
        return 1
    print(f"pair_pelgrom: ratio within {LOW:.4f} to {HIGH:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
