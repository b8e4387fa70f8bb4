"""Tests for the differential pair and current mirror generators and the row they share."""

import re

import klayout.db as kdb
import pytest

from mirscap.checks.fingers import dummies, finger_sizes, gate_nets, read_row
from mirscap.primitives import library, rules
from mirscap.primitives.cell import Drawing, GeneratorError
from mirscap.primitives.current_mirror import current_mirror, unit_order
from mirscap.primitives.diff_pair import diff_pair, pair_fingers
from mirscap.primitives.diff_pair import unit_order as pair_units
from mirscap.primitives.mos_row import PITCH, SMALLEST_WIDTH, Finger, draw_row
from tests.layouts import written

RULES = rules.RULES
LINE = re.compile(r"^X(\w+) (\w+) (\w+) (\w+) (\w+) (sky130_fd_pr__[np]fet_01v8) w=([\d.]+) l=([\d.]+)$")


def devices(cell):
    """Name, drain, gate, source, body, model, w, l of every device line of the netlist."""
    found = []
    for line in cell.netlist.splitlines():
        if line.startswith("X"):
            match = LINE.match(line)
            assert match, line
            name, drain, gate, source, body, model, width, length = match.groups()
            found.append((name, drain, gate, source, body, model, float(width), float(length)))
    return found


def read_back(tmp_path, cell):
    gds = written(tmp_path, cell)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == cell.name

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS[name]))).merged()
    return region


def nm(value):
    return round(value * 1000)


# ORDER

@pytest.mark.parametrize("fingers, order", [(2, "AB"), (4, "ABBA"), (8, "ABBAABBA"), (20, "ABBA" * 5)])
def test_pair_units_run_in_abba_order_past_one_unit_a_device(fingers, order):
    assert pair_units(fingers) == order


def diffusions(row):
    return [row[0].left] + [finger.right for finger in row]


@pytest.mark.parametrize("fingers", [2, 4, 8, 20])
def test_pair_fingers_put_each_drain_between_two_fingers_of_its_own_device(fingers):
    row = pair_fingers(fingers)
    nets = diffusions(row)
    assert len(row) == 2 * fingers + 2
    assert {finger.gate for finger in row} == {"GA", "GB", "B"}
    assert set(nets) == {"S", "DA", "DB"}
    assert [(finger.name, finger.gate, finger.left, finger.right) for finger in (row[0], row[-1])] == [
        ("DUMMYL", "B", "S", "S"), ("DUMMYR", "B", "S", "S")]
    assert nets[:2] == nets[-2:] == ["S", "S"]
    assert nets.count("DA") == nets.count("DB") == fingers // 2
    for index, net in enumerate(nets):
        if net != "S":
            assert {row[index - 1].gate, row[index].gate} == {"G" + net[1]}
    for side in "AB":
        assert sorted(finger.name for finger in row if finger.gate == "G" + side) == sorted(
            f"{side}{number}" for number in range(1, fingers + 1))


def test_pair_of_one_unit_a_device_runs_a_then_b():
    assert [(finger.gate, finger.left, finger.right) for finger in pair_fingers(2)] == [
        ("B", "S", "S"), ("GA", "S", "DA"), ("GA", "DA", "S"), ("GB", "S", "DB"), ("GB", "DB", "S"), ("B", "S", "S")]


@pytest.mark.parametrize("fingers", [1, 3, 6, 10, 0, -4, 4.0, True, "4", None])
def test_pair_fingers_refuse_a_count_that_cannot_be_drawn(fingers):
    with pytest.raises(GeneratorError, match="must be 2 or a multiple of 4"):
        pair_fingers(fingers)


@pytest.mark.parametrize("ratio, order", [(1, "RO"), (2, "ORO"), (3, "OROO"), (4, "OOROO")])
def test_reference_unit_sits_among_the_outputs(ratio, order):
    assert unit_order(ratio) == order


# NETLISTS

@pytest.mark.parametrize("device, width, length, fingers", library.PAIRS)
def test_pair_netlist_holds_each_device_in_its_fingers(device, width, length, fingers):
    cell = diff_pair(device, width, length, fingers)
    found = devices(cell)
    model = f"sky130_fd_pr__{device}_01v8"
    assert cell.name == f"diff_pair_{device}_w{width:g}_l{length:g}_f{fingers}".replace(".", "p")
    assert re.search(rf"^\.subckt {cell.name} DA DB GA GB S B$", cell.netlist, re.M)
    assert len(found) == 2 * fingers + 2
    for side in "AB":
        mine = [line for line in found if line[2] == "G" + side]
        assert len(mine) == fingers
        assert {line[1:5] for line in mine} == {("D" + side, "G" + side, "S", "B")}
        assert sum(line[6] for line in mine) == pytest.approx(width)
    dummies = [line for line in found if line[2] == "B"]
    assert [line[0] for line in dummies] == ["DUMMYL", "DUMMYR"]
    assert {line[1:5] for line in dummies} == {("S", "B", "S", "B")}
    assert {(line[5], line[6], line[7]) for line in found} == {(model, round(width / fingers, 6), length)}


@pytest.mark.parametrize("device, ratio, width, length", library.MIRRORS)
def test_mirror_netlist_holds_ratio_units_of_two_fingers(device, ratio, width, length):
    cell = current_mirror(device, ratio, width, length)
    found = devices(cell)
    assert cell.name == f"current_mirror_{device}_r{ratio}_w{width:g}_l{length:g}".replace(".", "p")
    assert re.search(rf"^\.subckt {cell.name} IN OUT G S B$", cell.netlist, re.M)
    reference = [line for line in found if line[1] == "IN"]
    output = [line for line in found if line[1] == "OUT"]
    dummies = [line for line in found if line[2] == "B"]
    assert len(found) == len(reference) + len(output) + len(dummies)
    assert sum(line[6] for line in reference) == pytest.approx(width)
    assert sum(line[6] for line in output) == pytest.approx(ratio * width)
    assert {line[2:5] for line in reference + output} == {("G", "S", "B")}
    assert {line[1:5] for line in dummies} == {("S", "B", "S", "B")} and len(dummies) == 2
    assert {(line[6], line[7]) for line in found} == {(round(width / 2, 6), length)}


def test_every_library_size_and_the_ota_sizes_are_built():
    names = [cell.name for cell in library.cells()]
    for device in ("nfet", "pfet"):
        assert len([name for name in names if name.startswith(f"diff_pair_{device}_")]) >= 3
        assert len([name for name in names if name.startswith(f"current_mirror_{device}_")]) >= 3
    assert {"diff_pair_pfet_w100_l0p5_f20", "current_mirror_nfet_r4_w5_l2",
            "current_mirror_pfet_r4_w10_l2"} <= set(names)
    large = [cell for cell in library.cells() if cell.name.startswith("diff_pair_pfet_")
             and cell.width * len([f for f in cell.fingers if f.gate == "GA"]) >= 40 and cell.length >= 0.5]
    assert large


# GEOMETRY

@pytest.mark.parametrize("device, width, length, fingers", [("nfet", 2, 0.15, 2), ("pfet", 10, 1, 4)])
def test_pair_gates_are_evenly_spaced_and_sized(tmp_path, device, width, length, fingers):
    cell = diff_pair(device, width, length, fingers)
    region = read_back(tmp_path, cell)
    gates = sorted((region("diff") & region("poly")).each(), key=lambda polygon: polygon.bbox().left)
    assert len(gates) == 2 * fingers + 2
    boxes = [gate.bbox() for gate in gates]
    assert {(box.width(), box.height()) for box in boxes} == {(nm(length), nm(width / fingers))}
    steps = {later.left - earlier.left for earlier, later in zip(boxes, boxes[1:])}
    assert len(steps) == 1 and steps.pop() >= nm(PITCH)


@pytest.mark.parametrize("device, implant", [("nfet", "nsdm"), ("pfet", "psdm")])
def test_implant_and_well_follow_the_device(tmp_path, device, implant):
    region = read_back(tmp_path, current_mirror(device, 2, 2, 0.5))
    row = region("diff")
    assert (row.sized(nm(RULES["nsd.5a"])) - region(implant)).is_empty()
    wells = region("nwell")
    if device == "pfet":
        assert (row.sized(nm(RULES["diff/tap.8"])) - wells).is_empty()
        assert (region("tap").sized(nm(RULES["diff/tap.10"])) - wells).is_empty()
    else:
        assert wells.is_empty()


def test_pfet_poly_contacts_keep_their_distance_to_p_diff(tmp_path):
    region = read_back(tmp_path, diff_pair("pfet", 8, 0.5, 2))
    on_poly = region("licon") - region("diff") - region("tap")
    assert on_poly.count() == 6
    assert on_poly.separation_check(region("diff"), nm(RULES["licon.9"] + RULES["psd.5a"])).is_empty()


# BAD ARGUMENTS

@pytest.mark.parametrize("arguments, message", [
    (("nfet", 4, 0.5, 3), "2 or a multiple of 4"),
    (("nfet", 4, 0.5, 0), "2 or a multiple of 4"),
    (("nfet", 4, 0.5, 1), "2 or a multiple of 4"),
    (("nfet", 6, 0.5, 6), "2 or a multiple of 4"),
    (("nfet", 10, 0.5, 10), "2 or a multiple of 4"),
    (("nfet", 4, 0.5, 2.0), "2 or a multiple of 4"),
    (("nfet", 4, 0.5, True), "2 or a multiple of 4"),
    (("nfet", 4, 0.5, None), "2 or a multiple of 4"),
    (("nfet", 0.83, 0.5, 2), "under 0.42"),
    (("nfet", 2.01, 0.5, 4), "off the"),
    (("nfet", 4, 0.145, 2), "under 0.15"),
    (("nfet", 4, 0.5025, 2), "off the"),
    (("nmos", 4, 0.5, 2), "not one of nfet, pfet"),
    (("pfet", "4", 0.5, 2), "must be a number"),
    (("pfet", 4, float("nan"), 2), "must be a number"),
])
def test_bad_pair_arguments_stop(arguments, message):
    with pytest.raises(GeneratorError, match=message):
        diff_pair(*arguments)


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 1.5, 2, 1), "whole number of output units"),
    (("nfet", 0, 2, 1), "whole number of output units"),
    (("nfet", "4", 2, 1), "whole number of output units"),
    (("nfet", 4, 0.83, 1), "under 0.42"),
    (("nfet", 4, 1.005, 1), "off the"),
    (("pfet", 4, 2, 0.145), "under 0.15"),
    (("pmos", 4, 2, 1), "not one of nfet, pfet"),
])
def test_bad_mirror_arguments_stop(arguments, message):
    with pytest.raises(GeneratorError, match=message):
        current_mirror(*arguments)


@pytest.mark.parametrize("builder, arguments", [
    (diff_pair, ("nfet", 0.84, 0.15, 2)),
    (current_mirror, ("pfet", 1, 0.84, 0.15)),
])
def test_sizes_at_each_limit_are_drawn(builder, arguments):
    cell = builder(*arguments)
    assert cell.width == pytest.approx(SMALLEST_WIDTH) and cell.length == pytest.approx(RULES["poly.1a"])


def test_wrong_kit_stops():
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        diff_pair("nfet", 4, 0.5, 2, kit="nokit")
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        current_mirror("nfet", 2, 4, 0.5, kit="nokit")


@pytest.mark.parametrize("fingers", [5, 6])
def test_a_bad_size_in_the_library_writes_no_file(tmp_path, monkeypatch, capsys, fingers):
    monkeypatch.setattr(library, "PAIRS", library.PAIRS + [("pfet", 48, 1, fingers)])
    gds, spice = tmp_path / "gds", tmp_path / "spice"
    assert library.main(["--gds", str(gds), "--spice", str(spice)]) == 1
    assert "must be 2 or a multiple of 4" in capsys.readouterr().err
    assert not gds.exists() and not spice.exists()


@pytest.mark.parametrize("fingers, message", [
    ([Finger("A", "G", "S", "D"), Finger("B", "G", "S", "D")], "share a diffusion"),
    ([Finger("A", "X", "S", "D")], "gate net X"),
    ([Finger("A", "G", "S", "Q")], "diffusion net Q"),
    ([], "at least one finger"),
])
def test_row_refuses_fingers_that_do_not_join(fingers, message):
    with pytest.raises(GeneratorError, match=message):
        draw_row(Drawing("row"), "nfet", 1, 0.5, fingers, "B", ["S", "D"], ["G"])


# READ BACK FROM THE GDS

@pytest.mark.parametrize("device, width, length, fingers", library.PAIRS)
def test_pair_reads_back_in_units_with_a_dummy_on_s_at_each_end(tmp_path, device, width, length, fingers):
    cell = diff_pair(device, width, length, fingers)
    row = read_row(str(written(tmp_path, cell)), cell.name)

    assert gate_nets(row) == ["B"] + ["G" + side for side in pair_units(fingers) for _ in range(2)] + ["B"]
    assert dummies(row) == [0, 2 * fingers + 1]
    assert {(gate.left, gate.right) for gate in (row.gates[0], row.gates[-1])} == {("S", "S")}
    nets = [row.gates[0].left] + [gate.right for gate in row.gates]
    assert nets.count("DA") == nets.count("DB") == fingers // 2
    assert {gate.kind for gate in row.gates} == {device} and {gate.body for gate in row.gates} == {"B"}
    assert set(finger_sizes(row)) == {(round(width / fingers, 6), length)}
    for gate in row.gates[1:-1]:
        assert {gate.left, gate.right} == {"S", "D" + gate.gate[1]}


@pytest.mark.parametrize("device, ratio, width, length", library.MIRRORS)
def test_mirror_reads_back_with_the_reference_among_the_outputs(tmp_path, device, ratio, width, length):
    cell = current_mirror(device, ratio, width, length)
    row = read_row(str(written(tmp_path, cell)), cell.name)

    drains = "".join({"IN": "R", "OUT": "O"}[({gate.left, gate.right} - {"S"}).pop()] for gate in row.gates[1:-1])
    assert drains == "".join(unit * 2 for unit in unit_order(ratio))
    assert gate_nets(row) == ["B"] + ["G"] * (2 * ratio + 2) + ["B"]
    assert dummies(row) == [0, 2 * ratio + 3]
    assert {(gate.left, gate.right) for gate in (row.gates[0], row.gates[-1])} == {("S", "S")}
    assert set(finger_sizes(row)) == {(round(width / 2, 6), length)}
    assert {gate.kind for gate in row.gates} == {device}
