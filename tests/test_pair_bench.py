import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from mirscap.model.mismatch import pair_offset

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
CASES = ROOT / "tests" / "cases"
CELL = "diff_pair_pfet_w100_l0p5_f20"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["corner"]}

specification = importlib.util.spec_from_file_location("pair_pelgrom", ROOT / "benches" / "pair_pelgrom.py")
pair_pelgrom = importlib.util.module_from_spec(specification)
specification.loader.exec_module(pair_pelgrom)


# DECK

def test_deck_keeps_to_what_signoff_accepts():
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("* pair bench")
    statements = [line for line in lines if line.strip() and not line.startswith("*")]
    assert f"X1 DA DB GA GB S B {CELL}" in statements
    assert "VBODY B S 0" in statements
    assert "VVDD VDD 0 {vdd}" in statements
    for word in (".lib", ".include", ".inc ", ".model", ".subckt", ".temp", ".option", "tran", "alter"):
        assert not any(line.lower().startswith(word) for line in statements), word
    assert "set num_threads=1" in statements
    assert statements[-1] == ".end"
    assert [line for line in statements if "offset_mv" in line][-1] == "print offset_mv"


# PLAIN NGSPICE RUNS OF THE DECK

def header(corner, mismatch=0, seed=1):
    """Continuous models of the kit at a corner of the locked limits, as a sign-off run loads them."""
    process = corner["process"]
    rescap = {"high": "res_high__cap_high", "low": "res_low__cap_low"}.get(corner.get("res"), "res_typical__cap_typical")
    lines = [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/continuous/{name}.spice" for name in
              (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/rescap/{rescap}.spice",
              f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    subprocess.run([sys.executable, "-m", "mirscap.primitives.library", "--gds", str(folder / "gds"),
                    "--spice", str(folder / "spice")], cwd=ROOT, check=True, capture_output=True)
    return (folder / "spice" / f"{CELL}.spice").read_text()


def shifted(netlist, side, millivolts):
    """The cell with every finger of one side driven millivolts above its gate port."""
    lines = []
    for line in netlist.splitlines():
        if re.match(rf"^X{side}\d+ D{side} G{side} S B ", line):
            line = line.replace(f" G{side} ", f" G{side}_SHIFTED ", 1)
        if line.startswith(".ends"):
            lines.append(f"VSHIFT G{side}_SHIFTED G{side} {millivolts}m")
        lines.append(line)
    assert sum("_SHIFTED" in line for line in lines) == 21
    return "\n".join(lines) + "\n"


def run_bench(folder, netlist, corner="tt", mismatch=0, seed=1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    deck = DECK.read_text().splitlines()
    text = [f"* pair bench test run at {corner}", *header(CORNERS[corner], mismatch, seed), netlist, *deck[1:]]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result.stdout + result.stderr


def offsets(log):
    return [float(value) for value in re.findall(r"^offset_mv = (\S+)$", log, re.M)]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_nominal_pair_has_no_offset(tmp_path, cell_netlist, corner):
    found = offsets(run_bench(tmp_path, cell_netlist, corner))
    assert len(found) == 1
    assert abs(found[0]) < 1e-3


@pytest.mark.parametrize("side, millivolts, expected", [
    ("A", 2.0, 2.0),
    ("B", 2.0, -2.0),
    ("A", -1.5, -1.5),
    ("B", -1.5, 1.5),
])
def test_offset_follows_a_gate_shift_on_either_side(tmp_path, cell_netlist, side, millivolts, expected):
    found = offsets(run_bench(tmp_path, shifted(cell_netlist, side, millivolts)))
    assert found == [pytest.approx(expected, abs=1e-3)]


@pytest.mark.parametrize("side, millivolts, expected", [
    ("A", 29.5, 29.5),
    ("B", 29.5, -29.5),
    ("A", 30.5, None),
    ("B", 30.5, None),
])
def test_offset_either_side_of_the_sweep_edge(tmp_path, cell_netlist, side, millivolts, expected):
    log = run_bench(tmp_path, shifted(cell_netlist, side, millivolts))
    if expected is None:
        assert offsets(log) == []
        assert "meas dc offset_v" in log and "failed" in log
    else:
        assert offsets(log) == [pytest.approx(expected, abs=1e-3)]


def test_a_mismatch_sample_gives_an_offset(tmp_path, cell_netlist):
    found = offsets(run_bench(tmp_path, cell_netlist, mismatch=1, seed=3))
    assert len(found) == 1
    assert 1e-3 < abs(found[0]) < 30


# COMPARISON WITH THE PELGROM ESTIMATE

CASE_SAMPLES = [1.7] * 15 + [-0.7] * 15     # the samples behind tests/cases/pair_values.csv
ESTIMATE = pair_offset("pfet", 100, 0.5, 20).pair_sigma_mv


def write_run(folder, samples, bounds=None, where="tt, 3sigma of 30 samples", numbers=None, cell=CELL):
    """A sign-off run's spec folder: values.csv from the case, and one run folder for each sample."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    if bounds is None:
        mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
        bounds = (mean - 3 * sigma, mean + 3 * sigma)
    rows = [line for line in (CASES / "pair_values.csv").read_text().splitlines() if not line.startswith("pair_offset")]
    rows += [f'pair_offset,"{where}",{bound!r},mV,layout' for bound in bounds]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    log = (CASES / "pair_run.txt").read_text()
    deck = DECK.read_text().replace(CELL, cell)
    for number, value in zip(numbers or range(1, len(samples) + 1), samples):
        run = spec / "pair" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        text = re.sub(r"^offset_mv = .*$", f"offset_mv = {value!r}", log, flags=re.M)
        (run / "run.log").write_text(text)
        (run / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.option seed={number}\n{deck}")
    return spec / "values.csv"


def spread(sigma):
    """30 samples, half above and half below 0.2 mV, whose sample sigma is exactly sigma."""
    step = sigma * math.sqrt(29 / 30)
    return [0.2 + step] * 15 + [0.2 - step] * 15


def test_case_against_the_hand_sigma(tmp_path):
    values = write_run(tmp_path, CASE_SAMPLES)
    case_rows = [line for line in (CASES / "pair_values.csv").read_text().splitlines() if line.startswith("pair_offset")]
    assert [line for line in values.read_text().splitlines() if line.startswith("pair_offset")] == case_rows
    sigma, estimate, ratio, cell = pair_pelgrom.compare(values)
    hand = 1.2 * math.sqrt(30 / 29)
    assert sigma == pytest.approx(hand, rel=1e-12)
    assert estimate.pair_sigma_mv == pytest.approx(1.1712, rel=1e-4)
    assert ratio == pytest.approx(hand / 1.1712, rel=1e-4)
    assert cell == CELL


@pytest.mark.parametrize("ratio, inside", [
    (2 / 3 * 0.9999, False),
    (2 / 3 * 1.0001, True),
    (1.5 * 0.9999, True),
    (1.5 * 1.0001, False),
])
def test_ratio_either_side_of_each_bound(tmp_path, capsys, ratio, inside):
    values = write_run(tmp_path, spread(ratio * ESTIMATE))
    assert pair_pelgrom.compare(values)[2] == pytest.approx(ratio, rel=1e-9)
    assert pair_pelgrom.main([str(values)]) == (0 if inside else 1)
    output = capsys.readouterr()
    assert re.search(r"^ratio = \d+\.\d{4}$", output.out, re.M)
    assert ("outside" in output.err) == (not inside)


def test_bounds_in_either_order(tmp_path):
    samples = spread(1.3 * ESTIMATE)
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    forward = write_run(tmp_path / "forward", samples, bounds=(mean - 3 * sigma, mean + 3 * sigma))
    backward = write_run(tmp_path / "backward", samples, bounds=(mean + 3 * sigma, mean - 3 * sigma))
    assert pair_pelgrom.compare(forward)[2] == pytest.approx(pair_pelgrom.compare(backward)[2])
    assert pair_pelgrom.compare(forward)[2] == pytest.approx(1.3)


def test_command_line(tmp_path):
    values = write_run(tmp_path, CASE_SAMPLES)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pair_pelgrom.py"), str(values)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "measured_sigma_mv = 1.2205" in result.stdout
    assert "estimate_sigma_mv = 1.1712" in result.stdout
    assert "ratio = 1.0421" in result.stdout


def edit_csv(values, old, new):
    values.write_text(values.read_text().replace(old, new))


def edit_log(values, number, text):
    (values.parent / "pair" / f"tt_sample_{number}" / "run.log").write_text(text)


@pytest.mark.parametrize("damage, message", [
    (lambda values: values.unlink(), "cannot read"),
    (lambda values: values.write_text(""), "no column row, where, value, unit, netlist"),
    (lambda values: edit_csv(values, "row,where,value,unit,netlist", "row,value,unit,netlist"), "no column where"),
    (lambda values: edit_csv(values, "pair_offset", "pair_offst"), "no pair_offset row at tt"),
    (lambda values: edit_csv(values, '"tt, 3sigma', '"ss_cold, 3sigma'), "no pair_offset row at tt"),
    (lambda values: edit_csv(values, "30 samples", "29 samples"), "29 samples at tt, not 30"),
    (lambda values: edit_csv(values, "30 samples", "31 samples"), "31 samples at tt, not 30"),
    (lambda values: values.write_text(values.read_text().replace("30 samples", "29 samples", 1)),
     "rows give 29 and 30 samples"),
    (lambda values: edit_csv(values, "3sigma of", "sigma of"), "not '<corner>, 3sigma of <N> samples'"),
    (lambda values: edit_csv(values, ",mV,", ",V,"), "not mV"),
    (lambda values: values.write_text("\n".join(values.read_text().splitlines()[:-1]) + "\n"),
     "1 pair_offset values at tt"),
    (lambda values: values.write_text(values.read_text() + values.read_text().splitlines()[-1] + "\n"),
     "3 pair_offset values at tt"),
    (lambda values: values.write_text(re.sub(r"(pair_offset,[^\n]*?,)(-?[\d.]+)(,mV)", r"\g<1>\g<2>x\3",
                                             values.read_text(), count=1)), "is not a number"),
    (lambda values: values.write_text(re.sub(r"(pair_offset,[^\n]*?,)(-?[\d.]+)(,mV)", r"\1nan\3",
                                             values.read_text(), count=1)), "'nan' is not finite"),
    (lambda values: values.write_text(re.sub(r"(pair_offset,[^\n]*?,)(-?[\d.]+)(,mV)", r"\g<1>9.0\3",
                                             values.read_text(), count=1)), "not of one run"),
    (lambda values: shutil.rmtree(values.parent / "pair" / "tt_sample_30"), "29 tt sample runs"),
    (lambda values: shutil.copytree(values.parent / "pair" / "tt_sample_30", values.parent / "pair" / "tt_sample_31"),
     "31 tt sample runs"),
    (lambda values: (values.parent / "pair" / "tt_sample_7" / "run.log").unlink(), "cannot read"),
    (lambda values: shutil.rmtree(values.parent / "pair"), "no run folders"),
    (lambda values: edit_log(values, 7, "ngspice-45 done\n"), "0 offset_mv lines"),
    (lambda values: edit_log(values, 7, "offset_mv = 1.7\noffset_mv = 1.7\n"), "2 offset_mv lines"),
    (lambda values: edit_log(values, 7, "offset_mv = 1.7.1\n"), "unreadable figure"),
    (lambda values: edit_log(values, 7, "offset_mv = \n"), "unreadable figure"),
    (lambda values: edit_log(values, 7, "offset_mv = nan\n"), "unreadable figure"),
    (lambda values: edit_log(values, 7, "offset_mv = 1.8\n"), "not of one run"),
    (lambda values: (values.parent / "pair" / "tt_sample_7" / "run.sp").write_text("* no instance\n"),
     "0 diff_pair instances"),
])
def test_garbled_or_missing_input_fails(tmp_path, capsys, damage, message):
    values = write_run(tmp_path, CASE_SAMPLES)
    damage(values)
    with pytest.raises(pair_pelgrom.RunError, match=message):
        pair_pelgrom.compare(values)
    assert pair_pelgrom.main([str(values)]) == 2
    assert "pair_pelgrom:" in capsys.readouterr().err


def test_samples_numbered_past_30_fail(tmp_path):
    values = write_run(tmp_path, CASE_SAMPLES, numbers=[*range(1, 30), 31])
    with pytest.raises(pair_pelgrom.RunError, match="not samples 1 to 30"):
        pair_pelgrom.compare(values)


def test_samples_without_mismatch_fail(tmp_path):
    values = write_run(tmp_path, [0.0] * 30)
    with pytest.raises(pair_pelgrom.RunError, match="mismatch was off"):
        pair_pelgrom.compare(values)


@pytest.mark.parametrize("cell, message", [
    ("diff_pair_pfet_w100_l0p5", "not a diff_pair"),
    ("diff_pair_xfet_w100_l0p5_f20", "not a diff_pair"),
])
def test_unknown_cell_fails(tmp_path, capsys, cell, message):
    values = write_run(tmp_path, CASE_SAMPLES, cell=cell)
    assert pair_pelgrom.main([str(values)]) == 2
    assert message in capsys.readouterr().err
