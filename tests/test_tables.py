import re

import numpy as np
import pytest

from mirscap.model import tables
from mirscap.model.corners import CornerError
from mirscap.model.tables import COLUMNS, TableError

COMMITTED = tables.FOLDER / "tt.tsv"
REVIEW_VGS = 1.146     # V, 100/0.5 um pfet at 19 uA and sf_cold, from the design review's ngspice run
REVIEW_GM = 282e-6     # S, the same device at 85 C


@pytest.fixture(scope="module")
def table():
    return tables.load("tt")


def broken_copy(folder, line_number, edit):
    """tt.tsv with one line of the file replaced by edit(line)."""
    lines = COMMITTED.read_text().splitlines()
    lines[line_number - 1] = edit(lines[line_number - 1])
    (folder / "tt.tsv").write_text("\n".join(lines) + "\n")
    return folder


def copy_without(folder, keep):
    """tt.tsv with only the rows, after the four head lines, for which keep(words) is true."""
    lines = COMMITTED.read_text().splitlines()
    rows = [line for line in lines[4:] if keep(line.split("\t"))]
    (folder / "tt.tsv").write_text("\n".join(lines[:4] + rows) + "\n")
    return folder


def replace_word(index, word):
    def edit(line):
        words = line.split("\t")
        words[index] = word
        return "\t".join(words)
    return edit


# REBUILD

def test_rebuilt_table_matches_the_committed_one(tmp_path):
    path = tables.build("tt", tmp_path, workers=2)
    assert path.read_bytes() == COMMITTED.read_bytes()


# BROKEN TABLES

def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        tables.load("tt", folder=tmp_path)


@pytest.mark.parametrize("line_number, edit, message", [
    (200, lambda line: line.rsplit("\t", 1)[0], ":200: garbled"),
    (200, replace_word(7, "0.1.2"), ":200: garbled"),
    (200, replace_word(7, "nan"), ":200: a value is not finite"),
    (4, replace_word(6, "gmb_id"), ":4: the column line"),
])
def test_broken_table_fails(tmp_path, line_number, edit, message):
    folder = broken_copy(tmp_path, line_number, edit)
    with pytest.raises(TableError, match=message):
        tables.load("tt", folder=folder)


def test_long_length_short_of_a_grid_fails(tmp_path):
    dropped = ["nfet", "8", "0.35", "0", "0.7"]
    folder = copy_without(tmp_path, lambda words: words[:5] != dropped)
    with pytest.raises(TableError, match="the nfet rows at L = 8 um do not fill a grid"):
        tables.load("tt", folder=folder)


def test_table_without_pfet_rows_fails(tmp_path):
    folder = copy_without(tmp_path, lambda words: words[0] != "pfet")
    with pytest.raises(TableError, match="no pfet rows"):
        tables.load("tt", folder=folder)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(CornerError, match="unknown corner 'nokit'"):
        tables.load("nokit")
    with pytest.raises(CornerError, match="unknown corner 'nokit'"):
        tables.build("nokit", tmp_path)


# GRID EDGES

TOP_VDS = tables.VDS[-1]
TOP_VGS = tables.VGS[-1]


@pytest.mark.parametrize("length, vds, vsb, message", [
    (0.5, TOP_VDS + 0.001, 0.0, "Vds = .* lies outside"),
    (0.5, 1.0, -0.001, "Vsb = -0.001 V lies outside"),
    (0.6, 1.0, 0.0, "not a table length"),
])
def test_lookup_outside_the_grid_fails(table, length, vds, vsb, message):
    with pytest.raises(TableError, match=message):
        table.point("pfet", 100, length, 19e-6, vds, vsb)


@pytest.mark.parametrize("length, vds, vsb", [(0.5, TOP_VDS - 0.001, 0.0), (0.5, 1.0, 0.001), (1.0, 1.0, 0.0)])
def test_lookup_inside_the_grid_passes(table, length, vds, vsb):
    assert tables.VGS[0] < table.point("pfet", 100, length, 19e-6, vds, vsb).vgs < TOP_VGS


def test_current_past_the_top_of_the_vgs_range_fails(table):
    top = table.current("pfet", 100, 0.5, TOP_VGS, 1.0, 0.0)
    with pytest.raises(TableError, match="needs a Vgs outside"):
        table.point("pfet", 100, 0.5, 1.001 * top, 1.0, 0.0)

    # Vgs comes back through a second pchip, of Vgs against the current, so it is not the exact inverse.
    inside = table.current("pfet", 100, 0.5, TOP_VGS - 0.01, 1.0, 0.0)
    assert table.point("pfet", 100, 0.5, inside, 1.0, 0.0).vgs == pytest.approx(TOP_VGS - 0.01, abs=1e-3)


# LONG LENGTHS

HELD = "0.15, 0.5, 1, 2, 4, 6, 8, 10 um"


@pytest.mark.parametrize("length, where", [
    (12.0, "lies past the longest table length"),
    (3.0, "is not a table length"),
    (0.1, "is not a table length"),
])
@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_length_the_table_does_not_hold_fails(table, device, length, where):
    message = re.escape(f"{device} L = {length:g} um {where} (the table holds {HELD})")
    with pytest.raises(TableError, match=message):
        table.point(device, 40, length, 20e-6, 0.4, 0.0)
    with pytest.raises(TableError, match=message):
        table.current(device, 40, length, 0.8, 0.4, 0.0)


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_long_lengths_have_the_coarse_grid(table, device):
    assert tables.LONG_VGS == tuple(round(0.3 + 0.1 * step, 3) for step in range(14))
    for length in (4.0, 6.0, 8.0, 10.0):
        assert tuple(table.curve(device, length, 0.4, 0.0)[0]) == tables.LONG_VGS
    for length in (0.15, 0.5, 1.0, 2.0):
        assert tuple(table.curve(device, length, 0.4, 0.0)[0]) == tables.VGS


@pytest.mark.parametrize("vgs", [0.299, 1.601])
def test_vgs_outside_the_coarse_grid_fails(table, vgs):
    message = re.escape(f"Vgs = {vgs:g} V lies outside the table at L = 8 um (0.3 to 1.6 V)")
    with pytest.raises(TableError, match=message):
        table.current("nfet", 40, 8.0, vgs, 0.4, 0.0)


def test_current_past_the_top_of_the_coarse_grid_fails(table):
    top = table.current("pfet", 80, 8.0, 1.6, 0.4, 0.0)
    with pytest.raises(TableError, match="needs a Vgs outside"):
        table.point("pfet", 80, 8.0, 1.001 * top, 0.4, 0.0)


def test_vgs_between_coarse_steps_comes_back(table):
    below, above = (table.current("nfet", 40, 8.0, vgs, 0.4, 0.0) for vgs in (0.6, 0.7))
    between = table.current("nfet", 40, 8.0, 0.65, 0.4, 0.0)
    assert below < between < above
    assert table.point("nfet", 40, 8.0, between, 0.4, 0.0).vgs == pytest.approx(0.65, abs=1e-3)


# GRID POINTS

@pytest.mark.parametrize("key", [("nfet", 2.0, 0.35, 0.6, 0.75), ("pfet", 0.5, 0.8, 0.0, 1.0),
                                 ("nfet", 8.0, 0.35, 0.0, 0.7), ("pfet", 10.0, 1.6, 0.3, 1.4)])
def test_grid_point_returns_its_own_row(table, key):
    rows = [line.split("\t") for line in COMMITTED.read_text().splitlines()[4:]]
    matches = [row for row in rows if row[0] == key[0] and tuple(map(float, row[1:5])) == key[1:]]
    assert len(matches) == 1, f"no single row {key} in tt.tsv"
    values = table.at_vgs(*key)
    for column, word in zip(COLUMNS[5:], matches[0][5:]):
        assert values[column] == pytest.approx(float(word), rel=1e-6), column


# HAND CHECK AGAINST THE REVIEW

def input_device(corner):
    """The 100/0.5 um pfet of the pair at 19 uA, diode connected."""
    table = tables.load(corner)
    vgs = 1.0
    for _ in range(2):
        point = table.point("pfet", 100, 0.5, 19e-6, vgs, 0.0)
        vgs = point.vgs
    assert point.vds == pytest.approx(point.vgs, abs=5e-3)
    return point


def test_input_device_against_the_review():
    assert input_device("sf_cold").vgs == pytest.approx(REVIEW_VGS, rel=0.02)
    assert input_device("tt_hot").gm == pytest.approx(REVIEW_GM, rel=0.05)


# PCHIP

@pytest.mark.parametrize("points", [2, 3, 7])
def test_pchip_equals_scipys(points):
    from scipy.interpolate import PchipInterpolator

    generator = np.random.default_rng(points)
    x = np.cumsum(generator.uniform(0.1, 1.0, points))
    y = generator.normal(size=(points, 4))
    y[1, 0] = y[0, 0]                    # a flat step
    y[:, 1] = np.exp(x)                  # a rising column
    for at in np.linspace(x[0], x[-1], 23):
        assert tables.pchip(x, y, at) == pytest.approx(PchipInterpolator(x, y, axis=0)(at), rel=1e-12, abs=1e-14)
