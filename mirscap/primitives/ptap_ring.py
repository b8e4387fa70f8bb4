"""Closed p-tap guard ring: tap, li and metal 1 rings stitched by licon and mcon rows."""

import math
import re
from dataclasses import dataclass, field

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, cut_row, is_number, on_grid, subcircuit, write
from mirscap.primitives.mosfet import draw_nfet, netlist_line, outline

NET_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DEFAULT_RING = 0.6


@dataclass
class RingCell:
    name: str
    width: float
    height: float
    ring: float
    ports: list = field(default_factory=list)
    netlist: str = ""
    drawing: Drawing = None

    def write(self, gds_path, spice_path):
        write(self.drawing, self.netlist, gds_path, spice_path)


# LIMITS

def minimum_width(kit="sky130"):
    """Narrowest ring that holds a licon and an mcon row with their enclosures."""
    design = rules.rules_for(kit)
    return rules.snap_up(max(
        design["difftap.1"],
        design["licon.1"] + 2 * design["licon.7"],
        design["licon.1"] + 2 * design["li.5"],
        design["li.1"],
        design["ct.1"] + 2 * design["m1.5"],
        design["m1.1"],
    ))


def minimum_opening(kit="sky130"):
    """Smallest inner opening: the psdm hole must keep psd.1, and each side must hold one contact of each kind."""
    design = rules.rules_for(kit)
    return rules.snap_up(max(
        design["psd.1"] + 2 * design["psd.5b"],
        design["licon.1"] + 2 * design["licon.2"],
        design["ct.1"] + 2 * design["ct.2"],
        design["difftap.3"],
        design["li.3"],
        design["m1.3ab"],
    ))


def _check(left, bottom, right, top, width, net, kit):
    design = rules.rules_for(kit)
    for label, value in (("left", left), ("bottom", bottom), ("right", right), ("top", top), ("ring width", width)):
        if not is_number(value):
            raise GeneratorError(f"ptap_ring: {label} must be a number, not {value!r}")
        if not on_grid(value):
            raise GeneratorError(f"ptap_ring: {label} {value} um is off the {rules.GRID} um grid")
    if not isinstance(net, str) or not NET_PATTERN.match(net):
        raise GeneratorError(f"ptap_ring: net name {net!r} must be letters, digits and underscores")
    if right <= left or top <= bottom:
        raise GeneratorError(f"ptap_ring: outer box ({left}, {bottom})-({right}, {top}) is empty")
    narrowest = minimum_width(kit)
    if width < narrowest - 1e-9:
        raise GeneratorError(
            f"ptap_ring: ring width {width} um is under {narrowest} um, the licon plus licon.7 "
            f"({design['licon.7']} um) on both sides")
    opening = min(right - left, top - bottom) - 2 * width
    smallest = minimum_opening(kit)
    if opening < smallest - 1e-9:
        raise GeneratorError(
            f"ptap_ring: a {width} um ring leaves a {rules.snap(opening)} um opening, under the "
            f"{smallest} um that the psdm hole (psd.1) and one contact per side need")
    return design


def _centred(low, width, size):
    """Lower edge of a contact across the ring, rounded down to the grid."""
    return rules.snap(low + math.floor((width - size) / 2 / rules.GRID + 1e-9) * rules.GRID)


# DRAWING

def draw_ptap_ring(drawing, left, bottom, right, top, width, net="VSS", kit="sky130"):
    """Draw a closed p-tap ring whose outer edge is the given box; returns the inner opening."""
    return _draw_tap_ring(drawing, left, bottom, right, top, width, net, "psdm", kit)


def draw_ntap_ring(drawing, left, bottom, right, top, width, net="VDD", kit="sky130"):
    """Draw a closed n-tap ring and the n-well under it and its opening; returns the inner opening."""
    inner = _draw_tap_ring(drawing, left, bottom, right, top, width, net, "nsdm", kit)
    grow = rules.rules_for(kit)["diff/tap.10"]
    drawing.box("nwell", left - grow, bottom - grow, right + grow, top + grow)
    return inner


def draw_nwell_tap_ring(drawing, left, bottom, right, top, width, well, net="VDD", kit="sky130"):
    """Draw an n-well ring whose outer edge is the given box, with a closed n-tap ring along its middle.

    The n-well is a ring only, so that its opening stays free for an isolated p-well.
    Returns the n-well's inner opening.
    """
    design = _check(left, bottom, right, top, width, net, kit)
    if not is_number(well):
        raise GeneratorError(f"ptap_ring: n-well ring width must be a number, not {well!r}")
    if not on_grid(well):
        raise GeneratorError(f"ptap_ring: n-well ring width {well} um is off the {rules.GRID} um grid")
    narrowest = rules.snap_up(max(design["nwell.1"], width + 2 * design["diff/tap.10"]))
    if well < narrowest - 1e-9:
        raise GeneratorError(
            f"ptap_ring: n-well ring width {well} um is under {narrowest} um, the {width} um n-tap "
            f"with diff/tap.10 ({design['diff/tap.10']} um) on both sides, or nwell.1")
    hole = min(right - left, top - bottom) - 2 * well
    if hole < design["nwell.2a"] - 1e-9:
        raise GeneratorError(
            f"ptap_ring: a {well} um n-well ring leaves a {rules.snap(hole)} um opening, "
            f"under its nwell.2a spacing ({design['nwell.2a']} um)")

    offset = rules.snap(math.floor((well - width) / 2 / rules.GRID + 1e-9) * rules.GRID)
    _draw_tap_ring(drawing, rules.snap(left + offset), rules.snap(bottom + offset), rules.snap(right - offset),
                   rules.snap(top - offset), width, net, "nsdm", kit)
    inner = (rules.snap(left + well), rules.snap(bottom + well), rules.snap(right - well), rules.snap(top - well))
    drawing.box("nwell", left, bottom, right, inner[1])
    drawing.box("nwell", left, inner[3], right, top)
    drawing.box("nwell", left, inner[1], inner[0], inner[3])
    drawing.box("nwell", inner[2], inner[1], right, inner[3])
    return inner


def _draw_tap_ring(drawing, left, bottom, right, top, width, net, implant, kit):
    design = _check(left, bottom, right, top, width, net, kit)
    inner = (rules.snap(left + width), rules.snap(bottom + width),
             rules.snap(right - width), rules.snap(top - width))
    sides = (
        (left, bottom, right, inner[1]),
        (left, inner[3], right, top),
        (left, inner[1], inner[0], inner[3]),
        (inner[2], inner[1], right, inner[3]),
    )

    # RINGS
    for layer in ("tap", "li", "met1"):
        for side in sides:
            drawing.box(layer, *side)
    grow = design["psd.5b" if implant == "psdm" else "nsd.5b"]
    drawing.box(implant, left - grow, bottom - grow, right + grow, inner[1] + grow)
    drawing.box(implant, left - grow, inner[3] - grow, right + grow, top + grow)
    drawing.box(implant, left - grow, inner[1], inner[0] + grow, inner[3])
    drawing.box(implant, inner[2] - grow, inner[1], right + grow, inner[3])

    # CONTACTS
    # Rows run only between the corner squares and stop one contact space short of them,
    # so the last contact of one side keeps its spacing to the first of the next.
    for layer, size, space in (("licon", design["licon.1"], design["licon.2"]),
                               ("mcon", design["ct.1"], design["ct.2"])):
        across_bottom = _centred(bottom, width, size)
        across_top = _centred(inner[3], width, size)
        for x in cut_row(inner[0] + space, inner[2] - space, size, space):
            drawing.box(layer, x, across_bottom, x + size, across_bottom + size)
            drawing.box(layer, x, across_top, x + size, across_top + size)
        across_left = _centred(left, width, size)
        across_right = _centred(inner[2], width, size)
        for y in cut_row(inner[1] + space, inner[3] - space, size, space):
            drawing.box(layer, across_left, y, across_left + size, y + size)
            drawing.box(layer, across_right, y, across_right + size, y + size)

    drawing.label("met1_label", net, (left + right) / 2, (bottom + inner[1]) / 2)
    return inner


# STAND-ALONE CELL

def ring_cell_name(family, width_um, height_um, name, kit):
    """Check a stand-alone ring's size and name; returns the given name or family_{w}x{h}."""
    rules.rules_for(kit)
    for label, value in (("width", width_um), ("height", height_um)):
        if not is_number(value) or value <= 0:
            raise GeneratorError(f"{family}: {label} must be a positive number of um, not {value!r}")
    cell_name = name if name is not None else f"{family}_{width_um:g}x{height_um:g}".replace(".", "p")
    if not isinstance(cell_name, str) or not NET_PATTERN.match(cell_name):
        raise GeneratorError(f"{family}: cell name {cell_name!r} must be letters, digits and underscores")
    return cell_name


def _cell_name(width_um, height_um, ring, name, kit):
    cell_name = ring_cell_name("ptap_ring", width_um, height_um, name, kit)
    _check(0, 0, width_um, height_um, ring, "VSS", kit)
    return cell_name


def ptap_ring(width_um, height_um, ring=DEFAULT_RING, name=None, kit="sky130"):
    cell_name = _cell_name(width_um, height_um, ring, name, kit)
    drawing = Drawing(cell_name)
    draw_ptap_ring(drawing, 0, 0, width_um, height_um, ring, net="VSS", kit=kit)
    ports = ["VSS"]
    netlist = subcircuit(cell_name, ports, [],
                         comment="written by mirscap.primitives.ptap_ring from its arguments")
    return RingCell(cell_name, width_um, height_um, ring, ports, netlist, drawing)


# TEST CELL
# LVS refuses a cell without a device, and a ring alone is only a wire. The test cell puts
# one nfet inside the ring, so that LVS compares the ring as that transistor's body net.

TEST_DEVICE = (1.0, 0.15)   # nfet width and length, um
TEST_CLEARANCE = 1.0        # ring's inner edge to the transistor's implant


def ptap_ring_test(width_um, height_um, ring=DEFAULT_RING, kit="sky130"):
    """A p-tap ring of the given outer size around one nfet whose body it is."""
    cell_name = "test_" + _cell_name(width_um, height_um, ring, None, kit)
    device_width, device_length = TEST_DEVICE
    left, bottom, right, top = outline(device_width, device_length, kit=kit)
    size = (rules.snap(right - left), rules.snap(top - bottom))
    room = (width_um - 2 * (ring + TEST_CLEARANCE), height_um - 2 * (ring + TEST_CLEARANCE))
    if room[0] < size[0] - 1e-9 or room[1] < size[1] - 1e-9:
        raise GeneratorError(
            f"ptap_ring_test: a {width_um} x {height_um} um ring leaves {rules.snap(room[0])} x "
            f"{rules.snap(room[1])} um inside its clearance, under the transistor's {size[0]} x {size[1]} um")

    # The transistor goes in the lower left corner of the opening, so that every ring size
    # keeps its diff well inside the 15 um latch-up distance to the tap.
    drawing = Drawing(cell_name)
    draw_ptap_ring(drawing, 0, 0, width_um, height_um, ring, net="VSS", kit=kit)
    corner = ring + TEST_CLEARANCE
    terminals = draw_nfet(drawing, rules.snap(corner - left), rules.snap(corner - bottom),
                          device_width, device_length, kit=kit)
    for port, (x, y) in (("D", terminals.drain), ("G", terminals.gate), ("S", terminals.source)):
        drawing.label("met1_label", port, x, y)

    ports = ["D", "G", "S", "VSS"]
    netlist = subcircuit(cell_name, ports,
                         [netlist_line("XM1", "D", "G", "S", "VSS", device_width, device_length)],
                         comment="written by mirscap.primitives.ptap_ring from its arguments")
    return RingCell(cell_name, width_um, height_um, ring, ports, netlist, drawing)
