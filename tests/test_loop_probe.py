import re
from pathlib import Path

import pytest

from mirscap.model import corners
from mirscap.model.tables import TableError, run

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.sp"
OPEN = ROOT / "tests" / "cases" / "loop_open.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


@pytest.fixture(scope="module")
def netlists(built_netlists):
    return [built_netlists / f"{cell}.spice" for cell in ("ota", "cmfb")]


def figures(output):
    """Every 'name = number' line of a run; a name printed twice keeps its first value."""
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            found.setdefault(name, float(text))
        except ValueError:
            continue
    return found


def simulate(deck, cells, folder, label):
    text = corners.bench_deck(corners.corner("tt"), deck, cells)
    return figures(run(text, folder, label, timeout=300))


@pytest.fixture(scope="module")
def runs(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    return simulate(LOOP, netlists, folder, "loop"), simulate(OPEN, netlists, folder, "open")


def test_probe_matches_the_cut_loop_at_1_mhz(runs):
    probe, cut = runs
    print(f"\ntt, code 0, 1 MHz: probe {probe['probe_1mhz_db']:.2f} dB {probe['probe_1mhz_deg']:.1f} deg, "
          f"cut loop {cut['open_1mhz_db']:.2f} dB {cut['open_1mhz_deg']:.1f} deg")
    assert abs(probe["probe_1mhz_db"] - cut["open_1mhz_db"]) < 0.5
    assert abs(probe["probe_1mhz_deg"] - cut["open_1mhz_deg"]) < 5.0


def test_probe_matches_the_cut_loop_at_low_frequency(runs):
    probe, cut = runs
    assert abs(probe["loop_gain_low_db"] - cut["open_100hz_db"]) < 0.5


def test_loop_gain_is_the_open_loop_gain_times_the_feedback_factor(runs):
    probe, _ = runs
    beta_db = probe["loop_gain_low_db"] - probe["dc_gain_db"]
    # C_I over C_I plus the summing node at code 0: 16 over 16 + 4 + 1 units and the pair's gate, about 0.7
    assert -4.5 < beta_db < -2.0


def test_a_reversed_probe_gives_another_loop_gain(netlists, tmp_path):
    """The probe's sources swapped end for end: the formula no longer gives the cut loop's figure."""
    text = LOOP.read_text()
    reversed_text = re.sub(r"^(VZ[PN][DC]0) (\S+) (\S+) ", r"\1 \3 \2 ", text, flags=re.MULTILINE)
    assert reversed_text != text
    # The reversed loop never crosses 0 dB, so only the figures at 1 MHz are kept.
    reversed_text = re.sub(r"\nlet gain = .*?\n\.endc", "\n.endc", reversed_text, flags=re.DOTALL)
    deck = tmp_path / "reversed.sp"
    deck.write_text(reversed_text)
    probe = simulate(deck, netlists, tmp_path, "reversed")
    cut = simulate(OPEN, netlists, tmp_path, "open")
    assert abs(probe["probe_1mhz_db"] - cut["open_1mhz_db"]) > 0.5 or \
        abs(probe["probe_1mhz_deg"] - cut["open_1mhz_deg"]) > 5.0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.bench_deck(corners.corner("tt"), LOOP, [tmp_path / "ota.spice"])


def test_failed_measure_fails(netlists, tmp_path):
    broken = LOOP.read_text().replace("meas ac crossover0 when dm0_db=0 cross=1",
                                      "meas ac crossover0 when dm0_db=200 cross=1")
    deck = tmp_path / "broken.sp"
    deck.write_text(broken)
    with pytest.raises(TableError):
        simulate(deck, netlists, tmp_path, "broken")
