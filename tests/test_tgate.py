"""Tests for the transmission-gate generator and its layout check."""

import re

import klayout.db as kdb
import pytest

from mirscap.checks.fingers import dummies, read_rows
from mirscap.checks.layout import check_files
from mirscap.primitives import library, rules, tgate as tgate_module
from mirscap.primitives.cell import GeneratorError
from mirscap.primitives.mos_row import Finger
from mirscap.primitives.tgate import PORTS, row_fingers, tgate
from tests.layouts import carve, failures, shapes, written

LINE = re.compile(r"^X(\w+) (\w+) (\w+) (\w+) (\w+) sky130_fd_pr__([np]fet)_01v8 w=([\d.]+) l=([\d.]+)$")


def devices(cell):
    found = []
    for line in cell.netlist.splitlines():
        if line.startswith("X"):
            match = LINE.match(line)
            assert match, line
            name, drain, gate, source, body, kind, width, length = match.groups()
            found.append((name, drain, gate, source, body, kind, float(width), float(length)))
    return found


# NETLIST

@pytest.mark.parametrize("width, fingers", library.TGATES)
def test_netlist_holds_switch_and_half_size_dummies(width, fingers):
    cell = tgate(width, fingers)
    found = devices(cell)
    assert cell.name == f"tgate_w{width:g}"
    assert re.search(rf"^\.subckt {cell.name} {' '.join(PORTS)}$", cell.netlist, re.M)
    for kind, gate, dummy_gate, body, scale in (("nfet", "CLK", "CLKB", "VSS", 1), ("pfet", "CLKB", "CLK", "VDD", 2)):
        switch = [line for line in found if line[5] == kind and line[1] != line[3]]
        shorted = [line for line in found if line[5] == kind and line[1] == line[3]]
        assert len(switch) == fingers and len(shorted) == fingers // 2
        assert {(line[2], line[4]) for line in switch} == {(gate, body)}
        assert {frozenset((line[1], line[3])) for line in switch} == {frozenset("AB")}
        assert {line[1:5] for line in shorted} == {("B", dummy_gate, "B", body)}
        assert sum(line[6] for line in switch) == pytest.approx(scale * width)
        assert sum(line[6] for line in shorted) == pytest.approx(scale * width / 2)
        assert {line[7] for line in found} == {0.15}


def test_row_fingers_alternate_between_b_and_a_and_end_on_b():
    row = row_fingers("nfet", 4)
    assert [(finger.left, finger.right) for finger in row[:4]] == [("B", "A"), ("A", "B"), ("B", "A"), ("A", "B")]
    assert row[4:] == [Finger("ND1", "CLKB", "B", "B"), Finger("ND2", "CLKB", "B", "B")]


# LAYOUT READ BACK

@pytest.mark.parametrize("width, fingers", library.TGATES)
def test_dummy_sizes_read_back_from_the_gds(tmp_path, width, fingers):
    cell = tgate(width, fingers)
    rows = read_rows(written(tmp_path, cell), cell.name)
    assert [row.gates[0].kind for row in rows] == ["nfet", "pfet"]
    for row, scale in zip(rows, (1, 2)):
        places = dummies(row)
        assert places == list(range(fingers, fingers + fingers // 2))
        switch = [gate for index, gate in enumerate(row.gates) if index not in places]
        shorted = [row.gates[index] for index in places]
        assert sum(gate.width for gate in switch) == pytest.approx(scale * width)
        assert sum(gate.width for gate in shorted) == pytest.approx(scale * width / 2)
        assert {gate.width for gate in row.gates} == {scale * width / fingers}
        assert {gate.length for gate in row.gates} == {0.15}
        assert {(gate.left, gate.right) for gate in shorted} == {("B", "B")}


@pytest.mark.parametrize("width, fingers", library.TGATES)
def test_generated_switches_pass_the_layout_check(tmp_path, width, fingers):
    findings = check_files([written(tmp_path, tgate(width, fingers))])
    assert failures(findings) == []
    texts = [finding.text for finding in findings]
    assert f"nfet dummies {width / 2:g} um on B, half the switch" in texts
    assert f"pfet dummies {width:g} um on B, half the switch" in texts
    assert "n-well covers the pfet ring and its opening" in texts


def test_rows_are_apart_and_joined_by_metal_3(tmp_path):
    cell = tgate(10, 4)
    rows = read_rows(written(tmp_path, cell), cell.name)
    assert rows[1].box[1] > rows[0].box[3]
    assert not kdb.Region(shapes(cell, "met3")).is_empty()


def strap_nets(cell):
    """Net of each metal 3 strap, left to right, from the labelled metal 2 bus under its vias."""
    layout = cell.drawing.layout
    buses = kdb.Region(shapes(cell, "met2")).merged()
    texts = [(shape.text.string, kdb.Point(shape.text.x, shape.text.y)) for shape in shapes(cell, "met2_label").each()]
    vias = kdb.Region(shapes(cell, "via2"))
    found = []
    for strap in sorted(kdb.Region(shapes(cell, "met3")).merged().each(), key=lambda polygon: polygon.bbox().left):
        nets = set()
        for via in vias.interacting(kdb.Region(strap)).each():
            bus = next(bus for bus in buses.each() if bus.bbox().contains(via.bbox().center()))
            nets.update(text for text, point in texts if bus.bbox().contains(point))
        assert len(nets) == 1, (strap.bbox().to_dtype(layout.dbu), nets)
        found.append(nets.pop())
    return found


@pytest.mark.parametrize("width, fingers", library.TGATES)
def test_b_straps_sit_between_a_straps_and_clocks_come_in_pairs(width, fingers):
    nets = strap_nets(tgate(width, fingers))
    assert nets.count("CLK") == nets.count("CLKB") >= 1
    for index, net in enumerate(nets):
        if net == "B":
            assert nets[index - 1] == "A" and nets[index + 1] == "A", nets


# LAYOUT FAULTS

def dummy_gate_box(cell, device, index):
    """The poly over one dummy finger's diffusion, from the drawing itself."""
    layout = cell.drawing.layout
    gates = (kdb.Region(shapes(cell, "poly")) & kdb.Region(shapes(cell, "diff"))).merged()
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))
    fingers = len(boxes) // 2
    row = boxes[:fingers] if device == "nfet" else boxes[fingers:]
    box = row[len(row) - 1 - index]
    return box.to_dtype(layout.dbu)


def test_switch_with_one_dummy_gate_removed_fails(tmp_path):
    cell = tgate(10, 4)
    box = dummy_gate_box(cell, "nfet", 0)
    carve(cell, "poly", box.left, box.bottom, box.right, box.top)
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL tgate_w10: nfet dummies 2.5 um on B, half the switch is 5 um"]


def test_switch_with_dummies_on_the_same_clock_fails(tmp_path, monkeypatch):
    def wrong(device, fingers):
        return [Finger(finger.name, "CLK" if device == "nfet" and finger.left == finger.right else finger.gate,
                       finger.left, finger.right) for finger in row_fingers(device, fingers)]
    monkeypatch.setattr(tgate_module, "row_fingers", wrong)
    cell = tgate(2, 2)
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL tgate_w2: nfet row: dummy at x = 2.325 um sits on B with its gate on CLK, "
        "the hold side B and CLKB were expected"]


def test_switch_whose_width_differs_from_its_name_fails(tmp_path):
    cell = tgate(10, 4)
    cell.drawing.top.name = cell.name = "tgate_w20"
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL tgate_w20: nfet switch 10 um wide, the name calls for 20 um",
        "FAIL tgate_w20: pfet switch 20 um wide, the name calls for 40 um"]


def test_switch_with_its_pfet_ring_cut_fails(tmp_path):
    cell = tgate(2, 2)
    box = cell.drawing.bbox()
    carve(cell, "tap", box.left - 1, box.top - 3, box.left + 1, box.top - 2.995)
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL tgate_w2: pfet ring tap open (1 polygon, 0 holes)"]


# BAD ARGUMENTS

@pytest.mark.parametrize("width, fingers, length, message", [
    (10, 3, 0.15, "finger count 3 must be an even whole number"),
    (10, 1, 0.15, "finger count 1 must be an even whole number"),
    (10, 0, 0.15, "finger count 0 must be an even whole number"),
    (10, 4.0, 0.15, "finger count 4.0 must be an even whole number"),
    (10, True, 0.15, "finger count True must be an even whole number"),
    ("10", 4, 0.15, "width must be a positive number"),
    (-2, 2, 0.15, "width must be a positive number"),
    (1.002, 2, 0.15, "does not split into 2 fingers"),
    (0.83, 2, 0.15, "finger width 0.415 um is under 0.42 um"),
    (10, 4, 0.145, "length 0.145 um is under 0.15 um"),
    (10, 4, 0.1503, "length 0.1503 um is off the 0.005 um grid"),
])
def test_bad_arguments_stop_the_generator(width, fingers, length, message):
    with pytest.raises(GeneratorError, match=re.escape(message)):
        tgate(width, fingers, length)


def test_smallest_finger_passes():
    assert tgate(0.84, 2).name == "tgate_w0p84"


def test_unknown_kit_is_refused():
    with pytest.raises(rules.KitError):
        tgate(10, 4, kit="nokit")
