import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mim_run.txt"

specification = importlib.util.spec_from_file_location("mim_post", ROOT / "benches" / "mim_post.py")
mim_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(mim_post)


def figures_of(lines):
    return {(name, group): value for name, value, group in mim_post.figures(*mim_post.parse(lines))}


# POST-PROCESSING

def test_case_figures_match_the_hand_values():
    figures = figures_of(CASE.read_text().splitlines())
    mean = (300.0 + 151.5) / 3
    assert figures[("unit_ff", "mean")] == pytest.approx(mean)
    assert figures[("unit_error_pct", "A")] == pytest.approx(100 * (150.0 / mean - 1))
    assert figures[("unit_error_pct", "B")] == pytest.approx(100 * (151.5 / mean - 1))
    assert figures[("unit_error_pct", "A")] < 0 < figures[("unit_error_pct", "B")]
    assert figures[("coupling_ff", "A")] == pytest.approx(0.2)
    assert figures[("coupling_ff", "B")] == pytest.approx(0.1)


def test_line_order_does_not_change_the_figures():
    lines = CASE.read_text().splitlines()
    header = [line for line in lines if not line.startswith(("unit", "cross"))]
    body = [line for line in lines if line.startswith(("unit", "cross"))]
    assert figures_of(header + body[::-1]) == pytest.approx(figures_of(lines))


@pytest.mark.parametrize("second, inside", [(101.004, True), (101.006, False)])
def test_a_unit_either_side_of_half_a_percent(second, inside):
    figures = figures_of(["mim groups 2", "unit A 1 100.0E-15", f"unit B 1 {second}E-15"])
    assert (abs(figures[("unit_error_pct", "B")]) <= 0.5) == inside
    assert (abs(figures[("unit_error_pct", "A")]) <= 0.5) == inside


@pytest.mark.parametrize("lines, message", [
    ([], "did not start"),
    (["unit A 1 1e-13"], "did not start"),
    (["mim groups 2", "unit A 1 1e-13"], "1 of 2 groups"),
    (["mim groups 1", "unit A 1 "], "unreadable unit"),
    (["mim groups 1", "unit A 1 1e-13x"], "unreadable unit"),
    (["mim groups 1", "unit A one 1e-13"], "unreadable unit"),
    (["mim groups x"], "unreadable group count"),
    (["mim groups 1", "unit A 1 -1e-13"], "has 1 units"),
    (["mim groups 1", "unit A 0 1e-13"], "has 0 units"),
    (["mim groups 2", "unit A 1 1e-13", "unit A 1 1e-13"], "twice"),
    (["mim groups 1", "unit A 1 1e-13", "cross A B_B nan"], "unreadable coupling"),
    (["mim groups 1", "unit A 1 1e-13", "cross C A_B 1e-16"], "unknown groups"),
])
def test_garbled_or_missing_input_fails(lines, message):
    with pytest.raises(mim_post.BenchError, match=message):
        mim_post.parse(lines)


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "mim_post.py")], env=environment,
                          capture_output=True, text=True)


def test_post_script_fails_without_its_log(tmp_path):
    assert run_post(None).returncode != 0
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("mim groups 1\nunit A 1 \n")
    assert run_post(tmp_path).returncode != 0


def test_post_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert re.findall(r"^unit_error_pct = (\S+)$", result.stdout, re.M) == ["-0.33223", "0.66445"]


# BENCH AGAINST A HAND CALCULATION

def kit_capacitance(unit):
    """cap_mim_m3_1 at tt: 2 fF/um2 on each side grown by 0.15 um (sw_cap_mim_ca, sw_cap_mim_dw)."""
    return 2.0 * (unit + 0.15) ** 2


@pytest.fixture(scope="module")
def bench_run():
    subprocess.run([sys.executable, "-m", "mirscap.primitives.library"], cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "mim", "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert "row mim_match, met" in result.stdout, result.stdout + result.stderr
    folder = ROOT / "build" / "signoff" / "primitives.sim.mim" / "spec" / "mim" / "tt"
    return (folder / "post.log").read_text(), (folder / "cells.spice").read_text()


def test_unit_capacitance_matches_the_kit_model(bench_run):
    post, _ = bench_run
    unit_ff = float(re.search(r"^unit_ff = (\S+)$", post, re.M).group(1))
    hand = kit_capacitance(8.5)
    assert hand == pytest.approx(149.645)
    assert unit_ff == pytest.approx(hand, rel=0.015)


def test_coupling_matches_the_extracted_capacitors(bench_run):
    post, netlist = bench_run
    bench = dict(zip(re.findall(r"^\* (\w+)\ncoupling_ff", post, re.M),
                     map(float, re.findall(r"^coupling_ff = (\S+)$", post, re.M))))
    body = netlist.split(".subckt mim_array_4x5", 1)[1].split(".ends", 1)[0]
    own = {"DACP": "DACP_B", "DACN": "DACN_B", **{f"SP{i}": "SP_B" for i in range(6)}, **{f"SN{i}": "SN_B" for i in range(6)}}
    summed = {group: 0.0 for group in own}
    for first, second, farad in re.findall(r"^C\S+ (\S+) (\S+) (\S+)", body, re.M):
        for top, bus in ((first, second), (second, first)):
            group = top[:-2] if top.endswith("_T") else None
            if group in own and bus.endswith("_B") and bus != own[group]:
                summed[group] += float(farad) * 1e15
    assert set(bench) == set(own)
    for group, value in bench.items():
        assert value == pytest.approx(summed[group], rel=0.02, abs=0.002), group
    assert max(bench.values()) == pytest.approx(max(summed.values()), rel=0.02)
    assert not math.isclose(max(bench.values()), 0.0)
