"""The OTA-level figures on the schematic against the same figures on the extracted cells, corner by corner."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mirscap.numbers import finite  # noqa: E402

CORNERS = ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold",
           "fs_hot")
MARGIN_LOSS = 5.0       # deg, more than this is mended at its cause
GAIN_LOSS = 2.0         # dB

# row: (heading, the worst of several values at a corner, format)
ROWS = {
    "dc_gain": ("DC gain (dB)", min, "{:.2f}"),
    "phase_margin": ("phase margin (deg)", min, "{:.2f}"),
    "ota_unity_gain": ("unity gain (MHz)", min, "{:.3g}"),
    "ota_current": ("current (uA)", max, "{:.2f}"),
    "ota_cm_error": ("common-mode error (mV)", lambda values: max(values, key=abs), "{:+.2f}"),
}


class CompareError(ValueError):
    pass


def read_values(path, netlist):
    """{row: {corner: [values]}} of one netlist kind in a values.csv of signoff; a garbled line fails."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            for column in ("row", "where", "value", "netlist"):
                if column not in (reader.fieldnames or []):
                    raise CompareError(f"{path}: no column {column}")
            for line in reader:
                if line["netlist"] != netlist:
                    continue
                value = finite(line["value"], f"{path}: {line['row']} at {line['where']}", CompareError)
                found.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    except OSError as error:
        raise CompareError(f"{path}: cannot read ({error.strerror})") from None
    if not found:
        raise CompareError(f"{path}: no {netlist} figures")
    return found


def worst(values, row, corner, label):
    if row not in values or corner not in values[row]:
        raise CompareError(f"{label}: no {row} at {corner}")
    return ROWS[row][1](values[row][corner])


def offset_sigma(values, label):
    """Sigma and mean of the offset at tt from the two 3-sigma ends that the offset row prints, whose place
    signoff writes as "tt, 3sigma of N samples"."""
    ends = [value for where, found in values.get("ota_offset", {}).items()
            if where == "tt" or where.startswith("tt,") for value in found]
    if len(ends) != 2:
        raise CompareError(f"{label}: ota_offset at tt has {len(ends)} values, not the two 3-sigma ends")
    low, high = sorted(ends)
    return (high - low) / 6, (high + low) / 2


def compare(schematic, extracted, corners=CORNERS):
    """Rows of the table, and the corners where extraction costs more than the bounds."""
    lines, losses = [], []
    for corner in corners:
        cells = [corner]
        for row, (_, _, form) in ROWS.items():
            before = worst(schematic, row, corner, "schematic")
            after = worst(extracted, row, corner, "extracted")
            cells.append(f"{form.format(before)} / {form.format(after)}")
            if row == "phase_margin" and before - after > MARGIN_LOSS:
                losses.append(f"{corner}: phase margin {before:.2f} to {after:.2f} deg, more than {MARGIN_LOSS} lost")
            if row == "dc_gain" and before - after > GAIN_LOSS:
                losses.append(f"{corner}: DC gain {before:.2f} to {after:.2f} dB, more than {GAIN_LOSS} lost")
        lines.append(cells)
    return lines, losses


def table(lines, schematic, extracted):
    heads = ["corner", *(heading for heading, _, _ in ROWS.values())]
    out = ["| " + " | ".join(heads) + " |", "|" + " --- |" * len(heads)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    before, after = offset_sigma(schematic, "schematic"), offset_sigma(extracted, "extracted")
    out += ["", "| offset at tt | sigma (mV) | mean (mV) |", "| --- | --- | --- |",
            f"| schematic | {before[0]:.3f} | {before[1]:+.3f} |", f"| extracted | {after[0]:.3f} | {after[1]:+.3f} |"]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Schematic against extracted figures of the OTA and CMFB.")
    parser.add_argument("schematic", help="values.csv of a run on the schematic")
    parser.add_argument("extracted", help="values.csv of a run on the extracted cells")
    parser.add_argument("--netlist", default="layout", help="netlist kind of the extracted run's rows")
    options = parser.parse_args(argv)
    try:
        schematic = read_values(options.schematic, "schematic")
        extracted = read_values(options.extracted, options.netlist)
        lines, losses = compare(schematic, extracted)
        print("Each cell reads schematic / extracted.\n")
        print(table(lines, schematic, extracted))
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for loss in losses:
        print(f"FAIL {loss}")
    return 1 if losses else 0


if __name__ == "__main__":
    sys.exit(main())
