"""A row of MOS fingers on one diff strip, with a metal 2 bus for each net and a tap ring around it."""

import re
from dataclasses import dataclass, field

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, cut_row, subcircuit, write
from mirscap.primitives.mosfet import SMALLEST_WIDTH, check_size
from mirscap.primitives.ptap_ring import draw_ntap_ring, draw_ptap_ring

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
STUB = 0.26             # metal 1 stub, wide enough for a via with via.4a on both sides
PITCH = 0.8             # gate to gate at least, so that stubs and li of neighbours never need a vertical offset
BUS = 0.4               # metal 2 bus width
BUS_SPACE = 0.3
BUS_CLEARANCE = 0.5     # diff or gate contact to the nearest bus
RING = 0.6
RING_CLEARANCE = 0.6    # anything of the row to the ring's inner edge

NET_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Finger:
    name: str
    gate: str
    left: str       # net of the diffusion on the gate's left
    right: str


@dataclass(frozen=True)
class DrawnRow:
    outer: tuple    # the ring's outer box, um
    buses: dict     # net to the bus's (left, centre, right), um; a gate bus where a net has both
    diffusion: dict = field(default_factory=dict)   # the diffusion buses alone
    gates: dict = field(default_factory=dict)       # the gate buses alone


@dataclass
class RowCell:
    name: str
    device: str
    width: float    # of one finger
    length: float
    fingers: list
    ports: list = field(default_factory=list)
    netlist: str = ""
    drawing: Drawing = None

    def write(self, gds_path, spice_path):
        write(self.drawing, self.netlist, gds_path, spice_path)


# ARGUMENTS

def size_name(value):
    """A size as it appears in a cell name: 0.5 becomes 0p5."""
    return f"{value:g}".replace(".", "p")


def check_device(generator, device, finger_width, length, kit):
    if device not in DEVICES:
        raise GeneratorError(f"{generator}: device {device!r} is not one of {', '.join(DEVICES)}")
    return check_size(generator, finger_width, length, kit, width_label="finger width")


def _check_fingers(fingers, body, bottom_nets, top_nets):
    if not fingers:
        raise GeneratorError("mos_row: a row needs at least one finger")
    for net in [body, *bottom_nets, *top_nets]:
        if not NET_PATTERN.match(net):
            raise GeneratorError(f"mos_row: net name {net!r} must be letters, digits and underscores")
    for index, finger in enumerate(fingers):
        if finger.gate != body and finger.gate not in top_nets:
            raise GeneratorError(f"mos_row: gate net {finger.gate} of {finger.name} has no bus")
        for net in (finger.left, finger.right):
            if net not in bottom_nets:
                raise GeneratorError(f"mos_row: diffusion net {net} of {finger.name} has no bus")
        if index and fingers[index - 1].right != finger.left:
            raise GeneratorError(
                f"mos_row: {fingers[index - 1].name} and {finger.name} share a diffusion but name it "
                f"{fingers[index - 1].right} and {finger.left}")


# PLAN

def _plan(device, width, length, count, design):
    source_drain = rules.snap_up(max(PITCH - length, design["licon.1"] + 2 * design["licon.5c"],
                                     design["licon.1"] + 2 * design["licon.11"], design["poly.7"]))
    contact = design["licon.1"]
    rows = cut_row(design["licon.5c"], width - design["licon.5c"], contact, design["licon.2"])
    strap = (min(rows[0] - design["li.5"], 0.0), max(rows[-1] + contact + design["li.5"], width))
    metal_rows = cut_row(strap[0], strap[1], design["ct.1"], design["ct.2"])

    # A poly contact next to p diff keeps licon.9 to the psdm, which grows psd.5a beyond the diff.
    to_diff = design["licon.14"]
    if device == "pfet":
        to_diff = max(to_diff, design["licon.9"] + design["psd.5a"])
    return {
        "source_drain": source_drain,
        "pitch": rules.snap(source_drain + length),
        "diff_length": rules.snap((count + 1) * source_drain + count * length),
        "rows": rows,
        "strap": strap,
        "metal_rows": metal_rows,
        "metal_top": max(strap[1], metal_rows[-1] + design["ct.1"] + design["m1.5"]),
        "gate_contact": rules.snap_up(width + to_diff),
    }


# DRAWING

def _via(drawing, x, y, design):
    half = design["via.1a"] / 2
    drawing.box("via", x - half, y - half, x + half, y + half)


def draw_row(drawing, device, width, length, fingers, body, bottom_nets, top_nets, kit="sky130",
             bus_space=BUS_SPACE):
    """Draw the fingers left to right from x = 0 with the diff's bottom edge at y = 0, buses and ring.

    bottom_nets are the diffusion buses from the diff outwards, top_nets the gate buses; a gate
    on the body net is tied straight to the ring. Returns the ring's outer box and the buses.
    A wider bus_space lowers the coupling between neighbouring buses of a long row.
    """
    design = check_device("mos_row", device, width, length, kit)
    _check_fingers(fingers, body, bottom_nets, top_nets)
    plan = _plan(device, width, length, len(fingers), design)
    source_drain, pitch = plan["source_drain"], plan["pitch"]
    contact, mcon = design["licon.1"], design["ct.1"]
    half_stub = STUB / 2
    diff_length = plan["diff_length"]
    gate_contact = plan["gate_contact"]

    # DIFF AND IMPLANT
    drawing.box("diff", 0, 0, diff_length, width)
    implant = design["nsd.5a"] if device == "nfet" else design["psd.5a"]
    drawing.box("nsdm" if device == "nfet" else "psdm", -implant, -implant, diff_length + implant, width + implant)

    # BUSES
    bus_left, bus_right = -RING_CLEARANCE / 2, diff_length + RING_CLEARANCE / 2
    if not isinstance(bus_space, (int, float)) or isinstance(bus_space, bool) or bus_space < BUS_SPACE - 1e-9:
        raise GeneratorError(f"mos_row: bus spacing {bus_space!r} must be a number of at least {BUS_SPACE} um")
    step = rules.snap(BUS + bus_space)
    bottom_top = min(plan["strap"][0], 0.0) - BUS_CLEARANCE
    bottom_buses = {net: bottom_top - index * step - BUS / 2 for index, net in enumerate(bottom_nets)}
    top_bottom = gate_contact + contact + design["li.5"] + BUS_CLEARANCE
    top_buses = {net: top_bottom + index * step + BUS / 2 for index, net in enumerate(top_nets)}
    for net, centre in [*bottom_buses.items(), *top_buses.items()]:
        drawing.box("met2", bus_left, centre - BUS / 2, bus_right, centre + BUS / 2)
        drawing.label("met2_label", net, bus_left + BUS, centre)

    # SOURCE AND DRAIN COLUMNS
    diffusions = [fingers[0].left] + [finger.right for finger in fingers]
    end = design["via.1a"] / 2 + design["via.5a"]   # stub beyond its via's centre
    for index, net in enumerate(diffusions):
        centre = index * pitch + source_drain / 2
        left = rules.snap(centre - contact / 2)
        for row in plan["rows"]:
            drawing.box("licon", left, row, left + contact, row + contact)
        drawing.box("li", left, plan["strap"][0], left + contact, plan["strap"][1])
        for row in plan["metal_rows"]:
            drawing.box("mcon", left, row, left + mcon, row + mcon)
        bus = bottom_buses[net]
        drawing.box("met1", centre - half_stub, bus - end, centre + half_stub, plan["metal_top"])
        _via(drawing, centre, bus, design)

    # GATES
    poly_top = gate_contact + contact + design["licon.8a"]
    pad = contact / 2 + design["licon.8"]
    centres = []
    for index, finger in enumerate(fingers):
        left_edge = source_drain + index * pitch
        centre = rules.snap(left_edge + length / 2)
        centres.append(centre)
        drawing.box("poly", left_edge, -design["poly.8"], left_edge + length, poly_top)
        if length < 2 * pad:
            drawing.box("poly", centre - pad, gate_contact - design["licon.8a"], centre + pad, poly_top)
        left = rules.snap(centre - contact / 2)
        drawing.box("licon", left, gate_contact, left + contact, gate_contact + contact)
        drawing.box("li", left, gate_contact - design["li.5"], left + contact, gate_contact + contact + design["li.5"])
        drawing.box("mcon", left, gate_contact, left + mcon, gate_contact + mcon)
        if finger.gate != body:
            bus = top_buses[finger.gate]
            drawing.box("met1", centre - half_stub, gate_contact - design["m1.5"], centre + half_stub, bus + end)
            _via(drawing, centre, bus, design)
    grow = design["licon.15"]
    drawing.box("npc", centres[0] - contact / 2 - grow, gate_contact - grow,
                centres[-1] + contact / 2 + grow, gate_contact + contact + grow)

    # RING
    box = drawing.bbox()
    outer = (rules.snap(box.left - RING_CLEARANCE - RING), rules.snap(box.bottom - RING_CLEARANCE - RING),
             rules.snap(box.right + RING_CLEARANCE + RING), rules.snap(box.top + RING_CLEARANCE + RING))
    if device == "nfet":
        inner = draw_ptap_ring(drawing, *outer, RING, net=body, kit=kit)
    else:
        inner = draw_ntap_ring(drawing, *outer, RING, net=body, kit=kit)

    # DUMMY GATES
    # A gate on the body net runs straight up in metal 1 into the ring, under the gate buses.
    for centre, finger in zip(centres, fingers):
        if finger.gate == body:
            drawing.box("met1", centre - half_stub, gate_contact - design["m1.5"], centre + half_stub,
                        inner[3] + RING / 2)
    diffusion = {net: (bus_left, centre, bus_right) for net, centre in bottom_buses.items()}
    gates = {net: (bus_left, centre, bus_right) for net, centre in top_buses.items()}
    return DrawnRow(outer, {**diffusion, **gates}, diffusion, gates)


def netlist_lines(device, width, length, fingers, source, body):
    """One subcircuit line for each finger, its drain on the side away from the source net."""
    lines = []
    for finger in fingers:
        drain, source_net = (finger.right, finger.left) if finger.left == source else (finger.left, finger.right)
        lines.append(f"X{finger.name} {drain} {finger.gate} {source_net} {body} {DEVICES[device]} "
                     f"w={width:g} l={length:g}")
    return lines


def row_cell(name, device, width, length, fingers, body, source, bottom_nets, top_nets, ports, generator, kit):
    drawing = Drawing(name)
    draw_row(drawing, device, width, length, fingers, body, bottom_nets, top_nets, kit=kit)
    netlist = subcircuit(name, ports, netlist_lines(device, width, length, fingers, source, body),
                         comment=f"written by {generator} from its arguments")
    return RowCell(name, device, width, length, list(fingers), list(ports), netlist, drawing)
