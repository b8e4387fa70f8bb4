"""Deep n-well ring: an isolated p-well inside a closed n-well and n-tap ring, tapped by its own p-tap ring."""

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, is_number, on_grid, subcircuit
from mirscap.primitives.mosfet import draw_nfet, netlist_line, outline
from mirscap.primitives.ptap_ring import (DEFAULT_RING, NET_PATTERN, TEST_CLEARANCE, TEST_DEVICE, RingCell,
                                          draw_nwell_tap_ring, ring_cell_name, draw_ptap_ring, minimum_opening, minimum_width)


# LIMITS

def well_width(ring=DEFAULT_RING, kit="sky130"):
    """Narrowest n-well ring that holds the n-tap and overlaps the deep n-well's edge on both sides."""
    design = rules.rules_for(kit)
    return rules.snap_up(max(
        design["nwell.5"] + design["nwell.6"],
        design["nwell.1"],
        ring + 2 * design["diff/tap.10"],
    ))


def tap_gap(kit="sky130"):
    """Space between the n-well's opening and the p-tap ring."""
    return rules.snap_up(rules.rules_for(kit)["diff/tap.11"])


def minimum_size(ring=DEFAULT_RING, kit="sky130"):
    """Smallest outer side of a ring whose two tap rings are the given width."""
    design = rules.rules_for(kit)
    well = well_width(ring, kit)
    return rules.snap_up(max(
        2 * (well + tap_gap(kit) + ring) + minimum_opening(kit),
        2 * well + design["nwell.2a"],
        design["dnwell.1"] + 2 * design["nwell.5"],
    ))


def _check(left, bottom, right, top, ring, nwell_net, pwell_net, kit):
    design = rules.rules_for(kit)
    for label, value in (("left", left), ("bottom", bottom), ("right", right), ("top", top), ("ring width", ring)):
        if not is_number(value):
            raise GeneratorError(f"dnw_ring: {label} must be a number, not {value!r}")
        if not on_grid(value):
            raise GeneratorError(f"dnw_ring: {label} {value} um is off the {rules.GRID} um grid")
    for label, net in (("n-well", nwell_net), ("p-well", pwell_net)):
        if not isinstance(net, str) or not NET_PATTERN.match(net):
            raise GeneratorError(f"dnw_ring: {label} net name {net!r} must be letters, digits and underscores")
    if nwell_net == pwell_net:
        raise GeneratorError(f"dnw_ring: the n-well and the p-well are both named {nwell_net}, "
                             f"but the deep n-well isolates one from the other")
    if right <= left or top <= bottom:
        raise GeneratorError(f"dnw_ring: outer box ({left}, {bottom})-({right}, {top}) is empty")
    narrowest = minimum_width(kit)
    if ring < narrowest - 1e-9:
        raise GeneratorError(
            f"dnw_ring: ring width {ring} um is under {narrowest} um, the licon plus licon.7 "
            f"({design['licon.7']} um) on both sides")
    smallest = minimum_size(ring, kit)
    side = min(right - left, top - bottom)
    if side < smallest - 1e-9:
        raise GeneratorError(
            f"dnw_ring: a {rules.snap(right - left)} x {rules.snap(top - bottom)} um ring with {ring} um taps is "
            f"under the {smallest} um side that the n-well ring (nwell.5 and nwell.6), the p-tap ring and its "
            f"opening need")
    return design


# DRAWING

def draw_dnw_ring(drawing, left, bottom, right, top, ring=DEFAULT_RING, nwell_net="NW", pwell_net="PW",
                  kit="sky130"):
    """Draw a deep n-well ring whose outer edge is the given box; returns the opening inside its p-tap ring."""
    design = _check(left, bottom, right, top, ring, nwell_net, pwell_net, kit)
    hole = draw_nwell_tap_ring(drawing, left, bottom, right, top, ring, well_width(ring, kit), net=nwell_net, kit=kit)
    inset = design["nwell.5"]
    drawing.box("dnwell", left + inset, bottom + inset, right - inset, top - inset)
    gap = tap_gap(kit)
    return draw_ptap_ring(drawing, rules.snap(hole[0] + gap), rules.snap(hole[1] + gap), rules.snap(hole[2] - gap),
                          rules.snap(hole[3] - gap), ring, net=pwell_net, kit=kit)


# STAND-ALONE CELL

def _cell_name(width_um, height_um, ring, name, kit):
    cell_name = ring_cell_name("dnw_ring", width_um, height_um, name, kit)
    _check(0, 0, width_um, height_um, ring, "NW", "PW", kit)
    return cell_name


def dnw_ring(width_um, height_um, ring=DEFAULT_RING, name=None, kit="sky130"):
    cell_name = _cell_name(width_um, height_um, ring, name, kit)
    drawing = Drawing(cell_name)
    draw_dnw_ring(drawing, 0, 0, width_um, height_um, ring, kit=kit)
    ports = ["PW", "NW"]
    netlist = subcircuit(cell_name, ports, [],
                         comment="written by mirscap.primitives.dnw_ring from its arguments")
    return RingCell(cell_name, width_um, height_um, ring, ports, netlist, drawing)


# TEST CELL
# As with the p-tap ring, LVS needs a device, so the test cell puts the p-tap ring's test nfet in
# the isolated p-well, and LVS compares the p-tap ring as that transistor's body net.

def dnw_ring_test(width_um, height_um, ring=DEFAULT_RING, kit="sky130"):
    """A deep n-well ring of the given outer size around one nfet whose body is the isolated p-well."""
    cell_name = "test_" + _cell_name(width_um, height_um, ring, None, kit)
    device_width, device_length = TEST_DEVICE
    left, bottom, right, top = outline(device_width, device_length, kit=kit)
    size = (rules.snap(right - left), rules.snap(top - bottom))
    border = well_width(ring, kit) + tap_gap(kit) + ring + TEST_CLEARANCE
    room = (rules.snap(width_um - 2 * border), rules.snap(height_um - 2 * border))
    if room[0] < size[0] - 1e-9 or room[1] < size[1] - 1e-9:
        raise GeneratorError(
            f"dnw_ring_test: a {width_um} x {height_um} um ring leaves {room[0]} x {room[1]} um inside its "
            f"clearance, under the transistor's {size[0]} x {size[1]} um")

    # The transistor goes in the lower left corner of the opening, so that its diff stays within
    # the 15 um that LU.2.1 allows to a p-tap inside a deep n-well.
    drawing = Drawing(cell_name)
    inner = draw_dnw_ring(drawing, 0, 0, width_um, height_um, ring, kit=kit)
    terminals = draw_nfet(drawing, rules.snap(inner[0] + TEST_CLEARANCE - left),
                          rules.snap(inner[1] + TEST_CLEARANCE - bottom), device_width, device_length, kit=kit)
    for port, (x, y) in (("D", terminals.drain), ("G", terminals.gate), ("S", terminals.source)):
        drawing.label("met1_label", port, x, y)

    ports = ["D", "G", "S", "PW", "NW"]
    netlist = subcircuit(cell_name, ports,
                         [netlist_line("XM1", "D", "G", "S", "PW", device_width, device_length)],
                         comment="written by mirscap.primitives.dnw_ring from its arguments")
    return RingCell(cell_name, width_um, height_um, ring, ports, netlist, drawing)
