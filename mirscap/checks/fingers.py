"""Finger order of drawn MOS rows, read back from the GDS by connectivity."""

import os
from dataclasses import dataclass

import klayout.db as kdb

from mirscap.checks import GDS_HEADER
from mirscap.primitives import rules

METALS = ("li", "met1", "met2", "met3", "met4")     # each with its own label layer


class FingerError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    kind: str       # nfet or pfet
    box: tuple      # left, bottom, right, top in um
    gate: str
    left: str       # net of the diffusion left of the gate
    right: str
    body: str

    @property
    def x(self):
        return round((self.box[0] + self.box[2]) / 2, 6)

    @property
    def width(self):
        return round(self.box[3] - self.box[1], 6)

    @property
    def length(self):
        return round(self.box[2] - self.box[0], 6)


@dataclass(frozen=True)
class Row:
    box: tuple      # bounding box of the row's diff in um
    gates: tuple    # left to right


# LAYOUT

def _open(path, cell_name):
    if not os.path.exists(path):
        raise FingerError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise FingerError(f"{path}: cannot read ({error.strerror})") from None
    if header != GDS_HEADER:
        raise FingerError(f"{path}: not a GDS file (no GDS header)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise FingerError(f"{path}: cannot read GDS ({reason})") from None

    cell = layout.cell(cell_name) if isinstance(cell_name, str) else None
    if cell is None:
        names = sorted(other.name for other in layout.each_cell())
        shown = ", ".join(names[:8]) + (", ..." if len(names) > 8 else "")
        raise FingerError(f"{path}: no cell {cell_name!r} (cells: {shown or 'none'})")

    return layout, cell


class _Nets:
    """Connectivity of one flat cell, from diffusion and taps up to metal 4."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1

        def shapes(name):
            return self.l2n.make_layer(layout.layer(*rules.layer(name)), name)

        diff, poly, tap, nwell = shapes("diff"), shapes("poly"), shapes("tap"), shapes("nwell")
        self.gates = diff & poly
        self.rows = diff.merged()
        self.nwell = nwell
        self.diffusion = diff - poly
        self.poly = poly
        self.ntap = tap & nwell
        self.ptap = tap - nwell
        for name, region in (("diffusion", self.diffusion), ("ntap", self.ntap), ("ptap", self.ptap)):
            self.l2n.register(region, name)

        licon, mcon, via, via2, via3 = (shapes(name) for name in ("licon", "mcon", "via", "via2", "via3"))
        self.metals = {name: shapes(name) for name in METALS}

        # A via3 on capm lands on the top plate, so it must not join the metal 3 bottom plate below.
        capm = shapes("capm")
        plate_via = via3 & capm
        metal_via = via3 - capm
        for name, region in (("plate_via", plate_via), ("metal_via", metal_via)):
            self.l2n.register(region, name)
        self.labels = {name: self.l2n.make_text_layer(layout.layer(*rules.layer(f"{name}_label")), f"{name}_label")
                       for name in METALS}
        self.label_indexes = [self.l2n.layer_index(texts) for texts in self.labels.values()]

        # CONNECTIVITY
        for layer in (self.diffusion, poly, self.ntap, self.ptap, nwell, licon, mcon, via, via2, capm, plate_via,
                      metal_via, *self.metals.values()):
            self.l2n.connect(layer)
        for lower in (self.diffusion, poly, self.ntap, self.ptap):
            self.l2n.connect(lower, licon)
        self.l2n.connect(self.ntap, nwell)
        self.l2n.connect(licon, self.metals["li"])
        self.l2n.connect(self.metals["li"], mcon)
        self.l2n.connect(mcon, self.metals["met1"])
        self.l2n.connect(self.metals["met1"], via)
        self.l2n.connect(via, self.metals["met2"])
        self.l2n.connect(self.metals["met2"], via2)
        self.l2n.connect(via2, self.metals["met3"])
        self.l2n.connect(self.metals["met3"], metal_via)
        self.l2n.connect(metal_via, self.metals["met4"])
        self.l2n.connect(capm, plate_via)
        self.l2n.connect(plate_via, self.metals["met4"])
        for name in METALS:
            self.l2n.connect(self.metals[name], self.labels[name])

        # Every p-tap outside the n-well touches the one p substrate.
        self.l2n.connect_global(self.ptap, "substrate")
        self.l2n.extract_netlist()
        self.owners = {}

    def um(self, value):
        return round(value * self.dbu, 6)

    def probe(self, layer, x, y):
        return self.l2n.probe_net(layer, kdb.Point(x, y))

    def texts(self, net):
        found = set()
        for index in self.label_indexes:
            found.update(text.string for text in self.l2n.texts_of_net(net, index, True).each())
        return found

    def name(self, net, what):
        """The one label text on a net."""
        if net is None:
            raise FingerError(f"{what} is on no net")
        texts = self.texts(net)
        if not texts:
            raise FingerError(f"{what} is on a net with no label")
        if len(texts) > 1:
            raise FingerError(f"{what} is on one net with {len(texts)} labels ({', '.join(sorted(texts))})")
        text = texts.pop()

        # A label found on two nets means an open that the names alone would hide.
        owner = self.owners.setdefault(text, net.cluster_id)
        if owner != net.cluster_id:
            raise FingerError(f"{what} is labelled {text}, and so is another net that it does not touch")
        return text


def _inner_point(polygon):
    """A point inside a polygon, from its first convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return (round(sum(point.x for point in points) / len(points)),
            round(sum(point.y for point in points) / len(points)))


# GATES

def _body(nets, box, where):
    inside = kdb.Region(box) & nets.nwell
    if inside.is_empty():
        anchors = list(nets.ptap.each())
        if not anchors:
            raise FingerError(f"nfet {where} has no p-tap for its body")
        return "nfet", nets.name(nets.probe(nets.ptap, *_inner_point(anchors[0])), f"body of nfet {where}")
    if inside.area() != box.area():
        raise FingerError(f"gate {where} lies partly in the n-well")
    return "pfet", nets.name(nets.probe(nets.nwell, box.center().x, box.center().y), f"body of pfet {where}")


def _gate(nets, polygon, name, body):
    """One gate, its nets named by name(net, what) and its kind and body given by body(box, where)."""
    box = polygon.bbox()
    where = f"at ({nets.um(box.center().x):g}, {nets.um(box.center().y):g}) um"
    if not polygon.is_box():
        raise FingerError(f"gate {where} is not a rectangle")

    middle = box.center().y
    left = nets.probe(nets.diffusion, box.left - 1, middle)
    right = nets.probe(nets.diffusion, box.right + 1, middle)
    for side, net in (("left", left), ("right", right)):
        if net is None:
            raise FingerError(f"gate {where} has no diffusion on its {side}")

    kind, body_net = body(box, where)
    return Gate(
        kind=kind,
        box=tuple(nets.um(value) for value in (box.left, box.bottom, box.right, box.top)),
        gate=name(nets.probe(nets.poly, box.center().x, middle), f"gate {where}"),
        left=name(left, f"diffusion left of gate {where}"),
        right=name(right, f"diffusion right of gate {where}"),
        body=body_net,
    )


def read_rows(path, cell_name):
    """Every MOS row of a cell, bottom to top, each with its gates left to right.

    Nets take their names from the texts on the li and metal 1 to metal 3 label layers.
    A text that does not sit on its own metal names nothing, as in LVS.
    """
    layout, cell = _open(path, cell_name)
    return rows_of(layout, cell, path)


def rows_of(layout, cell, where):
    """The rows of a cell already read; the cell is flattened in place."""
    # Flattening keeps every net in one circuit, so that a probe never stops at a subcell.
    layout.flatten(cell.cell_index(), -1, True)
    nets = _Nets(layout, cell)
    if nets.gates.is_empty():
        raise FingerError(f"{where}: cell {cell.name} has no gate (no diff under poly)")

    # Rows and gates are taken in place order, so that an error names the first fault from the lower left.
    gates = nets.gates.merged()
    found = []
    for strip in sorted(nets.rows.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        inside = sorted(gates.interacting(kdb.Region(strip)).each(), key=lambda polygon: polygon.bbox().left)
        if not inside:
            continue
        box = strip.bbox()
        found.append(Row(tuple(nets.um(value) for value in (box.left, box.bottom, box.right, box.top)),
                         tuple(_gate(nets, polygon, nets.name, lambda box, where: _body(nets, box, where))
                               for polygon in inside)))
    return found


def read_row(path, cell_name):
    """The one MOS row of a cell."""
    found = read_rows(path, cell_name)
    if len(found) != 1:
        raise FingerError(f"{path}: cell {cell_name} has {len(found)} rows, one was expected")
    return found[0]


# PLANNED ROWS

UNNAMED = "?"       # prefix of a net that neither a planned bus nor a label names; never a net name


@dataclass(frozen=True)
class Planned:
    name: str
    device: str     # nfet or pfet
    box: tuple      # the ring's outer box in the cell, um
    buses: tuple    # (net, x, y) of a point on each bus, um
    body: str


def planned_rows(layout, cell, plans):
    """The row inside each planned box of an assembled cell, one Row or FingerError for each plan.

    An assembled cell keeps labels on its ports only, so each net takes the name of the planned bus or ring
    that it reaches inside the box, as a primitive's net takes its label.
    """
    layout.flatten(cell.cell_index(), -1, True)
    nets = _Nets(layout, cell)
    gates = nets.gates.merged()
    found = []
    for plan in plans:
        try:
            found.append(_planned_row(nets, gates, plan))
        except FingerError as error:
            found.append(error)
    return found


def _planned_row(nets, gates, plan):
    box = kdb.DBox(*plan.box).to_itype(nets.dbu)
    names = _planned_names(nets, box, plan)

    def name(net, what):
        if net is None:
            raise FingerError(f"{what} is on no net")
        if net.cluster_id in names:
            return names[net.cluster_id]
        texts = nets.texts(net)
        return texts.pop() if len(texts) == 1 else f"{UNNAMED}{net.cluster_id}"

    def body(gate_box, where):
        inside = kdb.Region(gate_box) & nets.nwell
        if inside.is_empty():
            return "nfet", plan.body
        if inside.area() != gate_box.area():
            raise FingerError(f"gate {where} lies partly in the n-well")
        return "pfet", name(nets.probe(nets.nwell, gate_box.center().x, gate_box.center().y), f"n-well {where}")

    strips = list(nets.rows.interacting(kdb.Region(box)).each())
    if len(strips) != 1:
        raise FingerError(f"{len(strips)} diff strips in the box, one was expected")
    inside = sorted(gates.interacting(kdb.Region(strips[0])).each(), key=lambda polygon: polygon.bbox().left)
    strip = strips[0].bbox()
    return Row(tuple(nets.um(value) for value in (strip.left, strip.bottom, strip.right, strip.top)),
               tuple(_gate(nets, polygon, name, body) for polygon in inside))


def _planned_names(nets, box, plan):
    """Cluster id to net name for the row's ring and buses."""
    names = {}

    def claim(net, net_name, what):
        taken = names.setdefault(net.cluster_id, net_name)
        if taken != net_name:
            raise FingerError(f"{what} of {net_name} is on one net with {taken}")
        if sum(1 for other in names.values() if other == net_name) > 1:
            raise FingerError(f"{what} of {net_name} is apart from the rest of {net_name} in the row")
        labels = nets.texts(net) - {net_name}
        if labels:
            raise FingerError(f"{what} of {net_name} is on the net labelled {', '.join(sorted(labels))}")

    tap = nets.ptap if plan.device == "nfet" else nets.ntap
    inside = tap & kdb.Region(box)
    if inside.is_empty():
        raise FingerError("no tap in the box")
    claim(nets.probe(tap, *_inner_point(next(inside.each()))), plan.body, "the ring")

    for net_name, x, y in plan.buses:
        net = nets.probe(nets.metals["met2"], round(x / nets.dbu), round(y / nets.dbu))
        if net is None:
            raise FingerError(f"no metal 2 where the {net_name} bus runs, at ({x:g}, {y:g}) um")
        claim(net, net_name, "the bus")
    return names


# VIEWS OF A ROW

def gate_nets(row):
    return [gate.gate for gate in row.gates]


def is_dummy(gate):
    return gate.gate == gate.body or gate.left == gate.right


def dummies(row):
    """Positions in the row of the gates that are dummies."""
    return [index for index, gate in enumerate(row.gates) if is_dummy(gate)]


def finger_sizes(row):
    """Width and length of each gate in um, left to right."""
    return [(gate.width, gate.length) for gate in row.gates]
