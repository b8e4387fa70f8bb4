import pytest

from mirscap.checks.fault_draw import Cut, Draw, DrawError, main, mutate, plan, score, survey
from mirscap.primitives.diff_pair import diff_pair
from mirscap.primitives.library import small_array
from mirscap.primitives.ptap_ring import DEFAULT_RING, ptap_ring_test
from tests.layouts import carve, written


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    return written(tmp_path_factory.mktemp("ring"), ptap_ring_test(10, 10))


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    return written(tmp_path_factory.mktemp("array"), small_array())


# DRAWS

def test_same_seed_gives_the_same_draws_and_output(ring, array, capsys):
    surveys = [survey(ring), survey(array)]
    assert plan(7, 20, surveys) == plan(7, 20, surveys)

    before = ring.read_bytes(), array.read_bytes()
    assert main(["--seed", "7", "--count", "8", str(ring), str(array)]) == 0
    first = capsys.readouterr().out
    assert main(["--seed", "7", "--count", "8", str(array), str(ring)]) == 0
    assert capsys.readouterr().out == first
    assert first.splitlines()[-1].startswith("fault draw seed 7: caught ")
    assert (ring.read_bytes(), array.read_bytes()) == before


def test_different_seeds_give_different_draws(ring, array):
    surveys = [survey(ring), survey(array)]
    assert plan(1, 20, surveys) != plan(2, 20, surveys)


def test_drawn_ring_gaps_are_caught(ring, tmp_path):
    draws = plan(3, 12, [survey(ring)])
    for number, draw in enumerate(draws):
        outcome = score(draw, tmp_path / str(number))
        assert draw.cut.text.startswith("gap ")
        assert outcome.caught, outcome.line
        assert outcome.failure.startswith("FAIL test_ptap_ring_10x10: ring ")


def test_dropped_array_dummies_are_caught(array, tmp_path):
    dummies = survey(array).dummies
    assert len(dummies) == 14
    for number, cut in enumerate(dummies):
        outcome = score(Draw(str(array), "mim_array_2x3", cut), tmp_path / str(number))
        assert outcome.failure == "FAIL mim_array_2x3: dummy ring missing 1 of 14 places"


def test_dropped_pair_dummy_is_caught(tmp_path):
    pair = written(tmp_path, diff_pair("nfet", 2, 0.15, 2))
    dummies = survey(pair).dummies
    assert len(dummies) == 2
    outcome = score(Draw(str(pair), "diff_pair_nfet_w2_l0p15_f2", dummies[0]), tmp_path / "draw")
    assert outcome.failure == "FAIL diff_pair_nfet_w2_l0p15_f2: dummy missing at the left end"


def test_cut_that_opens_no_ring_survives(ring, tmp_path):
    cut = Cut("psdm", (4, -0.2, 5, DEFAULT_RING + 0.2), "gap 1 um in the psdm over the ring")
    outcome = score(Draw(str(ring), "test_ptap_ring_10x10", cut), tmp_path)
    assert not outcome.caught
    assert outcome.line == "survived test_ptap_ring_10x10: gap 1 um in the psdm over the ring"


def test_cut_over_nothing_cannot_be_placed(ring, tmp_path):
    cut = Cut("met1", (4, 4, 5, 5), "gap in the opening")
    with pytest.raises(DrawError, match="nothing on met1"):
        mutate(Draw(str(ring), "test_ptap_ring_10x10", cut), tmp_path)


# FILES THAT CANNOT RUN

def test_no_files_fail(capsys):
    assert main(["--seed", "1"]) != 0
    assert "no GDS files given" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert main(["--seed", "1", str(tmp_path / "absent.gds")]) != 0
    assert "cannot read GDS" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "ptap_ring_10x10.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"\xff" * 64)
    assert main(["--seed", "1", str(path)]) != 0
    assert "cannot read GDS" in capsys.readouterr().err


def test_file_failing_unmutated_fails(tmp_path, capsys):
    cell = ptap_ring_test(10, 10)
    carve(cell, "met1", 4.5, -1, 5.5, DEFAULT_RING)
    path = written(tmp_path, cell)

    assert main(["--seed", "1", str(path)]) != 0
    assert capsys.readouterr().err.strip().endswith(
        "fails the layout check unmutated: FAIL test_ptap_ring_10x10: ring met1 open (1 polygon, 0 holes)")
