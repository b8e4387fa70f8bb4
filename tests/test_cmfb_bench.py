import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmfb.sp"
CASE = ROOT / "tests" / "cases" / "cmfb_run_tt.txt"

# CLOCK TABLE
PERIOD = 325.52e-9
EDGE = 0.5e-9
PHASES = {"P1": (0.0, 157.76e-9), "P1D": (0.0, 160.76e-9), "P2": (162.76e-9, 320.52e-9),
          "P2D": (162.76e-9, 323.52e-9)}
STEP_PERIOD = 12
READ_PERIOD = STEP_PERIOD + 10

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("cm_error_mv", "cm_error_p1_mv", "cm_before_step_mv", "cm_step_mv", "cm_first_p1_mv", "output_diff_mv",
           "vcmc_v", "vbias_v", "summing_v", "current_ua", "vddd_current_ua", "slew_up_v_us", "slew_down_v_us",
           "step_diff_mv")


# DECK VALUES

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def evaluate(text, names):
    """A deck's number or {expression} with SPICE suffixes, in the parameters given."""
    def number(match):
        return repr(float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1))
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:[eE][-+]?\d+)?)(meg|[fpnumk])?(?!\w)", number, text.strip("{}"))
    return eval(expression, {"__builtins__": {}}, dict(names))


def statements(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def parameters(text, vdd=1.8):
    names = {"vdd": vdd, "vcm": 0.9}
    for line in statements(text):
        if line.startswith((".param", ".csparam")):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line.split(None, 1)[1]):
                names[name] = evaluate(value, names)
    return names


def source(text, name):
    """The arguments of a PULSE or PWL source, evaluated."""
    lines = [line for line in statements(text) if line.split()[0] == name]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} sources {name}")
    kind, arguments = re.search(r"(PULSE|PWL)\((.*)\)", lines[0]).groups()
    names = parameters(text)
    return kind, [evaluate(argument, names) for argument in arguments.split()]


def phase_errors(text, phase, rises, falls, periods):
    """Where one PULSE phase of the deck departs from its rise and fall in the clock table."""
    errors = []
    close = lambda value, target: math.isclose(value, target, rel_tol=0, abs_tol=1e-15)
    kind, (low, high, delay, rise, fall, width, period) = source(text, f"V{phase}")
    if kind != "PULSE" or (low, high) != (0, 1.8):
        errors.append(f"{phase} is {kind} from {low} to {high} V")
    if not (close(rise, EDGE) and close(fall, EDGE)):
        errors.append(f"{phase} edges of {rise} s and {fall} s")
    for index in range(periods):
        if not close(delay + index * period, rises + index * PERIOD):
            errors.append(f"{phase} rises at {delay + index * period} s in period {index}")
        if not close(delay + rise + width + index * period, falls + index * PERIOD):
            errors.append(f"{phase} falls at {delay + rise + width + index * period} s in period {index}")
    return errors


def clock_errors(text, periods=30):
    """Where the deck's P1, P1D, P2, P2D and RST depart from the clock table."""
    errors = []
    close = lambda value, target: math.isclose(value, target, rel_tol=0, abs_tol=1e-15)
    for phase, (rises, falls) in PHASES.items():
        errors += phase_errors(text, phase, rises, falls, periods)
    kind, points = source(text, "VRST")
    expected = [0, 1.8, 2 * PERIOD, 1.8, 2 * PERIOD + EDGE, 0]
    if kind != "PWL" or len(points) != len(expected) or not all(map(close, points, expected)):
        errors.append(f"RST is {kind}{points}")
    return errors


def test_deck_keeps_to_what_signoff_accepts():
    text = DECK.read_text()
    lines = statements(text)
    assert text.startswith("* cmfb: ")
    assert "XOTA SP SN OUTP OUTN VCMC VBIAS IBIAS VDDA 0 ota" in lines
    assert "XCMFB OUTP OUTN CM VBIAS VCMC P1 P1D P2 P2D RST VDDD 0 cmfb" in lines
    assert {"VDDA VDDA 0 {vdd}", "VDDD VDDD 0 {vdd}", "IB VDDA IBIAS {ibias}"} <= set(lines)
    assert not any(line.startswith("L") for line in lines), "an inductor left in the transient"
    for word in (".lib", ".inc ", ".model", ".subckt", ".temp", ".option"):
        assert not any(line.lower().startswith(word) for line in lines), word
    assert "set num_threads=1" in lines and lines[-1] == ".end"


def test_clocks_follow_the_clock_table():
    assert clock_errors(DECK.read_text()) == []


@pytest.mark.parametrize("old, new, message", [
    ("VP2 P2 0 PULSE(0 {vdd} 162.76n", "VP2 P2 0 PULSE(0 {vdd} 162.26n", "P2 rises at"),
    ("{157.76n-edge}", "{157.76n}", "P1 falls at"),
    (".param period=325.52n", ".param period=325.5n", "P1 rises at"),
    (".param period=325.52n edge=0.5n", ".param period=325.52n edge=1n", "P1 edges"),
    ("VP1 P1 0 PULSE(0 {vdd}", "VP1 P1 0 PULSE(0 1.62", "P1 is PULSE from 0.0 to 1.62"),
    ("{2*period} {vdd} {2*period+edge}", "{period} {vdd} {period+edge}", "RST is PWL"),
])
def test_a_clock_off_the_table_is_found(old, new, message):
    text = DECK.read_text()
    assert old in text
    errors = clock_errors(text.replace(old, new))
    assert any(error.startswith(message) for error in errors), errors


def test_a_missing_clock_is_refused():
    text = "\n".join(line for line in DECK.read_text().splitlines() if not line.startswith("VP2 "))
    with pytest.raises(ValueError, match="0 sources VP2"):
        clock_errors(text)


def test_step_holds_one_whole_p1_and_is_read_ten_periods_later():
    text = DECK.read_text()
    names = parameters(text)
    p1_end = lambda index: index * PERIOD + PHASES["P1"][1]
    p2_start = lambda index: index * PERIOD + PHASES["P2"][0]
    p2_end = lambda index: index * PERIOD + PHASES["P2"][1]
    kind, hold = source(text, "VHOLD")
    assert kind == "PWL" and hold[1::2] == [0, 0, 1, 1, 0]
    assert hold[2] == pytest.approx(p2_end(STEP_PERIOD - 1), abs=1e-15)
    assert hold[6] == pytest.approx(p2_start(STEP_PERIOD), abs=1e-15)
    kind, track = source(text, "VTRACK")
    assert track[1::2] == [1, 1, 0] and track[4] == pytest.approx(p1_end(STEP_PERIOD - 1), abs=1e-15)

    expected = {"before_p1": p1_end(STEP_PERIOD - 1), "step_p1": p1_end(STEP_PERIOD),
                "before_p2": p2_end(STEP_PERIOD - 1), "first_p1": p1_end(STEP_PERIOD + 1),
                "read_p1": p1_end(READ_PERIOD), "read_p2": p2_end(READ_PERIOD),
                "average_from": READ_PERIOD * PERIOD, "average_to": (READ_PERIOD + 1) * PERIOD}
    for name, moment in expected.items():
        assert names[name] == pytest.approx(moment, abs=1e-15), name
    assert names["stop"] > names["average_to"]

    measures = [line.strip() for line in text.splitlines() if line.strip().startswith("meas ")]
    assert measures and all(re.fullmatch(r"meas tran \S+ find \S+ at=\$&\w+", line) for line in measures)


# PRINTED FIGURES

class PrintedError(ValueError):
    pass


def figures(log):
    """The bench's figures from a log, each once; an error line, a missing or garbled figure, an unsettled read
    or a step other than 100 mV makes the run void."""
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise PrintedError(f"ngspice reported {errors[0].strip()!r}")
    found = {}
    for line in log.splitlines():
        name = line.split(" = ", 1)[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if not match:
            raise PrintedError(f"garbled line {line!r}")
        if name in found:
            raise PrintedError(f"{name} printed twice")
        found[name] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PrintedError(f"no {', '.join(missing)}")
    if abs(found["cm_step_mv"] - 100) > 0.5:
        raise PrintedError(f"a step of {found['cm_step_mv']} mV")
    if abs(found["cm_error_mv"] - found["cm_before_step_mv"]) > 1:
        raise PrintedError(f"cm_error_mv {found['cm_error_mv']} is not back at {found['cm_before_step_mv']}")
    if found["current_ua"] <= 10 or found["vddd_current_ua"] <= 0:
        raise PrintedError(f"supply currents {found['current_ua']} and {found['vddd_current_ua']} uA")
    return found


def test_recorded_run_parses():
    found = figures(CASE.read_text())
    assert found["cm_step_mv"] == pytest.approx(100, abs=0.1)
    assert found["current_ua"] == 73.1537


def drop(name):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


def swap(old, new):
    return lambda text: text.replace(old, new)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "no cm_error_mv"),
    (drop("cm_error_mv"), "no cm_error_mv"),
    (drop("vddd_current_ua"), "no vddd_current_ua"),
    (drop("slew_down_v_us"), "no slew_down_v_us"),
    (swap("cm_error_mv = 0.4334", "cm_error_mv = "), "garbled"),
    (swap("cm_error_mv = 0.4334", "cm_error_mv = 0.4334 mV"), "garbled"),
    (swap("current_ua = 73.1537", "current_ua = nan"), "garbled"),
    (lambda text: text + "cm_step_mv = 99.9388\n", "printed twice"),
    (lambda text: "Error: measure  vdda_average  avg(TRIG) : out of interval\n" + text, "out of interval"),
    (swap("cm_step_mv = 99.9388", "cm_step_mv = 0"), "a step of 0"),
    (swap("cm_error_mv = 0.4334", "cm_error_mv = -45.1"), "not back"),
    (swap("current_ua = 73.1537", "current_ua = -73.1537"), "supply currents"),
])
def test_garbled_or_missing_figures_fail(change, message):
    with pytest.raises(PrintedError, match=message):
        figures(change(CASE.read_text()))


# BENCH ON IDEAL CELLS

# An OTA whose sinks need VCMC 4 mV above VBIAS and a CMFB without switches or gain on VBIAS, so the
# output common mode settles exactly 4 mV above VCM. The cells draw 40 uA and 2 uA, and the MiM unit
# is an ideal capacitor with the kit's nominal area capacitance.
OFFSET = 4e-3
IDEAL_CELLS = f"""\
.subckt ota INP INN OUTP OUTN VCMC VBIAS IBIAS VDDA VSS
RBIAS IBIAS VSS 50k
VREPLICA VBIAS VSS 0.6
IDRAW VDDA VSS 40u
BOUTP VSS OUTP I = 1m*(v(inp) - v(inn))/2 - 100u*(v(vcmc) - {0.6 + OFFSET})
BOUTN VSS OUTN I = 1m*(v(inn) - v(inp))/2 - 100u*(v(vcmc) - {0.6 + OFFSET})
.ends
.subckt cmfb OUTP OUTN VCM VBIAS VCMC P1 P1D P2 P2D RST VDDD VSS
ESENSE VCMC VSS VOL = v(vbias) + (v(outp) + v(outn))/2 - v(vcm)
IDRAW VDDD VSS 2u
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
C1 c0 c1 {{2f*(w + 0.15)*(l + 0.15)}}
.ends
"""


def run_bench(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    body = deck.split("\n", 1)[1].replace(".include $ROOT/build/spice/ota_bias.spice",
                                          ".param vcmi=0.236 vcm=0.9 ibias=10u")
    (folder / "run.sp").write_text("* cmfb bench on ideal cells\n.temp 27\n.param vdd=1.8\n" + IDEAL_CELLS + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=60)
    return result.stdout + result.stderr


def test_ideal_cells_give_their_offset_and_currents(tmp_path):
    found = figures(run_bench(tmp_path, DECK.read_text()))
    assert found["cm_error_mv"] == pytest.approx(1e3 * OFFSET, abs=0.01)
    assert found["cm_error_p1_mv"] == pytest.approx(1e3 * OFFSET, abs=0.01)
    assert found["vcmc_v"] == pytest.approx(0.6 + OFFSET, abs=1e-5)
    assert found["cm_step_mv"] == pytest.approx(100 - 0.1, abs=0.01)  # 10 uA through the 10 ohm hold
    assert found["current_ua"] == pytest.approx(50, abs=0.01)
    assert found["vddd_current_ua"] == pytest.approx(2, abs=0.01)
    assert math.isclose(found["output_diff_mv"], 0, abs_tol=1e-3)


# The second run ends after the last read but inside the averaging period.
@pytest.mark.parametrize("stop, missing", [("{20*period}", "cm_error_mv"), ("{22*period+322n}", "current_ua")])
def test_a_run_that_ends_early_is_void(tmp_path, stop, missing):
    deck = DECK.read_text().replace(".csparam stop={25*period+157.76n+edge}", f".csparam stop={stop}")
    log = run_bench(tmp_path, deck)
    assert not re.search(rf"^{missing} = {NUMBER}$", log, re.M)
    with pytest.raises(PrintedError, match="ngspice reported"):
        figures(log)
