import csv

import pytest

from benches import extracted_compare as compare
from mirscap.model.corners import ROOT

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "compare_schematic.csv"
EXTRACTED = CASES / "compare_extracted.csv"


def values(path, kind):
    return compare.read_values(path, kind)


def edited(tmp_path, source, change):
    """A copy of a values file with change(row) applied to each parsed row."""
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        change(row)
    path = tmp_path / "values.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(rows)
    return path


def test_the_cases_compare_within_the_bounds(capsys):
    assert compare.main([str(SCHEMATIC), str(EXTRACTED)]) == 0
    out = capsys.readouterr().out
    assert "| tt | 67.00 / 66.50 | 77.00 / 74.00 | 11.5 / 10.5 | 73.00 / 73.10 | -1.00 / -2.00 |" in out
    assert "| schematic | 0.767 | +0.100 |" in out
    assert "| extracted | 0.867 | +0.100 |" in out


def test_hand_count_of_one_corner():
    lines, losses = compare.compare(values(SCHEMATIC, "schematic"), values(EXTRACTED, "layout"), ["ff_hot"])
    assert lines == [["ff_hot", "67.00 / 66.50", "77.00 / 74.00", "11.5 / 10.5", "73.00 / 73.10", "-1.00 / -2.00"]]
    assert losses == []


@pytest.mark.parametrize("order", [(74.0, 93.0), (93.0, 74.0)])
def test_the_least_margin_is_taken_in_either_order(tmp_path, order):
    seen = {"count": 0}

    def change(row):
        if row["row"] == "phase_margin" and row["where"] == "tt":
            row["value"] = str(order[seen["count"]])
            seen["count"] += 1
    path = edited(tmp_path, EXTRACTED, change)
    assert compare.worst(values(path, "layout"), "phase_margin", "tt", "x") == 74.0


@pytest.mark.parametrize("order", [(-3.0, 1.0), (1.0, -3.0)])
def test_the_larger_common_mode_error_is_taken_in_either_order(order):
    found = {"ota_cm_error": {"tt": list(order)}}
    assert compare.worst(found, "ota_cm_error", "tt", "x") == -3.0


@pytest.mark.parametrize("margin, failed", [(71.99, True), (72.01, False)])
def test_a_margin_loss_just_past_five_degrees_fails(tmp_path, margin, failed):
    def change(row):
        if row["row"] == "phase_margin" and row["where"] == "sf_hot" and float(row["value"]) < 80:
            row["value"] = str(margin)
    path = edited(tmp_path, EXTRACTED, change)
    _, losses = compare.compare(values(SCHEMATIC, "schematic"), values(path, "layout"))
    assert bool(losses) == failed
    if failed:
        assert losses[0].startswith("sf_hot: phase margin 77.00 to 71.99")


@pytest.mark.parametrize("gain, failed", [(64.99, True), (65.01, False)])
def test_a_gain_loss_just_past_two_decibels_fails(tmp_path, gain, failed):
    def change(row):
        if row["row"] == "dc_gain" and row["where"] == "ss_cold":
            row["value"] = str(gain)
    path = edited(tmp_path, EXTRACTED, change)
    _, losses = compare.compare(values(SCHEMATIC, "schematic"), values(path, "layout"))
    assert bool(losses) == failed


def test_a_missing_corner_fails(tmp_path):
    def change(row):
        if row["where"] == "fs_hot" and row["row"] == "dc_gain":
            row["where"] = "fs_cold"
    path = edited(tmp_path, EXTRACTED, change)
    with pytest.raises(compare.CompareError, match="no dc_gain at fs_hot"):
        compare.compare(values(SCHEMATIC, "schematic"), values(path, "layout"))


def test_a_garbled_value_fails(tmp_path):
    def change(row):
        if row["row"] == "ota_current" and row["where"] == "tt":
            row["value"] = "7x3"
    path = edited(tmp_path, EXTRACTED, change)
    with pytest.raises(compare.CompareError, match="ota_current at tt"):
        values(path, "layout")


def test_a_missing_file_or_kind_fails(tmp_path, capsys):
    assert compare.main([str(SCHEMATIC), str(tmp_path / "none.csv")]) == 2
    with pytest.raises(compare.CompareError, match="no layout figures"):
        values(SCHEMATIC, "layout")


def test_an_offset_without_both_ends_fails(tmp_path):
    def change(row):
        if row["row"] == "ota_offset" and row["value"].startswith("2"):
            row["row"] = "other"
    path = edited(tmp_path, SCHEMATIC, change)
    with pytest.raises(compare.CompareError, match="ota_offset at tt has 1 values"):
        compare.offset_sigma(values(path, "schematic"), "schematic")
