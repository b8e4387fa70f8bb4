"""Unit error of every active MiM unit from the mim bench's log."""

import math
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUPS_LINE = re.compile(r"^mim groups (\d+)\s*$")
UNIT_LINE = re.compile(rf"^unit (\w+) (\d+) ({NUMBER})\s*$")
CROSS_LINE = re.compile(rf"^cross (\w+) (\w+) ({NUMBER})\s*$")


class BenchError(ValueError):
    pass


def parse(lines):
    """Group capacitances and couplings, in farads, from the bench's echo lines."""
    expected, units, cross = None, {}, {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if line.startswith("mim groups"):
            match = GROUPS_LINE.match(line)
            if not match:
                raise BenchError(f"line {number}: unreadable group count: {line!r}")
            expected = int(match.group(1))
        elif line.startswith("unit "):
            match = UNIT_LINE.match(line)
            if not match:
                raise BenchError(f"line {number}: unreadable unit line: {line!r}")
            group, count, farad = match.group(1), int(match.group(2)), float(match.group(3))
            if group in units:
                raise BenchError(f"line {number}: group {group} measured twice")
            if count < 1 or not math.isfinite(farad) or farad <= 0:
                raise BenchError(f"line {number}: group {group} has {count} units and {farad} F")
            units[group] = (count, farad)
        elif line.startswith("cross "):
            match = CROSS_LINE.match(line)
            if not match:
                raise BenchError(f"line {number}: unreadable coupling line: {line!r}")
            cross.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    if expected is None:
        raise BenchError("no 'mim groups' line: the bench did not start")
    if len(units) != expected:
        raise BenchError(f"{len(units)} of {expected} groups measured")
    if any(group not in units for group in cross):
        raise BenchError(f"coupling of unknown groups {sorted(set(cross) - set(units))}")
    return units, cross


def figures(units, cross):
    """Each group's unit error against the mean unit, the mean unit, and each group's coupling."""
    total = sum(farad for _, farad in units.values())
    count = sum(number for number, _ in units.values())
    mean = total / count
    result = []
    for group, (number, farad) in units.items():
        result.append(("unit_error_pct", 100.0 * (farad / number / mean - 1.0), group))
    result.append(("unit_ff", mean * 1e15, "mean"))
    for group, buses in cross.items():
        result.append(("coupling_ff", sum(abs(farad) for farad in buses.values()) * 1e15, group))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("mim_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(folder, "run.log")) as stream:
            units, cross = parse(stream)
    except (OSError, BenchError) as error:
        print(f"mim_post: {error}", file=sys.stderr)
        return 1
    for name, value, group in figures(units, cross):
        print(f"* {group}")
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
