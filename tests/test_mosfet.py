"""Tests for the single nfet drawn inside the ring test cells."""

import klayout.db as kdb
import pytest

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError
from mirscap.primitives.mosfet import SMALLEST_WIDTH, draw_nfet, netlist_line, outline

RULES = rules.RULES
STEP = rules.GRID


def nm(value):
    return round(value * 1000)


def drawn(width, length):
    drawing = Drawing("host")
    terminals = draw_nfet(drawing, 2.0, 3.0, width, length)

    def region(name):
        return drawing.region(name).merged()
    return region, terminals


def dbox(box):
    return kdb.Box(*(nm(value) for value in box))


# GEOMETRY

@pytest.mark.parametrize("width, length", [(SMALLEST_WIDTH, 0.15), (1.0, 0.15), (3.0, 0.5), (0.7, 2.0)])
def test_rules_hold_at_several_sizes(width, length):
    region, terminals = drawn(width, length)
    diff, poly, licon, li, mcon, met1 = (region(name) for name in ("diff", "poly", "licon", "li", "mcon", "met1"))
    gate = diff & poly

    assert gate.count() == 1
    assert gate.bbox().width() == nm(length) and gate.bbox().height() == nm(width)
    assert (poly.bbox().bottom, diff.bbox().bottom) == (gate.bbox().bottom - nm(RULES["poly.8"]), gate.bbox().bottom)
    assert min(gate.bbox().left - diff.bbox().left, diff.bbox().right - gate.bbox().right) >= nm(RULES["poly.7"])

    on_diff = licon & diff
    on_poly = licon - diff
    assert on_poly.count() == 1 and on_diff.count() >= 2
    assert on_diff.separation_check(gate, nm(RULES["licon.11"])).is_empty()
    assert on_poly.separation_check(diff, nm(RULES["licon.14"])).is_empty()
    assert diff.enclosing_check(on_diff, nm(RULES["licon.5a"])).is_empty()
    assert poly.enclosing_check(on_poly, nm(RULES["licon.8"])).is_empty()
    assert (on_poly.sized(nm(RULES["licon.15"])) - region("npc")).is_empty()
    assert (diff.sized(nm(RULES["nsd.5a"])) - region("nsdm")).is_empty()

    assert li.count() == 3 and met1.count() == 3
    assert li.space_check(nm(RULES["li.3"])).is_empty() and li.width_check(nm(RULES["li.1"])).is_empty()
    assert met1.space_check(nm(RULES["m1.2"])).is_empty()
    assert all(polygon.area() >= RULES["li.6"] * 1e6 for polygon in li.each())
    assert all(polygon.area() >= RULES["m1.6"] * 1e6 for polygon in met1.each())
    assert (licon - li).is_empty() and (mcon - li).is_empty() and (mcon - met1).is_empty()
    assert met1.enclosing_check(mcon, nm(RULES["m1.4"])).is_empty()

    everything = kdb.Region()
    for name in ("diff", "nsdm", "poly", "npc", "li", "met1"):
        everything += region(name)
    assert everything.bbox() == dbox(terminals.outline)
    offsets = outline(width, length)
    assert terminals.outline == pytest.approx((2.0 + offsets[0], 3.0 + offsets[1], 2.0 + offsets[2], 3.0 + offsets[3]))


def test_terminals_sit_on_their_own_metal():
    region, terminals = drawn(1.0, 0.15)
    pads = list(region("met1").each())
    for point in (terminals.drain, terminals.gate, terminals.source):
        inside = [pad for pad in pads if pad.inside(kdb.Point(nm(point[0]), nm(point[1])))]
        assert len(inside) == 1
    assert terminals.source[0] < terminals.gate[0] < terminals.drain[0]
    assert terminals.gate[1] > terminals.drain[1] == terminals.source[1]


def test_netlist_line():
    assert netlist_line("XM1", "D", "G", "S", "VSS", 1.0, 0.15) == "XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"


# LIMIT EDGES

@pytest.mark.parametrize("width, length", [
    (rules.snap(SMALLEST_WIDTH - STEP), 0.15),
    (1.0, rules.snap(RULES["poly.1a"] - STEP)),
    (1.0025, 0.15),
    (1.0, 0.1525),
    ("1", 0.15),
    (1.0, float("nan")),
    (True, 0.15),
])
def test_bad_sizes_draw_nothing(width, length):
    drawing = Drawing("host")
    with pytest.raises(GeneratorError):
        draw_nfet(drawing, 0, 0, width, length)
    assert drawing.top.is_empty()


def test_smallest_sizes_pass():
    draw_nfet(Drawing("host"), 0, 0, SMALLEST_WIDTH, RULES["poly.1a"])


def test_unknown_kit_fails():
    with pytest.raises(rules.KitError):
        draw_nfet(Drawing("host"), 0, 0, 1.0, 0.15, kit="nokit")
