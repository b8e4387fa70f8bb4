import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from mirscap.model import corners
from mirscap.model.tables import TableError, run
from tests.test_cmfb_bench import NUMBER, PERIOD, PHASES, clock_errors, evaluate, parameters, statements

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

READS = 25
BAND = 5e-3
START_OFFSET = 0.3
SIDES = ("low", "high")
FIGURES = ("vbias_level_v",
           *(f"{name}_{side}_{unit}" for side in SIDES
             for name, unit in (("vcmc", "start_v"), ("vcmc", "rst_v"), ("vbias", "rst_v"), ("startup", "periods"),
                                ("cm", "last_mv"), ("vcmc_vbias", "last_mv"))))


# DECK

def test_deck_keeps_to_what_signoff_accepts():
    text = DECK.read_text()
    lines = statements(text)
    assert text.startswith("* startup: ")
    assert ".include $ROOT/build/spice/ota_bias.spice" in lines
    for side in ("LOW", "HIGH"):
        assert (f"XOTA_{side} SP_{side} SN_{side} OUTP_{side} OUTN_{side} VCMC_{side} VBIAS_{side} IBIAS_{side} "
                f"VDDA 0 ota") in lines
        assert (f"XCMFB_{side} OUTP_{side} OUTN_{side} CM VBIAS_{side} VCMC_{side} P1 P1D P2 P2D RST VDDD 0 "
                f"cmfb") in lines
        assert f"IB_{side} VDDA IBIAS_{side} {{ibias}}" in lines
    assert {"VDDA VDDA 0 {vdd}", "VDDD VDDD 0 {vdd}"} <= set(lines)
    for word in (".lib", ".inc ", ".model", ".subckt", ".temp", ".option"):
        assert not any(line.lower().startswith(word) for line in lines), word
    assert "set num_threads=1" in lines and lines[-1] == ".end"


def test_clocks_follow_the_clock_table():
    assert clock_errors(DECK.read_text()) == []


# START LEVELS

def start_errors(text, level=0.6123):
    """Where the deck's VCMC starts depart from 0.3 V below and above the VBIAS of its own operating point."""
    errors = []
    names = {**parameters(text), "vbias_level": level}
    starts = {}
    for line in statements(text):
        if line.lower().startswith(".ic"):
            for node, value in re.findall(r"v\((\w+)\)=(\{[^}]*\}|\S+)", line, re.I):
                starts[node.lower()] = evaluate(value, names)
    expected = {"vcmc_low": level - START_OFFSET, "vcmc_high": level + START_OFFSET}
    if set(starts) != set(expected):
        errors.append(f".ic sets {sorted(starts)}")
    for node, value in expected.items():
        if node in starts and not math.isclose(starts[node], value, abs_tol=1e-9):
            errors.append(f"{node} starts at {starts[node]:.4f} V with VBIAS at {level} V")

    control = [line.strip() for line in text.split(".control", 1)[-1].splitlines()]
    steps = ["op", "let level = v(vbias_low)", "alterparam vbias_level = $&level", "reset"]
    tran = [index for index, line in enumerate(control) if line.startswith("tran ")]
    if len(tran) != 1 or "uic" in control[tran[0]].lower():
        errors.append(f"tran lines {[control[index] for index in tran]}")
    elif not all(step in control[:tran[0]] for step in steps) or \
            [control.index(step) for step in steps] != sorted(control.index(step) for step in steps):
        errors.append("vbias_level is not VBIAS of an operating point before the tran")
    return errors


def test_vcmc_starts_away_from_vbias_on_both_sides():
    assert start_errors(DECK.read_text()) == []


@pytest.mark.parametrize("old, new, message", [
    ("start_offset=0.3", "start_offset=0.2", "vcmc_low starts at"),
    ("{vbias_level+start_offset}", "{vbias_level-start_offset}", "vcmc_high starts at"),
    (" v(VCMC_HIGH)={vbias_level+start_offset}", "", ".ic sets"),
    ("tran 0.1n $&stop 0 2n", "tran 0.1n $&stop 0 2n uic", "tran lines"),
    ("alterparam vbias_level = $&level\n", "", "vbias_level is not"),
])
def test_a_start_off_its_level_is_found(old, new, message):
    text = DECK.read_text()
    assert old in text
    errors = start_errors(text.replace(old, new))
    assert any(error.startswith(message) for error in errors), errors


def test_reads_are_the_ends_of_p1_and_p2_in_25_periods_after_rst():
    names = parameters(DECK.read_text())
    assert names["rst_fall"] == pytest.approx(2 * PERIOD, abs=1e-15)
    assert names["period_length"] == pytest.approx(PERIOD, abs=1e-15)
    assert names["p1_end"] == pytest.approx(PHASES["P1"][1], abs=1e-15)
    assert names["p2_end"] == pytest.approx(PHASES["P2"][1], abs=1e-15)
    assert (names["reads"], names["band"], names["vcm_level"]) == (READS, BAND, 0.9)
    last = names["rst_fall"] + (READS - 1) * PERIOD + PHASES["P2"][1]
    assert last < names["stop"] < last + 1e-9


# PRINTED FIGURES

class PrintedError(ValueError):
    pass


def figures(log):
    """Each figure of a log once, and startup_periods once for each start as the worse of both; an error line,
    a missing, repeated or garbled figure, or a period count outside 1 to 26 makes the run void."""
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise PrintedError(f"ngspice reported {errors[0].strip()!r}")
    found = {}
    for line in log.splitlines():
        name = line.split(" = ", 1)[0].strip()
        if name not in FIGURES and name != "startup_periods":
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if not match:
            raise PrintedError(f"garbled line {line!r}")
        found.setdefault(name, []).append(float(match.group(2)))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PrintedError(f"no {', '.join(missing)}")
    twice = [name for name in FIGURES if len(found[name]) != 1]
    if twice:
        raise PrintedError(f"{', '.join(twice)} printed more than once")
    values = {name: found[name][0] for name in FIGURES}
    periods = [values[f"startup_{side}_periods"] for side in SIDES]
    if found.get("startup_periods") != periods:
        raise PrintedError(f"startup_periods {found.get('startup_periods')} against the starts' {periods}")
    if not all(value in range(1, READS + 2) for value in periods):
        raise PrintedError(f"period counts {periods}")
    return values


def simulate(folder, text, label="startup"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return run(text, folder, label, timeout=600)


def test_one_run_at_ss_cold_prints_every_figure(built_netlists, tmp_path):
    cells = [built_netlists / f"{cell}.spice" for cell in ("ota", "cmfb")]
    text = corners.bench_deck(corners.corner("ss_cold"), DECK, cells)
    found = figures(simulate(tmp_path, text))
    assert all(math.isfinite(value) for value in found.values()), found
    level = found["vbias_level_v"]
    print(f"\nss_cold: VBIAS {level:.4f} V, " + ", ".join(
        f"{side} start {found[f'startup_{side}_periods']:g} periods, VCMC {found[f'vcmc_{side}_rst_v']:.4f} V "
        f"and VBIAS {found[f'vbias_{side}_rst_v']:.4f} V at the fall of RST" for side in SIDES))
    assert 0.4 < level < 0.9
    assert found["vcmc_low_start_v"] == pytest.approx(level - START_OFFSET, abs=1e-3)
    assert found["vcmc_high_start_v"] == pytest.approx(level + START_OFFSET, abs=1e-3)


# BENCH ON IDEAL CELLS

# An OTA whose outputs sit ten times VCMC - VBIAS - 8 mV from VCM, and a CMFB whose RST switch sets VCMC
# to VBIAS in about 1 ns and which then takes VCMC to VBIAS + 8 mV + drift with the time constant tau.
# The output common mode thus leaves RST 80 mV low and comes back as exp(-t/tau) to 10 * drift.
RISE = 80e-3


def ideal_cells(tau, drift=0.0):
    return f"""\
.subckt ota INP INN OUTP OUTN VCMC VBIAS IBIAS VDDA VSS
RBIAS IBIAS VSS 50k
VREPLICA VBIAS VSS 0.6
BOUTP OUTP VSS V = 0.9 + 10*(v(vcmc) - v(vbias) - 8m)
BOUTN OUTN VSS V = 0.9 + 10*(v(vcmc) - v(vbias) - 8m)
.ends
.subckt cmfb OUTP OUTN VCM VBIAS VCMC P1 P1D P2 P2D RST VDDD VSS
CHOLD VCMC VSS 1p
BSTART VCMC VBIAS I = v(vcmc, vbias) * v(rst) / v(vddd) * 1m
BSERVO VCMC VSS I = (v(vcmc) - v(vbias) - {8e-3 + drift}) * (1 - v(rst) / v(vddd)) * {1e-12 / tau}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
C1 c0 c1 {{2f*(w + 0.15)*(l + 0.15)}}
.ends
"""


def ideal_deck(tau, drift=0.0, deck=None):
    body = (deck or DECK.read_text()).split("\n", 1)[1]
    body = body.replace(".include $ROOT/build/spice/ota_bias.spice", ".param vcmi=0.236 vcm=0.9 ibias=10u")
    return "* startup bench on ideal cells\n.temp 27\n.param vdd=1.8\n" + ideal_cells(tau, drift) + body


def expected_periods(tau, drift=0.0):
    """The first period after RST from which every read lies in the band, 26 if none."""
    start = 2 * PERIOD + 0.25e-9
    periods = 1
    for count in range(1, READS + 1):
        for end in (PHASES["P1"][1], PHASES["P2"][1]):
            elapsed = (count - 1) * PERIOD + end + 2 * PERIOD - start
            error = 10 * drift - RISE * math.exp(-elapsed / tau)
            assert abs(abs(error) - BAND) > 0.2e-3, "a read on the edge of the band"
            if abs(error) > BAND:
                periods = count + 1
    return periods


@pytest.mark.parametrize("tau, drift", [(1e-9, 0), (150e-9, 0), (500e-9, 0), (1e-9, 0.6e-3), (1e-9, 0.4e-3)])
def test_ideal_cells_give_the_periods_of_their_time_constant(tmp_path, tau, drift):
    found = figures(simulate(tmp_path, ideal_deck(tau, drift)))
    periods = expected_periods(tau, drift)
    assert found["startup_low_periods"] == found["startup_high_periods"] == periods
    assert found["vbias_level_v"] == pytest.approx(0.6, abs=1e-6)
    assert found["vcmc_low_start_v"] == pytest.approx(0.6 - START_OFFSET, abs=1e-6)
    assert found["vcmc_high_start_v"] == pytest.approx(0.6 + START_OFFSET, abs=1e-6)
    for side in SIDES:
        assert found[f"vcmc_{side}_rst_v"] == pytest.approx(0.6, abs=1e-6)
        assert found[f"vbias_{side}_rst_v"] == pytest.approx(0.6, abs=1e-9)
        assert found[f"cm_{side}_last_mv"] == pytest.approx(1e4 * drift, abs=0.01)
        assert found[f"vcmc_vbias_{side}_last_mv"] == pytest.approx(8 + 1e3 * drift, abs=0.01)


def test_a_start_outside_the_band_at_the_last_read_prints_26(tmp_path):
    found = figures(simulate(tmp_path, ideal_deck(1e-9, drift=0.6e-3)))
    assert found["startup_low_periods"] == found["startup_high_periods"] == READS + 1


# The first stop ends the run in the tenth period after RST, the second just before the last read.
@pytest.mark.parametrize("stop", ["{12*period}", "{26*period+320n}"])
def test_a_run_that_ends_before_the_last_read_is_void(tmp_path, stop):
    old = ".csparam stop={26*period+320.52n+edge}"
    deck = DECK.read_text()
    assert old in deck
    text = ideal_deck(1e-9, deck=deck.replace(old, f".csparam stop={stop}"))
    with pytest.raises(TableError, match="before the last read"):
        simulate(tmp_path, text)

    (tmp_path / "direct.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    assert result.returncode != 0
    assert not re.search(r"^(startup|cm|vcmc|vbias)_\w+ = ", result.stdout, re.M)
    with pytest.raises(PrintedError, match="ngspice reported"):
        figures(result.stdout + result.stderr)


def test_garbled_or_missing_figures_fail():
    log = "\n".join(f"{name} = 1" for name in FIGURES) + "\nstartup_periods = 1\nstartup_periods = 1\n"
    assert figures(log)["startup_low_periods"] == 1
    for broken, message in [
        (log.replace("startup_periods = 1\n", "", 1), "startup_periods"),
        (log.replace("cm_high_last_mv = 1", "cm_high_last_mv = "), "garbled"),
        (log.replace("cm_high_last_mv = 1", "cm_high_last_mv = nan"), "garbled"),
        (log.replace("vcmc_low_rst_v = 1\n", ""), "no vcmc_low_rst_v"),
        (log + "vbias_level_v = 1\n", "printed more than once"),
        (log.replace("= 1", "= 27"), "period counts"),
        ("Error: measure  cm_low_p1_3  find(AT) : out of interval\n" + log, "ngspice reported"),
    ]:
        with pytest.raises(PrintedError, match=message):
            figures(broken)
