import pytest

from mirscap.layout import cmfb, ota
from mirscap.layout.stack import (Block, Device, Lead, Stack, assemble, mirrored, row, shared_source_fingers,
                                  unit_order)
from mirscap.primitives.cell import Drawing, GeneratorError


def diffusions(fingers):
    return [fingers[0].left] + [finger.right for finger in fingers]


# FINGER PLANS

def test_two_equal_devices_alternate_in_abba_order():
    devices = [Device("A", "DA", "G", 8), Device("B", "DB", "G", 8)]
    assert unit_order(devices) == ["A", "B", "B", "A", "A", "B", "B", "A"]


def test_unequal_devices_mirror_about_the_middle():
    order = unit_order([Device("SMALL", "D1", "G", 4), Device("BIG", "D2", "G", 8)])
    assert order == order[::-1]
    assert order.count("BIG") == 4 and order.count("SMALL") == 2
    assert unit_order([Device("BIG", "D2", "G", 8), Device("SMALL", "D1", "G", 4)]) == order


def test_units_share_the_source_and_dummies_sit_on_it():
    fingers = shared_source_fingers([Device("A", "DA", "GA", 4), Device("B", "DB", "GB", 4)], "S", "B")
    nets = diffusions(fingers)
    assert nets[0] == nets[1] == nets[-1] == nets[-2] == "S"
    assert nets[2:-1:2] == ["DA", "DB", "DB", "DA"]
    assert all(net == "S" for net in nets[1::2])
    for dummy in (fingers[0], fingers[-1]):
        assert dummy.gate == dummy.left == dummy.right == "S"
    for index in range(1, len(fingers)):
        assert fingers[index - 1].right == fingers[index].left


@pytest.mark.parametrize("first, second", [(3, 4), (4, 3)])
def test_an_odd_device_ends_the_row_on_its_drain_in_either_order(first, second):
    devices = [Device("A", "DA", "G", first), Device("B", "DB", "G", second)]
    fingers = shared_source_fingers(devices, "S", "VSS")
    odd = "DA" if first % 2 else "DB"
    assert fingers[0].left == fingers[0].right == fingers[0].gate == odd
    assert fingers[-1].gate == "S"
    counts = {"G": sum(1 for finger in fingers if finger.gate == "G")}
    assert counts["G"] == first + second


def test_two_odd_devices_take_both_ends():
    fingers = shared_source_fingers([Device("A", "DA", "G", 3), Device("B", "DB", "G", 5)], "S", "VSS")
    assert (fingers[0].gate, fingers[-1].gate) == ("DA", "DB")


def test_a_third_odd_device_is_refused():
    devices = [Device("A", "DA", "G", 1), Device("B", "DB", "G", 3), Device("C", "DC", "G", 5)]
    with pytest.raises(GeneratorError, match="odd finger counts"):
        shared_source_fingers(devices, "S", "VSS")


@pytest.mark.parametrize("count", [0, -2])
def test_a_device_without_fingers_is_refused(count):
    with pytest.raises(GeneratorError, match="fingers"):
        shared_source_fingers([Device("A", "DA", "G", count)], "S", "VSS")


def test_a_mirrored_row_reads_right_to_left():
    fingers = shared_source_fingers([Device("A", "DA", "G", 3)], "S", "VSS")
    assert diffusions(mirrored(fingers)) == diffusions(fingers)[::-1]


# ASSEMBLY

def small_stack(sides=None, ports=None):
    bands = [
        [row("upper", "pfet", 1.0, 0.15, [Device("MP", "OUT", "IN", 2)], "VDD", "VDD")],
        [row("left", "nfet", 1.0, 0.15, [Device("MA", "OUTA", "IN", 2)], "VSS", "VSS", side="left"),
         row("right", "nfet", 1.0, 0.15, [Device("MB", "OUTB", "IN", 2)], "VSS", "VSS", side="right", mirror=True)],
    ]
    sides = sides or {"VSS": "left", "VDD": "left", "IN": "right", "OUT": "left", "OUTA": "left", "OUTB": "right"}
    return Stack("small", bands, sides, ports or {"OUT": "trunk", "IN": "trunk"})


def test_a_net_on_both_sides_gets_two_trunks_and_a_join():
    drawing, placed = assemble(small_stack())
    assert [item.part.name for item in placed] == ["upper", "left", "right"]
    assert placed[1].outer[2] < 0 < placed[2].outer[0]
    joins = drawing.region("met4")
    assert joins.count() >= 2                       # IN and VSS run on both sides


def test_a_net_without_a_side_is_refused():
    with pytest.raises(GeneratorError, match="no trunk side"):
        assemble(small_stack(sides={"VSS": "left", "VDD": "left", "OUT": "left", "OUTA": "left", "OUTB": "right"}))


def test_a_port_without_a_trunk_is_refused():
    with pytest.raises(GeneratorError, match="port NONE"):
        assemble(small_stack(ports={"NONE": "trunk"}))


def test_a_label_on_a_missing_bus_is_refused():
    with pytest.raises(GeneratorError, match="names gate bus"):
        assemble(small_stack(ports={"IN": ("upper", "NOPE")}))


def test_a_band_of_two_centred_rows_is_refused():
    stack = small_stack()
    stack.bands[1][1].side = "centre"
    with pytest.raises(GeneratorError, match="a band holds"):
        assemble(stack)


def test_a_block_lead_reaches_its_trunk():
    drawing = Drawing("block")
    drawing.box("met4", 0, 0, 4, 4)
    block = Block("block", drawing, (0, 0, 4, 4), [Lead("TOP", "met4", 2.0, 0.3, "left")])
    stack = small_stack(sides={"VSS": "left", "VDD": "left", "IN": "right", "OUT": "left", "OUTA": "left",
                               "OUTB": "right", "TOP": "left"}, ports={"TOP": "trunk"})
    stack.bands.insert(0, [block])
    drawn, placed = assemble(stack)
    lead = placed[0].leads[0]
    met4 = drawn.region("met4")
    assert met4.interacting(drawn.region("via3")).count() >= 1
    assert lead.y == pytest.approx(placed[0].dy + 2.0)


# CELLS

def gate_fingers(stack):
    """Fingers of every gate net of the stack, dummies left out."""
    found = {}
    for band in stack.bands:
        for part in band:
            for finger in getattr(part, "fingers", []):
                if not finger.name.startswith("DUMMY"):
                    found[finger.gate] = found.get(finger.gate, 0) + 1
    return found


def test_ota_draws_every_device_of_the_sizes_file():
    sizes = ota.ota.read_sizes()
    found = gate_fingers(ota.ota_stack())
    assert found["VCMC"] == 2 * sizes.sink.fingers
    assert found["INP"] == found["INN"] == sizes.pair.fingers
    assert found["VBP"] == (sizes.tail.fingers + 2 * sizes.source.fingers + sizes.diode_vbp.fingers
                            + sizes.source_replica.fingers + sizes.source_vbnc.fingers)
    assert found["VBPC"] == 2 * sizes.pcascode.fingers + sizes.diode_vbpc.fingers
    assert found["VBNC"] == 2 * sizes.ncascode.fingers + sizes.diode_vbnc.fingers + 1
    assert found["IBIAS"] == sizes.reference.fingers + sizes.mirror_vbp.fingers + sizes.mirror_vbpc.fingers
    assert found["VBIAS"] == 1


def test_ota_halves_mirror_about_the_axis():
    _, placed = assemble(ota.ota_stack())
    lefts = [item for item in placed if item.part.side == "left"]
    rights = {item.part.name: item for item in placed if item.part.side == "right"}
    assert len(lefts) == len(rights) > 0
    for item in lefts:
        other = rights[item.part.name.replace("_p", "_n", 1)]
        assert item.outer[0] == pytest.approx(-other.outer[2], abs=0.01)
        assert item.outer[1] == pytest.approx(other.outer[1], abs=0.01)
        twin = lambda net: {"CSP": "CSN", "OUTP": "OUTN", "FOLDP": "FOLDN"}.get(net, net)
        assert [twin(finger.gate) for finger in item.part.fingers] == \
            [finger.gate for finger in other.part.fingers][::-1]


def test_ota_and_cmfb_assemble(tmp_path):
    for module, stack in ((ota, ota.ota_stack()), (cmfb, cmfb.cmfb_stack())):
        drawing, placed = assemble(stack)
        box = drawing.bbox()
        assert box.width() > 0 and box.height() > 0
        labels = {shape.text.string for layer in ("met2_label", "met3_label")
                  for shape in drawing.top.shapes(drawing._index(layer)).each()}
        assert labels == set(stack.ports)


def test_ota_input_gates_have_no_trunk_beside_or_across_them():
    drawing, placed = assemble(ota.ota_stack())
    pair = next(item for item in placed if item.part.name == "pair")
    left, bottom, right, top = pair.outer
    inputs = [pair.gates[net][1] for net in ("INP", "INN")]
    for shape in drawing.top.shapes(drawing._index("met3")).each():
        box = shape.dbbox()
        crosses = box.left < right and box.right > left and box.bottom < max(inputs) and box.top > min(inputs)
        assert not crosses, box


def test_a_cell_from_a_missing_sizes_file_fails(tmp_path, capsys):
    assert ota.main(["--sizes", str(tmp_path / "none.toml"), "--gds", str(tmp_path / "ota.gds")]) == 1
    assert "cannot read the sizes" in capsys.readouterr().err
    assert not (tmp_path / "ota.gds").exists()


def test_both_cells_write_their_gds(tmp_path, capsys):
    assert ota.main(["--gds", str(tmp_path / "ota.gds")]) == 0
    assert cmfb.main(["--gds", str(tmp_path / "cmfb.gds")]) == 0
    assert (tmp_path / "ota.gds").stat().st_size > 0 and (tmp_path / "cmfb.gds").stat().st_size > 0
