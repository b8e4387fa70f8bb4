import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from mirscap.model import corners, tables
from mirscap.model.tables import TableError
from mirscap.numbers import finite
from tests.test_cmfb_bench import EDGE, PERIOD, PHASES, clock_errors, parameters, phase_errors, source, statements

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "step.sp"
CASE = ROOT / "tests" / "cases" / "step_run_tt.txt"
P3 = (162.76e-9, 170.76e-9)                        # s, the phase that the shared table leaves out

# PACKETS
COPIES = {"LOW": 0.65, "HIGH": 1.15}               # V, OUTP at the end of the preset packet
PRESET_PERIOD, MEASURED_PERIOD = 6, 9
PRESET_SIDE, MEASURED_SIDE = 0.25, 0.2             # V a side on the outputs
PRESET_LEVEL, MEASURED_LEVEL = 0.4, 0.32           # V from VCM on the levels
CLOSE = 1e-9                                       # V

# FIGURES
FIGURES = ("settling_up_ns", "settling_down_ns", "step_up_mv", "step_down_mv", "start_up_mv", "start_down_mv",
           "slew_up_v_us", "slew_down_v_us", "slew_up_ns", "slew_down_ns")
TARGETS = {"step_up_mv": 400, "step_down_mv": -400, "start_up_mv": -500, "start_down_mv": 500}
TOLERANCE = 0.02
BAND_LINE = "Error: an output is still outside the 0.1 % band at the fall of P2"


def periods_run(text):
    return math.ceil(parameters(text)["stop"] / PERIOD)


# CLOCKS

def all_clock_errors(text):
    periods = periods_run(text)
    return clock_errors(text, periods) + phase_errors(text, "P3", *P3, periods)


# LEVELS

def units(text, name):
    """W, L and unit count of one MiM capacitor line of the deck."""
    lines = [line for line in statements(text) if line.split()[0] == name]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} capacitors {name}")
    fields = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    # The kit's MiM subcircuit has no MF parameter, so ngspice multiplies by m alone. MF counts the units only
    # while the two agree.
    if fields.get("MF") != fields.get("m"):
        raise ValueError(f"{name} has MF={fields.get('MF')} and m={fields.get('m')}")
    return float(fields["W"]), float(fields["L"]), int(fields["MF"])


def ratios(text):
    """C_S over C_I on each side's path: LEVELP reaches OUTN through XCSP and XCIN, LEVELN OUTP through XCSN and
    XCIP."""
    found = {}
    for side, other in (("P", "N"), ("N", "P")):
        *sampling_size, sampling = units(text, f"XCS{side}")
        *integrating_size, integrating = units(text, f"XCI{other}")
        if sampling_size != integrating_size:
            raise ValueError(f"XCS{side} units of {sampling_size} and XCI{other} units of {integrating_size} um")
        found[side] = sampling / integrating
    return found


def joined(text):
    return re.sub(r"\n\+", " ", text)


def level(times, values, moment):
    for (start, first), (end, last) in zip(zip(times, values), zip(times[1:], values[1:])):
        if start <= moment <= end:
            return first if end == start else first + (last - first) * (moment - start) / (end - start)
    return values[-1]


def held_levels(text):
    """Each level source's offset from VCM while P2D is high, period by period, and the places where it changes
    outside P1 or while P2D is high."""
    names = parameters(text)
    periods = periods_run(text)
    p2d_rises, p2d_falls = PHASES["P2D"]
    offsets, errors = {}, []
    for copy in COPIES:
        for side in "PN":
            name = f"V{copy}{side}"
            kind, points = source(joined(text), name)
            times, values = points[0::2], points[1::2]
            if kind != "PWL" or times != sorted(times):
                errors.append(f"{name} is not a PWL in time order")
                continue
            for (start, first), (end, last) in zip(zip(times, values), zip(times[1:], values[1:])):
                if math.isclose(first, last, abs_tol=CLOSE):
                    continue
                index = math.floor(start / PERIOD)
                if start < index * PERIOD + EDGE or end > index * PERIOD + PHASES["P1"][1]:
                    errors.append(f"{name} changes from {start} s to {end} s, outside P1 of period {index}")
                for held in range(index - 1, math.floor(end / PERIOD) + 1):
                    if start < held * PERIOD + p2d_falls + EDGE and end > held * PERIOD + p2d_rises:
                        errors.append(f"{name} changes from {start} s to {end} s while P2D is high in period {held}")
            offsets[copy, side] = [level(times, values, index * PERIOD + p2d_rises + EDGE) - names["vcm"]
                                   for index in range(periods)]
    return offsets, errors


def packet_errors(text):
    """Where the LOW and HIGH levels depart from the preset and measured packets."""
    names = parameters(text)
    offsets, errors = held_levels(text)
    if errors:
        return errors
    ratio = ratios(text)
    close = lambda value, target: math.isclose(value, target, rel_tol=0, abs_tol=CLOSE)
    packets = {PRESET_PERIOD: PRESET_SIDE, MEASURED_PERIOD: MEASURED_SIDE}
    for (copy, side), held in offsets.items():
        for index, offset in enumerate(held):
            swing = abs(offset) * ratio[side]
            if not close(swing, packets.get(index, 0)):
                errors.append(f"V{copy}{side} is {offset:.4g} V off VCM in P2D of period {index}, "
                              f"{swing:.4g} V a side")
    for index in packets:
        for copy in COPIES:
            if not close(offsets[copy, "P"][index], -offsets[copy, "N"][index]):
                errors.append(f"{copy} sides are not mirror images in period {index}")
        for side in "PN":
            if not close(offsets["LOW", side][index], -offsets["HIGH", side][index]):
                errors.append(f"LOW and HIGH are not mirror images on side {side} in period {index}")

    # OUTP integrates the charge that LEVELN puts on SN, with the opposite sign.
    for copy, end in COPIES.items():
        preset = names["vcm"] - offsets[copy, "N"][PRESET_PERIOD] * ratio["N"]
        measured = preset - offsets[copy, "N"][MEASURED_PERIOD] * ratio["N"]
        inward = end + math.copysign(MEASURED_SIDE, names["vcm"] - end)
        if not close(preset, end):
            errors.append(f"{copy} preset takes OUTP to {preset:.4g} V, not {end} V")
        elif not close(measured, inward):
            errors.append(f"{copy} measured packet takes OUTP to {measured:.4g} V, not {inward:.4g} V")
    return errors


def test_clocks_follow_the_clock_table():
    text = DECK.read_text()
    assert periods_run(text) == 11
    assert all_clock_errors(text) == []


def test_copies_take_their_packets_on_the_sampling_capacitors():
    text = DECK.read_text()
    lines = statements(text)
    assert "XLOW OUTPL OUTNL LOWP LOWN CMI CM BIASLOW P1 P1D P2 P2D P3 RST VDDA VDDD stepcopy" in lines
    assert "XHIGH OUTPH OUTNH HIGHP HIGHN CMI CM BIASHIGH P1 P1D P2 P2D P3 RST VDDA VDDD stepcopy" in lines
    assert packet_errors(text) == []

    offsets, _ = held_levels(text)
    ratio = ratios(text)
    assert offsets["LOW", "N"][PRESET_PERIOD] == pytest.approx(PRESET_LEVEL, abs=CLOSE)
    assert offsets["LOW", "N"][MEASURED_PERIOD] == pytest.approx(-MEASURED_LEVEL, abs=CLOSE)
    assert PRESET_LEVEL * ratio["N"] == pytest.approx(PRESET_SIDE, abs=CLOSE)
    assert MEASURED_LEVEL * ratio["P"] == pytest.approx(MEASURED_SIDE, abs=CLOSE)


# STRUCTURAL MUTATIONS

@pytest.mark.parametrize("old, new, check, message", [
    ("{170.76n-162.76n-edge}", "{2*(170.76n-162.76n)-edge}", all_clock_errors, "P3 falls at"),
    ("VP3 P3 0 PULSE(0 {vdd} 162.76n", "VP3 P3 0 PULSE(0 {vdd} 160.76n", all_clock_errors, "P3 rises at"),
    ("step_at={9*period+60n}", "step_at={9*period+200n}", packet_errors, "outside P1 of period 9"),
    ("step_at={9*period+60n}", "step_at={9*period+200n}", packet_errors, "while P2D is high in period 9"),
    (".param preset=0.4", ".param preset=-0.4", packet_errors, "LOW preset takes OUTP to 1.15 V"),
    (".param preset=0.4 step=0.32", ".param preset=0.4 step=-0.32", packet_errors, "LOW measured packet"),
    ("XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=10 m=10",
     "XCSN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=8 m=8", packet_errors, "VLOWN is 0.4 V off VCM"),
    ("{step_at+edge} {vcm+step} {step_end} {vcm+step} {step_end+edge} {vcm})\nVLOWN",
     "{step_at+edge} {vcm-step} {step_end} {vcm-step} {step_end+edge} {vcm})\nVLOWN", packet_errors,
     "LOW sides are not mirror images in period 9"),
])
def test_a_mutated_deck_fails_its_check(old, new, check, message):
    text = DECK.read_text()
    assert text.count(old) == 1
    errors = check(text.replace(old, new))
    assert any(message in error for error in errors), errors


def test_mf_apart_from_m_is_refused():
    text = DECK.read_text().replace("XCIP SN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=16",
                                    "XCIP SN OUTP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=16 m=8")
    with pytest.raises(ValueError, match="XCIP has MF=16 and m=8"):
        packet_errors(text)


# PRINTED FIGURES

class FigureError(ValueError):
    pass


def printed(log):
    """Every 'name = value' line of a log, by name in order; a value that is no finite number fails."""
    found = {}
    for name, value in re.findall(r"^(\w+) =(.*)$", log, re.M):
        found.setdefault(name, []).append(finite(value.strip(), name, FigureError))
    return found


def figures(log):
    """The bench's figures, with both copies' ota_settling_ns, held to the packets that the deck applies."""
    found = printed(log)
    settling = found.get("ota_settling_ns", [])
    if len(settling) != 2:
        raise FigureError(f"{len(settling)} ota_settling_ns lines, 2 expected")
    for name in FIGURES:
        if len(found.get(name, [])) != 1:
            raise FigureError(f"{name} printed {len(found.get(name, []))} times")
    values = {name: found[name][0] for name in FIGURES}
    if not math.isclose(*settling, rel_tol=0.01):
        raise FigureError(f"the copies settle in {settling[0]} ns and {settling[1]} ns")
    for name, target in TARGETS.items():
        if abs(values[name] - target) > TOLERANCE * abs(target):
            raise FigureError(f"{name} is {values[name]}, not {target} within {TOLERANCE:.0%}")
    for name in ("slew_up_v_us", "slew_down_v_us"):
        if values[name] <= 0:
            raise FigureError(f"{name} is {values[name]}")
    return {"ota_settling_ns": tuple(settling), **values}


def test_recorded_run_passes():
    found = figures(CASE.read_text())
    assert found["ota_settling_ns"] == (76.57, 76.57)


def swap(old, new, count=1):
    return lambda text: text.replace(old, new, count)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "0 ota_settling_ns lines"),
    (swap("ota_settling_ns = 76.57", "ota_settling_ns = "), "ota_settling_ns: '' is not a number"),
    (swap("slew_down_ns = 4.466\n", ""), "slew_down_ns printed 0 times"),
    (swap("step_up_mv = 399.766", "step_up_mv = nan"), "step_up_mv: 'nan' is not finite"),
    (lambda text: text.replace("ota_settling_ns = 76.57", "ota_settling_ns = 78.1").replace(
        "ota_settling_ns = 78.1", "ota_settling_ns = 76.57", 1), "the copies settle in 76.57 ns and 78.1 ns"),
    (swap("step_down_mv = -399.766", "step_down_mv = -322.115"), "step_down_mv is -322.115"),
    (swap("start_up_mv = -499.233", "start_up_mv = -155.944"), "start_up_mv is -155.944"),
    (swap("slew_up_v_us = 9.00822", "slew_up_v_us = -0.3204"), "slew_up_v_us is -0.3204"),
])
def test_a_garbled_or_unsettled_record_fails(change, message):
    with pytest.raises(FigureError, match=re.escape(message)):
        figures(change(CASE.read_text()))


# RUNS AT TT

@pytest.fixture(scope="module")
def netlists(built_netlists):
    cells = [built_netlists / f"{cell}.spice" for cell in ("ota", "cmfb")]
    bias = built_netlists / "ota_bias.spice"
    assert bias.is_file(), f"{bias}: missing (make netlists)"
    return cells


def simulate(text, cells, folder, label):
    deck = corners.bench_deck(corners.corner("tt"), text, cells)
    return tables.run(deck, folder, label, timeout=300)


@pytest.fixture
def logs(monkeypatch):
    """The ngspice output of every run in the test, kept also when tables.run raises on it."""
    kept = []

    def run(*arguments, **options):
        result = subprocess.run(*arguments, **options)
        kept.append(result.stdout + result.stderr)
        return result

    monkeypatch.setattr(tables, "subprocess", SimpleNamespace(run=run, TimeoutExpired=subprocess.TimeoutExpired))
    return kept


def test_tt_run_prints_every_figure(netlists, tmp_path):
    found = figures(simulate(DECK.read_text(), netlists, tmp_path, "step"))
    print("\nstep at tt: " + ", ".join(f"{name} {value}" for name, value in found.items()))
    low, high = found["ota_settling_ns"]
    assert math.isclose(low, high, rel_tol=0.01)
    assert found["settling_up_ns"] == low and found["settling_down_ns"] == high
    for name, target in TARGETS.items():
        assert found[name] == pytest.approx(target, rel=TOLERANCE), name
    assert found["slew_up_v_us"] > 0 and found["slew_down_v_us"] > 0


def test_a_run_cut_before_the_final_read_fails(netlists, tmp_path, logs):
    old = ".csparam stop={10*period+157.76n+edge}"
    text = DECK.read_text()
    assert text.count(old) == 1
    with pytest.raises(TableError, match="final_low"):
        simulate(text.replace(old, ".csparam stop={10*period+100n}"), netlists, tmp_path, "cut")
    assert len(logs) == 1
    assert not re.search(r"^ota_settling_ns = \S", logs[0], re.M)
    with pytest.raises(FigureError, match="ota_settling_ns: '' is not a number"):
        figures(logs[0])


def test_outputs_shorted_through_p2_void_the_run(netlists, tmp_path, logs):
    old = "VP3 P3 0 PULSE(0 {vdd} 162.76n {edge} {edge} {170.76n-162.76n-edge} {period})"
    text = DECK.read_text()
    assert text.count(old) == 1
    held = old.replace("{170.76n-162.76n-edge}", "{320.52n-162.76n-edge}")
    with pytest.raises(TableError, match=re.escape(BAND_LINE)):
        simulate(text.replace(old, held), netlists, tmp_path, "held")
    assert len(logs) == 1
    assert BAND_LINE in logs[0].splitlines()
    assert not re.search(r"^ota_settling_ns = \S", logs[0], re.M)
