import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ota_compare", ROOT / "benches" / "ota_compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

LOOP = {"dc_gain_db": 66.0, "dm_phase_margin_deg": 79.0, "cm_phase_margin_deg": 89.0, "unity_gain_mhz": 12.0}
CMFB = {"current_ua": 73.0, "slew_up_v_us": 9.0, "slew_down_v_us": 12.0}
NOISE = {"noise_1k_nv": 220.0, "noise_100k_nv": 41.0, "noise_uvrms": 18.0}
OFFSETS = [0.5, -1.25, 2.0, 0.25]


def write_run(folder, values, extra=""):
    folder.mkdir(parents=True)
    lines = ["Circuit: * bench", *(f"{name} = {value}" for name, value in values.items()), extra]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def spec(tmp_path):
    for corner in ("tt", "ss_cold"):
        write_run(tmp_path / "loop" / corner, LOOP, "phase_margin_deg = 89.0")
        write_run(tmp_path / "cmfb" / corner, CMFB)
        write_run(tmp_path / "ota_noise" / corner, NOISE)
    for index, value in enumerate(OFFSETS, 1):
        write_run(tmp_path / "ota_offset" / f"tt_sample_{index}", {"offset_mv": value})
    return tmp_path


def test_every_figure_is_read_at_every_corner(spec):
    found = compare.simulated(spec, ["tt", "ss_cold"])
    assert found["ss_cold"] == {**LOOP, **CMFB, **NOISE}


def test_offset_samples_are_read_from_every_run(spec):
    assert sorted(compare.offset_samples(spec)) == sorted(OFFSETS)


@pytest.mark.parametrize("sign, worse", [(1, "+4.367"), (-1, "-4.367")])
def test_offset_table_gives_both_ends_and_the_worse(sign, worse):
    # by hand: mean 0.375, squares 0.015625 + 2.640625 + 2.640625 + 0.015625 = 5.3125 over 3, sigma 1.3307;
    # ends 0.375 -/+ 3.9922, so the upper end is the worse one for these samples and the lower for their negatives
    samples = [sign * value for value in OFFSETS]
    values = {"tt": {**LOOP, **CMFB, **NOISE}}
    text = compare.tables(values, values, (samples, 1.2))
    low, high = sign * 0.375 - 3 * (5.3125 / 3) ** 0.5, sign * 0.375 + 3 * (5.3125 / 3) ** 0.5
    assert (f"| ota_offset | 4 | 1.331 | 1.200 | +10.9 % | {sign * 0.375:+.3f} | {low:+.3f} | {high:+.3f} "
            f"| {worse} |") in text


def test_differences_are_simulated_minus_model(spec):
    simulation = {"tt": {**LOOP, **CMFB, **NOISE}}
    model = {"tt": {**LOOP, **CMFB, **NOISE, "dc_gain_db": 65.5, "current_ua": 80.0}}
    text = compare.tables(simulation, model)
    assert "| tt | 66 / 65.5 | " in text
    assert "| DC gain (dB) | +0.50 | +0.50 | tt, tt |" in text
    assert "| current (uA) | -8.8 % | -8.8 % | tt, tt |" in text
    model = {"tt": {**model["tt"], "dc_gain_db": 66.5}}
    assert "| DC gain (dB) | -0.50 | -0.50 | tt, tt |" in compare.tables(simulation, model)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_least_and_greatest_difference_in_either_order(order):
    values = {"tt": {**LOOP, **CMFB, **NOISE}, "ss_cold": {**LOOP, **CMFB, **NOISE, "dc_gain_db": 64.0}}
    simulation = {corner: values[corner] for corner in order}
    model = {corner: {**LOOP, **CMFB, **NOISE} for corner in order}
    assert "| DC gain (dB) | -2.00 | +0.00 | ss_cold, tt |" in compare.tables(simulation, model)


def test_a_missing_run_fails(spec):
    (spec / "cmfb" / "ss_cold" / "run.log").unlink()
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.simulated(spec, ["tt", "ss_cold"])


def test_a_missing_figure_fails(spec):
    log = spec / "ota_noise" / "tt" / "run.log"
    log.write_text(log.read_text().replace("noise_1k_nv = 220.0\n", ""))
    with pytest.raises(compare.CompareError, match="printed no noise_1k_nv"):
        compare.simulated(spec, ["tt"])


@pytest.mark.parametrize("line", ["current_ua = 7x3", "current_ua = nan"])
def test_a_garbled_figure_fails(spec, line):
    log = spec / "cmfb" / "tt" / "run.log"
    log.write_text(log.read_text().replace("current_ua = 73.0", line))
    with pytest.raises(compare.CompareError):
        compare.simulated(spec, ["tt"])


def test_one_offset_sample_fails(spec):
    for index in range(2, len(OFFSETS) + 1):
        (spec / "ota_offset" / f"tt_sample_{index}" / "run.log").unlink()
    with pytest.raises(compare.CompareError, match="1 Monte Carlo samples"):
        compare.offset_samples(spec)
