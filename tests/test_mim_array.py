import re

import klayout.db as kdb
import pytest

from mirscap.checks.layout import check_file
from mirscap.primitives import rules
from mirscap.primitives.cell import GeneratorError
from mirscap.primitives.library import integrating_array, integrator_array, small_array
from mirscap.primitives.mim_array import mim_array


def read_units(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    capm = layout.find_layer(*rules.layer("capm"))
    boxes = [shape.dbox for shape in top.shapes(capm).each()]
    return sorted((round(box.center().x, 3), round(box.center().y, 3)) for box in boxes), boxes


def subcircuit_devices(netlist):
    lines = [line for line in netlist.splitlines() if line.startswith("X")]
    return [line.split() for line in lines]


@pytest.fixture(params=[integrator_array, integrating_array, small_array], ids=lambda make: make.__name__)
def built(request, tmp_path):
    array = request.param()
    gds, spice = tmp_path / f"{array.name}.gds", tmp_path / f"{array.name}.spice"
    array.write(gds, spice)
    return array, gds, spice


# GEOMETRY

def test_every_place_has_a_unit_and_the_dummy_ring_is_complete(built):
    array, gds, _ = built
    assert all(finding.passed for finding in check_file(gds))
    centres, boxes = read_units(gds)
    assert len(centres) == (array.rows + 2) * (array.cols + 2)
    assert all(abs(box.width() - array.unit) < 1e-6 and abs(box.height() - array.unit) < 1e-6 for box in boxes)
    active = {(round(x, 3), round(y, 3)) for x, y in (array.centre(row, col) for row, col in array.places)}
    assert len(active) == array.rows * array.cols and active <= set(centres)
    columns = sorted({x for x, _ in centres})
    rows = sorted({y for _, y in centres})
    assert all(columns[0] < x < columns[-1] and rows[0] < y < rows[-1] for x, y in active)


def test_matched_sets_are_centred_within_one_grid_step(built):
    array, _, _ = built
    middle_x = sum(array.centre(row, col)[0] for row, col in array.places) / len(array.places)
    middle_y = sum(array.centre(row, col)[1] for row, col in array.places) / len(array.places)
    sets = {}
    for place, group in array.places.items():
        if array.groups[group] > 1:
            sets.setdefault(("group", group), []).append(place)
        sets.setdefault(("bus", array.buses[group]), []).append(place)
    for key, places in sets.items():
        x = sum(array.centre(*place)[0] for place in places) / len(places)
        y = sum(array.centre(*place)[1] for place in places) / len(places)
        assert abs(x - middle_x) <= array.pitch[0] and abs(y - middle_y) <= array.pitch[1], key


def test_point_symmetric_pairs_put_the_integrator_sets_exactly_on_centre():
    array = integrator_array()
    for bus in ("DACP", "DACN", "SP", "SN"):
        places = [place for place, group in array.places.items() if array.buses[group] == bus]
        rows = sum(row for row, _ in places) / len(places)
        cols = sum(col for _, col in places) / len(places)
        assert (rows, cols) == ((array.rows - 1) / 2, (array.cols - 1) / 2), bus


def test_group_order_does_not_decide_centring():
    forward = mim_array(2, 2, {"A": 2, "B": 2})
    backward = mim_array(2, 2, {"B": 2, "A": 2})
    for array in (forward, backward):
        for group in ("A", "B"):
            places = [place for place, name in array.places.items() if name == group]
            assert sum(row for row, _ in places) / 2 == 0.5 and sum(col for _, col in places) / 2 == 0.5


# NETLIST

def test_netlist_counts_match_the_arguments(built):
    array, _, spice = built
    netlist = spice.read_text()
    assert netlist == array.netlist
    header = re.search(r"^\.subckt (\S+) (.*)$", netlist, re.M)
    assert header.group(1) == array.name and header.group(2).split() == array.ports
    devices = subcircuit_devices(netlist)
    dummies = [device for device in devices if device[0].startswith("XD")]
    actives = [device for device in devices if device[0].startswith("XC")]
    assert len(dummies) == 2 * (array.rows + array.cols) + 4
    assert all(device[1:3] == ["VSS", "VSS"] for device in dummies)
    assert len(actives) == array.rows * array.cols
    for group, count in array.groups.items():
        top, bottom = array.top_port(group), array.bottom_port(array.buses[group])
        assert sum(device[1:3] == [top, bottom] for device in actives) == count
    assert all(f"w={array.unit:g} l={array.unit:g}" in " ".join(device) for device in devices)


def test_the_mim_bench_instance_follows_the_port_order():
    deck = open("benches/mim.sp").read()
    instance = re.search(r"^X1 (.*?)\n\+ (.*?) (\S+)$", deck, re.M)
    array = integrator_array()
    assert instance.group(3) == array.name
    assert (instance.group(1) + " " + instance.group(2)).split() == array.ports


# BAD ARGUMENTS

GOOD = dict(rows=1, cols=2, groups={"A": 2})


@pytest.mark.parametrize("change, message", [
    (dict(rows=0), "rows"),
    (dict(cols=-1), "cols"),
    (dict(rows=2.0), "rows"),
    (dict(groups={"A": 3}), "do not fit"),
    (dict(groups={"A": 1}), "do not fit"),
    (dict(groups={}), "no groups"),
    (dict(groups={"A": 1, "B": 1}, buses={"C": "X"}), "unknown group"),
    (dict(groups={"vss": 2}), "group name"),
    (dict(groups={"A": 1, "B": 1}), "odd unit counts"),
    (dict(unit=0.995), "capm.1"),
    (dict(unit=8.5025), "grid"),
    (dict(kit="nokit"), "unknown kit"),
])
def test_bad_arguments_stop_before_any_file(tmp_path, change, message):
    arguments = {**GOOD, **change}
    with pytest.raises((GeneratorError, rules.KitError), match=message):
        mim_array(**arguments).write(tmp_path / "a.gds", tmp_path / "a.spice")
    assert list(tmp_path.iterdir()) == []


def test_smallest_unit_is_accepted(tmp_path):
    array = mim_array(**{**GOOD, "unit": 1.0})
    array.write(tmp_path / "a.gds", tmp_path / "a.spice")
    assert read_units(tmp_path / "a.gds")[0]


def test_too_many_buses_for_the_unit():
    groups = {f"G{index}": 2 for index in range(4)}
    with pytest.raises(GeneratorError, match="bottom buses"):
        mim_array(2, 4, groups, unit=2.815)
    assert mim_array(2, 4, groups, unit=2.82)


def test_an_even_group_stays_centred_beside_odd_groups_on_its_bus():
    array = mim_array(2, 4, {"B": 1, "A": 2, "C": 1, "D": 4}, {"B": "S", "A": "S", "C": "S"})
    for group in ("A", "D"):
        places = [place for place, name in array.places.items() if name == group]
        assert sum(row for row, _ in places) / len(places) == 0.5
        assert sum(col for _, col in places) / len(places) == 1.5


def test_centre_place_takes_the_one_odd_bus():
    array = mim_array(3, 3, {"A": 4, "B": 4, "C": 1})
    assert array.places[(1, 1)] == "C"
