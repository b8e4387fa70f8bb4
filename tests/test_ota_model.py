import math
import tomllib
from dataclasses import replace

import numpy as np
import pytest
from scipy import signal

from mirscap.model import corners, ota, tables
from mirscap.model.corners import CornerError
from mirscap.model.ota import Check, Device, ModelError

LOW_SUPPLY = 1.62
LOW_SUPPLY_CORNERS = [corner.name for corner in corners.corners() if corner.vdd == LOW_SUPPLY]
REVIEW_VCMI = 0.6              # V, DR1
NARROW_PAIR = Device("pfet", 8, 1.0)     # 40 x 1 um, DR12
WIDE_PAIR = Device("pfet", 20, 0.5)      # 100 x 0.5 um
REVIEW_BRANCH = 10e-6          # A, each pfet source in DR4
REVIEW_SETTLING_NS = {"tt_hot": 136.0, "ss_hot": 149.0}


@pytest.fixture(scope="module")
def chosen():
    # The search rewrites the sizes file while the suite runs, so every case of a run sees one reading.
    return ota.read_sizes()


def tail_margin(sizes, corner):
    """Tail margin at the corner, or None where the model finds no operating point."""
    try:
        return ota.evaluate(sizes, corner).tail_margin_v
    except ModelError:
        return None


# DESIGN REVIEW

def test_limits_hold_low_supply_corners():
    assert LOW_SUPPLY_CORNERS, f"no corner of {corners.LIMITS} runs at {LOW_SUPPLY} V"


# The review's case was a 40/1 um pair. The chosen wide pair needs less |Vgs| when hot, so at VCMI = 0.6 V
# the tail keeps some voltage at two hot 1.62 V corners; both stay listed as misses.
DR1_MISSES = {
    "ss_hot": "the tail keeps 61 mV (more than the 50 mV margin) at VCMI 0.6 V with the chosen 300/0.5 um pair",
    "fs_hot": "the tail keeps 128 mV at VCMI 0.6 V with the chosen 300/0.5 um pair",
}
DR1_CORNERS = [pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=DR1_MISSES[corner]))
               if corner in DR1_MISSES else corner for corner in LOW_SUPPLY_CORNERS]


@pytest.mark.parametrize("corner", DR1_CORNERS)
def test_dr1_vcmi_of_0v6_leaves_the_tail_no_headroom(chosen, corner):
    control = ota.evaluate(chosen, corner).tail_margin_v
    assert control >= ota.MARGIN, f"the chosen VCMI {chosen.vcmi:.3f} V leaves {control:.3f} V at {corner}"

    margin = tail_margin(replace(chosen, vcmi=REVIEW_VCMI), corner)
    print(f"DR1 {corner}: tail margin {control:.3f} V at VCMI {chosen.vcmi:.3f} V, "
          f"{'no operating point' if margin is None else f'{margin:.3f} V'} at VCMI {REVIEW_VCMI} V")
    assert margin is None or margin < ota.MARGIN


def test_dr12_long_pair_keeps_less_tail_margin(chosen):
    low_vcmi = replace(chosen, vcmi=0.15)
    assert low_vcmi.vcmi + ota.VCMI_SPAN == pytest.approx(0.25)
    narrow = ota.evaluate(replace(low_vcmi, pair=NARROW_PAIR), "sf_cold")
    wide = ota.evaluate(replace(low_vcmi, pair=WIDE_PAIR), "sf_cold")
    print(f"DR12 sf_cold, summing node at 0.25 V: tail margin {1e3 * narrow.tail_margin_v:.1f} mV with "
          f"{NARROW_PAIR.width:g}/{NARROW_PAIR.length:g} um, {1e3 * wide.tail_margin_v:.1f} mV with "
          f"{WIDE_PAIR.width:g}/{WIDE_PAIR.length:g} um")
    assert narrow.tail_margin_v < wide.tail_margin_v


def test_dr4_10ua_sources_settle_slower(chosen):
    points, _ = ota.operating_point(chosen, ota._table("tt"))
    per_finger = points["source"].current / chosen.source.fingers
    assert points["source"].current > REVIEW_BRANCH, "the chosen sources carry no more than the review's 10 uA"
    fingers = round(REVIEW_BRANCH / per_finger)
    slow = replace(chosen, source=replace(chosen.source, fingers=fingers))

    for corner, review in REVIEW_SETTLING_NS.items():
        base, variant = ota.evaluate(chosen, corner), ota.evaluate(slow, corner)
        print(f"DR4 {corner}: {fingers} source fingers carry {1e6 * variant.points['source'].current:.2f} uA, "
              f"settling {variant.settling_ns:.1f} ns (review {review:g} ns), chosen "
              f"{1e6 * base.points['source'].current:.2f} uA {base.settling_ns:.1f} ns, up-slew "
              f"{variant.slew_ns['up']:.1f} ns against {base.slew_ns['up']:.1f} ns")
        assert variant.settling_ns > base.settling_ns
        assert variant.slew_ns["up"] > base.slew_ns["up"]


# VERDICTS AT THE BOUNDS

BOUNDS = [
    ("saturation_margin_v", "constraint", "min", ota.MARGIN),
    ("tail_margin_v", "constraint", "min", ota.MARGIN),
    ("output_low_v", "constraint", "max", ota.OUTPUT_LOW),
    ("output_high_v", "constraint", "min", ota.OUTPUT_HIGH),
    ("current_ua", "limit", *ota.LIMITS["current_ua"]),
    ("current_ua", "target", *ota.TARGETS["current_ua"]),
]
EDGE = 1e-3                    # of the bound


def test_model_checks_carry_the_bounds(chosen):
    found = {(check.name, check.kind): (check.sense, check.bound) for check in ota.checks(ota.evaluate(chosen, "tt"))}
    for name, kind, sense, bound in BOUNDS:
        assert found[(name, kind)] == (sense, bound), f"{name} {kind}"
    assert ota.LIMITS["current_ua"][1] == 150.0 and ota.TARGETS["current_ua"][1] == 75.0


@pytest.mark.parametrize("name, kind, sense, bound", BOUNDS, ids=[f"{row[0]}-{row[1]}" for row in BOUNDS])
def test_verdict_flips_at_the_bound(name, kind, sense, bound):
    step = EDGE * abs(bound) * (1 if sense == "min" else -1)
    inside = Check(name, kind, sense, bound, bound + step, "tt")
    edge = Check(name, kind, sense, bound, bound, "tt")
    outside = Check(name, kind, sense, bound, bound - step, "tt")
    assert inside.passed and edge.passed and not outside.passed
    assert inside.shortfall == 0 and edge.shortfall == 0
    assert outside.shortfall == pytest.approx(EDGE)


@pytest.mark.parametrize("offset, passed", [(0.002, True), (-0.002, False)])
def test_tail_margin_verdict_flips_through_the_model(chosen, offset, passed):
    # The pair's Vgs moves a little with its Vds, so a second step (slope -1) lands on the target.
    target = ota.MARGIN + offset
    vcmi = ota.evaluate(chosen, "sf_cold").input_range[1] - ota.VCMI_SPAN - offset
    for _ in range(2):
        figures = ota.evaluate(replace(chosen, vcmi=vcmi), "sf_cold")
        check = next(check for check in ota.checks(figures) if check.name == "tail_margin_v")
        vcmi += check.value - target
    print(f"sf_cold VCMI {figures.nodes['summing']:.4f} V: tail margin {1e3 * check.value:.2f} mV")
    assert check.value == pytest.approx(target, abs=2e-4)
    assert check.passed is passed


# WORST CORNER

def margin_check(value, corner, name="tail_margin_v", kind="constraint"):
    return Check(name, kind, "min", ota.MARGIN, value, corner)


def current_check(value, corner, kind="limit"):
    return Check("current_ua", kind, "max", 150.0, value, corner)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_lower_value_of_a_min_check(reverse):
    found = [margin_check(0.12, "tt"), margin_check(0.07, "sf_cold")]
    picked = ota.worst(found[::-1] if reverse else found)
    assert [(check.value, check.corner) for check in picked] == [(0.07, "sf_cold")]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_higher_value_of_a_max_check(reverse):
    found = [current_check(90.0, "ff_hot"), current_check(80.0, "tt")]
    picked = ota.worst(found[::-1] if reverse else found)
    assert [(check.value, check.corner) for check in picked] == [(90.0, "ff_hot")]


def test_worst_keeps_names_and_kinds_apart():
    found = [margin_check(0.12, "tt"), margin_check(0.07, "sf_cold", name="pair_margin_v"),
             current_check(90.0, "ff_hot"), current_check(80.0, "tt", kind="target")]
    picked = {(check.name, check.kind): (check.value, check.corner) for check in ota.worst(found)}
    assert picked == {("tail_margin_v", "constraint"): (0.12, "tt"),
                      ("pair_margin_v", "constraint"): (0.07, "sf_cold"),
                      ("current_ua", "limit"): (90.0, "ff_hot"),
                      ("current_ua", "target"): (80.0, "tt")}


# FAILING INPUTS

def test_unknown_corner_fails(chosen):
    with pytest.raises(CornerError, match="nokit"):
        ota.evaluate(chosen, "nokit")


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read the sizes"):
        ota.read_sizes(tmp_path / "ota_sizes.toml")


def test_sizes_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "ota_sizes.toml"
    path.write_text("vcmi = 0.15\n[device.pair\nkind = pfet\n")
    with pytest.raises(ModelError, match="not TOML"):
        ota.read_sizes(path)


def test_sizes_file_without_a_device_fails(chosen, tmp_path):
    path = tmp_path / "ota_sizes.toml"
    ota.write_sizes(chosen, path, "test")
    blocks = path.read_text().split("\n\n")
    path.write_text("\n\n".join(block for block in blocks if not block.startswith("[device.sink]")))
    with pytest.raises(ModelError, match="incomplete or unknown sizes .*'sink'"):
        ota.read_sizes(path)


@pytest.mark.parametrize("name, edit, message", [
    ("sink", lambda device, sizes: replace(device, kind="pfet"), "sink must be a nfet, not a pfet"),
    ("pcascode", lambda device, sizes: replace(device, fingers=0), "pcascode has 0 fingers"),
    ("source", lambda device, sizes: replace(device, length=0.5 if sizes.tail.length != 0.5 else 1.0),
     "source must have the tail's length"),
])
def test_sizes_file_with_a_wrong_device_fails(chosen, tmp_path, name, edit, message):
    path = tmp_path / "ota_sizes.toml"
    wrong = replace(chosen, **{name: edit(getattr(chosen, name), chosen)})
    ota.write_sizes(wrong, path, "test")
    with pytest.raises(ModelError, match=message):
        ota.read_sizes(path)


def test_rewriting_the_sizes_keeps_the_cmfb_table(chosen, tmp_path):
    path = tmp_path / "ota_sizes.toml"
    path.write_text(ota.SIZES_FILE.read_text())
    ota.write_sizes(replace(chosen, vcmi=0.2), path, "test")
    text = path.read_text()
    assert text.startswith("# vcmi and the device tables generated by test")
    assert tomllib.loads(text)["cmfb"] == tomllib.loads(ota.SIZES_FILE.read_text())["cmfb"]
    assert ota.read_sizes(path).vcmi == 0.2


def test_rewriting_sizes_with_a_nested_table_fails(chosen, tmp_path):
    path = tmp_path / "ota_sizes.toml"
    ota.write_sizes(chosen, path, "test")
    path.write_text(path.read_text() + "[cmfb.switch]\nwidth = 2.0\n")
    with pytest.raises(ModelError, match="plain values"):
        ota.write_sizes(chosen, path, "test")


def test_bench_parameters_carry_vcmi(chosen, tmp_path):
    path = tmp_path / "spice" / "ota_bias.spice"
    ota.write_params(replace(chosen, vcmi=0.21), path, ota.SIZES_FILE)
    assert ".param vcmi=0.21 vcm=0.9 ibias=1e-05" in path.read_text().splitlines()


def test_slew_is_the_lesser_current_over_the_code_0_load(chosen):
    figures = ota.evaluate(chosen, "tt")
    half_tail = figures.branch_ua["tail"] / 2
    up = min(figures.branch_ua["sources"] / 2, half_tail)
    assert figures.slew_v_us["up"] == pytest.approx(up / figures.load_pf[0])
    assert figures.slew_v_us["down"] == pytest.approx(half_tail / figures.load_pf[0])


# CASCODED BRANCH AGAINST NGSPICE

GAIN_TOLERANCE = 1.0           # dB


def branch_deck(sizes, corner_name, nodes):
    def fingers(label, name, drain, gate, source, body):
        device = getattr(sizes, name)
        return tables.fingers(label, device.fingers, drain, gate, source, body, device.kind, device.length)

    # The inductor holds the output at 0.9 V for the op and leaves it open at 1 Hz.
    lines = [
        f"* cascoded branch of the ota at {corner_name}",
        corners.header(corners.corner(corner_name)).rstrip(),
        f"VCOMMON common 0 {nodes['common']:.6f}",
        f"VIN in 0 dc {nodes['summing']:.6f} ac 1",
        f"VCMC vcmc 0 {nodes['vcmc']:.6f}",
        f"VBNC vbnc 0 {nodes['vbnc']:.6f}",
        f"VOUT supply 0 {ota.VCM:g}",
        "LOUT out supply 1e12",
        *fingers("P", "pair", "folding", "in", "common", "common"),
        *fingers("S", "sink", "folding", "vcmc", "0", "0"),
        *fingers("C", "ncascode", "out", "vbnc", "folding", "0"),
        ".control",
        "set num_threads=1",
        "op",
        "let folding = v(folding)",
        "echo op $&folding",
        "ac lin 1 1 1",
        "let gain = vdb(out)",
        "echo ac $&gain",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice_branch(folder, deck):
    output = tables.run(deck, folder, "branch", timeout=120)
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("op", "ac"):
            found[words[0]] = float(words[1])
    if set(found) != {"op", "ac"}:
        pytest.fail(f"no op and ac lines from ngspice\n{output[-2000:]}")
    return found["op"], found["ac"]


@pytest.mark.parametrize("corner", ["tt", "sf_cold"])
def test_cascoded_branch_gain_against_ngspice(chosen, tmp_path, corner):
    points, nodes = ota.operating_point(chosen, ota._table(corner))
    model = 20 * math.log10(ota.cascode_gain(points["pair"], points["sink"], points["ncascode"]))
    folding, gain = ngspice_branch(tmp_path, branch_deck(chosen, corner, nodes))
    print(f"branch {corner}: gain {model:.2f} dB model, {gain:.2f} dB ngspice ({model - gain:+.2f} dB), "
          f"folding node {nodes['folding']:.4f} V model, {folding:.4f} V ngspice")
    assert model == pytest.approx(gain, abs=GAIN_TOLERANCE)


# REPORT

def test_report_at_one_corner(capsys):
    code = ota.main(["--corner", "tt"])
    output = capsys.readouterr().out
    assert code in (0, 1)
    assert "## Worst corner of each check" in output
    table = output.split("## Worst corner of each check")[1].split("## ")[0]
    rows = [line for line in table.splitlines() if line.startswith("| ")]
    assert len(rows) > 2 and all(" tt |" in row for row in rows[2:])


def test_report_with_a_missing_sizes_file_fails(tmp_path, capsys):
    code = ota.main(["--sizes", str(tmp_path / "ota_sizes.toml"), "--corner", "tt"])
    captured = capsys.readouterr()
    assert code == 1
    assert "cannot read the sizes" in captured.err and captured.out == ""


# LINEAR SETTLING OF THE TWO-POLE LOOP

def test_linear_time_of_a_single_pole_loop():
    # with the folding pole far away the closed loop has one pole at p1 (1 + T0)
    gain, output_pole = 2000.0, 2 * math.pi * 5e3
    hand = math.log(1 / 1e-3) / (output_pole * (1 + gain))
    assert ota.linear_time(1e-3, gain, output_pole, 1e15) == pytest.approx(hand, rel=1e-4)


@pytest.mark.parametrize("folding_mhz", [40.0, 60.0, 400.0])
def test_linear_time_against_a_step_simulation(folding_mhz):
    # ringing (40 MHz), close to critical damping (60 MHz) and well damped (400 MHz) against scipy's step response
    gain, output_pole, folding_pole = 1500.0, 2 * math.pi * 8e3, 2 * math.pi * folding_mhz * 1e6
    a = output_pole + folding_pole
    b = output_pole * folding_pole * (1 + gain)
    times = np.linspace(0, 400e-9, 100001)
    _, response = signal.step(signal.lti([b], [1, a, b]), T=times)
    error = np.abs(1 - response)
    simulated = times[np.flatnonzero(error > 2e-3)[-1] + 1]
    assert ota.linear_time(2e-3, gain, output_pole, folding_pole) == pytest.approx(simulated, abs=5e-12)


# LOCKED LIMITS

def test_limits_come_from_the_locked_file():
    assert ota.read_limits() == {"current_ua": ("max", 150.0), "dc_gain_db": ("min", 60.0),
                                 "settling_ns": ("max", 140.0), "phase_margin_deg": ("min", 60.0),
                                 "offset_mv": ("max", 10.0)}


def limits_with_offset(tmp_path, ends):
    """The locked limits with the offset row's two bounds replaced by ends."""
    text = corners.LIMITS.read_text()
    row = text.index('name = "offset"')
    head, tail = text[:row], text[row:]
    assert tail.startswith('name = "offset"\ncell = "integrator"\nfigure = "offset.offset_mv"\nmin = -10\nmax = 10\n')
    tail = tail.replace("min = -10\nmax = 10\n", ends, 1)
    path = tmp_path / "limits.toml"
    path.write_text(head + tail)
    return path


@pytest.mark.parametrize("ends, bound", [
    ("min = -10\nmax = 10\n", 10.0),
    ("min = -8\nmax = 10\n", 8.0),
    ("min = -10\nmax = 6\n", 6.0),
    ("max = 7\n", 7.0),
    ("min = -7\n", 7.0),
])
def test_offset_row_bounds_the_magnitude_by_its_nearer_end(tmp_path, ends, bound):
    assert ota.read_limits(limits_with_offset(tmp_path, ends))["offset_mv"] == ("max", bound)


@pytest.mark.parametrize("ends, message", [
    ("", "row offset has neither min nor max"),
    ("min = 2\nmax = 10\n", "its min must be below zero and its max above it"),
    ("min = -10\nmax = -1\n", "its min must be below zero and its max above it"),
    ("max = 0\n", "its min must be below zero and its max above it"),
])
def test_offset_row_that_bounds_no_magnitude_fails(tmp_path, ends, message):
    with pytest.raises(ModelError, match=message):
        ota.read_limits(limits_with_offset(tmp_path, ends))


def test_two_sided_row_other_than_the_offset_fails(tmp_path):
    text = corners.LIMITS.read_text().replace('figure = "loop.dc_gain_db"\nmin = 60\n',
                                              'figure = "loop.dc_gain_db"\nmin = 60\nmax = 200\n')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match="row dc_gain needs exactly one of min and max"):
        ota.read_limits(path)


@pytest.mark.parametrize("offsets", [{0: -4.0, 6: 3.0}, {0: 3.0, 6: -4.0}, {0: 4.0, 6: -3.0}, {0: -3.0, 6: 4.0}])
def test_offset_check_takes_the_code_of_larger_magnitude(chosen, offsets):
    figures = replace(ota.evaluate(chosen, "tt"), offset_mv=offsets)
    found = {(check.name, check.kind): check for check in ota.checks(figures)}
    assert found[("offset_mv", "limit")].value == 4.0
    assert found[("offset_mv", "target")].value == abs(offsets[0])
    assert found[("offset_mv", "target")].passed is (abs(offsets[0]) <= ota.TARGETS["offset_mv"][1])


def test_limits_without_a_row_fail(tmp_path):
    text = corners.LIMITS.read_text().replace('name = "dc_gain"', 'name = "dc_gain_renamed"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match="no locked row for dc_gain_db"):
        ota.read_limits(path)


def test_limits_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot read the limits"):
        ota.read_limits(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(ModelError, match="the limits is not TOML"):
        ota.read_limits(path)
