"""MOS rows stacked in bands about one vertical axis, their buses routed to metal 3 trunks beside the stack."""

import argparse
import sys
from dataclasses import dataclass, field

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, write_layout
from mirscap.primitives.mos_row import BUS_SPACE, RING, Finger, draw_row

TRUNK = 0.5             # metal 3 trunk width
TRUNK_PITCH = 1.2
TRUNK_LEAST = 1.0       # trunk length, for the metal 3 area rule where a trunk has one connection
CHANNEL_GAP = 2.0       # widest ring to the first trunk
BAND_GAP = 2.0          # ring to ring between bands, wide enough for n-wells on different nets
HALF_GAP = 6.0          # ring to ring between the two rows of a mirrored band, room for the inner trunks
INNER_CLEARANCE = 1.0   # inner trunk to the rings beside the gap
JOIN = 0.6              # metal 4 line that joins a net's two trunks
JOIN_PITCH = 1.4
VIA2 = 0.2
VIA3 = 0.2
STUB = 0.4              # metal 2 stub from a ring to its trunk


# FINGER PLANS

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    fingers: int


def unit_order(devices):
    """Device names of the two-finger units, mirrored about the row's middle; two devices of equal size alternate
    in ABBA order."""
    units = {device.name: device.fingers // 2 for device in devices}
    if len(devices) == 2 and units[devices[0].name] == units[devices[1].name]:
        first, second = devices[0].name, devices[1].name
        order = []
        for index in range(units[first]):
            order += [first, second] if index % 2 == 0 else [second, first]
        return order
    left, right, middle = [], [], []
    for device in sorted(devices, key=lambda device: -units[device.name]):
        count = units[device.name]
        left += [device.name] * (count // 2)
        right += [device.name] * (count // 2)
        middle += [device.name] * (count % 2)
    return left + middle + right[::-1]


def shared_source_fingers(devices, source, body, dummies=True):
    """Fingers of devices that share one source, two to a unit around each drain. A device with an odd finger
    count puts its last finger at a row end, where the end dummy sits on its drain; other ends have the dummy on
    the source. Every dummy has its gate and both diffusions on one net, so that LVS drops it as shorted.
    Without dummies the row ends on the bare diffusions."""
    if not devices:
        raise GeneratorError("stack: a row needs at least one device")
    odd = [device for device in devices if device.fingers % 2]
    if len(odd) > 2:
        raise GeneratorError(f"stack: {', '.join(device.name for device in odd)} have odd finger counts, "
                             f"and a row has only two ends")
    for device in devices:
        if device.fingers < 1:
            raise GeneratorError(f"stack: {device.name} has {device.fingers} fingers")
    by_name = {device.name: device for device in devices}
    fingers = []
    left_lone = odd[0] if odd else None
    right_lone = odd[1] if len(odd) == 2 else None
    if left_lone:
        if dummies:
            fingers.append(Finger("DUMMYL", left_lone.drain, left_lone.drain, left_lone.drain))
        fingers.append(Finger(f"{left_lone.name}_{left_lone.fingers}", left_lone.gate, left_lone.drain, source))
    elif dummies:
        fingers.append(Finger("DUMMYL", source, source, source))
    count = {device.name: 0 for device in devices}
    for name in unit_order(devices):
        device = by_name[name]
        for left, right in ((source, device.drain), (device.drain, source)):
            count[name] += 1
            fingers.append(Finger(f"{name}_{count[name]}", device.gate, left, right))
    if right_lone:
        fingers.append(Finger(f"{right_lone.name}_{right_lone.fingers}", right_lone.gate, source, right_lone.drain))
        if dummies:
            fingers.append(Finger("DUMMYR", right_lone.drain, right_lone.drain, right_lone.drain))
    elif dummies:
        fingers.append(Finger("DUMMYR", source, source, source))
    return fingers


def mirrored(fingers):
    """The same fingers right to left, for the mirror image of a row."""
    return [Finger(finger.name, finger.gate, finger.right, finger.left) for finger in reversed(fingers)]


# ROWS AND BANDS

@dataclass
class Row:
    name: str
    device: str
    width: float
    length: float
    fingers: list
    body: str
    bottom_nets: list
    top_nets: list
    side: str = "centre"        # centre, left or right of the axis
    bus_space: float = BUS_SPACE
    dummies: bool = True        # a dummy at each end, which the layout check requires

    def draw(self, kit):
        drawing = Drawing(self.name)
        drawn = draw_row(drawing, self.device, self.width, self.length, self.fingers, self.body,
                         self.bottom_nets, self.top_nets, kit=kit, bus_space=self.bus_space)
        return drawing, drawn


def row(name, device, width, length, devices, source, body, side="centre", mirror=False, bus_space=BUS_SPACE,
        dummies=True):
    """A row of devices that share a source, with one bus for every diffusion and gate net."""
    fingers = shared_source_fingers(devices, source, body, dummies)
    if mirror:
        fingers = mirrored(fingers)
    drains = []
    for finger in fingers:
        for net in (finger.left, finger.right):
            if net != source and net not in drains:
                drains.append(net)
    gates = []
    for finger in fingers:
        if finger.gate != body and finger.gate not in gates:
            gates.append(finger.gate)
    return Row(name, device, width, length, fingers, body, [source, *drains], gates, side, bus_space, dummies)


@dataclass(frozen=True)
class Lead:
    net: str
    layer: str                  # met2 or met4, run straight out to the net's trunk
    y: float
    x: float                    # where the lead leaves the part, in the part's own um
    side: str                   # left or right


@dataclass
class Block:
    """A part drawn elsewhere, with the leads that the stack runs out to the trunks."""
    name: str
    drawing: Drawing
    outer: tuple
    leads: list
    side: str = "centre"

    def draw(self, kit):
        return self.drawing, self


@dataclass
class Placed:
    part: object                # a Row or a Block
    dx: float
    dy: float
    outer: tuple                # outer box in the cell
    diffusion: dict = field(default_factory=dict)   # a row's net to its diffusion bus (left, centre, right)
    gates: dict = field(default_factory=dict)       # a row's net to its gate bus
    leads: list = field(default_factory=list)       # a block's leads, moved into the cell

    def buses(self):
        """Every bus as (net, (left, centre, right)); a diode's net has two."""
        return [*self.diffusion.items(), *self.gates.items()]


@dataclass
class Stack:
    name: str
    bands: list                 # top to bottom, each a list of one centred part or a left and a right row
    sides: dict                 # net to the side of its trunk for a centred row: "left", "right" or "both"
    ports: dict = field(default_factory=dict)  # port to "trunk" or the (row name, gate bus) that carries its label
    inner: dict = field(default_factory=dict)  # net to the x of its trunk inside the gap between the halves
    kit: str = "sky130"
    half_gap: float = HALF_GAP


# ASSEMBLY

def _check(stack):
    for band in stack.bands:
        kinds = sorted(part.side for part in band)
        if kinds not in (["centre"], ["left", "right"]):
            raise GeneratorError(f"{stack.name}: a band holds one centred part or a left and a right row, "
                                 f"not {kinds}")


def place(stack):
    """Every part drawn and placed, top band first, the axis at x = 0."""
    _check(stack)
    placed = []
    top = 0.0
    for band in stack.bands:
        drawn = [(part, *part.draw(stack.kit)) for part in band]
        height = max(result.outer[3] - result.outer[1] for _, _, result in drawn)
        for part, drawing, result in drawn:
            left, bottom, right, upper = result.outer
            width = right - left
            if part.side == "centre":
                dx = -left - width / 2
            elif part.side == "left":
                dx = -stack.half_gap / 2 - right
            else:
                dx = stack.half_gap / 2 - left
            dx = rules.snap(dx)
            dy = rules.snap(top - height - bottom)
            outer = (left + dx, bottom + dy, right + dx, upper + dy)
            item = Placed(part, dx, dy, outer)
            if isinstance(part, Block):
                item.leads = [Lead(lead.net, lead.layer, lead.y + dy, lead.x + dx, lead.side) for lead in part.leads]
            else:
                moved = lambda buses: {net: (bus[0] + dx, bus[1] + dy, bus[2] + dx) for net, bus in buses.items()}
                item.diffusion, item.gates = moved(result.diffusion), moved(result.gates)
            placed.append((drawing, item))
        top = rules.snap(top - height - BAND_GAP)
    return placed


def _preferred(stack, net):
    side = stack.sides.get(net)
    if side not in ("left", "right", "both"):
        raise GeneratorError(f"{stack.name}: net {net} has no trunk side")
    return ["left", "right"] if side == "both" else [side]


def connections(stack, placed, labelled):
    """(net, side, layer, y, x) of every bus end, ring stub and block lead that runs out to a trunk. A net of
    stack.inner has side "inner", and a centred row's bus that crosses its trunk gets layer "tap"; a narrower
    one runs out to it."""
    for net, x in stack.inner.items():
        if abs(x) + TRUNK / 2 + INNER_CLEARANCE > stack.half_gap / 2 + 1e-9:
            raise GeneratorError(f"{stack.name}: the inner trunk of {net} at {x} um leaves the "
                                 f"{stack.half_gap} um gap")
    found = []
    for _, item in placed:
        part = item.part
        if isinstance(part, Block):
            for lead in item.leads:
                if (lead.side == "inner") != (lead.net in stack.inner):
                    raise GeneratorError(f"{stack.name}: lead {lead.net} of {part.name} and its trunk disagree "
                                         f"on the inner channel")
                found.append((lead.net, lead.side, lead.layer, lead.y, lead.x))
            continue
        for net, (left, centre, right) in item.buses():
            if (part.name, net) in labelled:
                continue
            if net in stack.inner:
                x = stack.inner[net]
                if part.side == "centre" and left + 0.5 < x < right - 0.5:
                    found.append((net, "inner", "tap", centre, x))
                elif part.side == "centre":
                    found.append((net, "inner", "met2", centre, right if x > right else left))
                else:
                    found.append((net, "inner", "met2", centre, right if part.side == "left" else left))
                continue
            sides = [part.side] if part.side != "centre" else _preferred(stack, net)
            for side in sides:
                found.append((net, side, "met2", centre, left if side == "left" else right))
        sides = [part.side] if part.side != "centre" else _preferred(stack, part.body)
        for side in sides:
            found.append((part.body, side, "ring", rules.snap(item.dy + part.width / 2),
                          item.outer[0] + RING / 2 if side == "left" else item.outer[2] - RING / 2))
    return found


def _trunk_columns(stack, placed, found):
    """x of each trunk, in the order of the stack's sides on both sides of the axis."""
    extent = max(max(abs(item.outer[0]), abs(item.outer[2])) for _, item in placed)
    first = rules.snap(extent + CHANNEL_GAP + TRUNK / 2)
    needed = {(net, side) for net, side, *_ in found}
    unknown = sorted({net for net, side in needed if side != "inner" and net not in stack.sides})
    if unknown:
        raise GeneratorError(f"{stack.name}: nets with no trunk side: {', '.join(unknown)}")
    columns = {(net, "inner"): x for net, x in stack.inner.items() if (net, "inner") in needed}
    for side, sign in (("left", -1), ("right", 1)):
        nets = [net for net in stack.sides if (net, side) in needed]
        for index, net in enumerate(nets):
            columns[(net, side)] = sign * rules.snap(first + index * TRUNK_PITCH)
    return columns


def _via2(drawing, x, y):
    drawing.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)


def _via3(drawing, x, y):
    drawing.box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)


def assemble(stack):
    """The stack drawn, routed and labelled. Returns the drawing and the placed parts."""
    design = rules.rules_for(stack.kit)
    placed = place(stack)
    drawing = Drawing(stack.name)
    for part, item in placed:
        drawing.paste(part, item.dx, item.dy)
    for layer in ("met1_label", "met2_label", "met3_label", "met4_label", "met5_label"):
        drawing.top.shapes(drawing._index(layer)).clear()

    labelled = {target for target in stack.ports.values() if target != "trunk"}
    found = connections(stack, placed, labelled)
    columns = _trunk_columns(stack, placed, found)
    reach = {}                          # (net, side) to the y values that the trunk must reach
    via2_reach = VIA2 / 2 + design["via2.5"]
    via3_reach = VIA3 / 2 + design["m4.3"]

    # LEADS TO TRUNKS
    # Ring stubs leave at the height of the diff, where no bus crosses the ring.
    for net, side, layer, y, x_start in found:
        x = columns[(net, side)]
        outward = -1 if x < x_start else 1
        if layer == "tap":
            _via2(drawing, x, y)
        elif layer == "met4":
            end = x + outward * via3_reach
            drawing.box("met4", x_start, y - JOIN / 2, end, y + JOIN / 2)
            _via3(drawing, x, y)
        else:
            if layer == "ring":
                half = design["via.1a"] / 2
                drawing.box("via", x_start - half, y - half, x_start + half, y + half)
                x_start = x_start - outward * (half + design["m2.5"])
            drawing.box("met2", x_start, y - STUB / 2, x + outward * via2_reach, y + STUB / 2)
            _via2(drawing, x, y)
        reach.setdefault((net, side), []).append(y)

    # JOINS BELOW THE STACK
    bottom = min(item.outer[1] for _, item in placed)
    joined = [net for net in stack.sides if (net, "left") in columns and (net, "right") in columns]
    for index, net in enumerate(joined):
        y = rules.snap(bottom - CHANNEL_GAP - JOIN / 2 - index * JOIN_PITCH)
        left_x, right_x = columns[(net, "left")], columns[(net, "right")]
        drawing.box("met4", left_x - TRUNK / 2, y - JOIN / 2, right_x + TRUNK / 2, y + JOIN / 2)
        for side, x in (("left", left_x), ("right", right_x)):
            _via3(drawing, x, y)
            reach[(net, side)].append(y)

    # TRUNKS
    enclosure = max(VIA2 / 2 + design["m3.4"], VIA3 / 2 + design["via3.5"])
    for (net, side), heights in reach.items():
        x = columns[(net, side)]
        low, high = min(heights) - enclosure, max(heights) + enclosure
        if high - low < TRUNK_LEAST:
            low, high = (low + high - TRUNK_LEAST) / 2, (low + high + TRUNK_LEAST) / 2
        drawing.box("met3", x - TRUNK / 2, low, x + TRUNK / 2, high)

    # PORTS
    for port, target in stack.ports.items():
        if target == "trunk":
            side = next((side for side in ("left", "right", "inner") if (port, side) in reach), "left")
            if (port, side) not in reach:
                raise GeneratorError(f"{stack.name}: port {port} has no trunk")
            heights = reach[(port, side)]
            drawing.label("met3_label", port, columns[(port, side)], (min(heights) + max(heights)) / 2)
            continue
        row_name, net = target
        item = next((item for _, item in placed if item.part.name == row_name), None)
        if item is None or net not in item.gates:
            raise GeneratorError(f"{stack.name}: port {port} names gate bus {net} of row {row_name}, "
                                 f"which is not drawn")
        left, centre, right = item.gates[net]
        drawing.label("met2_label", port, (left + right) / 2, centre)
    return drawing, [item for _, item in placed]


# COMMAND LINE

def main(name, build, default_sizes, default_gds, errors, argv=None):
    """Write one cell's GDS from the sizes file: build(sizes) gives its stack; errors are the exceptions that
    the sizes can raise besides GeneratorError."""
    parser = argparse.ArgumentParser(description=f"Write the {name} cell's GDS from the sizes file.")
    parser.add_argument("--sizes", default=default_sizes)
    parser.add_argument("--gds", default=default_gds)
    options = parser.parse_args(argv)
    try:
        drawing, placed = assemble(build(options.sizes))
    except (GeneratorError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    box = drawing.bbox()
    write_layout(drawing, str(options.gds))
    print(f"wrote {options.gds}: {len(placed)} parts, {box.width():.1f} x {box.height():.1f} um")
    return 0
