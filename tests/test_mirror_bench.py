import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mirror.sp"
CASES = ROOT / "tests" / "cases"
IDEAL_CELLS = CASES / "mirror_ideal_cells.spice"

MIRRORS = {"nfet": "current_mirror_nfet_r4_w5_l2", "pfet": "current_mirror_pfet_r4_w10_l2"}
DRAWN_RATIO = 4  # output units for each reference unit
INPUT_UA = 10.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
LABEL_LINE = re.compile(r"^\* (current_mirror_(nfet|pfet)_\w+), output at (the gate voltage|half the supply)$")
POINTS = {"the gate voltage": "gate", "half the supply": "half"}
NAMES = {
    "gate": ["{device}_v_gate", "{device}_i_in_ua", "{device}_i_out_ua", "{device}_vds_offset_uv", "ratio_error_pct"],
    "half": ["{device}_i_out_half_vdd_ua", "{device}_ratio_error_half_vdd_pct"],
}


def limits(row):
    specification = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    return next((spec["min"], spec["max"]) for spec in specification["spec"] if spec["name"] == row)


# PRINTED LINES

class PrintedError(ValueError):
    pass


def parse(lines):
    """Figures by device and name from the bench's label and figure lines, in the order printed."""
    figures, order, device, point = {device: {} for device in MIRRORS}, [], None, None
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        label = LABEL_LINE.match(line)
        if label:
            cell, device, point = label.group(1), label.group(2), POINTS[label.group(3)]
            if cell != MIRRORS[device]:
                raise PrintedError(f"line {number}: unknown mirror {cell}")
            order.append((device, point))
            continue
        figure = FIGURE_LINE.match(line)
        if not figure:
            raise PrintedError(f"line {number}: unparsed line {line!r}")
        if device is None:
            raise PrintedError(f"line {number}: figure before any mirror label")
        name = figure.group(1)
        if name not in [pattern.format(device=device) for pattern in NAMES[point]]:
            raise PrintedError(f"line {number}: {name} is not a figure of the {device} mirror at {point}")
        if name in figures[device]:
            raise PrintedError(f"line {number}: {name} of the {device} mirror printed twice")
        figures[device][name] = float(figure.group(2))

    if order != [("nfet", "gate"), ("pfet", "gate"), ("nfet", "half"), ("pfet", "half")]:
        raise PrintedError(f"mirrors printed in the order {order}")
    for device in MIRRORS:
        missing = [pattern.format(device=device) for point in NAMES for pattern in NAMES[point]
                   if pattern.format(device=device) not in figures[device]]
        if missing:
            raise PrintedError(f"{device} mirror lacks {missing}")
    return figures


def printed_lines(log):
    """Label and figure lines of an ngspice log; a log with an error line is void."""
    lines = log.splitlines()
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if errors:
        raise PrintedError(f"ngspice reported {errors[0]!r}")
    return [line for line in lines if line.startswith("* current_mirror") or re.match(r"^\w+ = ", line)]


def case(name):
    return parse(CASES.joinpath(name).read_text().splitlines())


def test_case_parses_in_the_printed_order():
    figures = case("mirror_run_tt.txt")
    assert list(figures) == ["nfet", "pfet"]
    assert figures["nfet"]["nfet_v_gate"] == pytest.approx(0.74021)
    assert figures["pfet"]["pfet_ratio_error_half_vdd_pct"] == pytest.approx(-0.591113)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-2], "lacks"),
    (lambda lines: lines[8:14] + lines[2:8] + lines[14:], "order"),
    (lambda lines: [line for line in lines for _ in range(2 if line.startswith("nfet_i_out_ua") else 1)], "printed twice"),
    (lambda lines: lines + ["ratio_error_pct = 0.1"], "not a figure of the pfet mirror at half"),
    (lambda lines: ["nfet_v_gate = 0.7"] + lines, "before any mirror label"),
    (lambda lines: [line.replace("ratio_error_pct = 2.1938E-11", "ratio_error_pct = nan") for line in lines], "unparsed"),
    (lambda lines: [line.replace("ratio_error_pct = 2.1938E-11", "ratio_error_pct = 2.1938E-11 %") for line in lines], "unparsed"),
    (lambda lines: [line.replace("ratio_error_pct = 2.1938E-11", "ratio_error_pct =") for line in lines], "unparsed"),
    (lambda lines: [line.replace("pfet_i_in_ua", "nfet_i_in_ua") for line in lines], "not a figure of the pfet"),
    (lambda lines: [line.replace("r4_w10_l2", "r2_w10_l2") for line in lines], "unknown mirror"),
    (lambda lines: ["Error: unknown subckt"] + lines, "unparsed"),
    (lambda lines: [], "order"),
])
def test_garbled_or_missing_lines_fail(change, message):
    lines = CASES.joinpath("mirror_run_tt.txt").read_text().splitlines()
    with pytest.raises(PrintedError, match=message):
        parse(change(lines))


def test_a_log_with_an_error_is_void():
    with pytest.raises(PrintedError, match="unknown subckt"):
        printed_lines("Error: unknown subckt: xp gp outp gp vdd vdd current_mirror_pfet_r4_w10_l2\n")


# RECORDED RUNS AGAINST THE DRAWN RATIO

@pytest.mark.parametrize("name", ["mirror_run_tt.txt", "mirror_run_rc_tt.txt"])
def test_ratio_error_recomputed_from_the_printed_currents(name):
    figures = case(name)
    for device, cell in MIRRORS.items():
        printed = figures[device]
        assert int(re.search(r"_r(\d+)_", cell).group(1)) == DRAWN_RATIO
        assert printed[f"{device}_i_in_ua"] == pytest.approx(INPUT_UA, abs=1e-4)
        assert abs(printed[f"{device}_vds_offset_uv"]) < 1.0
        hand = 100 * (printed[f"{device}_i_out_ua"] / (DRAWN_RATIO * printed[f"{device}_i_in_ua"]) - 1)
        assert printed["ratio_error_pct"] == pytest.approx(hand, abs=0.001), device
        hand = 100 * (printed[f"{device}_i_out_half_vdd_ua"] / (DRAWN_RATIO * printed[f"{device}_i_in_ua"]) - 1)
        assert printed[f"{device}_ratio_error_half_vdd_pct"] == pytest.approx(hand, abs=0.001), device


def test_half_supply_error_matches_the_output_conductance():
    """The current step from the gate voltage to half the supply is the unit's gds integrated over that
    step (trapezoid from gds at both ends), over the unit's current at the gate voltage. The unit was
    simulated alone with the kit's ngspice library, so the estimate is held to 5 % of the bench's figure,
    and the unit's own current step between the two drain voltages to 2 %."""
    bench = case("mirror_run_tt.txt")
    gate, half = {}, {}
    for line in CASES.joinpath("mirror_unit_tt.txt").read_text().splitlines():
        if not line.startswith("#"):
            name, value = FIGURE_LINE.match(line).groups()
            (half if name in gate else gate)[name] = float(value)

    for device in MIRRORS:
        unit = f"{device}_unit"
        assert gate[f"{unit}_v_drain"] == pytest.approx(bench[device][f"{device}_v_gate"], abs=1e-6)
        assert gate[f"{unit}_id_ua"] == pytest.approx(INPUT_UA, rel=0.01)
        assert half[f"{unit}_v_drain"] == pytest.approx(1.8 / 2)
        step = half[f"{unit}_v_drain"] - gate[f"{unit}_v_drain"]
        if device == "pfet":
            step = -step
        conductance = (gate[f"{unit}_gds_us"] + half[f"{unit}_gds_us"]) / 2
        estimate = 100 * conductance * step / gate[f"{unit}_id_ua"]
        printed = bench[device][f"{device}_ratio_error_half_vdd_pct"]
        assert printed == pytest.approx(estimate, rel=0.05), device
        assert printed == pytest.approx(100 * (half[f"{unit}_id_ua"] / gate[f"{unit}_id_ua"] - 1), rel=0.02), device


# BENCH ON IDEAL CELLS

def run_bench(folder, cells, parameters, vdd="1.8"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    body = DECK.read_text().split("\n", 1)[1]
    header = "* mirror bench on ideal cells\n"
    if vdd is not None:
        header += f".param vdd={vdd}\n"
    header += ".param " + " ".join(f"{key}={value}" for key, value in parameters.items()) + "\n"
    (folder / "run.sp").write_text(header + cells + body)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True)


def figures_of(result):
    if result.returncode != 0:
        raise PrintedError(f"ngspice exited with {result.returncode}")
    return parse(printed_lines(result.stdout + result.stderr))


def expected(vdd, nfet_gain, nfet_rout, pfet_gain, pfet_rout):
    """Hand values of the ideal cells, whose diodes drop 0.7 V (nfet) and 1.0 V (pfet) at 10 uA."""
    result = {}
    for device, gain, rout, gate, across in (("nfet", nfet_gain, nfet_rout, 0.7, 0.7),
                                             ("pfet", pfet_gain, pfet_rout, vdd - 1.0, 1.0)):
        output = INPUT_UA * gain + across / rout * 1e6
        half = INPUT_UA * gain + vdd / 2 / rout * 1e6
        result[device] = {
            f"{device}_v_gate": gate,
            f"{device}_i_in_ua": INPUT_UA,
            f"{device}_i_out_ua": output,
            f"{device}_vds_offset_uv": 0.0,
            "ratio_error_pct": 100 * (output / (DRAWN_RATIO * INPUT_UA) - 1),
            f"{device}_i_out_half_vdd_ua": half,
            f"{device}_ratio_error_half_vdd_pct": 100 * (half / (DRAWN_RATIO * INPUT_UA) - 1),
        }
    return result


@pytest.mark.parametrize("vdd", [1.8, 1.62])
def test_figures_of_ideal_cells_match_the_hand_values(tmp_path, vdd):
    parameters = {"nfet_gain": 4.02, "nfet_rout": 1e6, "pfet_gain": 3.98, "pfet_rout": 2e6}
    figures = figures_of(run_bench(tmp_path, IDEAL_CELLS.read_text(), parameters, vdd=str(vdd)))
    hand = expected(vdd, *parameters.values())
    for device in MIRRORS:
        assert figures[device] == pytest.approx(hand[device], abs=1e-4), device
    assert figures["nfet"]["nfet_ratio_error_half_vdd_pct"] > figures["nfet"]["ratio_error_pct"]
    assert figures["pfet"]["pfet_ratio_error_half_vdd_pct"] < figures["pfet"]["ratio_error_pct"]


@pytest.mark.parametrize("nfet_error, pfet_error", [(1.01, -1.01), (-1.01, 1.01), (0.99, -0.99), (-0.99, 0.99)])
def test_a_mirror_either_side_of_each_limit(tmp_path, nfet_error, pfet_error):
    low, high = limits("mirror_ratio")
    parameters = {"nfet_gain": 4 * (1 + nfet_error / 100), "nfet_rout": 1e15,
                  "pfet_gain": 4 * (1 + pfet_error / 100), "pfet_rout": 1e15}
    figures = figures_of(run_bench(tmp_path, IDEAL_CELLS.read_text(), parameters))
    for device, error in (("nfet", nfet_error), ("pfet", pfet_error)):
        printed = figures[device]["ratio_error_pct"]
        assert printed == pytest.approx(error, abs=1e-4), device
        assert (low <= printed <= high) == (abs(error) < 1), device


def test_an_open_output_fails_the_row(tmp_path):
    cells = re.sub(r"^(FOUT|ROUT) OUT S .*\n", "", IDEAL_CELLS.read_text(), count=2, flags=re.M)
    assert cells.count("FOUT") == 1
    figures = figures_of(run_bench(tmp_path, cells, {"nfet_gain": 4, "nfet_rout": 1e15, "pfet_gain": 4, "pfet_rout": 1e15}))
    low, _ = limits("mirror_ratio")
    assert figures["nfet"]["ratio_error_pct"] == pytest.approx(-100.0)
    assert figures["nfet"]["ratio_error_pct"] < low


def test_a_missing_cell_voids_the_run(tmp_path):
    cells = IDEAL_CELLS.read_text().split(".subckt current_mirror_pfet_r4_w10_l2", 1)[0]
    result = run_bench(tmp_path, cells, {"nfet_gain": 4, "nfet_rout": 1e15, "pfet_gain": 4, "pfet_rout": 1e15})
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout + result.stderr
    with pytest.raises(PrintedError):
        figures_of(result)


def test_a_cell_with_other_ports_voids_the_run(tmp_path):
    cells = IDEAL_CELLS.read_text().replace(".subckt current_mirror_pfet_r4_w10_l2 IN OUT G S B",
                                            ".subckt current_mirror_pfet_r4_w10_l2 IN OUT G S")
    result = run_bench(tmp_path, cells, {"nfet_gain": 4, "nfet_rout": 1e15, "pfet_gain": 4, "pfet_rout": 1e15})
    assert result.returncode != 0
    with pytest.raises(PrintedError):
        figures_of(result)


def test_a_run_without_the_supply_voids_the_run(tmp_path):
    result = run_bench(tmp_path, IDEAL_CELLS.read_text(),
                       {"nfet_gain": 4, "nfet_rout": 1e15, "pfet_gain": 4, "pfet_rout": 1e15}, vdd=None)
    assert result.returncode != 0
    assert "vdd" in result.stdout + result.stderr
    with pytest.raises(PrintedError):
        figures_of(result)


# DECK

def test_deck_holds_no_models_cells_or_transient():
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("* mirror bench")
    statements = [line.split()[0].lower() for line in lines[1:] if line.strip() and not line.startswith("*")]
    assert not {".lib", ".include", ".inc", ".subckt", ".model", ".temp", ".param", "tran"} & set(statements)
    assert "{vdd}" in DECK.read_text()
    assert "set num_threads=1" in lines
