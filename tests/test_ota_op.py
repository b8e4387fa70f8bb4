import dataclasses

import pytest

from mirscap.model import corners, ota, ota_op
from mirscap.model.ota_op import POINTS, TAIL, DeviceOp, Measurement, OpError

CORNERS = [corner.name for corner in corners.corners()]
POINT_IDS = ["vcmi_low", "vcmi_high", "out_low_high", "out_high_low"]
DESIGN = 28.64e-6      # A, any design value serves the judge's cases
VDSAT = 0.07           # V


# OPERATING POINT AT EVERY CORNER

@pytest.fixture(scope="module")
def verdicts(built_netlists):
    sizes = ota.read_sizes()
    design = ota_op.design_tail(sizes)
    measurements = ota_op.measure_all(CORNERS, sizes, built_netlists / "ota.spice")
    found = {(measurement.corner, measurement.point): ota_op.judge(measurement, design)
             for measurement in measurements}
    assert len(found) == len(CORNERS) * len(POINTS)
    print(f"\nOTA operating point, VCMI {sizes.vcmi:.3f} V, tail design {design * 1e6:.2f} uA")
    print(ota_op.table(found.values(), sizes.vcmi), end="")
    return found


@pytest.mark.parametrize("point", POINTS, ids=POINT_IDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_every_device_saturated_and_outputs_held(verdicts, corner, point):
    verdict = verdicts[corner, point]
    assert verdict.passed, f"{corner} with the committed sizes, {'; '.join(verdict.failures)}"


def test_four_points():
    assert [point.name for point in POINTS] == ["VCMI-0.1", "VCMI+0.1", "out 0.65/1.15", "out 1.15/0.65"]
    assert [point.common_mode for point in POINTS] == pytest.approx([ota.VCM] * 4)
    assert [point.difference for point in POINTS] == pytest.approx([0, 0, -0.5, 0.5])


def test_netlist_draws_the_sizes_file(built_netlists):
    _, instances = ota_op.read_netlist(built_netlists / "ota.spice")
    ota_op.check_sizes(instances, ota.read_sizes())
    assert {instance.name for instance in instances} == set(ota_op.SIZES)


def test_replica_is_cascoded_at_the_folding_level(built_netlists):
    _, instances = ota_op.read_netlist(built_netlists / "ota.spice")
    found = {instance.name: instance for instance in instances}
    replica, cascode = found["XMREP"], found["XMREPC"]
    assert (cascode.drain, cascode.gate, cascode.source) == ("VBIAS", found["XMNCP"].gate, replica.drain)
    assert (replica.gate, replica.source) == ("VBIAS", "VSS")
    assert replica.drain not in ("VBIAS", "FOLDP", "FOLDN")
    assert replica.params["l"] == found["XMSINKP"].params["l"]
    assert cascode.params["l"] == found["XMNCP"].params["l"]


def test_stale_netlist_fails(built_netlists, tmp_path):
    sizes = ota.read_sizes()
    fingers = sizes.tail.fingers
    copy = tmp_path / "ota.spice"
    text = (built_netlists / "ota.spice").read_text()
    assert text.count(f"mult={fingers} m={fingers}") == 1
    copy.write_text(text.replace(f"mult={fingers} m={fingers}", f"mult={fingers + 1} m={fingers + 1}"))
    _, instances = ota_op.read_netlist(copy)
    with pytest.raises(OpError, match=f"XMTAIL has m={fingers + 1}"):
        ota_op.check_sizes(instances, sizes, copy)


def test_crashed_run_fails(built_netlists, tmp_path):
    copy = tmp_path / "ota.spice"
    text = (built_netlists / "ota.spice").read_text()
    copy.write_text(text.replace(".ends", "XBROKEN INP INN no_such_cell\n.ends"))
    with pytest.raises(OpError, match="ngspice failed"):
        ota_op.measure("tt", POINTS[0], copy, vcmi=ota.read_sizes().vcmi)


def test_trial_netlist_and_sizes(built_netlists, tmp_path, monkeypatch):
    sizes = dataclasses.replace(ota.read_sizes(), vcmi=0.25)
    copy = tmp_path / "trial" / "ota.spice"
    copy.parent.mkdir()
    copy.write_text((built_netlists / "ota.spice").read_text())

    def refuse(*arguments):
        raise AssertionError("the committed sizes file was read")

    monkeypatch.setattr(ota, "read_sizes", refuse)
    [found] = ota_op.measure_all(["tt"], sizes, copy, workers=1, points=POINTS[2:3])
    assert found.point == POINTS[2]
    assert (found.nodes["inp"] + found.nodes["inn"]) / 2 == pytest.approx(0.25, abs=1e-6)
    assert found.nodes["outp"] - found.nodes["outn"] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("workers", [0, -1])
def test_no_worker_fails(built_netlists, workers):
    with pytest.raises(OpError, match="at least one"):
        ota_op.measure_all(["tt"], ota.read_sizes(), built_netlists / "ota.spice", workers)


# JUDGE

def measurement(margins=None, tail=DESIGN, output_cm=ota.VCM, point=POINTS[0], difference_error=0.0):
    """Pfet-signed values as ngspice prints them, each device at its margin above Vdsat, and the outputs
    about output_cm with the point's difference plus difference_error."""
    margins = {TAIL: 0.2, "XMINP": 0.3} if margins is None else margins
    devices = {name: DeviceOp(name, -(VDSAT + margin), -VDSAT, -tail if name == TAIL else -tail / 2, 3e-4)
               for name, margin in margins.items()}
    half = (point.difference + difference_error) / 2
    nodes = {"outp": output_cm + half, "outn": output_cm - half, "vcmc": 0.6, "inp": 0.236, "inn": 0.236}
    return Measurement("tt", point, devices, nodes)


def test_nominal_case_passes():
    verdict = ota_op.judge(measurement(), DESIGN)
    assert verdict.passed, verdict.failures


@pytest.mark.parametrize("margin, passed", [(0.0499, False), (0.0501, True)])
def test_margin_bound(margin, passed):
    verdict = ota_op.judge(measurement({TAIL: 0.2, "XMINP": margin}), DESIGN)
    assert verdict.passed is passed, verdict.failures
    assert verdict.least == ("XMINP", pytest.approx(margin))


@pytest.mark.parametrize("error, passed", [(0.101, False), (0.099, True), (-0.101, False), (-0.099, True)])
def test_tail_bound(error, passed):
    verdict = ota_op.judge(measurement(tail=DESIGN * (1 + error)), DESIGN)
    assert verdict.passed is passed, verdict.failures
    assert verdict.tail_error == pytest.approx(error)


@pytest.mark.parametrize("margins", [{TAIL: 0.12, "XMINP": 0.31, "XMSRCP": 0.08},
                                     {"XMSRCP": 0.08, "XMINP": 0.31, TAIL: 0.12}], ids=["last", "first"])
def test_least_margin_picked(margins):
    assert ota_op.judge(measurement(margins), DESIGN).least == ("XMSRCP", pytest.approx(0.08))
    assert ota_op.least_margin(measurement(margins).devices)[0] == "XMSRCP"


def test_output_common_mode_off_fails():
    verdict = ota_op.judge(measurement(output_cm=ota.VCM + 2e-3), DESIGN)
    assert not verdict.passed and "common mode" in verdict.failures[0]


@pytest.mark.parametrize("point", POINTS[2:], ids=POINT_IDS[2:])
@pytest.mark.parametrize("error, passed", [(1.1e-3, False), (-1.1e-3, False), (0.99e-3, True), (-0.99e-3, True)])
def test_output_difference_bound(point, error, passed):
    verdict = ota_op.judge(measurement(point=point, difference_error=error), DESIGN)
    assert verdict.passed is passed, verdict.failures
    assert verdict.output_difference == pytest.approx(point.difference + error)
    assert verdict.output_cm == pytest.approx(ota.VCM)
    if not passed:
        assert verdict.failures == (f"{point.name}: output difference {point.difference + error:+.4f} V "
                                    f"against {point.difference:+.4f} V",)


def test_failure_names_the_point():
    verdict = ota_op.judge(measurement({TAIL: 0.2, "XMPCN": 0.03}, point=POINTS[2]), DESIGN)
    assert verdict.failures == ("out 0.65/1.15: XMPCN margin 30.0 mV",)


# PARSER

NAMES = [TAIL, "XMINP"]
GOOD = """Circuit: * ota operating point at tt
Note: Starting true gmin stepping
otaop device XMTAIL 0.687 0.0826 2.92E-05 2.31E-04
otaop device XMINP 0.742 0.0611 1.46E-05 3.02E-04
otaop node outp 0.9
otaop node outn 0.9
otaop node vcmc 0.614
otaop node inp 0.235885
otaop node inn 0.236115
otaop end
ngspice-45 done
"""


def test_parser_reads_every_value():
    found = ota_op.parse(GOOD, NAMES, "tt", POINTS[2])
    assert found.devices[TAIL] == DeviceOp(TAIL, 0.687, 0.0826, 2.92e-5, 2.31e-4)
    assert found.nodes == {"outp": 0.9, "outn": 0.9, "vcmc": 0.614, "inp": 0.235885, "inn": 0.236115}
    assert found.point == POINTS[2]


GARBLED = {
    "device_missing": lambda text: text.replace("otaop device XMINP 0.742 0.0611 1.46E-05 3.02E-04\n", ""),
    "gm_missing": lambda text: text.replace(" 1.46E-05 3.02E-04", " 1.46E-05"),
    "node_missing": lambda text: text.replace("otaop node vcmc 0.614\n", ""),
    "value_missing": lambda text: text.replace(" 0.0611 ", " "),
    "not_a_number": lambda text: text.replace("0.0611", "0.06l1"),
    "nan": lambda text: text.replace("0.0611", "nan"),
    "unknown_device": lambda text: text.replace("otaop end", "otaop device XMFOO 0.5 0.1 1e-06 1e-05\notaop end"),
    "unknown_line": lambda text: text.replace("otaop end", "otaop vds_xmtail 0.687\notaop end"),
    "doubled": lambda text: text.replace("otaop node outp 0.9\n", "otaop node outp 0.9\notaop node outp 0.9\n"),
    "truncated": lambda text: text[:text.index("otaop node outn")],
    "no_end": lambda text: text.replace("otaop end\n", ""),
    "empty": lambda text: "",
    "input_missing": lambda text: text.replace("otaop node inn 0.236115\n", ""),
    "input_garbled": lambda text: text.replace("otaop node inp 0.235885", "otaop node inp 0.2358.85"),
    "input_cut": lambda text: text.replace("otaop node inp 0.235885", "otaop node inp"),
    "input_doubled": lambda text: text.replace("otaop node inn 0.236115\n",
                                               "otaop node inn 0.236115\notaop node inn 0.236115\n"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output_fails(case):
    with pytest.raises(OpError, match="tt at out 0.65/1.15"):
        ota_op.parse(GARBLED[case](GOOD), NAMES, "tt", POINTS[2])
