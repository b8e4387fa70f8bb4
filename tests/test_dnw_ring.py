import klayout.db as kdb
import pytest

from mirscap.checks.layout import Reader, check_deep_nwell, check_files, main, merged, ring_state
from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError
from mirscap.primitives.dnw_ring import (dnw_ring, dnw_ring_test, draw_dnw_ring, minimum_size, tap_gap,
                                         well_width)
from mirscap.primitives.mosfet import outline
from mirscap.primitives.ptap_ring import (DEFAULT_RING, TEST_CLEARANCE, TEST_DEVICE, draw_nwell_tap_ring,
                                          draw_ptap_ring, minimum_opening, minimum_width)
from tests.layouts import failures, written

RULES = rules.RULES
STEP = rules.GRID
NARROWEST = minimum_width()
SMALLEST = minimum_size()
WELL = well_width()


def nm(value):
    return round(value * 1000)


def layers_of(layout, top):
    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS[name]))).merged()
    return region


def read_back(tmp_path, cell):
    gds = tmp_path / f"{cell.name}.gds"
    cell.write(str(gds), str(tmp_path / f"{cell.name}.spice"))
    layout = kdb.Layout()
    layout.read(str(gds))
    return layers_of(layout, layout.top_cell())


def hole_of(ring):
    return kdb.Region(kdb.Polygon(list(next(ring.each()).each_point_hole(0))))


# LIMITS

def test_limits_follow_the_rules():
    assert WELL == pytest.approx(RULES["nwell.5"] + RULES["nwell.6"])
    assert tap_gap() == pytest.approx(RULES["diff/tap.11"])
    assert SMALLEST == pytest.approx(2 * (WELL + tap_gap() + DEFAULT_RING) + minimum_opening())
    assert minimum_size(NARROWEST) == pytest.approx(2 * (WELL + tap_gap() + NARROWEST) + minimum_opening())


@pytest.mark.parametrize("ring, well", [
    (0.6, 1.43),                                # nwell.5 plus nwell.6 is the wider
    (1.5, 1.5 + 2 * RULES["diff/tap.10"]),      # the n-tap and its enclosure are the wider
])
def test_well_width_takes_the_wider_of_its_rules(ring, well):
    assert well_width(ring) == pytest.approx(well)


def test_smallest_ring_keeps_the_deep_n_well_and_the_n_well_opening_wide_enough():
    for ring in (NARROWEST, DEFAULT_RING, 1.5):
        side = minimum_size(ring)
        assert side - 2 * RULES["nwell.5"] >= RULES["dnwell.1"]
        assert side - 2 * well_width(ring) >= RULES["nwell.2a"]


# GEOMETRY

SIZES = [
    (15, 15, DEFAULT_RING),
    (30, 20, DEFAULT_RING),
    (60, 40, DEFAULT_RING),
    (SMALLEST, SMALLEST, DEFAULT_RING),
    (minimum_size(NARROWEST), minimum_size(NARROWEST) + 1, NARROWEST),
    (minimum_size(1.5) + 2, minimum_size(1.5), 1.5),
]


@pytest.mark.parametrize("width, height, ring", SIZES)
def test_every_ring_layer_closes_on_its_own(tmp_path, width, height, ring):
    region = read_back(tmp_path, dnw_ring(width, height, ring=ring))
    ntap = region("tap") & region("nsdm")
    ptap = region("tap") - region("nsdm")
    for name, polygons in (("nwell", region("nwell")), ("n-tap", ntap), ("p-tap", ptap)):
        assert ring_state(merged(polygons)) == (True, "closed"), name
    for layer in ("li", "met1"):
        for tap in (ntap, ptap):
            polygons = region(layer)
            polygons.merged_semantics = False
            assert ring_state(polygons.interacting(tap)) == (True, "closed"), layer
        assert region(layer).count() == 2
    assert region("nwell").bbox() == kdb.Box(0, 0, nm(width), nm(height))


@pytest.mark.parametrize("width, height, ring", SIZES)
def test_deep_n_well_covers_the_inside_of_its_n_well_ring(tmp_path, width, height, ring):
    region = read_back(tmp_path, dnw_ring(width, height, ring=ring))
    nwell, dnwell = region("nwell"), region("dnwell")
    hole = hole_of(nwell)

    assert (hole.sized(nm(RULES["nwell.6"])) - dnwell).is_empty()
    assert dnwell.enclosing_check(nwell.holes(), nm(RULES["nwell.6"])).is_empty()
    outer = kdb.Region(nwell.bbox())
    assert (dnwell - outer.sized(-nm(RULES["nwell.5"]))).is_empty()
    assert dnwell.count() == 1 and dnwell.holes().is_empty()
    assert dnwell.width_check(nm(RULES["dnwell.1"])).is_empty()


@pytest.mark.parametrize("width, height, ring", SIZES)
def test_wells_keep_their_rules(tmp_path, width, height, ring):
    region = read_back(tmp_path, dnw_ring(width, height, ring=ring))
    nwell = region("nwell")
    ntap = region("tap") & region("nsdm")
    ptap = region("tap") - region("nsdm")

    assert nwell.width_check(nm(RULES["nwell.1"])).is_empty()
    assert nwell.space_check(nm(RULES["nwell.2a"])).is_empty()
    assert (ntap - nwell).is_empty()
    assert nwell.enclosing_check(ntap, nm(RULES["diff/tap.10"])).is_empty()
    assert (ptap & nwell).is_empty()
    assert nwell.separation_check(ptap, nm(RULES["diff/tap.11"])).is_empty()
    assert (ptap - hole_of(nwell)).is_empty()
    assert (ptap.sized(nm(RULES["psd.5b"])) - region("psdm")).is_empty()
    assert (region("psdm") & region("nsdm")).is_empty()


def test_draws_into_a_shared_drawing_and_returns_the_p_tap_opening():
    drawing = Drawing("host")
    drawing.box("met1", -30, -30, -29, -29)
    inner = draw_dnw_ring(drawing, -10, -5, 10, 5, 0.6, nwell_net="VDDI", pwell_net="SUBI")
    edge = WELL + tap_gap() + 0.6
    assert inner == pytest.approx((-10 + edge, -5 + edge, 10 - edge, 5 - edge))
    assert drawing.region("met1").merged().count() == 3
    labels = drawing.top.shapes(drawing.layout.layer(*rules.LAYERS["met1_label"]))
    assert sorted(shape.text.string for shape in labels.each()) == ["SUBI", "VDDI"]


# NETLISTS

def test_stand_alone_ring_is_two_ports_and_no_device():
    cell = dnw_ring(60, 40.5)
    lines = [line for line in cell.netlist.splitlines() if line and not line.startswith("*")]
    assert cell.name == "dnw_ring_60x40p5"
    assert cell.ports == ["PW", "NW"]
    assert lines == [".subckt dnw_ring_60x40p5 PW NW", ".ends dnw_ring_60x40p5"]
    assert "written by mirscap.primitives.dnw_ring from its arguments" in cell.netlist


def test_test_cell_holds_one_nfet_whose_body_is_the_isolated_p_well(tmp_path):
    cell = dnw_ring_test(15, 15)
    lines = [line for line in cell.netlist.splitlines() if line and not line.startswith("*")]
    assert cell.name == "test_dnw_ring_15x15"
    assert cell.ports == ["D", "G", "S", "PW", "NW"]
    assert lines == [".subckt test_dnw_ring_15x15 D G S PW NW",
                     "XM1 D G S PW sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                     ".ends test_dnw_ring_15x15"]

    region = read_back(tmp_path, cell)
    ptap = merged(region("tap") - region("nsdm"))
    gate = region("diff") & region("poly")
    assert gate.count() == 1 and gate.bbox().width() == nm(0.15) and gate.bbox().height() == nm(1.0)
    assert (region("diff") - hole_of(ptap)).is_empty()
    assert (region("diff") - region("dnwell")).is_empty()
    assert region("diff").separation_check(ptap, nm(TEST_CLEARANCE)).is_empty()


def test_test_cell_labels_every_port_on_its_own_metal(tmp_path):
    cell = dnw_ring_test(30, 20)
    gds = tmp_path / f"{cell.name}.gds"
    cell.write(str(gds), str(tmp_path / f"{cell.name}.spice"))
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["met1"]))).merged()
    labels = kdb.Texts(top.begin_shapes_rec(layout.layer(*rules.LAYERS["met1_label"])))
    texts = {text.string: text for text in labels.each()}
    assert sorted(texts) == ["D", "G", "NW", "PW", "S"]
    pads = [next(iter(metal.interacting(kdb.Texts(text)).each())) for text in texts.values()]
    assert len({polygon.bbox() for polygon in pads}) == 5


# LIMIT EDGES

@pytest.mark.parametrize("ring", [NARROWEST, DEFAULT_RING, 1.5])
def test_smallest_ring_passes_and_one_step_less_fails(ring):
    side = minimum_size(ring)
    dnw_ring(side, side, ring=ring)
    for short in ((rules.snap(side - STEP), side + 10), (side + 10, rules.snap(side - STEP))):
        with pytest.raises(GeneratorError, match="under the"):
            dnw_ring(*short, ring=ring)


def test_narrowest_tap_ring_passes_and_one_step_less_fails():
    dnw_ring(20, 20, ring=NARROWEST)
    with pytest.raises(GeneratorError, match="ring width"):
        dnw_ring(20, 20, ring=rules.snap(NARROWEST - STEP))


@pytest.mark.parametrize("arguments, error", [
    ({"width_um": 20, "height_um": 20, "ring": rules.snap(NARROWEST - STEP)}, GeneratorError),
    ({"width_um": rules.snap(SMALLEST - STEP), "height_um": 20}, GeneratorError),
    ({"width_um": 20, "height_um": rules.snap(SMALLEST - STEP)}, GeneratorError),
    ({"width_um": 20, "height_um": 20, "ring": 9}, GeneratorError),
    ({"width_um": 0, "height_um": 20}, GeneratorError),
    ({"width_um": 20, "height_um": -4}, GeneratorError),
    ({"width_um": "20", "height_um": 20}, GeneratorError),
    ({"width_um": 20, "height_um": None}, GeneratorError),
    ({"width_um": 20, "height_um": float("nan")}, GeneratorError),
    ({"width_um": True, "height_um": 20}, GeneratorError),
    ({"width_um": 20, "height_um": 20, "ring": "0.6"}, GeneratorError),
    ({"width_um": 20.0025, "height_um": 20}, GeneratorError),
    ({"width_um": 20, "height_um": 20, "ring": 0.6025}, GeneratorError),
    ({"width_um": 20, "height_um": 20, "name": "bad name"}, GeneratorError),
    ({"width_um": 20, "height_um": 20, "kit": "nokit"}, rules.KitError),
])
def test_bad_arguments_write_nothing(tmp_path, arguments, error):
    with pytest.raises(error):
        dnw_ring(**arguments).write(str(tmp_path / "ring.gds"), str(tmp_path / "ring.spice"))
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("box, ring, nets, kit, message", [
    ((0, 0, 20, 20), rules.snap(NARROWEST - STEP), ("NW", "PW"), "sky130", "ring width"),
    ((0, 0, rules.snap(SMALLEST - STEP), 20), 0.6, ("NW", "PW"), "sky130", "under the"),
    ((0, 0, 20, rules.snap(SMALLEST - STEP)), 0.6, ("NW", "PW"), "sky130", "under the"),
    ((20, 0, 0, 20), 0.6, ("NW", "PW"), "sky130", "empty"),
    ((0, 0, 20, 20.001), 0.6, ("NW", "PW"), "sky130", "off the"),
    ((0, 0, "20", 20), 0.6, ("NW", "PW"), "sky130", "must be a number"),
    ((0, 0, 20, 20), 0.6, ("two words", "PW"), "sky130", "n-well net name"),
    ((0, 0, 20, 20), 0.6, ("NW", ""), "sky130", "p-well net name"),
    ((0, 0, 20, 20), 0.6, ("NW", 3), "sky130", "p-well net name"),
    ((0, 0, 20, 20), 0.6, ("VSS", "VSS"), "sky130", "both named VSS"),
    ((0, 0, 20, 20), 0.6, ("NW", "PW"), "nokit", "unknown kit 'nokit'"),
])
def test_bad_arguments_draw_nothing(box, ring, nets, kit, message):
    drawing = Drawing("host")
    with pytest.raises((GeneratorError, rules.KitError), match=message):
        draw_dnw_ring(drawing, *box, ring, nwell_net=nets[0], pwell_net=nets[1], kit=kit)
    assert drawing.top.is_empty()


def test_test_cell_fits_the_transistor_exactly():
    left, bottom, right, top = outline(*TEST_DEVICE)
    border = WELL + tap_gap() + DEFAULT_RING + TEST_CLEARANCE
    width = rules.snap(right - left + 2 * border)
    height = rules.snap(top - bottom + 2 * border)
    dnw_ring_test(width, height)
    for narrow in ((rules.snap(width - STEP), height), (width, rules.snap(height - STEP))):
        with pytest.raises(GeneratorError, match="under the transistor"):
            dnw_ring_test(*narrow)


@pytest.mark.parametrize("arguments, error", [
    ({"width_um": 15, "height_um": 15, "ring": rules.snap(NARROWEST - STEP)}, GeneratorError),
    ({"width_um": 15, "height_um": -4}, GeneratorError),
    ({"width_um": 15, "height_um": "15"}, GeneratorError),
    ({"width_um": 15, "height_um": 15, "kit": "nokit"}, rules.KitError),
])
def test_test_cell_bad_arguments_write_nothing(tmp_path, arguments, error):
    with pytest.raises(error):
        dnw_ring_test(**arguments).write(str(tmp_path / "ring.gds"), str(tmp_path / "ring.spice"))
    assert list(tmp_path.iterdir()) == []


# N-WELL TAP RING

def test_nwell_tap_ring_is_a_ring_with_the_n_tap_along_its_middle():
    drawing = Drawing("host")
    hole = draw_nwell_tap_ring(drawing, 0, 0, 10, 8, 0.6, 1.5, net="NW")
    assert hole == pytest.approx((1.5, 1.5, 8.5, 6.5))
    nwell = merged(drawing.region("nwell"))
    ntap = merged(drawing.region("tap") & drawing.region("nsdm"))
    assert ring_state(nwell) == (True, "closed") and ring_state(ntap) == (True, "closed")
    assert ntap.bbox() == kdb.Box(450, 450, 9550, 7550)


def test_nwell_tap_ring_limits():
    narrowest = rules.snap(0.6 + 2 * RULES["diff/tap.10"])
    side = rules.snap(2 * narrowest + RULES["nwell.2a"])
    draw_nwell_tap_ring(Drawing("host"), 0, 0, side, side, 0.6, narrowest)
    cases = [
        ((0, 0, side, side), 0.6, rules.snap(narrowest - STEP), "n-well ring width"),
        ((0, 0, rules.snap(side - STEP), side), 0.6, narrowest, "nwell.2a"),
        ((0, 0, side, rules.snap(side - STEP)), 0.6, narrowest, "nwell.2a"),
        ((0, 0, 10, 10), 0.6, "1.2", "must be a number"),
        ((0, 0, 10, 10), 0.6, 1.2025, "off the"),
    ]
    for box, width, well, message in cases:
        drawing = Drawing("host")
        with pytest.raises(GeneratorError, match=message):
            draw_nwell_tap_ring(drawing, *box, width, well)
        assert drawing.top.is_empty()


# LAYOUT CHECK

def faulty(tmp_path, cell, cuts=(), adds=()):
    """Write a copy of a generated cell with windows cut out of some layers and boxes added to others."""
    layout = cell.drawing.layout.dup()
    top = layout.top_cell()
    for layer_name, box in cuts:
        shapes = top.shapes(layout.layer(*rules.layer(layer_name)))
        kept = kdb.Region(shapes) - kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(kept)
    for layer_name, box in adds:
        top.shapes(layout.layer(*rules.layer(layer_name))).insert(kdb.DBox(*box))
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    return path


RING_LINES = [
    "ring n-tap closed",
    "ring n-tap li closed",
    "ring n-tap met1 closed",
    "ring nwell closed",
    "deep n-well covers the n-well ring's opening and 1.03 um beyond it",
    "deep n-well stays 0.4 um inside the n-well ring's outer edge",
    "ring p-tap closed",
    "ring p-tap li closed",
    "ring p-tap met1 closed",
    "p-tap ring inside the n-well ring's opening",
]

# Bands across the left side of a 15 x 15 um ring, 5 nm high at y = 7.5 um.
OUTER_BAND = (-1, 7.5, WELL, 7.505)
INNER_BAND = (WELL, 7.5, 4, 7.505)


def test_closed_rings_pass(tmp_path, capsys):
    paths = [written(tmp_path, dnw_ring(15, 15)), written(tmp_path, dnw_ring_test(15, 15))]
    assert main([str(path) for path in paths]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:-1] == (
        [f"dnw_ring_15x15: {line}" for line in RING_LINES]
        + [lines[len(RING_LINES)]]
        + [f"test_dnw_ring_15x15: {line}" for line in RING_LINES]
        + ["test_dnw_ring_15x15: p-tap ring encloses 1 transistor"])
    assert lines[len(RING_LINES)].endswith("layers of a dnw_ring_* cell")
    assert lines[-1].endswith("layers of a test_dnw_ring_* cell")


@pytest.mark.parametrize("layer_name, band, message", [
    ("nwell", OUTER_BAND, "ring nwell open (1 polygon, 0 holes)"),
    ("tap", OUTER_BAND, "ring n-tap open (1 polygon, 0 holes)"),
    ("li", OUTER_BAND, "ring n-tap li open (1 polygon, 0 holes)"),
    ("met1", OUTER_BAND, "ring n-tap met1 open (1 polygon, 0 holes)"),
    ("tap", INNER_BAND, "ring p-tap open (1 polygon, 0 holes)"),
    ("li", INNER_BAND, "ring p-tap li open (1 polygon, 0 holes)"),
    ("met1", INNER_BAND, "ring p-tap met1 open (1 polygon, 0 holes)"),
])
def test_one_grid_step_gap_in_any_ring_layer_fails(tmp_path, layer_name, band, message):
    path = faulty(tmp_path, dnw_ring(15, 15), cuts=[(layer_name, band)])
    assert failures(check_files([path])) == [f"FAIL dnw_ring_15x15: {message}"]


def test_n_tap_cut_under_implant_only_fails(tmp_path):
    # The tap left without nsdm counts as p-tap, and it touches the n-tap ring's li and metal 1.
    path = faulty(tmp_path, dnw_ring(15, 15), cuts=[("nsdm", OUTER_BAND)])
    assert failures(check_files([path])) == [
        "FAIL dnw_ring_15x15: ring n-tap open (1 polygon, 0 holes)",
        "FAIL dnw_ring_15x15: ring p-tap not one ring (2 polygons, 1 hole)",
        "FAIL dnw_ring_15x15: ring p-tap li not one ring (2 polygons, 2 holes)",
        "FAIL dnw_ring_15x15: ring p-tap met1 not one ring (2 polygons, 2 holes)"]


@pytest.mark.parametrize("cuts, adds, message", [
    ([("dnwell", (0, 0, 0.405, 15))], [],
     "deep n-well leaves 0.071 um2 of the n-well ring's opening and its 1.03 um border uncovered"),
    ([("dnwell", (0, 7.5, 15, 7.505))], [],
     "deep n-well leaves 0.071 um2 of the n-well ring's opening and its 1.03 um border uncovered"),
    ([], [("dnwell", (0.395, 0.4, 0.4, 14.6))],
     "deep n-well reaches within 0.4 um of the n-well ring's outer edge or past it"),
    ([], [("dnwell", (-5, 0, -2, 3))],
     "deep n-well reaches within 0.4 um of the n-well ring's outer edge or past it"),
    ([("dnwell", (-1, -1, 16, 16))], [], "deep n-well absent (no dnwell shapes)"),
])
def test_deep_n_well_one_grid_step_off_fails(tmp_path, cuts, adds, message):
    path = faulty(tmp_path, dnw_ring(15, 15), cuts=cuts, adds=adds)
    assert failures(check_files([path])) == [f"FAIL dnw_ring_15x15: {message}"]


@pytest.mark.parametrize("outside, passed", [(0, True), (STEP, False)])
def test_p_tap_ring_must_stay_in_the_n_well_opening(tmp_path, outside, passed):
    drawing = Drawing("dnw_ring_9x9")
    hole = draw_nwell_tap_ring(drawing, 0, 0, 9, 9, 0.6, WELL, net="NW")
    drawing.box("dnwell", 0.4, 0.4, 8.6, 8.6)
    draw_ptap_ring(drawing, hole[0] - outside, hole[1] - outside, hole[2] + outside, hole[3] + outside, 0.6,
                   net="PW")
    path = tmp_path / "dnw_ring_9x9.gds"
    drawing.layout.write(str(path))
    findings = check_files([path])
    assert findings[-2].text == ("p-tap ring inside the n-well ring's opening" if passed
                                 else "p-tap ring reaches outside the n-well ring's opening")
    assert all(finding.passed for finding in findings) == passed
    assert len(failures(findings)) == (0 if passed else 1)


def test_test_cell_without_its_transistor_fails(tmp_path):
    cell = dnw_ring_test(15, 15)
    path = faulty(tmp_path, cell, cuts=[("diff", (-1, -1, 16, 16)), ("poly", (-1, -1, 16, 16))])
    assert failures(check_files([path])) == ["FAIL test_dnw_ring_15x15: no transistor inside the p-tap ring"]


def test_test_cell_with_diff_outside_the_p_tap_ring_fails(tmp_path):
    path = faulty(tmp_path, dnw_ring_test(15, 15), adds=[("diff", (20, 20, 21, 21))])
    assert failures(check_files([path])) == ["FAIL test_dnw_ring_15x15: p-tap ring leaves 1 diff shape outside"]


def test_empty_cell_fails_on_both_rings(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("dnw_ring_5x5")
    path = tmp_path / "dnw_ring_5x5.gds"
    layout.write(str(path))
    assert failures(check_files([path])) == [
        "FAIL dnw_ring_5x5: ring n-tap absent (no n-tap shapes)",
        "FAIL dnw_ring_5x5: ring p-tap absent (no p-tap shapes)"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dnw_ring_15x15.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    [finding] = check_files([path])
    assert not finding.passed and finding.text.startswith("cannot read GDS")


def test_deep_n_well_is_not_checked_against_an_open_n_well(tmp_path):
    path = faulty(tmp_path, dnw_ring(15, 15), cuts=[("nwell", OUTER_BAND)])
    layout = kdb.Layout()
    layout.read(str(path))
    read = Reader(layout, layout.top_cell())
    [finding] = check_deep_nwell("dnw_ring_15x15", read, merged(read("nwell")))
    assert finding.line == "FAIL dnw_ring_15x15: deep n-well not checked, the n-well is open (1 polygon, 0 holes)"
