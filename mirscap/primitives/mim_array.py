"""Common-centroid array of cap_mim_m3_1 units with a ring of dummy units."""

import math
import re
from dataclasses import dataclass, field

from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, cut_row, subcircuit, write
from mirscap.primitives.ptap_ring import draw_ptap_ring

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
NAME_PATTERN = re.compile(r"^[A-Z][A-Z0-9]*$")
RESERVED = {"VSS"}

# UNIT CELL (um, relative to the unit's capm corner)
VIA_CLEARANCE = 0.3     # capm edge to any via2 or via3 on the tab; Magic measures capm.5 and capm.8 from the via's enclosure
TAB = 0.7               # metal 3 below the capm that carries the bottom-plate via2 and the dummy's via3
TRACK = 0.4             # metal 4 top track and metal 2 bottom track width
TRACK_PITCH = 0.7       # metal 2 bottom buses under a column
CHANNEL_PITCH = 1.1     # metal 4 top tracks, wide enough for a via4 pad beside the next track
SHIELD_MARGIN = 0.3     # metal 3 shield below the first top track
SHIELD_REACH = 1.0      # metal 3 shield above the last top track, toward the next row's bottom-plate tabs
BUS_START = 0.3         # first bottom bus from the plate's left edge
BAR = 0.4               # metal 1 bottom-bus bar width
BAR_PITCH = 0.7
COLLECTOR = 1.6         # metal 5 collector and strap width
COLLECTOR_START = 1.0   # array edge to the first collector
GUARD_CLEARANCE = 1.0   # drawn shapes to the inner edge of the p-tap guard ring
GUARD_WIDTH = 0.6


@dataclass
class MimArray:
    name: str
    rows: int
    cols: int
    unit: float
    groups: dict
    buses: dict
    places: dict = field(default_factory=dict)       # (row, col) -> group, active grid, row 0 at the bottom
    pitch: tuple = (0.0, 0.0)
    base: list = field(default_factory=list)           # lower capm edge of each row, dummy rows included
    ports: list = field(default_factory=list)
    netlist: str = ""
    drawing: Drawing = None

    def top_port(self, group):
        return f"{group}_T"

    def bottom_port(self, bus):
        return f"{bus}_B"

    def centre(self, row, col):
        """Centre of an active unit's capm, in um."""
        return ((col + 1) * self.pitch[0] + self.unit / 2, self.base[row + 1] + self.unit / 2)

    def write(self, gds_path, spice_path):
        write(self.drawing, self.netlist, gds_path, spice_path)


def _check(rows, cols, groups, buses, unit, kit):
    design = rules.rules_for(kit)
    for label, count in (("rows", rows), ("cols", cols)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise GeneratorError(f"mim_array: {label} must be a whole number of at least 1, not {count!r}")
    if not groups:
        raise GeneratorError("mim_array: no groups given")
    for group, count in groups.items():
        if not NAME_PATTERN.match(group) or group in RESERVED:
            raise GeneratorError(f"mim_array: group name {group!r} must be upper case letters and digits, and not VSS")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise GeneratorError(f"mim_array: group {group} needs a whole number of units, not {count!r}")
    for group, bus in buses.items():
        if group not in groups:
            raise GeneratorError(f"mim_array: bus {bus!r} names unknown group {group!r}")
        if not NAME_PATTERN.match(bus) or bus in RESERVED:
            raise GeneratorError(f"mim_array: bus name {bus!r} must be upper case letters and digits, and not VSS")
    tops = {f"{group}_T" for group in groups}
    bottoms = {f"{buses.get(group, group)}_B" for group in groups}
    if tops & bottoms:
        raise GeneratorError(f"mim_array: port names collide: {sorted(tops & bottoms)}")
    total = sum(groups.values())
    if total != rows * cols:
        raise GeneratorError(f"mim_array: the groups hold {total} units, which do not fit a {rows} x {cols} array exactly")
    if unit < design["capm.1"] or abs(rules.snap(unit) - unit) > 1e-9:
        raise GeneratorError(f"mim_array: unit {unit} um is under capm.1 ({design['capm.1']} um) or off the {rules.GRID} um grid")
    return design


def _pairs(rows, cols):
    """Point-symmetric pairs of places, nearest the centre first, and the centre place if there is one."""
    middle_row, middle_col = (rows - 1) / 2, (cols - 1) / 2
    seen, pairs, centre = set(), [], None
    for row in range(rows):
        for col in range(cols):
            if (row, col) in seen:
                continue
            mirror = (rows - 1 - row, cols - 1 - col)
            seen.update({(row, col), mirror})
            if mirror == (row, col):
                centre = (row, col)
            else:
                pairs.append(((row, col), mirror))
    pairs.sort(key=lambda pair: (math.hypot(pair[0][0] - middle_row, pair[0][1] - middle_col), pair[0]))
    return pairs, centre


def assign(rows, cols, groups, buses):
    """Place every unit so that each bottom-plate bus and each even group is centred on the array."""
    paired, single = {}, {}
    for group, count in groups.items():
        bus = buses.get(group, group)
        paired.setdefault(bus, []).extend([group] * (count - count % 2))
        single.setdefault(bus, []).extend([group] * (count % 2))
    pairs, centre = _pairs(rows, cols)
    odd = [bus for bus in paired if len(single[bus]) % 2]
    if len(odd) > (1 if centre else 0):
        raise GeneratorError(
            f"mim_array: buses {odd} have odd unit counts, and a {rows} x {cols} array has "
            f"{'one centre place' if centre else 'no centre place'}")

    # Whole pairs of one group go first, so that every even group lands in point-symmetric
    # pairs; the odd units left over pair up with each other or take the centre.
    places = {}
    if odd:
        places[centre] = single[odd[0]].pop(0)
    queues = {bus: paired[bus] + single[bus] for bus in paired}
    wanted = {bus: len(units) // 2 for bus, units in queues.items()}
    taken = {bus: 0 for bus in queues}
    for first, second in pairs:
        bus = max(queues, key=lambda name: (
            (wanted[name] - taken[name]) / wanted[name] if wanted[name] else -1.0,
            -list(queues).index(name)))
        taken[bus] += 1
        places[first] = queues[bus].pop(0)
        places[second] = queues[bus].pop(0)
    return places


def _sides(rows, cols):
    """Exit side of each active place; the middle column of an odd array leaves on the nearer half."""
    side = {}
    for row in range(rows):
        for col in range(cols):
            if 2 * col + 1 < cols:
                side[(row, col)] = "left"
            elif 2 * col + 1 > cols:
                side[(row, col)] = "right"
            else:
                side[(row, col)] = "left" if 2 * row + 1 < rows else "right"
    return side


def _slots(rows, cols, side):
    """Channel slot of each active place, nearest the plates first, so that no stub crosses a track."""
    slot = {}
    for row in range(rows):
        left = sorted(col for col in range(cols) if side[(row, col)] == "left")
        right = sorted((col for col in range(cols) if side[(row, col)] == "right"), reverse=True)
        for index, col in enumerate(left):
            slot[(row, col)] = index
        for index, col in enumerate(right):
            slot[(row, col)] = index
    return slot


# DRAWING STEPS

@dataclass
class _Grid:
    """Placement of the full array, dummies included, in um."""
    design: dict
    rows: int
    cols: int
    unit: float
    margin: float
    clearance: float
    shield: float
    pitch_x: float
    base: list
    side: dict
    slot: dict
    bus_names: list

    @property
    def total_rows(self):
        return self.rows + 2

    @property
    def total_cols(self):
        return self.cols + 2

    @property
    def left_edge(self):
        return -self.margin

    @property
    def right_edge(self):
        return (self.total_cols - 1) * self.pitch_x + self.unit + self.margin

    def origin(self, full_row, full_col):
        return full_col * self.pitch_x, self.base[full_row]

    def is_dummy(self, full_row, full_col):
        return full_row in (0, self.total_rows - 1) or full_col in (0, self.total_cols - 1)

    def track_y(self, row, index):
        return self.base[row + 1] + self.unit + self.clearance + SHIELD_MARGIN + TRACK / 2 + index * CHANNEL_PITCH


def _place(array, design):
    """Set the pitches and row bases, and draw every unit with its metal 3 plate."""
    rows, cols, unit, drawing = array.rows, array.cols, array.unit, array.drawing
    side = _sides(rows, cols)
    slot = _slots(rows, cols, side)
    bus_names = list(dict.fromkeys(array.buses.values()))

    # spacing
    margin = design["capm.3"]
    gap = rules.snap_up(max(design["capm.2b"], design["capm.11"] - margin) + 0.1)
    clearance = rules.snap_up(design["capm.11"] + 0.06)
    tracks = max(slot.values()) + 1
    shield = rules.snap(SHIELD_MARGIN + SHIELD_REACH + TRACK + (tracks - 1) * CHANNEL_PITCH)
    bus_room = int(math.floor((unit + 2 * margin - 2 * BUS_START - TRACK) / TRACK_PITCH + 1e-9)) + 1
    if len(bus_names) > bus_room:
        raise GeneratorError(f"mim_array: a {unit} um unit holds {bus_room} bottom buses, not {len(bus_names)}")

    # pitches and row bases
    pitch_x = rules.snap(unit + 2 * margin + gap)
    base = [0.0]
    for full_row in range(1, rows + 2):
        below = full_row - 1
        if 1 <= below <= rows:
            base.append(rules.snap(base[-1] + unit + 2 * clearance + shield))
        else:
            base.append(rules.snap(base[-1] + unit + margin + gap + TAB))
    array.pitch = (pitch_x, rules.snap(base[2] - base[1]))
    array.base = base
    grid = _Grid(design, rows, cols, unit, margin, clearance, shield, pitch_x, base, side, slot, bus_names)

    # units and plates
    for full_row in range(grid.total_rows):
        for full_col in range(grid.total_cols):
            x, y = grid.origin(full_row, full_col)
            drawing.box("capm", x, y, x + unit, y + unit)
            drawing.box("met3", x - margin, y - TAB, x + unit + margin, y + unit + margin)
    return grid


def _draw_dummy_ring(array, grid):
    """Strap each dummy's top plate to its bottom plate and join the dummy plates to VSS."""
    drawing, unit, margin, design = array.drawing, grid.unit, grid.margin, grid.design
    via3 = design["via3.1"]
    for full_row in range(grid.total_rows):
        for full_col in range(grid.total_cols):
            if not grid.is_dummy(full_row, full_col):
                continue
            x, y = grid.origin(full_row, full_col)

            # strap and via3 rows
            drawing.box("met4", x + 0.2, y - VIA_CLEARANCE - via3 - 0.1, x + unit - 0.2, y + 0.5)
            for via_x in cut_row(x + 0.3, x + unit - 0.3, via3, design["via3.2"]):
                drawing.box("via3", via_x, y + 0.2, via_x + via3, y + 0.2 + via3)
                drawing.box("via3", via_x, y - VIA_CLEARANCE - via3, via_x + via3, y - VIA_CLEARANCE)

            # plates to the next dummy
            if full_row in (0, grid.total_rows - 1) and full_col + 1 < grid.total_cols:
                drawing.box("met3", x + unit + margin, y - TAB, x + grid.pitch_x - margin, y + unit + margin)
            if full_col in (0, grid.total_cols - 1) and full_row + 1 < grid.total_rows:
                drawing.box("met3", x - margin, y + unit + margin, x + unit + margin, grid.base[full_row + 1] - TAB)
    drawing.label("met3_label", "VSS", grid.pitch_x / 2, -TAB / 2)


def _draw_top_wiring(array, grid):
    """Lead each active top plate out through its channel to a port label or a metal 5 collector."""
    drawing, unit, design = array.drawing, grid.unit, grid.design
    left_edge, right_edge = grid.left_edge, grid.right_edge
    via3, via4 = design["via3.1"], design["via4.1"]
    pad = via4 + 2 * design["via4.4"]

    # channel shields
    for row in range(grid.rows):
        y = grid.base[row + 1] + unit + grid.clearance
        drawing.box("met3", left_edge, y, right_edge, y + grid.shield)

    # collector places
    spanning = [group for group in array.groups if array.groups[group] > 1]
    collector = {}
    for index, group in enumerate(spanning):
        offset = COLLECTOR_START + COLLECTOR / 2 + index * (COLLECTOR + design["m5.2"])
        collector[group] = (left_edge - offset, right_edge + offset)

    # strips, stubs and tracks
    reach = {}
    for (row, col), group in array.places.items():
        x, y = grid.origin(row + 1, col + 1)
        centre_x = x + unit / 2
        strip = y + unit - 0.3
        for via_x in cut_row(x + 0.3, x + unit - 0.3, via3, design["via3.2"]):
            drawing.box("via3", via_x, strip - via3 / 2, via_x + via3, strip + via3 / 2)
        drawing.box("met4", x + 0.235, strip - TRACK / 2, x + unit - 0.235, strip + TRACK / 2)
        level = grid.track_y(row, grid.slot[(row, col)])
        drawing.box("met4", centre_x - TRACK / 2, strip, centre_x + TRACK / 2, level + TRACK / 2)
        exit_side = grid.side[(row, col)]
        if group in collector:
            stop = collector[group][0 if exit_side == "left" else 1]
            reach.setdefault((group, exit_side), []).append(level)
        else:
            stop = left_edge if exit_side == "left" else right_edge
        if exit_side == "left":
            drawing.box("met4", stop, level - TRACK / 2, centre_x + TRACK / 2, level + TRACK / 2)
        else:
            drawing.box("met4", centre_x - TRACK / 2, level - TRACK / 2, stop, level + TRACK / 2)
        if group in collector:
            drawing.box("met4", stop - pad / 2, level - pad / 2, stop + pad / 2, level + pad / 2)
        else:
            drawing.label("met4_label", array.top_port(group), stop + (0.1 if exit_side == "left" else -0.1), level)

    # Pads of one net at neighbouring slots overlap, so a pad that would crowd a via4 of its
    # own collector is left without one and reaches the collector through its neighbour.
    for (group, exit_side), levels in reach.items():
        x = collector[group][0 if exit_side == "left" else 1]
        placed = []
        for level in sorted(levels):
            if placed and level - placed[-1] < via4 + design["via4.2"]:
                continue
            drawing.box("via4", x - via4 / 2, level - via4 / 2, x + via4 / 2, level + via4 / 2)
            placed.append(level)

    # collectors and straps
    top_edge = grid.base[-1] + unit + grid.margin
    half = COLLECTOR / 2
    for index, group in enumerate(spanning):
        strap_y = top_edge + COLLECTOR_START + half + index * (COLLECTOR + design["m5.2"])
        used = [exit_side for exit_side in ("left", "right") if (group, exit_side) in reach]
        for exit_side in used:
            x = collector[group][0 if exit_side == "left" else 1]
            low = min(reach[(group, exit_side)]) - pad / 2 - design["m5.3"] + design["via4.4"]
            high = strap_y + half if len(used) == 2 else max(reach[(group, exit_side)]) + half
            drawing.box("met5", x - half, low, x + half, high)
        if len(used) == 2:
            drawing.box("met5", collector[group][0] - half, strap_y - half, collector[group][1] + half, strap_y + half)
            drawing.label("met5_label", array.top_port(group), (left_edge + right_edge) / 2, strap_y)
        else:
            x = collector[group][0 if used[0] == "left" else 1]
            drawing.label("met5_label", array.top_port(group), x, min(reach[(group, used[0])]))


def _draw_bottom_wiring(array, grid):
    """Drop each bottom plate onto its column's metal 2 bus and join the buses with metal 1 bars."""
    drawing, margin, design = array.drawing, grid.margin, grid.design
    via2, via1 = design["via2.1a"], design["via.1a"]
    bar_top = -TAB - 0.5
    bar_y = {bus: bar_top - index * BAR_PITCH - BAR / 2 for index, bus in enumerate(grid.bus_names)}
    track_top = grid.base[grid.rows] + grid.unit + grid.clearance + grid.shield

    # tracks, via1 and tabs
    for col in range(grid.cols):
        x0, _ = grid.origin(0, col + 1)
        for index, bus in enumerate(grid.bus_names):
            track_x = x0 - margin + BUS_START + TRACK / 2 + index * TRACK_PITCH
            drawing.box("met2", track_x - TRACK / 2, bar_y[bus] - BAR / 2, track_x + TRACK / 2, track_top)
            drawing.box("via", track_x - via1 / 2, bar_y[bus] - via1 / 2, track_x + via1 / 2, bar_y[bus] + via1 / 2)
            for row in range(grid.rows):
                if array.buses[array.places[(row, col)]] != bus:
                    continue
                _, y = grid.origin(row + 1, col + 1)
                drawing.box("via2", track_x - via2 / 2, y - VIA_CLEARANCE - via2, track_x + via2 / 2, y - VIA_CLEARANCE)

    # bars
    for index, bus in enumerate(grid.bus_names):
        first = grid.origin(0, 1)[0] - margin + BUS_START + index * TRACK_PITCH
        last = grid.origin(0, grid.cols)[0] - margin + BUS_START + TRACK + index * TRACK_PITCH
        drawing.box("met1", first, bar_y[bus] - BAR / 2, last, bar_y[bus] + BAR / 2)
        drawing.label("met1_label", array.bottom_port(bus), first + TRACK / 2, bar_y[bus])


def _draw_guard_ring(array, grid, kit):
    """Ring the drawn array with a p-tap ring and tie the corner dummy's tab down to it."""
    drawing, design = array.drawing, grid.design
    via2, via1 = design["via2.1a"], design["via.1a"]
    outline = drawing.bbox()
    left, bottom = outline.left - GUARD_CLEARANCE - GUARD_WIDTH, outline.bottom - GUARD_CLEARANCE - GUARD_WIDTH
    right, top = outline.right + GUARD_CLEARANCE + GUARD_WIDTH, outline.top + GUARD_CLEARANCE + GUARD_WIDTH
    draw_ptap_ring(drawing, left, bottom, right, top, GUARD_WIDTH, net="VSS", kit=kit)

    # dummy tap
    dummy_x = grid.unit / 2
    tab_via = -VIA_CLEARANCE - via2 / 2
    landing = bottom + GUARD_WIDTH / 2
    drawing.box("via2", dummy_x - via2 / 2, tab_via - via2 / 2, dummy_x + via2 / 2, tab_via + via2 / 2)
    drawing.box("met2", dummy_x - TRACK / 2, landing - TRACK / 2, dummy_x + TRACK / 2, tab_via + TRACK / 2)
    drawing.box("via", dummy_x - via1 / 2, landing - via1 / 2, dummy_x + via1 / 2, landing + via1 / 2)


def _write_netlist(array, grid):
    """Fill in the ports and the subcircuit, one device for every unit and dummy."""
    array.ports = [array.top_port(group) for group in array.groups]
    array.ports += [array.bottom_port(bus) for bus in grid.bus_names] + ["VSS"]
    devices = []
    size = f"w={array.unit:g} l={array.unit:g}"
    for full_row in range(grid.total_rows):
        for full_col in range(grid.total_cols):
            if grid.is_dummy(full_row, full_col):
                devices.append(f"XD{full_row}_{full_col} VSS VSS {DEVICE} {size}")
            else:
                group = array.places[(full_row - 1, full_col - 1)]
                top, bottom = array.top_port(group), array.bottom_port(array.buses[group])
                devices.append(f"XC{full_row}_{full_col} {top} {bottom} {DEVICE} {size}")
    array.netlist = subcircuit(array.name, array.ports, devices,
                               comment="written by mirscap.primitives.mim_array from its arguments")


def mim_array(rows, cols, groups, buses=None, unit=8.5, name=None, guard=True, kit="sky130"):
    """Draw the array with its dummy ring, wiring and guard ring, and write its netlist."""
    buses = dict(buses or {})
    design = _check(rows, cols, groups, buses, unit, kit)
    groups = dict(groups)
    bus_of = {group: buses.get(group, group) for group in groups}
    places = assign(rows, cols, groups, bus_of)
    cell_name = name or f"mim_array_{rows}x{cols}"
    array = MimArray(cell_name, rows, cols, unit, groups, bus_of, places, drawing=Drawing(cell_name))

    grid = _place(array, design)
    _draw_dummy_ring(array, grid)
    _draw_top_wiring(array, grid)
    _draw_bottom_wiring(array, grid)
    if guard:
        _draw_guard_ring(array, grid, kit)
    _write_netlist(array, grid)
    return array
