"""The sizing study's figures of the chosen point against the sign-off run's, and its settling figure against
a hand calculation from the simulated slew rate and unity-gain frequency."""

import argparse
import csv
import math
import sys
from pathlib import Path

from mirscap.numbers import finite

TOLERANCE = 0.01         # of the sign-off value
HAND_TOLERANCE = 0.15
CORNERS = ("tt", "sf_cold")   # the typical corner and the one of least DC gain
# study figure: sign-off row. The common-mode error is a few millivolts about zero, where a relative
# tolerance means nothing, so it is not compared.
# A row printed more than once at a corner (both loops' margins, both copies' settling) gives its worst, as the
# study takes it.
ROWS = {"dc_gain_db": "dc_gain", "phase_margin_deg": "phase_margin", "unity_gain_mhz": "ota_unity_gain",
        "current_ua": "ota_current", "ota_settling_ns": "ota_settling", "noise_uvrms": "ota_noise"}
LEAST = {"dc_gain", "phase_margin", "ota_unity_gain"}

# STEP OF THE STEP BENCH
P3 = 8e-9                # s, outputs shorted at the start of P2
START = 0.5              # V, differential output at an end of the range
STEP = 0.4               # V, differential
ACCURACY = 1e-3          # of the step


class CompareError(ValueError):
    pass


def read_chosen(path):
    """{corner: {figure: value}} of the study's record; a garbled line fails."""
    found = {}
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise CompareError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["corner", "figure", "value"]:
        raise CompareError(f"{path}: columns {reader.fieldnames}, not corner, figure, value")
    for row in reader:
        if None in row.values() or None in row:
            raise CompareError(f"{path}: a row without three fields ({row})")
        found.setdefault(row["corner"], {})[row["figure"]] = finite(row["value"], f"{path}: {row['figure']}",
                                                                     CompareError)
    if not found:
        raise CompareError(f"{path}: no figures")
    return found


def read_values(path):
    """{corner: {row: value}} of signoff's values.csv, schematic rows, the worst where a row has several values
    at a corner: the least of a row that the study bounds from below, the greatest of the others."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            for column in ("row", "where", "value", "netlist"):
                if column not in (reader.fieldnames or []):
                    raise CompareError(f"{path}: no column {column}")
            for row in reader:
                if row["netlist"] != "schematic" or row["row"] not in ROWS.values():
                    continue
                value = finite(row["value"], f"{path}: {row['row']} at {row['where']}", CompareError)
                found.setdefault(row["where"], {}).setdefault(row["row"], []).append(value)
    except OSError as error:
        raise CompareError(f"{path}: cannot read ({error.strerror})") from None
    return {corner: {name: (min if name in LEAST else max)(values) for name, values in rows.items()}
            for corner, rows in found.items()}


def compare(chosen, values, corners=CORNERS, tolerance=TOLERANCE):
    """Lines of (corner, figure, study, sign-off, relative difference, passed); a missing figure fails."""
    lines = []
    for corner in corners:
        for figure, row in ROWS.items():
            if figure not in chosen.get(corner, {}):
                raise CompareError(f"the study's record has no {figure} at {corner}")
            if row not in values.get(corner, {}):
                raise CompareError(f"the sign-off values have no {row} at {corner}")
            study, signed = chosen[corner][figure], values[corner][row]
            difference = study / signed - 1
            lines.append((corner, figure, study, signed, difference, abs(difference) <= tolerance))
    return lines


def hand_settling(slew_v_us, unity_mhz, start=START, step=STEP, p3=P3, accuracy=ACCURACY):
    """Settling of the step bench's packet in s: P3 shorts the outputs, so after it each side travels from
    VCM to half the final difference, slewing while beyond the pair's linear edge, SR/omega, and then settles
    with the single time constant 1/omega to the accuracy of half the step."""
    if slew_v_us <= 0 or unity_mhz <= 0:
        raise CompareError(f"slew rate {slew_v_us} V/us and unity gain {unity_mhz} MHz must be positive")
    omega = 2 * math.pi * unity_mhz * 1e6
    rate = slew_v_us * 1e6
    travel = abs(start - step) / 2
    band = accuracy * step / 2
    edge = rate / omega
    slewing = max(0.0, travel - edge) / rate
    return p3 + slewing + math.log(min(travel, edge) / band) / omega


def main(argv=None):
    parser = argparse.ArgumentParser(description="The study's chosen point against the sign-off run.")
    parser.add_argument("chosen", type=Path)
    parser.add_argument("values", type=Path)
    arguments = parser.parse_args(argv)
    try:
        chosen = read_chosen(arguments.chosen)
        lines = compare(chosen, read_values(arguments.values))
        typical = chosen["tt"]
        slew = (typical["slew_up_v_us"] + typical["slew_down_v_us"]) / 2
        hand = 1e9 * hand_settling(slew, typical["unity_gain_mhz"])
        simulated = typical["ota_settling_ns"]
    except (CompareError, KeyError) as error:
        print(f"sizing-compare: {error}", file=sys.stderr)
        return 1
    print("| corner | figure | study | sign-off | difference |")
    print("|---|---|---|---|---|")
    for corner, figure, study, signed, difference, passed in lines:
        print(f"| {corner} | {figure} | {study:.5g} | {signed:.5g} | {difference:+.3%}{'' if passed else ' FAIL'} |")
    hand_difference = simulated / hand - 1
    hand_passed = abs(hand_difference) <= HAND_TOLERANCE
    print(f"\nsettling at tt: step bench {simulated:.2f} ns, hand calculation {hand:.2f} ns from {slew:.3g} V/us "
          f"and {typical['unity_gain_mhz']:.4g} MHz, {hand_difference:+.1%}{'' if hand_passed else ' FAIL'}")
    return 0 if all(line[-1] for line in lines) and hand_passed else 1


if __name__ == "__main__":
    sys.exit(main())
