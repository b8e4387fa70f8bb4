import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "tgate.sp"
COLD = ROOT / "benches" / "tgate_cold.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
CELL = "tgate_w10"
INPUTS = [0.5, 0.7, 0.9, 1.1, 1.3]
HOLD_F = 400e-15
EPSILON_OX = 3.9 * 8.8541878128e-12  # F/m

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
INPUT_LINE = re.compile(rf"^\* input ({NUMBER}) V$")
GRID_NAME = re.compile(r"^ron_(\d)p(\d\d)_ohm$")
TOTALS = ("ron_vdd_ohm", "ron_max_ohm", "ron_max_at_v")


def limits(row):
    specification = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    return next((spec["min"], spec["max"]) for spec in specification["spec"] if spec["name"] == row)


# PRINTED LINES

class PrintedError(ValueError):
    pass


STEPS = ("pedestal_mv", "pedestal_bare_mv", "pedestal_inverter_mv")
INVERTER = ("inverter_rise_ps", "inverter_delay_ps")


def parse(lines, vdd):
    """Inverter edge, steps by input and on-resistance by voltage from the bench's label and figure lines."""
    inverter, steps, grid, totals = {}, {name: {} for name in STEPS}, {}, {}
    current, due = None, []
    for number, line in enumerate(lines, 1):
        label = INPUT_LINE.match(line)
        if label:
            done = len(steps[STEPS[-1]])
            if due:
                raise PrintedError(f"line {number}: input label before the steps of {current} V")
            if len(inverter) < len(INVERTER):
                raise PrintedError(f"line {number}: input label before the inverter's edge")
            if done == len(INPUTS):
                raise PrintedError(f"line {number}: more than {len(INPUTS)} inputs")
            current = float(label.group(1))
            if current != INPUTS[done]:
                raise PrintedError(f"line {number}: input {current} V where {INPUTS[done]} V was due")
            due = list(STEPS)
            continue
        figure = FIGURE_LINE.match(line)
        if not figure:
            raise PrintedError(f"line {number}: unparsed line {line!r}")
        name, value = figure.group(1), float(figure.group(2))

        if due:
            if name != due[0]:
                raise PrintedError(f"line {number}: {name} where {due[0]} of {current} V was due")
            steps[due.pop(0)][current] = value
            continue
        if name in INVERTER:
            if current is not None or name in inverter:
                raise PrintedError(f"line {number}: {name} out of place")
            if value <= 0:
                raise PrintedError(f"line {number}: {name} is {value}")
            inverter[name] = value
            continue
        if len(steps[STEPS[-1]]) < len(INPUTS):
            raise PrintedError(f"line {number}: {name} before the steps of every input")

        point = GRID_NAME.match(name)
        if point:
            volts = int(point.group(1)) + int(point.group(2)) / 100
            if volts in grid:
                raise PrintedError(f"line {number}: {name} printed twice")
            if value <= 0:
                raise PrintedError(f"line {number}: {name} is {value}")
            grid[volts] = value
        elif name in TOTALS:
            if name in totals:
                raise PrintedError(f"line {number}: {name} printed twice")
            totals[name] = value
        else:
            raise PrintedError(f"line {number}: unknown figure {name}")

    done = len(steps[STEPS[-1]])
    if due or done < len(INPUTS):
        raise PrintedError(f"steps of {done} of {len(INPUTS)} inputs" + (", the last incomplete" if due else ""))
    points = [round(0.1 * step, 2) for step in range(int(vdd * 10 + 1e-6) + 1)]
    if sorted(grid) != points:
        raise PrintedError(f"on-resistance at {sorted(grid)} V, where {points[0]} to {points[-1]} V was due")
    missing = [name for name in TOTALS if name not in totals]
    if missing:
        raise PrintedError(f"no {', '.join(missing)}")
    if totals["ron_vdd_ohm"] <= 0:
        raise PrintedError(f"ron_vdd_ohm is {totals['ron_vdd_ohm']}")
    if not 0 <= totals["ron_max_at_v"] <= vdd + 1e-9:
        raise PrintedError(f"ron_max_at_v {totals['ron_max_at_v']} is outside 0 to {vdd} V")
    largest = max([*grid.values(), totals["ron_vdd_ohm"]])
    if totals["ron_max_ohm"] < largest * (1 - 1e-5):
        raise PrintedError(f"ron_max_ohm {totals['ron_max_ohm']} is below a printed point {largest}")
    return {**inverter, "steps": steps["pedestal_mv"], "bare": steps["pedestal_bare_mv"],
            "local": steps["pedestal_inverter_mv"], "grid": grid, **totals}


def printed_lines(log):
    """Label and figure lines of an ngspice log; a log with an error line is void."""
    lines = log.splitlines()
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if errors:
        raise PrintedError(f"ngspice reported {errors[0]!r}")
    return [line for line in lines if line.startswith("* input ") or re.match(r"^\w+ = ", line)]


# Printed lines of a tt run of the bench, with round values.
CASE = """\
inverter_rise_ps = 82
inverter_delay_ps = 73
* input 0.5 V
pedestal_mv = -4.2
pedestal_bare_mv = -11.3
pedestal_inverter_mv = -3.7
* input 0.7 V
pedestal_mv = -4.3
pedestal_bare_mv = -8.3
pedestal_inverter_mv = -4.1
* input 0.9 V
pedestal_mv = -4.3
pedestal_bare_mv = -3.3
pedestal_inverter_mv = -3.5
* input 1.1 V
pedestal_mv = -4.3
pedestal_bare_mv = 3.3
pedestal_inverter_mv = -0.9
* input 1.3 V
pedestal_mv = -4.5
pedestal_bare_mv = 9.8
pedestal_inverter_mv = 2.8
""" + "".join(f"ron_{volts // 10}p{volts % 10}0_ohm = {100 + volts}\n" for volts in range(19)) + """\
ron_vdd_ohm = 118
ron_max_ohm = 1177.8
ron_max_at_v = 0.98
"""


def case_lines():
    return CASE.splitlines()


def test_case_parses():
    figures = parse(case_lines(), 1.8)
    assert figures["steps"] == {0.5: -4.2, 0.7: -4.3, 0.9: -4.3, 1.1: -4.3, 1.3: -4.5}
    assert figures["bare"][1.3] == 9.8
    assert figures["local"] == {0.5: -3.7, 0.7: -4.1, 0.9: -3.5, 1.1: -0.9, 1.3: 2.8}
    assert (figures["inverter_rise_ps"], figures["inverter_delay_ps"]) == (82, 73)
    assert figures["grid"][0.0] == 100 and figures["grid"][1.8] == 118
    assert figures["ron_max_ohm"] == 1177.8


def test_grid_ends_at_the_last_tenth_below_the_supply():
    short = [line for line in case_lines() if not re.match(r"ron_1p[78]0_ohm", line)]
    long = [*case_lines()[:-3], "ron_1p90_ohm = 119", *case_lines()[-3:]]
    assert max(parse(short, 1.62)["grid"]) == 1.6
    assert max(parse(long, 1.98)["grid"]) == 1.9
    with pytest.raises(PrintedError, match="where 0.0 to 1.6 V"):
        parse(case_lines(), 1.62)
    with pytest.raises(PrintedError, match="where 0.0 to 1.9 V"):
        parse(case_lines(), 1.98)
    with pytest.raises(PrintedError, match="where 0.0 to 1.8 V"):
        parse(short, 1.8)


def swap(old, new):
    return lambda lines: [line.replace(old, new) for line in lines]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "steps of 0 of 5"),
    (lambda lines: lines[:19], "the last incomplete"),
    (lambda lines: lines[:6] + lines[10:], "input 0.9 V where 0.7 V"),
    (lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:], "pedestal_bare_mv where pedestal_mv"),
    (lambda lines: lines[:5] + lines[6:], "input label before the steps of 0.5"),
    (lambda lines: lines[:22] + lines[2:6] + lines[22:], "more than 5 inputs"),
    (lambda lines: lines[22:] + lines[:22], "before the steps of every input"),
    (lambda lines: lines[2:], "before the inverter's edge"),
    (lambda lines: lines[1:], "before the inverter's edge"),
    (lambda lines: lines + ["inverter_rise_ps = 82"], "inverter_rise_ps out of place"),
    (lambda lines: lines[:1] + lines, "inverter_rise_ps out of place"),
    (swap("inverter_delay_ps = 73", "inverter_delay_ps = 0"), "inverter_delay_ps is 0"),
    (swap("inverter_rise_ps = 82", "inverter_rise_ps = -82"), "inverter_rise_ps is -82"),
    (lambda lines: [line for line in lines if not line.startswith("ron_0p90")], "on-resistance at"),
    (lambda lines: lines + ["ron_0p90_ohm = 109"], "printed twice"),
    (lambda lines: lines + ["ron_max_ohm = 1177.8"], "printed twice"),
    (lambda lines: [line for line in lines if not line.startswith("ron_max_at_v")], "no ron_max_at_v"),
    (lambda lines: [line for line in lines if not line.startswith("ron_vdd")], "no ron_vdd_ohm"),
    (swap("ron_0p90_ohm = 109", "ron_0p90_ohm = -109"), "ron_0p90_ohm is -109"),
    (swap("ron_0p90_ohm = 109", "ron_0p90_ohm = 0"), "ron_0p90_ohm is 0"),
    (swap("ron_vdd_ohm = 118", "ron_vdd_ohm = 0"), "ron_vdd_ohm is 0"),
    (swap("ron_max_ohm = 1177.8", "ron_max_ohm = 117"), "below a printed point 118"),
    (swap("ron_max_at_v = 0.98", "ron_max_at_v = 1.81"), "outside 0 to 1.8"),
    (swap("ron_max_at_v = 0.98", "ron_max_at_v = -0.01"), "outside 0 to 1.8"),
    (swap("pedestal_mv = -4.5", "pedestal_mv = nan"), "unparsed"),
    (swap("pedestal_mv = -4.5", "pedestal_mv = -4.5 mV"), "unparsed"),
    (swap("pedestal_mv = -4.5", "pedestal_mv ="), "unparsed"),
    (swap("ron_0p90_ohm", "ron_0p9_ohm"), "unknown figure ron_0p9_ohm"),
    (swap("ron_max_at_v", "ron_peak_v"), "unknown figure"),
])
def test_garbled_or_missing_lines_fail(change, message):
    with pytest.raises(PrintedError, match=message):
        parse(change(case_lines()), 1.8)


def test_largest_point_may_equal_the_maximum():
    lines = swap("ron_max_ohm = 1177.8", "ron_max_ohm = 118")(case_lines())
    assert parse(lines, 1.8)["ron_max_ohm"] == 118


def test_a_log_with_an_error_is_void():
    with pytest.raises(PrintedError, match="unknown subckt"):
        printed_lines("Error: unknown subckt: xhold a b clk clkb vdd 0 tgate_w10\n" + CASE)


# BENCH ON IDEAL CELLS

# A switch that opens as soon as CLK leaves VDD, so the whole rest of both edges couples onto B
# through CCLK and CCLKB. Its resistance peaks at v_peak, to give the on-resistance sweep a known maximum.
IDEAL_CELL = """\
.subckt tgate_w10 A B CLK CLKB VDD VSS
BSW A B I = (V(A) - V(B)) * 0.5 * (1 + tanh((V(CLK) - V(VDD) + 5m) / 1m)) / (r_base + r_peak * exp(-(V(A) - v_peak) * (V(A) - v_peak) / (v_width * v_width)))
CCLK B CLK {c_clk}
CCLKB B CLKB {c_clkb}
RLEAK B VSS 1e15
.ends tgate_w10
"""
ON_FRACTION = 0.5 * (1 + math.tanh(5))    # the switch's conduction with CLK at VDD
OPENED_AT = 5e-3                          # CLK below VDD where the switch is open


def run_bench(folder, cells, parameters, vdd="1.8"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    header = ["* tgate bench on ideal cells", f".lib {KIT}/sky130.lib.spice tt", ".temp 27"]
    if vdd is not None:
        header.append(f".param vdd={vdd}")
    if parameters:
        header.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + cells + body)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})


def figures_of(result, vdd=1.8):
    if result.returncode != 0:
        raise PrintedError(f"ngspice exited with {result.returncode}")
    return parse(printed_lines(result.stdout + result.stderr), vdd)


def coupling_for(millivolts, vdd=1.8, base=1e-15):
    """CCLK and CCLKB around base that give a step of millivolts on the 400 fF hold capacitor."""
    swing = vdd - OPENED_AT
    extra = abs(millivolts) * 1e-3 * (HOLD_F + 2 * base) / (swing - abs(millivolts) * 1e-3)
    return (base, base + extra) if millivolts > 0 else (base + extra, base)


def ideal_resistance(volts, v_peak, v_width, r_base=100, r_peak=5e3):
    return (r_base + r_peak * math.exp(-((volts - v_peak) / v_width) ** 2)) / ON_FRACTION


@pytest.mark.parametrize("millivolts, v_peak, v_width, at", [
    (1.01, 0.4, 0.05, 0.4),
    (-1.01, 1.3, 0.05, 1.3),
    (0.99, -0.5, 0.5, 0.0),
    (-0.99, 2.5, 1.0, 1.8),
])
def test_ideal_switch_either_side_of_each_limit(tmp_path, millivolts, v_peak, v_width, at):
    low, high = limits("tgate_injection")
    c_clk, c_clkb = coupling_for(millivolts)
    parameters = {"c_clk": c_clk, "c_clkb": c_clkb, "r_base": 100, "r_peak": 5e3, "v_peak": v_peak, "v_width": v_width}
    figures = figures_of(run_bench(tmp_path, IDEAL_CELL, parameters))

    hand = 1e3 * (c_clkb - c_clk) * (1.8 - OPENED_AT) / (HOLD_F + c_clk + c_clkb)
    assert hand == pytest.approx(millivolts, rel=1e-9)
    for volts, printed in figures["steps"].items():
        assert printed == pytest.approx(millivolts, abs=0.01), volts
        assert (low <= printed <= high) == (abs(millivolts) < 1), volts

    for volts, printed in figures["grid"].items():
        assert printed == pytest.approx(ideal_resistance(volts, v_peak, v_width), rel=1e-4), volts
    assert figures["ron_vdd_ohm"] == pytest.approx(ideal_resistance(1.8, v_peak, v_width), rel=1e-4)
    assert figures["ron_max_at_v"] == pytest.approx(at, abs=1e-6)
    assert figures["ron_max_ohm"] == pytest.approx(ideal_resistance(at, v_peak, v_width), rel=1e-4)


def test_a_missing_cell_voids_the_run(tmp_path):
    result = run_bench(tmp_path, "", {})
    assert "unknown subckt" in (result.stdout + result.stderr).lower()
    with pytest.raises(PrintedError):
        figures_of(result)


def test_a_cell_with_other_ports_voids_the_run(tmp_path):
    cells = IDEAL_CELL.replace("A B CLK CLKB VDD VSS", "A B CLK CLKB VDD").replace("RLEAK B VSS", "RLEAK B 0")
    parameters = {"c_clk": 1e-15, "c_clkb": 1e-15, "r_base": 100, "r_peak": 0, "v_peak": 0.9, "v_width": 0.1}
    with pytest.raises(PrintedError):
        figures_of(run_bench(tmp_path, cells, parameters))


def test_a_run_without_the_supply_voids_the_run(tmp_path):
    parameters = {"c_clk": 1e-15, "c_clkb": 1e-15, "r_base": 100, "r_peak": 0, "v_peak": 0.9, "v_width": 0.1}
    result = run_bench(tmp_path, IDEAL_CELL, parameters, vdd=None)
    assert "vdd" in (result.stdout + result.stderr).lower()
    with pytest.raises(PrintedError):
        figures_of(result)


# DECK AND CELL

@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    subprocess.run([sys.executable, "-m", "mirscap.primitives.library", "--gds", str(folder / "gds"),
                    "--spice", str(folder / "spice")], cwd=ROOT, check=True, capture_output=True)
    return (folder / "spice" / f"{CELL}.spice").read_text()


def sizes(lines, pattern):
    found = [re.match(pattern, line) for line in lines]
    return sorted((float(match.group(1)), float(match.group(2))) for match in found if match)


def test_deck_keeps_to_what_signoff_accepts():
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("* tgate bench for tgate_w10")
    statements = [line for line in lines if line.strip() and not line.startswith("*")]
    assert f"XHOLD A B CLK CLKB VDD 0 {CELL}" in statements
    assert "CHOLD B 0 400f" in statements and "CBARE BB 0 400f" in statements
    assert "VVDD VDD 0 {vdd}" in statements
    for word in (".lib", ".include", ".inc ", ".model", ".subckt", ".temp", ".option"):
        assert not any(line.lower().startswith(word) for line in statements), word
    assert "set num_threads=1" in statements
    assert statements[-1] == ".end"
    assert re.search(r"^foreach input " + " ".join(str(volts) for volts in INPUTS) + "$", DECK.read_text(), re.M)


def test_bare_switch_has_the_main_devices_of_the_cell(cell_netlist):
    cell = cell_netlist.splitlines()
    deck = DECK.read_text().splitlines()
    number = r"(\d+\.?\d*)"
    cell_nfet = sizes(cell, rf"^XN\d+ B CLK A VSS sky130_fd_pr__nfet_01v8 w={number} l={number}$")
    cell_pfet = sizes(cell, rf"^XP\d+ B CLKB A VDD sky130_fd_pr__pfet_01v8 w={number} l={number}$")
    bare_nfet = sizes(deck, rf"^XBN\d+ BB CLK A 0 sky130_fd_pr__nfet_01v8 w={number} l={number} ")
    bare_pfet = sizes(deck, rf"^XBP\d+ BB CLKB A VDD sky130_fd_pr__pfet_01v8 w={number} l={number} ")
    assert len(cell_nfet) == 4 and len(cell_pfet) == 4
    assert bare_nfet == cell_nfet
    assert bare_pfet == cell_pfet
    assert len(sizes(cell, rf"^XND\d+ B CLKB B VSS sky130_fd_pr__nfet_01v8 w={number} l={number}$")) == 2
    assert len(sizes(cell, rf"^XPD\d+ B CLK B VDD sky130_fd_pr__pfet_01v8 w={number} l={number}$")) == 2


# COLD CORNERS

def test_cold_configuration_adds_the_integrator_corners():
    assert COLD.parent.name == "benches"
    cold = tomllib.loads(COLD.read_text())
    integrator = {corner["name"]: corner for corner in
                  tomllib.loads((ROOT / "signoff" / "integrator.limits.toml").read_text())["corner"]}
    assert cold["include"] == "signoff/primitives.limits.toml"
    added = {corner["name"]: corner for corner in cold["corner"]}
    assert added == {name: integrator[name] for name in ("sf_cold", "fs_cold")}
    assert [bench["deck"] for bench in cold["bench"] if bench["name"] == "tgate"] == ["benches/tgate.sp"]
    assert CELL in cold["library"]["cells"]
    assert {"name": CELL, "parasitics": "rc"} in cold["cell"]


# HAND ESTIMATE OF THE CHANNEL CHARGE

def model_values(device, names):
    """Values that every bin of the kit's device shares, divided by the oxide ratio, which is 1 at tt."""
    text = (KIT / "continuous" / "models_fet.spice").read_text()
    body = text.split(f".subckt  sky130_fd_pr__{device}  d g s b", 1)[1].split(".ends", 1)[0]
    values = {}
    for name in names:
        found = set(re.findall(rf"\b{name} = \{{?({NUMBER})", body))
        assert len(found) == 1, (device, name, found)
        values[name] = float(found.pop())
    return values


def test_oxide_ratio_is_one_at_tt():
    nominal = re.search(rf"sw_tox_lv_nom = ({NUMBER})", (KIT / "continuous" / "models_global.spice").read_text())
    corner = re.search(rf"sw_tox_lv_corner = \{{({NUMBER})\+corner_factor\*0\.0\}}",
                       (KIT / "continuous" / "parameters_fet_tt.spice").read_text())
    assert float(nominal.group(1)) == float(corner.group(1))


HAND_INPUT = 0.5


def hand_deck():
    """The bench's bare switch three times: whole, nfet alone and pfet alone, each on its own 400 fF."""
    deck = DECK.read_text().splitlines()
    clocks = [line for line in deck if line.startswith((".param edge", "VCLK ", "VCLKB "))]
    nfet = [line for line in deck if line.startswith("XBN")]
    pfet = [line for line in deck if line.startswith("XBP")]
    assert len(clocks) == 3 and len(nfet) == len(pfet) == 4
    alone = [line.replace("XBN", "XAN", 1).replace(" BB ", " BN ", 1) for line in nfet]
    alone += [line.replace("XBP", "XAP", 1).replace(" BB ", " BP ", 1) for line in pfet]
    probes = []
    for prefix, device, count in (("xbn", "nfet", len(nfet)), ("xbp", "pfet", len(pfet))):
        for finger in range(1, count + 1):
            name = f"@m.{prefix}{finger}.msky130_fd_pr__{device}_01v8"
            probes += [f"let value = {name}[vth]", f'echo "{prefix}{finger}_vth = $&value"',
                       f"let value = abs({name}[cbd])", f'echo "{prefix}{finger}_cbd = $&value"']
    text = [
        "* tgate bench, bare switch against the hand estimate",
        f".lib {KIT}/sky130.lib.spice tt",
        ".temp 27",
        ".param vdd=1.8",
        "VVDD VDD 0 {vdd}",
        f"VIN A 0 {HAND_INPUT}",
        *clocks, *nfet, *pfet, *alone,
        "CBARE BB 0 400f", "CN BN 0 400f", "CP BP 0 400f",
        ".control",
        "set num_threads=1",
        "op",
        *probes,
        "tran 2p 14n 0 2p",
    ]
    for node in ("bb", "bn", "bp"):
        text += [f"meas tran {node}_before find v({node}) at=9.99n", f"meas tran {node}_after find v({node}) at=13n",
                 f"let value = 1000 * ({node}_after - {node}_before)", f'echo "step_{node}_mv = $&value"']
    text += ["quit", ".endc", ".end"]
    widths = {kind: [float(re.search(r" w=(\S+)", line).group(1)) * 1e-6 for line in lines]
              for kind, lines in (("nfet", nfet), ("pfet", pfet))}
    lengths = {float(re.search(r" l=(\S+)", line).group(1)) * 1e-6 for line in nfet + pfet}
    assert len(lengths) == 1
    return "\n".join(text) + "\n", widths, lengths.pop()


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    text, widths, length = hand_deck()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    values = dict((name, float(value)) for name, value in re.findall(rf"^(\w+) = ({NUMBER})$", log, re.M))
    return values, widths, length


def hand_steps(values, widths, length, vdd=1.8, vin=HAND_INPUT, share=0.5, pfet_sign=+1):
    """Half the channel charge of each device onto B, and its overlap and fringe times the whole clock swing."""
    parts = {}
    for kind, sign, prefix, overdrive in (("nfet", -1, "xbn", lambda vth: vdd - vin - vth),
                                          ("pfet", pfet_sign, "xbp", lambda vth: vin - vth)):
        model = model_values(f"{kind}_01v8", ("toxe", "cgdo", "cf"))
        oxide = EPSILON_OX / model["toxe"]
        charge = sum(width * length * oxide * max(overdrive(abs(values[f"{prefix}{finger}_vth"])), 0.0)
                     for finger, width in enumerate(widths[kind], 1))
        overlap = sum(widths[kind]) * (model["cgdo"] + model["cf"])
        junction = sum(values[f"{prefix}{finger}_cbd"] for finger in range(1, len(widths[kind]) + 1))
        parts[kind] = (sign * (charge * share + overlap * vdd), junction)
    steps = {}
    for node, kinds in (("bn", ["nfet"]), ("bp", ["pfet"]), ("bb", ["nfet", "pfet"])):
        charge = sum(parts[kind][0] for kind in kinds)
        capacitance = HOLD_F + sum(parts[kind][1] for kind in kinds)
        steps[node] = 1e3 * charge / capacitance
    return steps


def test_hand_estimate_gives_each_sign():
    values = {f"xb{kind}{finger}_{name}": value for kind in "np" for finger in range(1, 5)
              for name, value in (("vth", 0.8), ("cbd", 1e-15))}
    widths = {"nfet": [2.5e-6] * 4, "pfet": [5e-6] * 4}
    low = hand_steps(values, widths, 0.15e-6, vin=0.3)
    high = hand_steps(values, widths, 0.15e-6, vin=1.5)
    assert low["bn"] < low["bb"] < 0 < low["bp"]
    assert high["bn"] < 0 < high["bb"] < high["bp"]
    assert low["bp"] == pytest.approx(high["bp"] - 1e3 * 20e-6 * 0.15e-6 * EPSILON_OX / 4.23e-9 * 0.7 / 2 / 404e-15)


def agrees(simulated, hand):
    return simulated * hand > 0 and 0.75 < simulated / hand < 1.33


def test_bare_step_against_the_channel_charge(hand_run):
    values, widths, length = hand_run
    hand = hand_steps(values, widths, length)
    for node in ("bn", "bp", "bb"):
        print(f"step_{node}_mv = {values[f'step_{node}_mv']} against hand_{node}_mv = {hand[node]:.4g}")
        assert agrees(values[f"step_{node}_mv"], hand[node]), (node, values[f"step_{node}_mv"], hand[node])


def test_band_refuses_a_doubled_charge_or_a_turned_sign(hand_run):
    values, widths, length = hand_run
    doubled = hand_steps(values, widths, length, share=1.0)
    turned = hand_steps(values, widths, length, pfet_sign=-1)
    assert not agrees(values["step_bn_mv"], doubled["bn"])
    assert not agrees(values["step_bb_mv"], doubled["bb"])
    assert not agrees(values["step_bp_mv"], turned["bp"])
    assert not agrees(values["step_bb_mv"], turned["bb"])
