import pytest

from mirscap.model import corners, ota, ota_op
from mirscap.model.ota_op import LEVELS, TAIL, DeviceOp, Measurement, OpError

CORNERS = [corner.name for corner in corners.corners()]
LEVEL_IDS = ["vcmi_low", "vcmi_high"]
DESIGN = 28.64e-6      # A, any design value serves the judge's cases
VDSAT = 0.07           # V


# OPERATING POINT AT EVERY CORNER

@pytest.fixture(scope="module")
def verdicts(built_netlists):
    sizes = ota.read_sizes()
    design = ota_op.design_tail(sizes)
    measurements = ota_op.measure_all(CORNERS, sizes, built_netlists / "ota.spice")
    keys = [(corner, level) for corner in CORNERS for level in LEVELS]
    found = {key: ota_op.judge(measurement, design) for key, measurement in zip(keys, measurements)}
    print(f"\nOTA operating point, VCMI {sizes.vcmi:.3f} V, tail design {design * 1e6:.2f} uA")
    print(ota_op.table(found.values(), sizes.vcmi), end="")
    return found


@pytest.mark.parametrize("level", LEVELS, ids=LEVEL_IDS)
@pytest.mark.parametrize("corner", CORNERS)
def test_every_device_saturated_and_tail_on_design(verdicts, corner, level):
    verdict = verdicts[corner, level]
    assert verdict.corner == corner
    assert verdict.passed, f"{corner} at {verdict.summing:.3f} V: {'; '.join(verdict.failures)}"


def test_netlist_draws_the_sizes_file(built_netlists):
    _, instances = ota_op.read_netlist(built_netlists / "ota.spice")
    ota_op.check_sizes(instances, ota.read_sizes())
    assert {instance.name for instance in instances} == set(ota_op.SIZES)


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
        ota_op.measure("tt", ota.read_sizes().vcmi, copy)


# JUDGE

def measurement(margins=None, tail=DESIGN, output_cm=ota.VCM):
    """Pfet-signed values as ngspice prints them, each device at its margin above Vdsat."""
    margins = {TAIL: 0.2, "XMINP": 0.3} if margins is None else margins
    devices = {name: DeviceOp(name, -(VDSAT + margin), -VDSAT, -tail if name == TAIL else -tail / 2)
               for name, margin in margins.items()}
    return Measurement("tt", 0.236, devices, {"outp": output_cm, "outn": output_cm, "vcmc": 0.6})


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


# PARSER

NAMES = [TAIL, "XMINP"]
GOOD = """Circuit: * ota operating point at tt
Note: Starting true gmin stepping
otaop device XMTAIL 0.687 0.0826 2.92E-05
otaop device XMINP 0.742 0.0611 1.46E-05
otaop node outp 0.9
otaop node outn 0.9
otaop node vcmc 0.614
otaop end
ngspice-45 done
"""


def test_parser_reads_every_value():
    found = ota_op.parse(GOOD, NAMES, "tt", 0.236)
    assert found.devices[TAIL] == DeviceOp(TAIL, 0.687, 0.0826, 2.92e-5)
    assert found.nodes == {"outp": 0.9, "outn": 0.9, "vcmc": 0.614}


GARBLED = {
    "device_missing": lambda text: text.replace("otaop device XMINP 0.742 0.0611 1.46E-05\n", ""),
    "node_missing": lambda text: text.replace("otaop node vcmc 0.614\n", ""),
    "value_missing": lambda text: text.replace(" 0.0611 ", " "),
    "not_a_number": lambda text: text.replace("0.0611", "0.06l1"),
    "nan": lambda text: text.replace("0.0611", "nan"),
    "unknown_device": lambda text: text.replace("otaop end", "otaop device XMFOO 0.5 0.1 1e-06\notaop end"),
    "unknown_line": lambda text: text.replace("otaop end", "otaop vds_xmtail 0.687\notaop end"),
    "doubled": lambda text: text.replace("otaop node outp 0.9\n", "otaop node outp 0.9\notaop node outp 0.9\n"),
    "truncated": lambda text: text[:text.index("otaop node outn")],
    "no_end": lambda text: text.replace("otaop end\n", ""),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output_fails(case):
    with pytest.raises(OpError):
        ota_op.parse(GARBLED[case](GOOD), NAMES, "tt", 0.236)
