"""Tests for reading the finger order of MOS rows back from GDS."""

import klayout.db as kdb
import pytest

from mirscap.checks.fingers import (FingerError, Gate, dummies, finger_sizes, gate_nets, is_dummy, read_row,
                                    read_rows)
from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing
from mirscap.primitives.ptap_ring import ptap_ring, ptap_ring_test

STEP = rules.GRID
SPACE = 1.0         # diffusion between gates and at the row ends
BUS_GAP = 1.5       # row top to the first bus
BUS_PITCH = 0.8
BUS = 0.4           # bus height

PAIR_GATES = ["B", "GA", "GA", "GB", "GB", "B"]
PAIR_DIFFUSIONS = ["S", "S", "DA", "S", "DB", "S", "S"]


# DRAWN ROWS
# Each net of a row gets a met2 bus above it. Diffusions, gate contacts and the body tap
# reach their bus by a metal 1 stub and one via, so only the stub's own bus is joined.

class DrawnRow:
    def __init__(self, drawing, gates, diffusions, kind="nfet", body="B", y=0.0, width=2.0, length=0.5,
                 reverse=False):
        assert len(diffusions) == len(gates) + 1
        self.drawing = drawing
        self.top = y + width
        self.stubs = {}
        pitch = length + SPACE
        right = len(gates) * pitch + SPACE
        drawing.box("diff", 0, y, right, y + width)

        # GATES
        order = list(enumerate(gates))
        for index, net in reversed(order) if reverse else order:
            left = SPACE + index * pitch
            centre = left + length / 2
            drawing.box("poly", left, y - 0.13, left + length, y + width + 0.8)
            self._contact(centre, y + width + 0.4, net)

        # DIFFUSIONS
        for index, net in enumerate(diffusions):
            self._contact(SPACE / 2 + index * pitch, y + 0.3, net)

        # BODY TAP
        tap = right + 1.0
        drawing.box("tap", tap, y, tap + 0.6, y + width)
        self._contact(tap + 0.3, y + 0.3, body)
        if kind == "pfet":
            drawing.box("nwell", -1.0, y - 1.0, tap + 1.6, y + width + 1.0)

    def _contact(self, x, y, net):
        for layer in ("licon", "mcon"):
            self.drawing.box(layer, x - 0.085, y, x + 0.085, y + 0.17)
        self.drawing.box("li", x - 0.1, y - 0.1, x + 0.1, y + 0.27)
        self.stubs.setdefault(net, []).append((x, y - 0.1))

    def bus_bottom(self, net):
        return self.top + BUS_GAP + list(self.stubs).index(net) * BUS_PITCH

    def buses(self, unlabelled=()):
        xs = [x for stubs in self.stubs.values() for x, _ in stubs]
        left, right = min(xs) - 0.5, max(xs) + 0.5
        for net, stubs in self.stubs.items():
            bottom = self.bus_bottom(net)
            self.drawing.box("met2", left, bottom, right, bottom + BUS)
            for x, start in stubs:
                self.drawing.box("met1", x - 0.115, start, x + 0.115, bottom + BUS)
                self.drawing.box("via", x - 0.075, bottom + 0.125, x + 0.075, bottom + 0.275)
            if net not in unlabelled:
                self.drawing.label("met2_label", net, left + 0.2, bottom + BUS / 2)
        return self


def drawn_row(gates=PAIR_GATES, diffusions=PAIR_DIFFUSIONS, name="row", **options):
    unlabelled = options.pop("unlabelled", ())
    drawing = Drawing(name)
    DrawnRow(drawing, gates, diffusions, **options).buses(unlabelled)
    return drawing


def written(tmp_path, drawing):
    path = tmp_path / f"{drawing.name}.gds"
    drawing.layout.write(str(path))
    return str(path)


# ORDER

@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_pair_row_reads_back_with_dummies_at_both_ends(tmp_path, kind):
    row = read_row(written(tmp_path, drawn_row(kind=kind)), "row")

    assert gate_nets(row) == PAIR_GATES
    assert [(gate.left, gate.right) for gate in row.gates] == list(zip(PAIR_DIFFUSIONS, PAIR_DIFFUSIONS[1:]))
    assert dummies(row) == [0, 5]
    assert {gate.kind for gate in row.gates} == {kind}
    assert {gate.body for gate in row.gates} == {"B"}


@pytest.mark.parametrize("width, length", [(2.0, 0.5), (5.0, 0.15), (0.42, 2.0)])
def test_finger_sizes_are_gate_height_and_width(tmp_path, width, length):
    row = read_row(written(tmp_path, drawn_row(width=width, length=length)), "row")

    assert finger_sizes(row) == [(width, length)] * len(PAIR_GATES)


def test_gates_drawn_right_to_left_come_out_left_to_right(tmp_path):
    gates = ["G0", "G1", "G2", "G3"]
    diffusions = ["S", "D0", "D1", "D2", "D3"]
    forward = read_row(written(tmp_path, drawn_row(gates, diffusions, name="forward")), "forward")
    backward = read_row(written(tmp_path, drawn_row(gates, diffusions, name="backward", reverse=True)), "backward")

    assert gate_nets(forward) == gate_nets(backward) == gates
    assert [gate.x for gate in backward.gates] == sorted(gate.x for gate in backward.gates)
    assert forward.gates == backward.gates


@pytest.mark.parametrize("upper_first", [True, False])
def test_two_rows_come_out_bottom_to_top_whatever_the_drawing_order(tmp_path, upper_first):
    drawing = Drawing("rows")
    upper = (["GC", "GD"], ["C0", "C1", "C2"], 20.0)
    lower = (["GA", "GB", "GB", "GA"], ["S", "DA", "S", "DB", "S"], 0.0)
    for gates, diffusions, y in (upper, lower) if upper_first else (lower, upper):
        DrawnRow(drawing, gates, diffusions, y=y, reverse=upper_first).buses()
    rows = read_rows(written(tmp_path, drawing), "rows")

    assert [gate_nets(row) for row in rows] == [["GA", "GB", "GB", "GA"], ["GC", "GD"]]
    assert rows[0].box[1] < rows[1].box[1]
    # One substrate joins the two p-taps, so both rows see the same body net.
    assert {gate.body for row in rows for gate in row.gates} == {"B"}


def test_row_inside_a_subcell_reads_from_its_parent(tmp_path):
    gates = ["G0", "G1", "G2"]
    diffusions = ["S", "D0", "D1", "D2"]
    drawing = drawn_row(gates, diffusions, name="finger_row")
    parent = drawing.layout.create_cell("parent")
    parent.insert(kdb.DCellInstArray(drawing.top.cell_index(), kdb.DTrans(kdb.DTrans.M90, kdb.DVector(10.0, 5.0))))
    row = read_row(written(tmp_path, drawing), "parent")

    # Mirrored about the y axis, the row reads in the opposite order.
    assert gate_nets(row) == gates[::-1]
    assert [(gate.left, gate.right) for gate in row.gates] == list(zip(diffusions[::-1], diffusions[::-1][1:]))


def test_labels_on_metal_1_stubs_name_the_nets(tmp_path):
    drawing = Drawing("row")
    row = DrawnRow(drawing, ["G"], ["S", "D"])
    row.buses(unlabelled=list(row.stubs))
    for net, stubs in row.stubs.items():
        x, start = stubs[0]
        drawing.label("met1_label", net, x, start + 0.1)
    gate, = read_row(written(tmp_path, drawing), "row").gates

    assert (gate.gate, gate.left, gate.right, gate.body) == ("G", "S", "D", "B")


def test_ring_test_cell_reads_as_its_netlist_says(tmp_path):
    cell = ptap_ring_test(10, 10)
    path = tmp_path / f"{cell.name}.gds"
    cell.write(str(path), str(tmp_path / f"{cell.name}.spice"))
    row = read_row(str(path), cell.name)

    gate, = row.gates
    assert (gate.kind, gate.gate, gate.left, gate.right, gate.body) == ("nfet", "G", "S", "D", "VSS")
    assert finger_sizes(row) == [(1.0, 0.15)]
    assert dummies(row) == []


def test_read_row_refuses_two_rows(tmp_path):
    drawing = Drawing("rows")
    DrawnRow(drawing, ["GA"], ["S", "DA"]).buses()
    DrawnRow(drawing, ["GC"], ["C0", "C1"], y=20.0).buses()

    with pytest.raises(FingerError, match="2 rows, one was expected"):
        read_row(written(tmp_path, drawing), "rows")


# DUMMIES

@pytest.mark.parametrize("gate, left, right, dummy", [
    ("B", "DA", "S", True),     # gate on the body
    ("GA", "S", "S", True),     # both sides on one net
    ("GA", "DA", "S", False),
    ("GA", "S", "DA", False),
])
def test_dummy_is_a_gate_on_the_body_or_with_both_sides_on_one_net(gate, left, right, dummy):
    finger = Gate("nfet", (0.0, 0.0, 0.5, 2.0), gate, left, right, "B")
    assert is_dummy(finger) is dummy


# LIMITS

def labelled_at(tmp_path, offset):
    """A row whose G label sits offset um above the top edge of its bus."""
    drawing = Drawing("row")
    row = DrawnRow(drawing, ["G"], ["S", "D"]).buses(unlabelled=("G",))
    drawing.label("met2_label", "G", 1.0, row.bus_bottom("G") + BUS + offset)
    return written(tmp_path, drawing)


def test_label_on_the_bus_edge_names_the_net(tmp_path):
    assert read_row(labelled_at(tmp_path, 0.0), "row").gates[0].gate == "G"


def test_label_one_grid_step_off_the_bus_names_nothing(tmp_path):
    with pytest.raises(FingerError, match=r"gate at .* is on a net with no label"):
        read_row(labelled_at(tmp_path, STEP), "row")


def nwell_over(tmp_path, reach):
    """One gate in an n-well whose right edge is reach um right of the gate's right edge."""
    drawing = Drawing("row")
    row = DrawnRow(drawing, ["G"], ["S", "D"]).buses()
    drawing.box("nwell", -3.0, -1.0, SPACE + 0.5 + reach, row.top + 1.0)
    drawing.box("tap", -2.6, 0.0, -2.0, 2.0)
    for layer in ("licon", "mcon"):
        drawing.box(layer, -2.385, 0.3, -2.215, 0.47)
    drawing.box("li", -2.4, 0.2, -2.2, 0.57)
    drawing.box("met1", -2.415, 0.2, -2.185, 0.57)
    drawing.label("met1_label", "W", -2.3, 0.4)
    return written(tmp_path, drawing)


def test_n_well_edge_on_the_gate_edge_makes_a_pfet(tmp_path):
    gate, = read_row(nwell_over(tmp_path, 0.0), "row").gates
    assert (gate.kind, gate.body) == ("pfet", "W")


def test_n_well_one_grid_step_short_of_the_gate_edge_fails(tmp_path):
    with pytest.raises(FingerError, match="lies partly in the n-well"):
        read_row(nwell_over(tmp_path, -STEP), "row")


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(FingerError, match="no such file"):
        read_rows(str(tmp_path / "absent.gds"), "row")


def test_file_that_is_not_gds_fails(tmp_path):
    path = tmp_path / "row.gds"
    path.write_text("* a netlist, not a layout\n")
    with pytest.raises(FingerError, match="not a GDS file"):
        read_rows(str(path), "row")


def test_truncated_gds_fails(tmp_path):
    path = written(tmp_path, drawn_row())
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    with pytest.raises(FingerError, match="cannot read GDS"):
        read_rows(path, "row")


@pytest.mark.parametrize("name", ["absent_row", None])
def test_missing_cell_fails(tmp_path, name):
    with pytest.raises(FingerError, match=r"no cell .* \(cells: row\)"):
        read_rows(written(tmp_path, drawn_row()), name)


def test_cell_without_a_gate_fails(tmp_path):
    cell = ptap_ring(10, 10)
    path = tmp_path / f"{cell.name}.gds"
    cell.write(str(path), str(tmp_path / f"{cell.name}.spice"))
    with pytest.raises(FingerError, match="has no gate"):
        read_rows(str(path), cell.name)


@pytest.mark.parametrize("net, what", [
    ("GB", "gate at"),
    ("S", "diffusion left of gate at"),
    ("DA", "diffusion right of gate at"),
    ("B", "body of nfet"),
])
def test_net_without_a_label_fails(tmp_path, net, what):
    with pytest.raises(FingerError, match=f"{what} .* is on a net with no label"):
        read_rows(written(tmp_path, drawn_row(unlabelled=(net,))), "row")


def test_pfet_body_without_a_label_fails(tmp_path):
    with pytest.raises(FingerError, match="body of pfet .* is on a net with no label"):
        read_rows(written(tmp_path, drawn_row(kind="pfet", unlabelled=("B",))), "row")


@pytest.mark.parametrize("first, second", [("GA", "GX"), ("GX", "GA")])
def test_net_with_two_labels_fails(tmp_path, first, second):
    drawing = Drawing("row")
    row = DrawnRow(drawing, ["GA"], ["S", "D"]).buses(unlabelled=("GA",))
    middle = row.bus_bottom("GA") + BUS / 2
    drawing.label("met2_label", first, 0.2, middle)
    drawing.label("met2_label", second, 0.4, middle)
    with pytest.raises(FingerError, match=r"gate at .* 2 labels \(GA, GX\)"):
        read_rows(written(tmp_path, drawing), "row")


def test_one_label_on_two_separate_nets_fails(tmp_path):
    drawing = Drawing("rows")
    DrawnRow(drawing, ["G"], ["S", "D"], kind="pfet").buses()
    DrawnRow(drawing, ["H"], ["T", "E"], kind="pfet", y=20.0).buses()
    with pytest.raises(FingerError, match="labelled B, and so is another net"):
        read_rows(written(tmp_path, drawing), "rows")


def test_gate_at_the_end_of_the_diffusion_fails(tmp_path):
    drawing = Drawing("row")
    DrawnRow(drawing, ["G"], ["S", "D"]).buses()
    drawing.box("poly", -0.2, -0.13, 0.3, 2.13)
    with pytest.raises(FingerError, match="no diffusion on its left"):
        read_rows(written(tmp_path, drawing), "row")


def test_gate_that_is_not_a_rectangle_fails(tmp_path):
    drawing = Drawing("row")
    DrawnRow(drawing, ["G"], ["S", "D"]).buses()
    drawing.box("poly", SPACE + 0.5, 0.5, SPACE + 0.7, 1.0)
    with pytest.raises(FingerError, match="not a rectangle"):
        read_rows(written(tmp_path, drawing), "row")
