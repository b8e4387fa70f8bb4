import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from mirscap.checks import fingers, layout as layout_check
from mirscap.checks.layout import Reader, check_files, check_stack, row_plan
from mirscap.layout import stack
from mirscap.layout.cmfb import cmfb_stack
from mirscap.layout.ota import ota_stack
from mirscap.model.corners import ROOT
from mirscap.primitives import rules
from mirscap.primitives.cell import GeneratorError, write_layout
from mirscap.primitives.mos_row import BUS, RING
from tests.layouts import failures

STACKS = {"ota": ota_stack, "cmfb": cmfb_stack}
STEP = rules.GRID


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Both cells drawn as make layouts draws them, each with its placed parts by name."""
    folder = tmp_path_factory.mktemp("stacks")
    found = {}
    for cell, make in STACKS.items():
        drawing, placed = stack.assemble(make())
        path = folder / f"{cell}.gds"
        write_layout(drawing, str(path))
        found[cell] = (path, {item.part.name: item for item in placed})
    return found


# EDITED COPIES

def edited(source, folder, edit):
    """A copy of a built cell, changed by edit(layout, top) and written under folder."""
    target = kdb.Layout()
    target.read(str(source))
    top = target.top_cell()
    edit(target, top)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    target.write(str(path))
    return path


def shapes_on(target, top, name):
    return top.shapes(target.layer(*rules.layer(name)))


def cut(name, box):
    def edit(target, top):
        shapes = shapes_on(target, top, name)
        kept = kdb.Region(shapes) - kdb.Region(kdb.DBox(*box).to_itype(target.dbu))
        shapes.clear()
        shapes.insert(kept)
    return edit


def checked(path, placed):
    """The findings of the assembled cell's check on a GDS against placed parts, without the layer count."""
    drawn = kdb.Layout()
    drawn.read(str(path))
    return check_stack(drawn.top_cell().name, Reader(drawn, drawn.top_cell()), list(placed))


def gates_of(path, item):
    """The gates of one placed row, read from a built cell."""
    drawn = kdb.Layout()
    drawn.read(str(path))
    (row,) = fingers.planned_rows(drawn, drawn.top_cell(), [row_plan(item)])
    return row.gates


def ring_band(item, short=0.0):
    """A one-grid-step band across the left side of a row's ring, at the middle of its height."""
    left, bottom, _, top = item.outer
    middle = rules.snap((bottom + top) / 2)
    return left - 1, middle, left + RING - short, middle + STEP


# BUILT CELLS

@pytest.mark.parametrize("cell", STACKS)
def test_built_cell_passes(built, cell):
    path, placed = built[cell]
    findings = check_files([path])
    assert failures(findings) == []

    rows = [item.part for item in placed.values() if isinstance(item.part, stack.Row)]
    nfets = sum(1 for part in rows if part.device == "nfet")
    lines = [finding.line for finding in findings]
    assert lines[:6] == [
        f"{cell}: rings of {len(rows)} rows closed on each layer ({nfets} p-tap, {len(rows) - nfets} n-tap)",
        f"{cell}: n-well covers the ring and its opening of {len(rows) - nfets} pfet rows",
        f"{cell}: the ring of each of {len(rows)} rows encloses its diff strip",
        f"{cell}: dummies at both ends of {sum(1 for part in rows if part.dummies)} rows, each with its gate and "
        f"both diffusions on one net",
        f"{cell}: fingers of {len(rows)} rows in the planned order, {sum(len(part.fingers) for part in rows)} in all",
        f"{cell}: no diff outside the planned rows",
    ]
    assert lines[6].startswith(f"{cell}: ") and lines[6].endswith(f" cell")


# RINGS

RING_CASES = [("ota", "msink_p_1", layer) for layer in ("tap", "li", "met1")] + \
             [("cmfb", "MPOP", layer) for layer in ("tap", "li", "met1")]


@pytest.mark.parametrize("cell, row, layer", RING_CASES, ids=[" ".join(case) for case in RING_CASES])
def test_one_grid_step_gap_in_one_ring_names_the_ring(built, tmp_path, cell, row, layer):
    path, placed = built[cell]
    copy = edited(path, tmp_path, cut(layer, ring_band(placed[row])))
    assert failures(checked(copy, placed.values())) == [f"FAIL {cell}: row {row}: ring {layer} open (1 polygon, 0 holes)"]


@pytest.mark.parametrize("cell, row", [("ota", "msink_p_1"), ("cmfb", "MPOP")])
def test_same_band_one_grid_step_short_of_the_opening_passes(built, tmp_path, cell, row):
    path, placed = built[cell]

    def edit(target, top):
        for layer in ("tap", "li", "met1"):
            cut(layer, ring_band(placed[row], short=STEP))(target, top)

    assert failures(checked(edited(path, tmp_path, edit), placed.values())) == []


# DUMMIES AND FINGERS

@pytest.mark.parametrize("cell, row, end", [("ota", "pair", "right"), ("ota", "bias_n", "left"),
                                            ("cmfb", "start_mirror", "left"), ("cmfb", "start_diode_b", "right")])
def test_end_dummy_removed_fails(built, tmp_path, cell, row, end):
    path, placed = built[cell]
    gates = gates_of(path, placed[row])
    gate = gates[0] if end == "left" else gates[-1]
    copy = edited(path, tmp_path, cut("poly", gate.box))
    assert failures(checked(copy, placed.values())) == [f"FAIL {cell}: row {row}: dummy missing at the {end} end"]


@pytest.mark.parametrize("cell, row", [("ota", "mnc_p"), ("cmfb", "MNCP")])
def test_gate_one_grid_step_shorter_than_planned_fails(built, tmp_path, cell, row):
    path, placed = built[cell]
    part = placed[row].part
    gate = gates_of(path, placed[row])[1]
    left, bottom, right, top = gate.box
    copy = edited(path, tmp_path, cut("poly", (right - STEP, bottom, right, top)))
    assert failures(checked(copy, placed.values())) == [
        f"FAIL {cell}: row {row}: finger 2 of {len(part.fingers)} ({part.fingers[1].name}) is "
        f"{part.width:g} x {part.length - STEP:g} um, the plan has {part.width:g} x {part.length:g} um"]


def swap_gates(item, first, second):
    """Trade the metal 1 and vias of two gate stubs above the gate contacts, so that each finger lands on the
    other's gate bus."""
    centres = [centre for _, centre, _ in item.gates.values()]
    low, high = min(centres) - BUS / 2 - 0.2, max(centres) + BUS / 2 + 0.3

    def edit(target, top):
        windows = [kdb.Region(kdb.DBox(x - 0.2, low, x + 0.2, high).to_itype(target.dbu)) for x in (first, second)]
        shift = round((second - first) / target.dbu)
        for name in ("met1", "via"):
            shapes = shapes_on(target, top, name)
            whole = kdb.Region(shapes)
            moved = (whole & windows[0]).moved(shift, 0) + (whole & windows[1]).moved(-shift, 0)
            shapes.clear()
            shapes.insert(whole - windows[0] - windows[1] + moved)
    return edit


@pytest.mark.parametrize("cell, row, nets", [("ota", "pair", ("INP", "INN")),
                                             ("cmfb", "start_diode_a", ("VBIAS", "START"))])
def test_two_fingers_swapped_fails(built, tmp_path, cell, row, nets):
    path, placed = built[cell]
    planned = placed[row].part.fingers
    first, second = (next(index for index, finger in enumerate(planned[1:-1], 1) if finger.gate == net)
                     for net in nets)
    gates = gates_of(path, placed[row])
    copy = edited(path, tmp_path, swap_gates(placed[row], gates[first].x, gates[second].x))

    index = min(first, second)
    wanted, read = (nets if index == first else nets[::-1])
    assert failures(checked(copy, placed.values())) == [
        f"FAIL {cell}: row {row}: finger {index + 1} of {len(planned)} ({planned[index].name}) has its gate on "
        f"{read}, the plan has {wanted}"]


# ROWS AND FILES

def test_missing_file_fails(tmp_path):
    path = tmp_path / "ota.gds"
    assert failures(check_files([path])) == [f"FAIL {path}: cannot read GDS (No such file or directory)"]


def test_missing_file_fails_the_command_line_among_good_files(built, tmp_path):
    result = subprocess.run([sys.executable, "-m", "mirscap.checks.layout", str(built["cmfb"][0]),
                             str(tmp_path / "ota.gds")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert f"FAIL {tmp_path / 'ota.gds'}: cannot read GDS (No such file or directory)" in result.stdout.splitlines()


def test_plan_row_missing_from_the_gds_fails(built):
    path, placed = built["ota"]
    extra = stack.row("extra", "nfet", 1.0, 0.15, [stack.Device("MX", "X", "G", 2)], "VSS", "VSS")
    missing = stack.Placed(extra, 0.0, 0.0, (400.0, 400.0, 410.0, 410.0))
    assert failures(checked(path, [*placed.values(), missing])) == [
        "FAIL ota: row extra: ring tap absent (no p-tap shapes)",
        "FAIL ota: row extra: fingers unreadable (no tap in the box)"]


def test_gds_row_missing_from_the_plan_fails(built):
    path, placed = built["cmfb"]
    kept = [item for name, item in placed.items() if name != "MNST"]
    assert failures(checked(path, kept)) == ["FAIL cmfb: 1 diff shape outside every planned row"]


def test_row_without_its_diff_fails(built, tmp_path):
    path, placed = built["ota"]
    left, bottom, right, top = placed["replica"].outer
    copy = edited(path, tmp_path, cut("diff", (left + RING, bottom + RING, right - RING, top - RING)))
    assert failures(checked(copy, placed.values())) == [
        "FAIL ota: row replica: no transistor inside the ring",
        "FAIL ota: row replica: fingers unreadable (0 diff strips in the box, one was expected)"]


def test_plan_that_cannot_be_built_fails(built, monkeypatch):
    def refuse(cell):
        raise GeneratorError("stack: sizes unreadable")

    monkeypatch.setattr(layout_check, "stack_plan", refuse)
    assert failures(check_files([built["ota"][0]])) == ["FAIL ota: plan unreadable (stack: sizes unreadable)"]


def test_capm_in_the_ota_is_foreign_but_belongs_to_the_cmfb(built, tmp_path):
    path, _ = built["ota"]
    copy = edited(path, tmp_path, lambda target, top: shapes_on(target, top, "capm").insert(
        kdb.DBox(400, 400, 401, 401)))
    assert failures(check_files([copy])) == ["FAIL ota: 1 shape on capm, a layer that an ota cell never holds"]


# PLANTED FAULTS

# The cells that each fault's patch redraws; every other fault leaves both cells as they are.
REACHES = {"ring_gap": ("ota", "cmfb"), "tap_gap": ("ota", "cmfb"), "pair_dummy_missing": ("ota",)}
FAULTS = {entry["name"]: entry for entry in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["fault"]}


def same_drawing(first, second):
    layouts = []
    for path in (first, second):
        drawn = kdb.Layout()
        drawn.read(str(path))
        layouts.append(drawn)
    for index in layouts[0].layer_indexes():
        info = layouts[0].get_info(index)
        other = layouts[1].find_layer(info)
        mine = kdb.Region(layouts[0].top_cell().begin_shapes_rec(index))
        theirs = kdb.Region() if other is None else kdb.Region(layouts[1].top_cell().begin_shapes_rec(other))
        if not (mine ^ theirs).is_empty():
            return False
    return True


def test_every_fault_that_reaches_the_cells_is_listed():
    assert set(REACHES) <= set(FAULTS)


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_fault_is_caught_in_the_cells_that_it_reaches(built, tmp_path, name):
    fault = FAULTS[name]
    copy = tmp_path / "project"
    for folder in ("mirscap", "signoff", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-i", fault["patch"]], cwd=copy, check=True)

    environment = {**os.environ, "PYTHONPATH": str(copy)}
    build = ("from mirscap.layout import cmfb, ota; "
             "assert ota.main(['--gds', 'ota.gds']) == 0 and cmfb.main(['--gds', 'cmfb.gds']) == 0")
    subprocess.run([sys.executable, "-c", build], cwd=copy, env=environment, check=True, capture_output=True)

    for cell in STACKS:
        if cell not in REACHES.get(name, ()):
            assert same_drawing(copy / f"{cell}.gds", built[cell][0]), f"{name} redraws {cell}"
    reached = REACHES.get(name, ())
    if not reached:
        return
    result = subprocess.run([sys.executable, "-m", "mirscap.checks.layout", *(f"{cell}.gds" for cell in reached)],
                            cwd=copy, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    for cell in reached:
        assert any(line.startswith(f"FAIL {cell}: ") and fault["says"] in line
                   for line in result.stdout.splitlines()), f"{name} in {cell}"
