import subprocess
import sys

import klayout.db as kdb
import pytest

from mirscap.checks.layout import (NTAP, PTAP, Reader, check_array, check_files, main, merged, opening,
                                   ring_state)
from mirscap.primitives import rules
from mirscap.primitives import library
from mirscap.primitives.current_mirror import current_mirror
from mirscap.primitives.diff_pair import diff_pair
from mirscap.primitives.library import integrating_array, integrator_array, small_array
from mirscap.primitives.mos_row import Finger, row_cell
from mirscap.primitives.mim_array import GUARD_WIDTH, mim_array
from mirscap.primitives.ptap_ring import DEFAULT_RING, draw_ptap_ring, ptap_ring, ptap_ring_test
from mirscap.primitives.tgate import tgate
from tests.layouts import add, carve, failures, shapes, written

SMALL_GROUPS = ({"A": 2, "B": 2, "C0": 1, "C1": 1}, {"C0": "C", "C1": "C"})


def shape_count(cell):
    drawing = cell.drawing
    return sum(drawing.top.shapes(index).size() for index in drawing.layout.layer_indexes())


def layer_count(cell):
    drawing = cell.drawing
    return sum(1 for index in drawing.layout.layer_indexes() if not drawing.top.shapes(index).is_empty())


def unit_box(array, row, col):
    """Box of the unit at an active place; row or col -1 and rows or cols reach the dummies."""
    x, y = array.centre(row, col)
    half = array.unit / 2
    return x - half, y - half, x + half, y + half


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return Reader(layout, layout.top_cell())


# STAND-ALONE RINGS

def test_closed_ring_passes(tmp_path, capsys):
    path = written(tmp_path, ptap_ring(10, 10))
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "ptap_ring_10x10: ring tap closed",
        "ptap_ring_10x10: ring li closed",
        "ptap_ring_10x10: ring met1 closed",
        "ptap_ring_10x10: 209 shapes on 7 layers of a ptap_ring_* cell",
    ]


def test_ring_cut_on_every_layer_fails(tmp_path):
    ring = ptap_ring(10, 10)
    for layer in ("tap", "li", "met1"):
        carve(ring, layer, 4.5, -1, 5.5, DEFAULT_RING)
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: ring tap open (1 polygon, 0 holes)",
        "FAIL ptap_ring_10x10: ring li open (1 polygon, 0 holes)",
        "FAIL ptap_ring_10x10: ring met1 open (1 polygon, 0 holes)",
    ]


def test_tap_cut_under_whole_metal_fails_though_the_layers_merged_together_close(tmp_path):
    ring = ptap_ring(20, 8)
    carve(ring, "tap", 9.5, -1, 10.5, DEFAULT_RING)
    path = written(tmp_path, ring)
    assert failures(check_files([path])) == ["FAIL ptap_ring_20x8: ring tap open (1 polygon, 0 holes)"]

    layers = read(path)
    together = merged(layers("tap") + layers("li") + layers("met1"))
    assert ring_state(together) == (True, "closed")


def test_ring_cut_in_two_places_fails(tmp_path):
    ring = ptap_ring(10, 10)
    carve(ring, "li", 4.5, -1, 5.5, 11)
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: ring li open (2 polygons, 0 holes)"]


def test_ring_joined_only_at_a_corner_fails(tmp_path):
    ring = ptap_ring(10, 10)
    carve(ring, "met1", 0, 0, DEFAULT_RING, DEFAULT_RING)
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: ring met1 open (1 polygon, 0 holes)"]


@pytest.mark.parametrize("extra, message", [
    ((4.9, 0.5, 5.1, 9.5), "ring met1 not one ring (1 polygon, 2 holes)"),
    ((12, 0, 13, 1), "ring met1 not one ring (2 polygons, 1 hole)"),
])
def test_one_ring_means_one_polygon_and_one_hole(tmp_path, extra, message):
    ring = ptap_ring(10, 10)
    add(ring, "met1", *extra)
    assert failures(check_files([written(tmp_path, ring)])) == [f"FAIL ptap_ring_10x10: {message}"]


def test_tap_under_nsdm_is_not_part_of_a_p_tap_ring(tmp_path):
    ring = ptap_ring(10, 10)
    add(ring, "nsdm", 4, -0.5, 6, 1)
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: ring tap open (1 polygon, 0 holes)",
        "FAIL ptap_ring_10x10: 1 shape on nsdm, a layer that a ptap_ring_* cell never holds"]


def test_ring_cell_without_tap_fails(tmp_path):
    ring = ptap_ring(10, 10)
    carve(ring, "tap", -1, -1, 11, 11)
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: ring tap absent (no p-tap shapes)"]


def test_empty_ring_cell_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("ptap_ring_5x5")
    path = tmp_path / "ptap_ring_5x5.gds"
    layout.write(str(path))
    assert failures(check_files([path])) == ["FAIL ptap_ring_5x5: ring tap absent (no p-tap shapes)"]


# RING TEST CELLS

@pytest.mark.parametrize("size", [(10, 10), (20, 8), (40, 30)])
def test_generated_test_cell_passes(tmp_path, size):
    cell = ptap_ring_test(*size)
    findings = check_files([written(tmp_path, cell)])
    assert [finding.line for finding in findings] == [
        f"{cell.name}: ring tap closed",
        f"{cell.name}: ring li closed",
        f"{cell.name}: ring met1 closed",
        f"{cell.name}: ring tap encloses 1 transistor",
        f"{cell.name}: {shape_count(cell)} shapes on 11 layers of a test_ptap_ring_* cell",
    ]


@pytest.mark.parametrize("layer, window", [
    ("met1", (4.5, -1, 5.5, DEFAULT_RING)),     # beside the transistor's own metal 1
    ("tap", (-1, 4.5, DEFAULT_RING, 5.5)),
])
def test_test_cell_ring_cut_fails(tmp_path, layer, window):
    cell = ptap_ring_test(10, 10)
    carve(cell, layer, *window)
    assert failures(check_files([written(tmp_path, cell)])) == [
        f"FAIL test_ptap_ring_10x10: ring {layer} open (1 polygon, 0 holes)"]


def test_test_cell_without_its_transistor_fails(tmp_path):
    cell = ptap_ring_test(10, 10)
    carve(cell, "poly", 0.5, 0.5, 9.5, 9.5)
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL test_ptap_ring_10x10: no transistor inside the ring"]


def test_test_cell_with_diff_outside_the_ring_fails(tmp_path):
    cell = ptap_ring_test(10, 10)
    add(cell, "diff", 12, 1, 13, 2)
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL test_ptap_ring_10x10: ring tap leaves 1 diff shape outside"]


# ARRAYS

@pytest.mark.parametrize("make", [integrator_array, integrating_array, small_array], ids=lambda make: make.__name__)
def test_generated_array_passes(tmp_path, make):
    array = make()
    path = written(tmp_path, array)
    findings = check_files([path])
    edge = 2 * (array.rows + array.cols) + 4
    assert failures(findings) == []
    assert [finding.line for finding in findings] == [
        f"{array.name}: dummies {edge} of {edge}",
        f"{array.name}: units {array.rows * array.cols} of {array.rows * array.cols} inside the dummy ring",
        f"{array.name}: ring tap closed",
        f"{array.name}: ring li closed",
        f"{array.name}: ring met1 closed",
        f"{array.name}: ring tap encloses the array",
        f"{array.name}: {shape_count(array)} shapes on {layer_count(array)} layers of a mim_array_* cell",
    ]
    assert merged(read(path)("met1")).count() > 1


def test_array_missing_one_dummy_fails(tmp_path):
    array = small_array()
    carve(array, "capm", *unit_box(array, -1, 0))
    assert failures(check_files([written(tmp_path, array)])) == [
        "FAIL mim_array_2x3: dummy ring missing 1 of 14 places"]


def test_array_missing_one_corner_dummy_fails(tmp_path):
    array = small_array()
    carve(array, "capm", *unit_box(array, array.rows, array.cols))
    assert failures(check_files([written(tmp_path, array)])) == [
        "FAIL mim_array_2x3: dummy ring missing 1 of 14 places"]


def test_array_missing_one_active_unit_fails(tmp_path):
    array = small_array()
    carve(array, "capm", *unit_box(array, 1, 1))
    findings = check_files([written(tmp_path, array)])
    assert failures(findings) == ["FAIL mim_array_2x3: array missing 1 of 6 inner places"]
    assert "mim_array_2x3: dummies 14 of 14" in [finding.line for finding in findings]


def test_array_missing_a_whole_dummy_row_fails_on_its_name(tmp_path):
    array = small_array()
    _, bottom, _, top = unit_box(array, array.rows, 0)
    carve(array, "capm", -100, bottom, 1000, top)
    assert failures(check_files([written(tmp_path, array)])) == [
        "FAIL mim_array_2x3: array grid 3 x 5 places, the name calls for 4 x 5"]


@pytest.mark.parametrize("rows, cols, passed", [(3, 3, True), (2, 3, False), (3, 2, False)])
def test_smallest_grid_is_three_by_three(rows, cols, passed):
    units = kdb.Region()
    for row in range(rows):
        for col in range(cols):
            units.insert(kdb.Box(col * 2000, row * 2000, col * 2000 + 1000, row * 2000 + 1000))
    findings = check_array("mim_array_x", units)
    assert all(finding.passed for finding in findings) == passed
    if not passed:
        assert failures(findings) == [
            f"FAIL mim_array_x: array of {rows} x {cols} places is under the 3 x 3 that a dummy ring needs"]


def test_array_cell_without_units_fails(tmp_path):
    array = small_array()
    carve(array, "capm", -1000, -1000, 1000, 1000)
    assert failures(check_files([written(tmp_path, array)])) == ["FAIL mim_array_2x3: array absent (no capm shapes)"]


def test_array_without_guard_ring_fails(tmp_path):
    array = mim_array(2, 3, *SMALL_GROUPS, guard=False)
    assert failures(check_files([written(tmp_path, array)])) == [
        "FAIL mim_array_2x3: ring tap absent (no p-tap shapes)"]


def test_guard_ring_beside_the_array_fails(tmp_path):
    array = mim_array(2, 3, *SMALL_GROUPS, guard=False)
    draw_ptap_ring(array.drawing, -40, -40, -20, -20, GUARD_WIDTH)
    assert failures(check_files([written(tmp_path, array)])) == [
        "FAIL mim_array_2x3: ring tap leaves 20 units of the array outside"]


def test_guard_ring_cut_on_shared_metal_fails(tmp_path):
    array = small_array()
    outline = kdb.Region(shapes(array, "tap")).bbox().to_dtype(array.drawing.layout.dbu)
    middle = outline.center().x
    carve(array, "met1", middle - 0.5, outline.bottom, middle + 0.5, outline.bottom + GUARD_WIDTH)
    assert failures(check_files([written(tmp_path, array)])) == [
        "FAIL mim_array_2x3: ring met1 open (1 polygon, 0 holes)"]


# PAIRS AND MIRRORS

def pair_row(name, units, left=True, right=True):
    """A pair cell drawn from an explicit unit order, such as BA, with or without its end dummies."""
    row = [Finger("DUMMYL", "B", "S", "S")] if left else []
    for index, side in enumerate(units):
        drain = "D" + side
        row += [Finger(f"{side}{index}L", "G" + side, "S", drain), Finger(f"{side}{index}R", "G" + side, drain, "S")]
    if right:
        row.append(Finger("DUMMYR", "B", "S", "S"))
    return pair_cell(name, row)


def pair_cell(name, row):
    return row_cell(name, "nfet", 1, 0.5, row, body="B", source="S", bottom_nets=["S", "DA", "DB"],
                    top_nets=["GA", "GB"], ports=["DA", "DB", "GA", "GB", "S", "B"], generator="test", kit="sky130")


@pytest.mark.parametrize("make, size", [(diff_pair, size) for size in library.PAIRS]
                         + [(current_mirror, size) for size in library.MIRRORS], ids=str)
def test_generated_pairs_and_mirrors_pass(tmp_path, make, size):
    findings = check_files([written(tmp_path, make(*size))])
    assert failures(findings) == []
    texts = [finding.text for finding in findings]
    assert "dummies at both ends of the row" in texts
    assert any(text.startswith("fingers ") for text in texts)
    assert ("n-well covers the ring and its opening" in texts) == (size[0] == "pfet")


@pytest.mark.parametrize("left, right, message", [
    (False, True, "dummy missing at the left end"),
    (True, False, "dummy missing at the right end"),
    (False, False, "dummy missing at the left and right end"),
])
def test_pair_without_an_end_dummy_fails(tmp_path, left, right, message):
    cell = pair_row("diff_pair_nfet_w2_l0p5_f2", "AB", left=left, right=right)
    assert failures(check_files([written(tmp_path, cell)])) == [f"FAIL diff_pair_nfet_w2_l0p5_f2: {message}"]


@pytest.mark.parametrize("name, units, order", [
    ("diff_pair_nfet_w2_l0p5_f2", "AB", "AABB"),
    ("diff_pair_nfet_w4_l0p5_f4", "ABBA", "AABBBBAA"),
    ("diff_pair_nfet_w8_l0p5_f8", "ABBAABBA", "AABBBBAA..."),
])
def test_pair_in_units_passes(tmp_path, name, units, order):
    findings = check_files([written(tmp_path, pair_row(name, units))])
    assert failures(findings) == []
    count = len(units)
    assert f"{name}: fingers {order} in two-finger units, {count} of each device" in [finding.line
                                                                                     for finding in findings]


@pytest.mark.parametrize("name, units, message", [
    ("diff_pair_nfet_w2_l0p5_f2", "BA", "finger order BBAA is not the AABB that the name calls for"),
    ("diff_pair_nfet_w4_l0p5_f4", "BAAB", "finger order BBAAAABB is not the AABBBBAA that the name calls for"),
    ("diff_pair_nfet_w4_l0p5_f4", "AABB", "finger order AAAABBBB is not the AABBBBAA that the name calls for"),
    ("diff_pair_nfet_w4_l0p5_f4", "AB", "finger order AABB is not the AABBBBAA that the name calls for"),
    ("diff_pair_nfet_w2_l0p5_f2", "ABBA", "finger order AABBBBAA is not the AABB that the name calls for"),
])
def test_pair_in_another_order_than_its_name_fails(tmp_path, name, units, message):
    assert failures(check_files([written(tmp_path, pair_row(name, units))])) == [f"FAIL {name}: {message}"]


@pytest.mark.parametrize("count", [1, 3, 6, 10])
def test_pair_named_with_a_count_that_is_never_drawn_fails(tmp_path, count):
    name = f"diff_pair_nfet_w2_l0p5_f{count}"
    assert failures(check_files([written(tmp_path, pair_row(name, "AB"))])) == [
        f"FAIL {name}: finger count {count} in the name is neither 2 nor a multiple of 4"]


def test_pair_in_single_fingers_with_dummies_on_a_drain_fails(tmp_path):
    # The former drawing: one-finger ABBA with S between A and B, so the row ends on DA.
    row = [Finger("DUMMYL", "B", "DA", "DA"), Finger("A1", "GA", "DA", "S"), Finger("B1", "GB", "S", "DB"),
           Finger("B2", "GB", "DB", "S"), Finger("A2", "GA", "S", "DA"), Finger("DUMMYR", "B", "DA", "DA")]
    assert failures(check_files([written(tmp_path, pair_cell("diff_pair_nfet_w2_l0p5_f2", row))])) == [
        "FAIL diff_pair_nfet_w2_l0p5_f2: dummy at the left end joins DA and DA, both sides on S were expected",
        "FAIL diff_pair_nfet_w2_l0p5_f2: dummy at the right end joins DA and DA, both sides on S were expected"]


def test_pair_dummy_with_one_side_on_a_drain_fails(tmp_path):
    row = [Finger("DUMMYL", "B", "S", "S"), Finger("A1", "GA", "S", "DA"), Finger("A2", "GA", "DA", "S"),
           Finger("B1", "GB", "S", "DB"), Finger("B2", "GB", "DB", "S"), Finger("B3", "GB", "S", "DB"),
           Finger("DUMMYR", "B", "DB", "S")]
    assert failures(check_files([written(tmp_path, pair_cell("diff_pair_nfet_w2_l0p5_f2", row))])) == [
        "FAIL diff_pair_nfet_w2_l0p5_f2: dummy at the right end joins DB and S, both sides on S were expected"]


@pytest.mark.parametrize("row, message", [
    ([("GA", "S", "DA"), ("GA", "DA", "S"), ("GB", "S", "DA"), ("GB", "DA", "S")],
     "finger 3 on GB joins S and DA, its unit calls for S and DB"),
    ([("GA", "S", "DB"), ("GA", "DB", "S"), ("GB", "S", "DB"), ("GB", "DB", "S")],
     "finger 1 on GA joins S and DB, its unit calls for S and DA"),
])
def test_pair_unit_off_its_own_drain_fails(tmp_path, row, message):
    fingers = [Finger(f"F{index}", gate, left, right) for index, (gate, left, right) in enumerate(row)]
    cell = pair_cell("diff_pair_nfet_w2_l0p5_f2", [Finger("DUMMYL", "B", "S", "S"), *fingers,
                                                   Finger("DUMMYR", "B", "S", "S")])
    assert failures(check_files([written(tmp_path, cell)])) == [f"FAIL diff_pair_nfet_w2_l0p5_f2: {message}"]


@pytest.mark.parametrize("drawn, named", [(2, 4), (4, 2)])
def test_mirror_with_another_ratio_than_its_name_fails(tmp_path, drawn, named):
    cell = current_mirror("nfet", drawn, 2, 0.5)
    cell.drawing.top.name = cell.name = f"current_mirror_nfet_r{named}_w2_l0p5"
    assert failures(check_files([written(tmp_path, cell)])) == [
        f"FAIL {cell.name}: fingers 2 reference and {2 * drawn} output of {2 * drawn + 2}, "
        f"the name calls for 2 and {2 * named}"]


def test_pfet_row_outside_its_n_well_fails(tmp_path):
    cell = diff_pair("pfet", 8, 0.5, 2)
    box = cell.drawing.bbox()
    carve(cell, "nwell", box.left - 1, box.bottom - 1, box.left + 2, box.top + 1)
    assert "n-well leaves part of the ring or its opening uncovered" in " ".join(
        failures(check_files([written(tmp_path, cell)])))


def test_pair_ring_cut_on_metal_1_fails(tmp_path):
    cell = diff_pair("nfet", 2, 0.15, 2)
    box = cell.drawing.bbox()
    carve(cell, "met1", box.left - 1, box.bottom + 2, box.left + 1, box.bottom + 2.2)
    assert failures(check_files([written(tmp_path, cell)])) == [
        "FAIL diff_pair_nfet_w2_l0p15_f2: ring met1 open (1 polygon, 0 holes)"]


def test_row_with_an_unlabelled_bus_fails(tmp_path):
    cell = diff_pair("nfet", 2, 0.15, 2)
    texts = shapes(cell, "met2_label")
    kept = [shape.text for shape in texts.each() if shape.text.string != "GB"]
    texts.clear()
    for text in kept:
        texts.insert(text)
    found = failures(check_files([written(tmp_path, cell)]))
    assert len(found) == 1 and "fingers unreadable" in found[0] and "no label" in found[0]


# FILES AND ARGUMENTS

@pytest.mark.parametrize("content", [
    bytes(range(256)) * 4,
    b"\x00\x06\x00\x02" + bytes(range(256)),
], ids=["no header", "garbled records"])
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "ptap_ring_10x10.gds"
    path.write_bytes(content)
    (line,) = failures(check_files([path]))
    assert line.startswith(f"FAIL {path}: cannot read GDS (")


def test_truncated_file_fails(tmp_path):
    path = written(tmp_path, ptap_ring(10, 10))
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    (line,) = failures(check_files([path]))
    assert "cannot read GDS" in line


def test_missing_file_fails(tmp_path):
    assert failures(check_files([tmp_path / "ptap_ring_1x1.gds"])) == [
        f"FAIL {tmp_path / 'ptap_ring_1x1.gds'}: cannot read GDS (No such file or directory)"]


def test_no_arguments_fail(capsys):
    assert main([]) == 1
    assert capsys.readouterr().out == "FAIL layout check: no GDS files given\n"


def test_unknown_cell_name_fails(tmp_path):
    path = written(tmp_path, ptap_ring(10, 10, name="guard_ring"))
    assert failures(check_files([path])) == [
        "FAIL guard_ring: unknown cell name, the check knows ptap_ring_*, test_ptap_ring_*, mim_array_*, "
        "diff_pair_*, current_mirror_*, dnw_ring_*, test_dnw_ring_*, tgate_*, ota, cmfb only"]


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("ptap_ring_1x1")
    layout.create_cell("ptap_ring_2x2")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert failures(check_files([path])) == [f"FAIL {path}: 2 top cells in the GDS, the check needs one"]


def test_command_line_fails_on_one_bad_file_among_good(tmp_path):
    good = written(tmp_path, ptap_ring(10, 10))
    cut = ptap_ring(20, 8)
    carve(cut, "tap", 9.5, -1, 10.5, DEFAULT_RING)
    bad = written(tmp_path, cut)
    result = subprocess.run([sys.executable, "-m", "mirscap.checks.layout", str(good), str(bad)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert "ptap_ring_10x10: ring met1 closed" in lines
    assert "FAIL ptap_ring_20x8: ring tap open (1 polygon, 0 holes)" in lines


# ONE GRID STEP ACROSS EVERY RING KIND

STEP = rules.GRID

RING_CELLS = {
    "ptap_ring": (lambda: ptap_ring(10, 10), [("", PTAP)]),
    "test_ptap_ring": (lambda: ptap_ring_test(10, 10), [("", PTAP)]),
    "mim_array": (small_array, [("", PTAP)]),
    "nfet_pair": (lambda: diff_pair("nfet", 2, 0.15, 2), [("", PTAP)]),
    "pfet_mirror": (lambda: current_mirror("pfet", 2, 2, 0.5), [("", NTAP)]),
    "tgate": (lambda: tgate(2, 2), [("nfet ", PTAP), ("pfet ", NTAP)]),
}


def ring_band(cell, kind, layer, tmp_path):
    """A one-grid-step band across the left side of one layer of a ring, at the middle of its opening."""
    drawn = read(written(tmp_path, cell))
    anchor = merged(kind.layers[0].derive(drawn))
    polygons = merged(layer.derive(drawn))
    polygons.merged_semantics = False
    ring = polygons.interacting(anchor)
    assert ring.count() == 1
    scale = cell.drawing.layout.dbu
    outer = ring.bbox()
    hole = opening(ring).bbox()
    middle = round((hole.bottom + hole.top) / 2 * scale / STEP) * STEP
    return outer.left * scale - 1, middle, hole.left * scale, middle + STEP


RING_LAYER_CASES = [(name, prefix, kind, layer)
                    for name, (_, rings) in RING_CELLS.items() for prefix, kind in rings for layer in kind.layers]


@pytest.mark.parametrize("name, prefix, kind, layer", RING_LAYER_CASES,
                         ids=[f"{name} {prefix}{layer.name}" for name, prefix, _, layer in RING_LAYER_CASES])
def test_one_grid_step_gap_in_each_ring_layer_fails(tmp_path, name, prefix, kind, layer):
    make, _ = RING_CELLS[name]
    cell = make()
    carve(cell, layer.name, *ring_band(cell, kind, layer, tmp_path / "whole"))
    assert failures(check_files([written(tmp_path, cell)])) == [
        f"FAIL {cell.name}: {prefix}ring {layer.name} open (1 polygon, 0 holes)"]


@pytest.mark.parametrize("name", RING_CELLS)
def test_same_band_one_grid_step_short_of_the_opening_passes(tmp_path, name):
    make, rings = RING_CELLS[name]
    cell = make()
    _, kind = rings[0]
    for layer in kind.layers:
        left, bottom, right, top = ring_band(cell, kind, layer, tmp_path / "whole")
        carve(cell, layer.name, left, bottom, right - STEP, top)
    assert failures(check_files([written(tmp_path, cell)])) == []


# TWO RINGS IN ONE CELL

@pytest.mark.parametrize("open_device, kind", [("nfet", PTAP), ("pfet", NTAP)], ids=["nfet", "pfet"])
def test_switch_with_one_of_its_two_rings_open_names_that_ring(tmp_path, open_device, kind):
    cell = tgate(10, 4)
    layer = kind.layers[2]
    carve(cell, "met1", *ring_band(cell, kind, layer, tmp_path / "whole"))
    assert failures(check_files([written(tmp_path, cell)])) == [
        f"FAIL tgate_w10: {open_device} ring met1 open (1 polygon, 0 holes)"]


# ROW ENDS

@pytest.mark.parametrize("end", ["left", "right"])
def test_mirror_without_an_end_dummy_fails(tmp_path, end):
    cell = current_mirror("nfet", 2, 1, 0.5)
    drawn = read(written(tmp_path / "whole", cell))
    gates = merged(drawn("poly") & drawn("diff"))
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    box = (boxes[0] if end == "left" else boxes[-1]).to_dtype(drawn.layout.dbu)
    carve(cell, "poly", box.left, box.bottom - 1, box.right, box.top + 1)
    assert failures(check_files([written(tmp_path, cell)])) == [f"FAIL {cell.name}: dummy missing at the {end} end"]


# SHAPES THE CHECK CANNOT CLASSIFY

@pytest.mark.parametrize("make, layer_name, message", [
    (lambda: ptap_ring(10, 10), "capm", "1 shape on capm, a layer that a ptap_ring_* cell never holds"),
    (small_array, "dnwell", "1 shape on dnwell, a layer that a mim_array_* cell never holds"),
    (lambda: diff_pair("nfet", 2, 0.15, 2), "met3", "1 shape on met3, a layer that a diff_pair_* cell never holds"),
    (lambda: tgate(2, 2), "met4", "1 shape on met4, a layer that a tgate_* cell never holds"),
    (lambda: ptap_ring_test(10, 10), "nwell",
     "1 shape on nwell, a layer that a test_ptap_ring_* cell never holds"),
], ids=["ring capm", "array dnwell", "pair met3", "tgate met4", "test cell nwell"])
def test_shape_on_a_layer_foreign_to_the_cell_kind_fails(tmp_path, make, layer_name, message):
    cell = make()
    box = cell.drawing.bbox()
    add(cell, layer_name, box.right + 5, box.bottom, box.right + 6, box.bottom + 1)
    assert f"FAIL {cell.name}: {message}" in failures(check_files([written(tmp_path, cell)]))


def test_nwell_over_an_nfet_row_is_foreign_but_belongs_to_a_pfet_row(tmp_path):
    nfet = diff_pair("nfet", 2, 0.15, 2)
    box = nfet.drawing.bbox()
    add(nfet, "nwell", box.right + 5, box.bottom, box.right + 6, box.bottom + 1)
    assert failures(check_files([written(tmp_path, nfet)])) == [
        "FAIL diff_pair_nfet_w2_l0p15_f2: 1 shape on nwell, a layer that a diff_pair_* cell never holds"]
    pfet = diff_pair("pfet", 8, 0.5, 2)
    assert failures(check_files([written(tmp_path, pfet)])) == []


@pytest.mark.parametrize("text", [False, True], ids=["box", "text"])
def test_shape_on_a_layer_outside_the_kit_table_fails(tmp_path, text):
    ring = ptap_ring(10, 10)
    index = ring.drawing.layout.layer(81, 4)
    if text:
        ring.drawing.top.shapes(index).insert(kdb.Text("X", kdb.Trans(0, 0)))
    else:
        ring.drawing.top.shapes(index).insert(kdb.Box(0, 0, 100, 100))
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: 1 shape on 81/4, a layer outside the kit table"]


def test_two_foreign_layers_are_each_named(tmp_path):
    ring = ptap_ring(10, 10)
    add(ring, "met2", 20, 0, 21, 1)
    add(ring, "met2", 22, 0, 23, 1)
    add(ring, "diff", 20, 3, 21, 4)
    assert failures(check_files([written(tmp_path, ring)])) == [
        "FAIL ptap_ring_10x10: 1 shape on diff, a layer that a ptap_ring_* cell never holds",
        "FAIL ptap_ring_10x10: 2 shapes on met2, a layer that a ptap_ring_* cell never holds"]
