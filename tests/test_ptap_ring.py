"""Tests for the p-tap guard ring generator."""

import klayout.db as kdb
import pytest

from mirscap.checks.layout import merged, ring_state
from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError
from mirscap.primitives.mosfet import outline
from mirscap.primitives.ptap_ring import (DEFAULT_RING, TEST_CLEARANCE, TEST_DEVICE, draw_ptap_ring, minimum_opening,
                                          minimum_width, ptap_ring, ptap_ring_test)

RULES = rules.RULES
NARROWEST = minimum_width()
SMALLEST = minimum_opening()
STEP = rules.GRID


def read_back(tmp_path, cell):
    gds = tmp_path / f"{cell.name}.gds"
    cell.write(str(gds), str(tmp_path / f"{cell.name}.spice"))
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS[name]))).merged()
    return region


def nm(value):
    return round(value * 1000)


# LIMITS

def test_limits_follow_the_rules():
    assert NARROWEST == pytest.approx(RULES["licon.1"] + 2 * RULES["licon.7"])
    assert SMALLEST == pytest.approx(RULES["psd.1"] + 2 * RULES["psd.5b"])


# GEOMETRY

@pytest.mark.parametrize("width, height, ring", [
    (10, 10, 0.6),
    (20, 8, 1.005),
    (2 * NARROWEST + SMALLEST, 2 * NARROWEST + SMALLEST, NARROWEST),
    (1.71, 1.71, NARROWEST),    # mcon rows fill the side exactly, the tightest corner
])
def test_layers_close_and_contacts_keep_apart(tmp_path, width, height, ring):
    region = read_back(tmp_path, ptap_ring(width, height, ring=ring))
    tap = region("tap")

    for layer in ("tap", "li", "met1"):
        assert ring_state(merged(region(layer))) == (True, "closed"), layer
    assert tap.bbox() == kdb.Box(0, 0, nm(width), nm(height))
    assert (tap.sized(nm(RULES["psd.5b"])) - region("psdm")).is_empty()

    licon, mcon = region("licon"), region("mcon")
    assert (licon - tap).is_empty() and (mcon - region("met1")).is_empty()
    assert licon.space_check(nm(RULES["licon.2"])).is_empty()
    assert mcon.space_check(nm(RULES["ct.2"])).is_empty()
    assert tap.enclosing_check(licon, nm(RULES["licon.7"]), kdb.Metrics.Projection).is_empty()
    assert region("met1").enclosing_check(mcon, nm(RULES["m1.5"])).is_empty()
    assert licon.count() >= 4 and mcon.count() >= 4


def test_draws_into_a_shared_drawing():
    drawing = Drawing("host")
    drawing.box("met1", -20, -20, -19, -19)
    opening = draw_ptap_ring(drawing, -5, -3, 5, 4, 0.5, net="GND")
    assert opening == (-4.5, -2.5, 4.5, 3.5)
    assert drawing.region("met1").merged().count() == 2
    labels = drawing.top.shapes(drawing.layout.layer(*rules.LAYERS["met1_label"]))
    texts = [shape.text.string for shape in labels.each()]
    assert texts == ["GND"]


# NETLIST

def test_netlist_is_one_port_and_no_device():
    cell = ptap_ring(20, 8.5)
    lines = [line for line in cell.netlist.splitlines() if line and not line.startswith("*")]
    assert cell.name == "ptap_ring_20x8p5"
    assert cell.ports == ["VSS"]
    assert lines == [".subckt ptap_ring_20x8p5 VSS", ".ends ptap_ring_20x8p5"]
    assert "written by mirscap.primitives.ptap_ring from its arguments" in cell.netlist


# LIMIT EDGES

def test_minimum_ring_and_opening_pass():
    ptap_ring(10, 10, ring=NARROWEST)
    side = rules.snap(2 * 0.6 + SMALLEST)
    ptap_ring(side, side + 5, ring=0.6)


@pytest.mark.parametrize("arguments, error", [
    ({"width_um": 10, "height_um": 10, "ring": rules.snap(NARROWEST - STEP)}, GeneratorError),
    ({"width_um": rules.snap(1.2 + SMALLEST - STEP), "height_um": 10, "ring": 0.6}, GeneratorError),
    ({"width_um": 10, "height_um": rules.snap(1.2 + SMALLEST - STEP), "ring": 0.6}, GeneratorError),
    ({"width_um": 10, "height_um": 10, "ring": 5}, GeneratorError),
    ({"width_um": 0, "height_um": 10}, GeneratorError),
    ({"width_um": 10, "height_um": -4}, GeneratorError),
    ({"width_um": 10.0025, "height_um": 10}, GeneratorError),
    ({"width_um": 10, "height_um": 10, "ring": 0.6025}, GeneratorError),
    ({"width_um": 10, "height_um": 10, "ring": 0}, GeneratorError),
    ({"width_um": 10, "height_um": 10, "name": "bad name"}, GeneratorError),
    ({"width_um": 10, "height_um": 10, "kit": "nokit"}, rules.KitError),
])
def test_bad_arguments_write_nothing(tmp_path, arguments, error):
    with pytest.raises(error):
        ptap_ring(**arguments).write(str(tmp_path / "ring.gds"), str(tmp_path / "ring.spice"))
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("box, ring, net, kit", [
    ((0, 0, 10, 10), rules.snap(NARROWEST - STEP), "VSS", "sky130"),
    ((0, 0, 3, 3), 1.2, "VSS", "sky130"),
    ((10, 0, 0, 10), 0.6, "VSS", "sky130"),
    ((0, 0, 10, 10), 0.6, "two words", "sky130"),
    ((0, 0, 10, 10), 0.6, "VSS", "nokit"),
])
def test_bad_arguments_draw_nothing(box, ring, net, kit):
    drawing = Drawing("host")
    with pytest.raises((GeneratorError, rules.KitError)):
        draw_ptap_ring(drawing, *box, ring, net=net, kit=kit)
    assert drawing.top.is_empty()


# TEST CELL

def test_test_cell_holds_one_nfet_whose_body_is_the_ring(tmp_path):
    cell = ptap_ring_test(10, 10)
    lines = [line for line in cell.netlist.splitlines() if line and not line.startswith("*")]
    assert cell.name == "test_ptap_ring_10x10"
    assert cell.ports == ["D", "G", "S", "VSS"]
    assert lines == [".subckt test_ptap_ring_10x10 D G S VSS",
                     "XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                     ".ends test_ptap_ring_10x10"]

    region = read_back(tmp_path, cell)
    ring = merged(region("tap") - region("nsdm"))
    inside = kdb.Region(kdb.Polygon(list(next(ring.each()).each_point_hole(0))))
    gate = region("diff") & region("poly")
    assert gate.count() == 1 and gate.bbox().width() == nm(0.15) and gate.bbox().height() == nm(1.0)
    assert (region("diff") - inside).is_empty()
    assert region("diff").separation_check(ring, nm(TEST_CLEARANCE)).is_empty()


def test_test_cell_labels_every_port_on_metal_1(tmp_path):
    cell = ptap_ring_test(20, 8)
    gds = tmp_path / f"{cell.name}.gds"
    cell.write(str(gds), str(tmp_path / f"{cell.name}.spice"))
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["met1"]))).merged()
    labels = kdb.Texts(top.begin_shapes_rec(layout.layer(*rules.LAYERS["met1_label"])))
    texts = {text.string: text for text in labels.each()}
    assert sorted(texts) == ["D", "G", "S", "VSS"]
    pads = [next(iter(metal.interacting(kdb.Texts(text)).each())) for text in texts.values()]
    assert len({polygon.bbox() for polygon in pads}) == 4


def test_test_cell_fits_the_transistor_exactly():
    left, bottom, right, top = outline(*TEST_DEVICE)
    width = rules.snap(right - left + 2 * (DEFAULT_RING + TEST_CLEARANCE))
    height = rules.snap(top - bottom + 2 * (DEFAULT_RING + TEST_CLEARANCE))
    ptap_ring_test(width, height)
    for narrow in ((rules.snap(width - STEP), height), (width, rules.snap(height - STEP))):
        with pytest.raises(GeneratorError, match="under the transistor"):
            ptap_ring_test(*narrow)


@pytest.mark.parametrize("arguments, error", [
    ({"width_um": 10, "height_um": 10, "ring": rules.snap(NARROWEST - STEP)}, GeneratorError),
    ({"width_um": 10, "height_um": -4}, GeneratorError),
    ({"width_um": 10, "height_um": 10, "kit": "nokit"}, rules.KitError),
])
def test_test_cell_bad_arguments_write_nothing(tmp_path, arguments, error):
    with pytest.raises(error):
        ptap_ring_test(**arguments).write(str(tmp_path / "ring.gds"), str(tmp_path / "ring.spice"))
    assert list(tmp_path.iterdir()) == []
