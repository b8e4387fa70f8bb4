import math

import pytest

from mirscap.model import mismatch
from mirscap.model.mismatch import KitError

DESIGN_CONSTANT_MV_UM = {"pfet": 5.9, "nfet": 3.4}
RECORDED_PAIR_SIGMA_MV = 1.16    # 100/0.5 um pfet pair, 40-sample Monte Carlo recorded with the design constants


# KIT CONSTANTS AGAINST THE DESIGN VALUES

@pytest.mark.parametrize("device, kit_value", [("pfet", 5.856), ("nfet", 3.356)])
def test_matching_constants_are_the_design_values(device, kit_value):
    constant = mismatch.matching_constant(device)
    assert constant == pytest.approx(kit_value)
    assert constant == pytest.approx(DESIGN_CONSTANT_MV_UM[device], rel=0.015)


def test_ota_pair_against_a_hand_calculation():
    # 20 fingers of 5 x 0.5 um each side, the pfet's 5.856 mV um over each finger's area
    finger = 5.856 / math.sqrt(5 * 0.5)
    hand = math.sqrt(2) * finger / math.sqrt(20)
    assert hand == pytest.approx(1.17120, abs=1e-5)
    estimate = mismatch.pair_offset("pfet", 100, 0.5, 20)
    assert estimate.finger_sigma_mv == pytest.approx(finger, rel=1e-9)
    assert estimate.pair_sigma_mv == pytest.approx(hand, rel=1e-9)
    assert estimate.constant_mv_um == pytest.approx(5.856, rel=1e-9)


def test_ota_pair_against_the_recorded_monte_carlo():
    # one standard error of a 40-sample sigma is 1 / sqrt(78), about 11 %
    estimate = mismatch.pair_offset("pfet", 100, 0.5, 20).pair_sigma_mv
    assert estimate == pytest.approx(RECORDED_PAIR_SIGMA_MV, rel=0.11)


def test_nfet_carries_the_kits_size_factor():
    hand = 3.356e-3 * (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 5 + 0.965) * (0.001 * 56 / 2.5 + 0.999) / math.sqrt(2.5)
    assert mismatch.vth_sigma("nfet", 5, 0.5) == pytest.approx(hand, rel=1e-9)
    assert mismatch.vth_sigma("nfet", 5, 0.5) > 3.356e-3 / math.sqrt(2.5)


def test_pfet_fingers_add_as_one_device():
    whole = mismatch.pair_offset("pfet", 100, 0.5, 1).pair_sigma_mv
    assert mismatch.pair_offset("pfet", 100, 0.5, 20).pair_sigma_mv == pytest.approx(whole, rel=1e-9)
    assert mismatch.pair_offset("pfet", 400, 0.5, 20).pair_sigma_mv == pytest.approx(whole / 2, rel=1e-9)


def test_narrow_nfet_fingers_read_higher_than_one_wide_device():
    many = mismatch.pair_offset("nfet", 20, 0.5, 8).pair_sigma_mv
    one = mismatch.pair_offset("nfet", 20, 0.5, 1).pair_sigma_mv
    assert many > one


# ARGUMENTS

@pytest.mark.parametrize("arguments, message", [
    (("pfet", 0, 0.5, 20), "width"),
    (("pfet", -100, 0.5, 20), "width"),
    (("pfet", math.nan, 0.5, 20), "width"),
    (("pfet", "100", 0.5, 20), "width"),
    (("pfet", True, 0.5, 20), "width"),
    (("pfet", 100, math.inf, 20), "length"),
    (("pfet", 100, 0, 20), "length"),
    (("pfet", 100, 0.5, 0), "finger count"),
    (("pfet", 100, 0.5, 2.0), "finger count"),
    (("pfet", 100, 0.5, True), "finger count"),
    (("xfet", 100, 0.5, 20), "unknown device"),
])
def test_bad_size_fails(arguments, message):
    with pytest.raises(KitError, match=message):
        mismatch.pair_offset(*arguments)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        mismatch.pair_offset("pfet", 100, 0.5, 20, kit="nokit")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="no sky130A kit"):
        mismatch.vth_sigma("pfet", 5, 0.5, pdk_root=tmp_path)


@pytest.mark.parametrize("cell, size", [
    ("diff_pair_pfet_w100_l0p5_f20", ("pfet", 100.0, 0.5, 20)),
    ("diff_pair_nfet_w2_l0p15_f2", ("nfet", 2.0, 0.15, 2)),
])
def test_cell_names(cell, size):
    assert mismatch.cell_size(cell) == size


@pytest.mark.parametrize("cell", ["diff_pair_pfet_w100_l0p5", "current_mirror_nfet_r4_w5_l2", "diff_pair_xfet_w1_l1_f2",
                                  "diff_pair_pfet_w1.5_l1_f2", "", None])
def test_other_cell_names_fail(cell):
    with pytest.raises(KitError, match="not a diff_pair"):
        mismatch.cell_size(cell)


# KIT FILES THAT THE ESTIMATE CANNOT READ

GLOBAL = """\
.option scale=1.0u
.param
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_vth0_sky130_fd_pr__pfet_01v8_mc = 0
"""
CORNER = ".param sw_vth0_sky130_fd_pr__pfet_01v8 = {0.0+corner_factor*0.0}\n"
DRAWN = "sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
DEVICE = """\
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)+DRAWN}
.model pshort_model.1 pmos
+ level = 54 vth0 = -1.0
.ends sky130_fd_pr__pfet_01v8
"""


def small_kit(tmp_path, global_text=GLOBAL, corner_text=CORNER, device_text=DEVICE):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name, text in (("models_global.spice", global_text), ("parameters_fet_tt.spice", corner_text),
                       ("models_fet.spice", device_text)):
        if text is not None:
            (folder / name).write_text(text.replace("DRAWN", DRAWN))
    return tmp_path


def test_small_kit_gives_the_pelgrom_figure(tmp_path):
    root = small_kit(tmp_path)
    assert mismatch.vth_sigma("pfet", 5, 0.5, pdk_root=root) == pytest.approx(5.856e-3 / math.sqrt(2.5))
    assert mismatch.pair_offset("pfet", 100, 0.5, 20, pdk_root=root).pair_sigma_mv == pytest.approx(1.1712)


@pytest.mark.parametrize("change, message", [
    (dict(global_text=None), "cannot read"),
    (dict(corner_text=None), "cannot read"),
    (dict(device_text=None), "cannot read"),
    (dict(global_text=GLOBAL.replace("+ sw_mm_vth0", "+ sw_mm_vt0")), "sw_mm_vth0_sky130_fd_pr__pfet_01v8 is not given"),
    (dict(global_text=GLOBAL.replace("5.856e-03", "5.856e-0x3")), "cannot parse"),
    (dict(global_text=GLOBAL.replace("5.856e-03", "{5.856e-03*1e308*1e308}")), "not finite"),
    (dict(global_text=GLOBAL + ".param sw_vth0_sky130_fd_pr__pfet_01v8_mc = 0.01\n"), "given twice"),
    (dict(device_text=DEVICE.replace("* + deltox", "+ deltox")), "also draws mismatch on deltox"),
    (dict(device_text=DEVICE.replace("+ level = 54", "+ level = 54 u0 = {0.01*(1+AGAUSS(0,0.01,1))}")),
     "also draws mismatch on u0"),
    (dict(device_text=DEVICE.replace("DRAWN", DRAWN.replace("AGAUSS(0,", "AGAUSS(0.1,"))), "not a zero-mean draw"),
    (dict(device_text=DEVICE.replace("DRAWN", DRAWN.replace("AGAUSS(0,1.0,1)", "1.0"))), "draws no mismatch"),
    (dict(device_text=DEVICE.replace("DRAWN", f"({DRAWN})**2")), "does not enter linearly"),
    (dict(device_text=DEVICE.replace("delvto", "delvt0")), "has no delvto"),
    (dict(device_text=DEVICE.replace("DRAWN", DRAWN + "*unknown_name")), "unknown_name is not given"),
    (dict(device_text=DEVICE.replace("DRAWN", DRAWN.replace("sqrt(l*w*mult)", "__import__('os')"))),
     "outside the arithmetic"),
    (dict(device_text=DEVICE.replace(".subckt  sky130_fd_pr__pfet_01v8", ".subckt  other")), "no .subckt"),
    (dict(device_text=DEVICE.replace(".ends sky130_fd_pr__pfet_01v8\n", "")), "no .ends"),
])
def test_unreadable_kit_fails(tmp_path, change, message):
    root = small_kit(tmp_path, **change)
    with pytest.raises(KitError, match=message):
        mismatch.vth_sigma("pfet", 5, 0.5, pdk_root=root)


# EXPRESSIONS

@pytest.mark.parametrize("expression, value", [
    ("{1.0u*2}", 2e-6),
    ("'3meg/1k'", 3e3),
    ("2**3", 8.0),
    ("sqrt(l*w)", 2.0),
    ("max(l, w)+abs(-1)", 5.0),
])
def test_expressions(expression, value):
    names = {"l": 1.0, "w": 4.0}
    assert mismatch.evaluate(expression, names.__getitem__, "case") == pytest.approx(value)


@pytest.mark.parametrize("expression, message", [
    ("1/0", "has no value"),
    ("sqrt(-1)", "has no value"),
    ("open('x')", "outside the arithmetic"),
    ("l.real", "outside the arithmetic"),
    ("1 +", "cannot parse"),
    ("2x", "cannot parse"),
])
def test_bad_expressions_fail(expression, message):
    with pytest.raises(KitError, match=message):
        mismatch.evaluate(expression, {"l": 1.0}.__getitem__, "case")


def test_unset_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        mismatch.kit_root()
