import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import optuna
import pytest

from mirscap.model import ota, ota_op
from mirscap.sizing import centre as centre_module
from mirscap.sizing import compare, report, runs
from mirscap.sizing import study as sizing
from mirscap.sizing.compare import CompareError
from mirscap.sizing.runs import RunError
from mirscap.sizing.study import TARGETS, Record

CASES = runs.ROOT / "tests" / "cases"


# CONSTRAINTS

def met_figures():
    """Worst figures that meet every target with room."""
    return {"dc_gain_db": (72.0, "sf_cold"), "phase_margin_deg": (75.0, "ff_cold"), "ota_settling_ns": (100.0, "ss_hot"),
            "current_ua": (70.0, "ff_hot"), "cm_error_mv": (3.0, "ss_hot"), "saturation_margin_mv": (80.0, "sf_hot"),
            "tail_error": (0.05, "ff_hot"), "hold_error_mv": (0.2, "tt"), "offset_mv": (3.1, "tt"),
            "noise_uvrms": (7.5, "fs_hot"), "sink_over_tail": (1.05, "ff_hot")}


def test_figures_with_room_are_feasible():
    assert sizing.feasible(sizing.constraints(met_figures()))


@pytest.mark.parametrize("name", list(TARGETS))
def test_a_trial_just_past_each_target_is_infeasible(name):
    sense, bound = TARGETS[name]
    figures = met_figures()
    step = 1e-3 * abs(bound)
    figures[name] = (bound - step if sense == "min" else bound + step, "tt")
    values = sizing.constraints(figures)
    assert not sizing.feasible(values)
    assert values[list(TARGETS).index(name)] > 0
    figures[name] = (bound + step if sense == "min" else bound - step, "tt")
    assert sizing.feasible(sizing.constraints(figures))


def test_worst_corner_is_picked_by_sense_in_both_orders():
    for order in ((("tt", 71.0), ("sf_cold", 69.0)), (("sf_cold", 69.0), ("tt", 71.0))):
        found = {corner: {"dc_gain_db": value, "ota_settling_ns": value + 30.0} for corner, value in order}
        picked = sizing.worst_figures(found)
        assert picked["dc_gain_db"] == (69.0, "sf_cold")
        assert picked["ota_settling_ns"] == (101.0, "tt")


def test_operating_points_keep_the_least_margin_and_largest_errors():
    points = [runs.OpResult("tt", 120.0, "XMSRCP", 0.02, 0.1, (), 3.2, 0.98),
              runs.OpResult("tt", 60.0, "XMSINKP", -0.04, 0.3, (), 2.9, 1.2)]
    for ordered in (points, points[::-1]):
        entry = sizing.corner_figures({}, ordered)["tt"]
        assert entry["saturation_margin_mv"] == 60.0
        assert entry["sink_over_tail"] == 0.98
        assert entry["offset_mv"] == 3.2
        assert entry["tail_error"] == 0.04
        assert entry["hold_error_mv"] == 0.3


def test_a_stage_that_did_not_run_reads_zero_only():
    figures = met_figures()
    for name in sizing.SECOND:
        del figures[name]
    values = sizing.constraints(figures)
    assert all(values[list(TARGETS).index(name)] == 0.0 for name in sizing.SECOND)


# BEST PICK

def record(number, current, miss=0.0, complete=True):
    violations = [-0.1] * len(TARGETS)
    violations[0] = miss
    return Record(number, current, tuple(violations), complete)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_is_the_feasible_trial_of_least_current_in_both_orders(reverse):
    found = [record(3, 72.0), record(5, 70.5), record(7, 60.0, miss=0.01), record(9, 50.0, complete=False)]
    picked = sizing.best(found[::-1] if reverse else found)
    assert picked.number == 5


def test_equal_currents_go_to_the_lower_trial_number():
    assert sizing.best([record(8, 70.0), record(4, 70.0)]).number == 4
    assert sizing.best([record(4, 70.0), record(8, 70.0)]).number == 4


@pytest.mark.parametrize("reverse", [False, True])
def test_without_a_feasible_trial_the_least_miss_is_picked(reverse):
    found = [record(1, 60.0, miss=0.05), record(2, 80.0, miss=0.01)]
    assert sizing.best(found[::-1] if reverse else found).number == 2


def test_nothing_complete_picks_nothing():
    assert sizing.best([record(1, 60.0, complete=False)]) is None
    assert sizing.best([]) is None


# SEARCH SPACE

def test_the_hand_point_lies_inside_the_search_space():
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    params = sizing.hand_params(hand, 4.7)
    sizes, trim = sizing.sizes_of(params, hand)
    assert sizes == hand
    assert sizing.replica_width(sizes, trim) == pytest.approx(4.7, abs=0.02)
    for name, _, choices in ota.SEARCH_DEVICES:
        low, high = sizing.finger_range(name, getattr(hand, name).fingers)
        assert low <= params[f"{name}_fingers"] <= high
        if choices:
            assert params[f"{name}_length"] in choices


def test_replica_cascode_follows_the_nfet_cascode_current_density():
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    # 25 um of cascode carries one source of 32 units, the replica's cascode 3 of them
    assert sizing.replica_cascode_width(hand) == pytest.approx(25 * 3 / 32, abs=0.01)


def test_long_sink_starts_lie_inside_the_search_space():
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    starts = sizing.long_sink_starts(hand, 4.7)
    assert [params["sink_length"] for params in starts] == list(sizing.LONG_SINKS)
    choices = next(entry[2] for entry in ota.SEARCH_DEVICES if entry[0] == "sink")
    for params in starts:
        sizes, _ = sizing.sizes_of(params, hand)
        assert sizes.sink.length in choices
        assert sizes.sink.fingers == sizing.finger_range("sink", hand.sink.fingers)[1]
        assert replace(sizes, sink=hand.sink) == hand


def test_replica_follows_the_sink_current_density():
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    # 85 um of sink carries 63/2 + 32 source units, the replica 3 of them
    assert sizing.replica_width(hand, 1.0) == pytest.approx(85 * 3 / 63.5, abs=0.01)


# BENCH OUTPUT

GOOD_LOOP = """dc_gain_db = 66.8777
probe_1mhz_db       =  2.517096e+01
dm_phase_margin_deg = 79.3266
phase_margin_deg = 79.3266
cm_phase_margin_deg = 89.4489
unity_gain_mhz = 12.0315
op_current_ua = 73.1
"""


def test_bench_output_is_read():
    found = runs.parse(GOOD_LOOP, "loop", "loop_tt")
    assert found["dc_gain_db"] == [66.8777]
    assert found["cm_phase_margin_deg"] == [89.4489]


@pytest.mark.parametrize("garbled", ["dc_gain_db = 66.8x77", "dc_gain_db = nan", "dc_gain_db = inf"])
def test_garbled_bench_output_fails_the_trial(garbled):
    with pytest.raises(RunError, match="dc_gain_db"):
        runs.parse(GOOD_LOOP.replace("dc_gain_db = 66.8777", garbled), "loop", "loop_tt")


@pytest.mark.parametrize("output", ["noise_uvrms = 7.1x\n", "noise_uvrms = \n", "noise_1k_nv = 80\n", ""])
def test_garbled_or_missing_noise_fails_the_trial(output):
    with pytest.raises(RunError, match="noise_uvrms|lacks"):
        runs.parse(output, "ota_noise", "ota_noise_tt")


def test_missing_figure_fails_the_trial():
    with pytest.raises(RunError, match="lacks unity_gain_mhz"):
        runs.parse(GOOD_LOOP.replace("unity_gain_mhz = 12.0315\n", ""), "loop", "loop_tt")


def test_a_failed_run_fails_the_trial(tmp_path):
    corner = runs.corner_table.corner("tt")
    broken = {"ota": tmp_path / "ota.spice", "cmfb": tmp_path / "cmfb.spice"}
    with pytest.raises(RunError, match="netlist is missing"):
        runs.run_bench("loop", corner, broken, tmp_path / "ota_bias.spice", tmp_path)


def test_a_failed_trial_is_never_the_best(tmp_path):
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=1))

    def objective(trial):
        if trial.number == 0:
            runs.parse(GOOD_LOOP.replace("66.8777", "garbled"), "loop", "loop_tt")
        trial.set_user_attr("constraints", [-0.1] * len(TARGETS))
        trial.set_user_attr("complete", True)
        return 70.0 + trial.number

    study.optimize(objective, n_trials=3, catch=(RunError,))
    assert study.trials[0].state == optuna.trial.TrialState.FAIL
    assert sizing.best(sizing.records(study)).number == 1


# PARETO FRONT

def test_front_keeps_points_not_bettered_in_both():
    points = [(1, 70.0, 5.0), (2, 72.0, 10.0), (3, 73.0, 8.0), (4, 69.0, -2.0)]
    for ordered in (points, points[::-1]):
        assert [point[0] for point in report.front(ordered)] == [4, 1, 2]


def test_noise_front_keeps_less_current_and_less_noise():
    points = [(1, 70.0, 9.0), (2, 72.0, 7.0), (3, 73.0, 8.0), (4, 69.0, 12.0)]
    for ordered in (points, points[::-1]):
        assert [point[0] for point in report.front(ordered, larger=False)] == [4, 1, 2]


# COMPARISON WITH THE SIGN-OFF RUN

def chosen_text(current="73.15"):
    lines = ["# generated by a test", "corner,figure,value"]
    for corner in compare.CORNERS:
        lines += [f"{corner},dc_gain_db,66.88", f"{corner},phase_margin_deg,79.33", f"{corner},unity_gain_mhz,12.03",
                  f"{corner},current_ua,{current}", f"{corner},ota_settling_ns,76.57", f"{corner},noise_uvrms,18.28",
                  f"{corner},slew_up_v_us,9.0", f"{corner},slew_down_v_us,7.7"]
    return "\n".join(lines) + "\n"


def values_text(current="73.15"):
    lines = ["row,where,value,unit,netlist"]
    for corner in compare.CORNERS:
        lines += [f"dc_gain,{corner},66.88,dB,schematic", f"phase_margin,{corner},79.33,deg,schematic",
                  f"ota_unity_gain,{corner},12.03,MHz,schematic", f"ota_current,{corner},{current},uA,schematic",
                  f"ota_settling,{corner},76.57,ns,schematic", f"ota_noise,{corner},18.28,uV,schematic"]
    return "\n".join(lines) + "\n"


def test_same_figures_agree(tmp_path):
    (tmp_path / "chosen.csv").write_text(chosen_text())
    (tmp_path / "values.csv").write_text(values_text())
    lines = compare.compare(compare.read_chosen(tmp_path / "chosen.csv"), compare.read_values(tmp_path / "values.csv"))
    assert len(lines) == len(compare.CORNERS) * len(compare.ROWS)
    assert all(line[-1] for line in lines)


@pytest.mark.parametrize("study, signed, passed", [("73.88", "73.15", True), ("73.89", "73.15", False),
                                                   ("72.42", "73.15", True), ("72.41", "73.15", False)])
def test_a_figure_just_past_one_percent_fails(tmp_path, study, signed, passed):
    (tmp_path / "chosen.csv").write_text(chosen_text(study))
    (tmp_path / "values.csv").write_text(values_text(signed))
    lines = compare.compare(compare.read_chosen(tmp_path / "chosen.csv"), compare.read_values(tmp_path / "values.csv"))
    current = [line for line in lines if line[1] == "current_ua"]
    assert all(line[-1] is passed for line in current)


@pytest.mark.parametrize("order", [("79.33", "96.3"), ("96.3", "79.33")])
def test_a_row_printed_twice_gives_its_worst_in_both_orders(tmp_path, order):
    text = values_text().replace("phase_margin,tt,79.33,deg,schematic",
                                 f"phase_margin,tt,{order[0]},deg,schematic\nphase_margin,tt,{order[1]},deg,schematic")
    text = text.replace("ota_current,tt,73.15,uA,schematic", "ota_current,tt,73.15,uA,schematic\nota_current,tt,70.0,uA,schematic")
    (tmp_path / "values.csv").write_text(text)
    values = compare.read_values(tmp_path / "values.csv")
    assert values["tt"]["phase_margin"] == 79.33
    assert values["tt"]["ota_current"] == 73.15


def test_a_missing_sign_off_figure_fails(tmp_path):
    (tmp_path / "chosen.csv").write_text(chosen_text())
    (tmp_path / "values.csv").write_text(values_text().replace("ota_settling,tt,76.57,ns,schematic\n", ""))
    with pytest.raises(CompareError, match="no ota_settling at tt"):
        compare.compare(compare.read_chosen(tmp_path / "chosen.csv"), compare.read_values(tmp_path / "values.csv"))


@pytest.mark.parametrize("text", ["corner,figure\ntt,dc_gain_db\n", "corner,figure,value\ntt,dc_gain_db,6x\n",
                                  "corner,figure,value\ntt,dc_gain_db\n", ""])
def test_a_garbled_study_record_fails(tmp_path, text):
    (tmp_path / "chosen.csv").write_text(text)
    with pytest.raises(CompareError):
        compare.read_chosen(tmp_path / "chosen.csv")


def test_compare_fails_on_a_missing_file(tmp_path):
    assert compare.main([str(tmp_path / "chosen.csv"), str(tmp_path / "values.csv")]) == 1


# HAND CALCULATION OF THE SETTLING FIGURE

def test_hand_settling_of_a_linear_step():
    # 8 ns of P3, then 0.05 V a side inside the linear edge, settled to 0.2 mV with tau = 1/(2 pi 12 MHz)
    tau = 1 / (2 * math.pi * 12e6)
    assert compare.hand_settling(8.0, 12.0) == pytest.approx(8e-9 + tau * math.log(0.05 / 0.2e-3), rel=1e-9)


def test_hand_settling_slews_beyond_the_edge():
    # 1 V/us and 12 MHz give an edge of 13.3 mV, so 36.7 mV of the 50 mV are slewed at 1 V/us
    omega = 2 * math.pi * 12e6
    edge = 1e6 / omega
    expected = 8e-9 + (0.05 - edge) / 1e6 + math.log(edge / 0.2e-3) / omega
    assert compare.hand_settling(1.0, 12.0) == pytest.approx(expected, rel=1e-9)
    assert compare.hand_settling(1.0, 12.0) > compare.hand_settling(8.0, 12.0)


@pytest.mark.parametrize("slew, unity", [(0.0, 12.0), (8.0, -1.0)])
def test_hand_settling_needs_positive_figures(slew, unity):
    with pytest.raises(CompareError):
        compare.hand_settling(slew, unity)


# SIZES FILE OF A TRIAL

def test_trial_sizes_keep_the_cmfb_table_and_take_the_replica(tmp_path):
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    path, bias = runs.write_trial_files(hand, {"replica_width": 5.25, "replica_cascode_width": 2.5}, tmp_path, "a test")
    data = ota.corner_table.read_toml(path, "the sizes", ValueError)
    committed = ota.corner_table.read_toml(ota.SIZES_FILE, "the sizes", ValueError)["cmfb"]
    assert data["cmfb"] == {**committed, "replica_width": 5.25, "replica_cascode_width": 2.5}
    assert ota.read_sizes(path) == hand
    assert f"vcmi={hand.vcmi:.4g}" in bias.read_text()


def test_chosen_sizes_file_names_its_command_and_seed_first(tmp_path):
    path = tmp_path / "ota_sizes.toml"
    path.write_text(ota.SIZES_FILE.read_text())
    header = "# generated by make size TRIALS=9 SEED=4 (python -m mirscap.sizing.study, optuna TPE, seed 4): trial 3 of 9"
    ota.write_sizes(ota.read_sizes(ota.HAND_SIZES_FILE), path, "make size TRIALS=9 SEED=4",
                    updates={"cmfb": {"replica_width": 4.9}}, header=header)
    assert path.read_text().splitlines()[0] == header
    assert ota.corner_table.read_toml(path, "the sizes", ValueError)["cmfb"]["replica_width"] == 4.9


def test_a_trial_netlists_its_own_sizes(tmp_path):
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    narrower = replace(hand, pair=ota.Device("pfet", hand.pair.fingers - 7, hand.pair.length))
    path, _ = runs.write_trial_files(narrower, {"replica_width": 3.33}, tmp_path, "a test")
    netlists = runs.netlist(path, tmp_path)
    _, instances = ota_op.read_netlist(netlists["ota"])
    params = {instance.name: instance.params for instance in instances}
    assert float(params["XMINP"]["m"]) == hand.pair.fingers - 7
    assert float(params["XMREP"]["w"]) == 3.33
    ota_op.check_sizes(instances, narrower, netlists["ota"])


def test_a_sizes_file_that_xschem_cannot_read_fails_the_trial(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(ota.SIZES_FILE.read_text().replace("[device.pair]", "[device.pair"))
    with pytest.raises(RunError):
        runs.netlist(path, tmp_path)


# STAGES

class FakeRuns:
    """runs without xschem or ngspice: a first stage of the given DC gain and a second stage that meets
    every target, with the stages that ran listed."""

    def __init__(self, gain):
        self.gain = gain
        self.ran = []

    def stage(self, benches, names, netlists, bias, folder, workers, sizes=None, op=False):
        self.ran.append(tuple(benches))
        if op:
            loop = {"dc_gain_db": [self.gain], "dm_phase_margin_deg": [80.0], "cm_phase_margin_deg": [85.0],
                    "unity_gain_mhz": [12.0], "op_current_ua": [60.0]}
            return {"loop": {"tt": loop}}, [runs.OpResult("tt", 100.0, "XMSRCP", 0.02, 0.001, (), 3.0, 1.05)]
        return {"cmfb": {"tt": {"current_ua": [60.0], "cm_error_mv": [1.0], "cm_error_p1_mv": [-2.0],
                                "slew_up_v_us": [9.0], "slew_down_v_us": [8.0]}},
                "step": {"tt": {"ota_settling_ns": [90.0, 91.0], "slew_up_v_us": [9.0], "slew_down_v_us": [8.0],
                                "slew_up_ns": [4.0], "slew_down_ns": [4.0]}},
                "ota_noise": {"tt": {"noise_uvrms": [7.0]}}}, []


def fake(monkeypatch, tmp_path, gain):
    faked = FakeRuns(gain)
    monkeypatch.setattr(runs, "write_trial_files", lambda *arguments: (tmp_path / "s.toml", tmp_path / "b.spice"))
    monkeypatch.setattr(runs, "netlist", lambda *arguments: {})
    monkeypatch.setattr(runs, "stage", faked.stage)
    return faked


def test_a_first_stage_that_meets_its_targets_runs_the_second(monkeypatch, tmp_path):
    faked = fake(monkeypatch, tmp_path, 70.0)
    found, complete = sizing.evaluate(ota.read_sizes(ota.HAND_SIZES_FILE), 1.1, tmp_path, ["tt"], 1, bound=0.0)
    assert complete and len(faked.ran) == 2
    assert found["tt"]["ota_settling_ns"] == 91.0
    assert sizing.feasible(sizing.constraints(sizing.worst_figures(found)))


@pytest.mark.parametrize("bound, complete", [(0.09, False), (0.11, True)])
def test_a_first_stage_past_the_bound_stops(monkeypatch, tmp_path, bound, complete):
    # 63 dB misses 70 dB by 0.1 of the bound
    faked = fake(monkeypatch, tmp_path, 63.0)
    _, ran_whole = sizing.evaluate(ota.read_sizes(ota.HAND_SIZES_FILE), 1.1, tmp_path, ["tt"], 1, bound=bound)
    assert ran_whole is complete
    assert len(faked.ran) == (2 if complete else 1)


def test_summed_miss_counts_only_misses():
    assert sizing.missed([-0.2, 0.05, 0.0, 0.1]) == pytest.approx(0.15)
    assert sizing.missed([-0.2, -0.1]) == 0.0


def test_a_trial_run_starts_ngspice_as_signoff_does(monkeypatch, tmp_path):
    seen = {}

    def run(deck, folder, label, timeout):
        seen["init"] = (Path(folder) / ".spiceinit").read_text()
        return GOOD_LOOP

    monkeypatch.setattr(runs.tables, "run", run)
    monkeypatch.setattr(runs, "bench_deck", lambda *arguments: "* deck\n")
    runs.run_bench("loop", runs.corner_table.corner("tt"), {}, tmp_path / "b.spice", tmp_path)
    assert "set ngbehavior=hsa" in seen["init"].splitlines()
    assert "set num_threads=1" in seen["init"].splitlines()


# OFFSET ESTIMATE

def test_offset_estimate_agrees_with_the_hand_model(built_netlists):
    # The same Pelgrom sum on the simulated gm at VCMI - 0.1 V, against the model's own operating point at VCMI.
    sizes = ota.read_sizes()
    result = runs.run_op("tt", ota_op.POINTS[0], sizes, built_netlists / "ota.spice")
    assert result.offset_mv == pytest.approx(ota.evaluate(sizes, "tt").offset_mv[0], rel=0.02)


def test_offset_estimate_weighs_each_group_by_its_gm():
    sizes = ota.read_sizes(ota.HAND_SIZES_FILE)
    gm = {"XMINP": 3e-4, "XMINN": 3e-4, "XMSINKP": 6e-4, "XMSINKN": 6e-4, "XMSRCP": 1.5e-4, "XMSRCN": 1.5e-4}
    devices = {name: ota_op.DeviceOp(name, 0.5, 0.1, 1e-5, value) for name, value in gm.items()}
    expected = 0.0
    for name, ratio in (("pair", 1.0), ("sink", 2.0), ("source", 0.5)):
        device = getattr(sizes, name)
        expected += 2 * (ota._vth_sigma(device.kind, device.length) / device.fingers ** 0.5 * ratio) ** 2
    assert runs.offset_mv(sizes, devices) == pytest.approx(3e3 * expected ** 0.5, rel=1e-12)
    doubled = {**devices, "XMSINKP": ota_op.DeviceOp("XMSINKP", 0.5, 0.1, 1e-5, 1.2e-3),
               "XMSINKN": ota_op.DeviceOp("XMSINKN", 0.5, 0.1, 1e-5, 1.2e-3)}
    assert runs.offset_mv(sizes, doubled) > runs.offset_mv(sizes, devices)


# TRIM CENTRING

def test_centre_is_the_middle_of_the_span():
    assert centre_module.centre([-4.0, 1.0, 2.0]) == -1.0
    assert centre_module.centre([2.0, 1.0, -4.0]) == -1.0
    with pytest.raises(sizing.StudyError):
        centre_module.centre([])


def test_secant_puts_the_centre_on_zero():
    # centre +3 mV at 1.10 and -2 mV at 1.15 crosses zero at 1.13
    assert centre_module.secant(1.10, 3.0, -2.0) == 1.13
    assert centre_module.secant(1.10, -2.0, 3.0) == 1.12


def test_secant_stays_on_the_grid_and_in_range():
    assert centre_module.secant(1.35, -1.0, -0.5) == sizing.TRIM_RANGE[1]
    assert centre_module.secant(1.02, 2.0, 3.0) == sizing.TRIM_RANGE[0]
    with pytest.raises(sizing.StudyError, match="moves no common-mode error"):
        centre_module.secant(1.10, 2.0, 2.0)


def test_candidates_leave_the_common_mode_error_out_in_both_orders():
    def trial(number, cm_miss, other_miss, current):
        values = [0.0] * len(TARGETS)
        values[centre_module.CM_INDEX] = cm_miss
        values[0] = other_miss
        return SimpleNamespace(number=number, value=current, state=SimpleNamespace(name="COMPLETE"),
                               user_attrs={"complete": True, "constraints": values})
    found = [trial(1, 0.9, 0.05, 70.0), trial(2, 0.0, 0.08, 60.0), trial(3, 0.2, 0.05, 65.0)]
    for ordered in (found, found[::-1]):
        assert [item.number for item in centre_module.ranked(ordered, 2)] == [3, 1]
