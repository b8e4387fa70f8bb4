"""CMOS transmission gate with half-size dummies on the hold side, nfet row below the pfet row."""

from dataclasses import dataclass, field

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, cut_row, is_number, subcircuit, write
from mirscap.primitives.mos_row import DrawnRow, Finger, check_device, draw_row, netlist_lines, size_name

PORTS = ["A", "B", "CLK", "CLKB", "VDD", "VSS"]
LENGTH = 0.15
PFET_RATIO = 2          # pfet width over nfet width
ROW_GAP = 1.0           # p-tap ring to n-tap ring, outer edges
STRAP = 0.4             # metal 3 strap between the rows' buses
STRAP_SPACE = 0.3

# A clock strap beside a B strap would couple the falling CLK or the rising CLKB into the
# hold node unevenly, so B straps only ever sit between A straps.
STRAP_ORDER = ("A", "B", "A", "CLK", "CLKB")

# Gate nets of the switch and of its dummies in each row.
GATES = {"nfet": ("CLK", "CLKB"), "pfet": ("CLKB", "CLK")}
BODIES = {"nfet": "VSS", "pfet": "VDD"}


@dataclass
class Tgate:
    name: str
    width: float        # nfet width, um
    fingers: int
    length: float
    ports: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)    # device to its list of Finger
    netlist: str = ""
    drawing: Drawing = None

    def write(self, gds_path, spice_path):
        write(self.drawing, self.netlist, gds_path, spice_path)


def row_fingers(device, fingers):
    """Switch fingers between B and A, then half as many dummies shorted to B."""
    gate, dummy_gate = GATES[device]
    row = []
    left = "B"
    for index in range(fingers):
        right = "A" if left == "B" else "B"
        row.append(Finger(f"{device[0].upper()}{index + 1}", gate, left, right))
        left = right
    for index in range(fingers // 2):
        row.append(Finger(f"{device[0].upper()}D{index + 1}", dummy_gate, "B", "B"))
    return row


def _check(width, fingers, length, kit):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise GeneratorError(f"tgate: finger count {fingers!r} must be an even whole number of 2 or more, "
                             f"so that the dummies are exactly half of it")
    if not is_number(width) or width <= 0:
        raise GeneratorError(f"tgate: width must be a positive number of um, not {width!r}")
    finger_width = round(width / fingers, 6)
    if abs(rules.snap(finger_width) * fingers - width) > 1e-9:
        raise GeneratorError(f"tgate: width {width:g} um does not split into {fingers} fingers on the "
                             f"{rules.GRID} um grid")
    check_device("tgate", "nfet", finger_width, length, kit)
    check_device("tgate", "pfet", rules.snap(PFET_RATIO * finger_width), length, kit)
    return rules.snap(finger_width)


# STRAPS

def _straps(drawing, lower, upper, design):
    """Join each net's bus in the lower row to its bus in the upper row with metal 3 straps.

    The straps repeat in groups of STRAP_ORDER along the row, whole groups only, so that
    CLK and CLKB get as many straps as each other and every B strap has A on both sides.
    """
    left = max(lower.buses[net][0] for net in STRAP_ORDER)
    right = min(lower.buses[net][2] for net in STRAP_ORDER)
    slots = cut_row(left, right, STRAP, STRAP_SPACE)
    groups = len(slots) // len(STRAP_ORDER)
    if not groups:
        raise GeneratorError(f"tgate: the row holds {len(slots)} metal 3 straps, {len(STRAP_ORDER)} are needed")
    first = (len(slots) - groups * len(STRAP_ORDER)) // 2
    via = design["via2.1a"]
    reach = via / 2 + design["m3.4"]
    for index in range(groups * len(STRAP_ORDER)):
        x = slots[first + index]
        net = STRAP_ORDER[index % len(STRAP_ORDER)]
        low, high = lower.buses[net][1], upper.buses[net][1]
        drawing.box("met3", x, low - reach, x + STRAP, high + reach)
        for y in (low, high):
            centre = x + STRAP / 2
            drawing.box("via2", centre - via / 2, y - via / 2, centre + via / 2, y + via / 2)


# CELL

def tgate(width, fingers, length=LENGTH, kit="sky130"):
    """A switch of an nfet `width` um wide and a pfet twice as wide, each in `fingers` fingers.

    The dummies of each row take half the row's fingers at the same finger width, with drain
    and source on B and the gate on the opposite clock.
    """
    design = rules.rules_for(kit)
    finger_width = _check(width, fingers, length, kit)
    name = f"tgate_w{size_name(width)}"
    widths = {"nfet": finger_width, "pfet": rules.snap(PFET_RATIO * finger_width)}
    rows = {device: row_fingers(device, fingers) for device in ("nfet", "pfet")}

    drawn = {}
    pieces = {}
    for device in ("nfet", "pfet"):
        piece = Drawing(f"{name}_{device}")
        drawn[device] = draw_row(piece, device, widths[device], length, rows[device], BODIES[device],
                                 bottom_nets=["B", "A"], top_nets=list(GATES[device]), kit=kit)
        pieces[device] = piece

    # The pfet row goes upside down above the nfet row, so that the clock buses of both rows
    # face each other and the clock straps between them never cross a B bus.
    lift = rules.snap(drawn["nfet"].outer[3] + ROW_GAP + drawn["pfet"].outer[3])
    drawing = Drawing(name)
    drawing.paste(pieces["nfet"], 0, 0)
    drawing.paste(pieces["pfet"], 0, lift, flip=True)
    upper_buses = {net: (left, rules.snap(lift - centre), right)
                   for net, (left, centre, right) in drawn["pfet"].buses.items()}
    upper = DrawnRow(drawn["pfet"].outer, upper_buses)
    _straps(drawing, drawn["nfet"], upper, design)

    lines = []
    for device in ("nfet", "pfet"):
        lines.extend(netlist_lines(device, widths[device], length, rows[device], "A", BODIES[device]))
    netlist = subcircuit(name, PORTS, lines, comment="written by mirscap.primitives.tgate from its arguments")
    return Tgate(name, width, fingers, length, list(PORTS), rows, netlist, drawing)
