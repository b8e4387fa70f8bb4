"""Sizing of the OTA and its CMFB replica by an optuna study over the simulated benches at every corner."""

import argparse
import csv
import json
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from mirscap.model import ota
from mirscap.model.ota import Device, ModelError, Sizes
from mirscap.sizing import runs
from mirscap.sizing.runs import RunError

ROOT = runs.ROOT
BUILD = ROOT / "build" / "sizing"

# TARGETS
# The project's own bounds, well inside the locked rows (60 dB, 60 deg, 140 ns, 150 uA), each at every corner.
# Each sink carries at least the whole tail, the hand model's check that no cascode turns off while the pair
# is steered, with 1 % over the model's bound so that the model's own check holds at the chosen point.
# name: (sense, bound)
TARGETS = {
    "dc_gain_db": ("min", 70.0),
    "phase_margin_deg": ("min", 70.0),
    "ota_settling_ns": ("max", 110.0),
    "current_ua": ("max", 75.0),
    "cm_error_mv": ("max", 5.0),
    "saturation_margin_mv": ("min", 50.0),
    "tail_error": ("max", 0.10),
    "hold_error_mv": ("max", 1.0),
    "offset_mv": ("max", 3.5),
    "sink_over_tail": ("min", 1.01),
    "noise_uvrms": ("max", 8.0),
}
FIRST = ("dc_gain_db", "phase_margin_deg", "saturation_margin_mv", "tail_error", "hold_error_mv", "offset_mv",
         "sink_over_tail")
SECOND = ("ota_settling_ns", "current_ua", "cm_error_mv", "noise_uvrms")
RECORDED = ("unity_gain_mhz", "slew_up_v_us", "slew_down_v_us", "slew_up_ns", "slew_down_ns")

# SEARCH SPACE
# Every device's fingers run from half to twice the hand model's point, inside the hand model's own search
# range, and each length over the hand model's choices. The replica's width is the sink's at the sink's current
# density times a trim, which the switches' charge on VBIAS needs (doc/ota.md).
VCMI_SPAN = 0.06         # V about the hand model's VCMI
VCMI_STEP = 0.002
TRIM_RANGE = (1.0, 1.4)
TRIM_STEP = 0.01
STARTUP_TRIALS = 8
LONG_SINKS = (4.0, 6.0, 8.0, 10.0)   # um


class StudyError(ValueError):
    pass


def finger_range(name, fingers):
    low, high = next(entry[1] for entry in ota.SEARCH_DEVICES if entry[0] == name)
    return max(low, math.ceil(fingers / 2)), min(high, 2 * fingers)


def replica_width(sizes, trim):
    """The replica at the sink's current density: the sink carries half the tail and one source."""
    share = sizes.source_replica.fingers / (sizes.tail.fingers / 2 + sizes.source.fingers)
    return round(trim * sizes.sink.width * share, 2)


def replica_cascode_width(sizes):
    """The replica's cascode at the nfet cascode's current density: the cascode carries one source's current."""
    return round(sizes.ncascode.width * sizes.source_replica.fingers / sizes.source.fingers, 2)


def cmfb_sizes(sizes, trim):
    """The keys of the sizes file's cmfb table that follow a trial's sizes."""
    return {"replica_width": replica_width(sizes, trim), "replica_cascode_width": replica_cascode_width(sizes)}


def hand_trim(sizes, width):
    return round(width / replica_width(sizes, 1.0), 2)


def hand_params(sizes, width):
    """The hand model's point as the study's parameters, for the first trial."""
    params = {}
    for name, _, lengths in ota.SEARCH_DEVICES:
        device = getattr(sizes, name)
        params[f"{name}_fingers"] = device.fingers
        if lengths:
            params[f"{name}_length"] = device.length
    params["vcmi"] = round(sizes.vcmi / VCMI_STEP) * VCMI_STEP
    params["replica_trim"] = min(max(hand_trim(sizes, width), TRIM_RANGE[0]), TRIM_RANGE[1])
    return params


def long_sink_starts(hand, width):
    """The hand model's point with the sink at each long length and as many fingers as its range allows,
    which the noise budget points to (doc/ota_noise.md), enqueued after the hand model's own point."""
    starts = []
    for length in LONG_SINKS:
        params = hand_params(hand, width)
        params["sink_length"] = length
        params["sink_fingers"] = finger_range("sink", hand.sink.fingers)[1]
        starts.append(params)
    return starts


def suggest(trial, hand):
    """A trial's sizes and replica trim, inside the ranges that the hand model's point bounds."""
    fingers, lengths = {}, {}
    for name, _, choices in ota.SEARCH_DEVICES:
        low, high = finger_range(name, getattr(hand, name).fingers)
        fingers[name] = trial.suggest_int(f"{name}_fingers", low, high)
        if choices:
            lengths[name] = trial.suggest_categorical(f"{name}_length", list(choices))
    for name, owner in ota.SHARED.items():
        lengths[name] = lengths[owner]
    low = max(ota.VCMI_RANGE[0], hand.vcmi - VCMI_SPAN)
    high = min(ota.VCMI_RANGE[1], hand.vcmi + VCMI_SPAN)
    vcmi = trial.suggest_float("vcmi", round(low / VCMI_STEP) * VCMI_STEP, round(high / VCMI_STEP) * VCMI_STEP,
                               step=VCMI_STEP)
    trim = trial.suggest_float("replica_trim", *TRIM_RANGE, step=TRIM_STEP)
    devices = {name: Device(ota.KINDS[name], fingers[name], lengths[name]) for name in fingers}
    return Sizes(vcmi=round(vcmi, 3), **devices), trim


# FIGURES AND CONSTRAINTS

def worst(values, sense):
    return min(values) if sense == "min" else max(values)


def corner_figures(figures, points):
    """The judged figures at each corner, from the bench figures and the operating points."""
    found = {}
    for name, loop in figures.get("loop", {}).items():
        found.setdefault(name, {}).update({
            "dc_gain_db": loop["dc_gain_db"][0],
            "phase_margin_deg": min(loop["dm_phase_margin_deg"] + loop["cm_phase_margin_deg"]),
            "unity_gain_mhz": loop["unity_gain_mhz"][0],
            "op_current_ua": loop["op_current_ua"][0],
        })
    for name, cmfb in figures.get("cmfb", {}).items():
        found.setdefault(name, {}).update({
            "current_ua": cmfb["current_ua"][0],
            "cm_error_mv": max(abs(cmfb["cm_error_mv"][0]), abs(cmfb["cm_error_p1_mv"][0])),
        })
    for name, step in figures.get("step", {}).items():
        found.setdefault(name, {}).update({
            "ota_settling_ns": max(step["ota_settling_ns"]),
            **{key: step[key][0] for key in ("slew_up_v_us", "slew_down_v_us", "slew_up_ns", "slew_down_ns")},
        })
    for name, noise in figures.get("ota_noise", {}).items():
        found.setdefault(name, {})["noise_uvrms"] = noise["noise_uvrms"][0]
    for point in points:
        entry = found.setdefault(point.corner, {})
        entry["saturation_margin_mv"] = min(entry.get("saturation_margin_mv", math.inf), point.least_margin_mv)
        entry["tail_error"] = max(entry.get("tail_error", 0.0), abs(point.tail_error))
        entry["hold_error_mv"] = max(entry.get("hold_error_mv", 0.0), point.hold_error_mv)
        entry["offset_mv"] = max(entry.get("offset_mv", 0.0), point.offset_mv)
        entry["sink_over_tail"] = min(entry.get("sink_over_tail", math.inf), point.sink_over_tail)
    return found


def worst_figures(found):
    """Each figure's worst value over the corners and the corner that gives it."""
    names = sorted({key for entry in found.values() for key in entry})
    picked = {}
    for key in names:
        sense = TARGETS.get(key, ("max", None))[0] if key != "noise_uvrms" else "max"
        if key in ("unity_gain_mhz", "slew_up_v_us", "slew_down_v_us"):
            sense = "min"
        corners = [(entry[key], corner) for corner, entry in found.items() if key in entry]
        value = worst([value for value, _ in corners], sense)
        picked[key] = (value, next(corner for candidate, corner in corners if candidate == value))
    return picked


def violation(name, value):
    """How far a worst value misses its target, relative to the bound; zero or less where it holds."""
    sense, bound = TARGETS[name]
    miss = bound - value if sense == "min" else value - bound
    return miss / abs(bound)


def constraints(picked):
    """One value for every target, in TARGETS order. A target whose bench did not run reads zero, which is
    only ever read beside first-stage misses that already rule the trial out."""
    return [violation(name, picked[name][0]) if name in picked else 0.0 for name in TARGETS]


def feasible(values):
    return all(value <= 0 for value in values)


# BEST PICK

@dataclass(frozen=True)
class Record:
    number: int
    current_ua: float
    violations: tuple
    complete: bool       # every bench ran


def best(records):
    """The feasible record of least current, the lower trial number between equals. With no feasible record,
    the complete one of least summed violation. None when nothing completed."""
    good = [record for record in records if record.complete and feasible(record.violations)]
    if good:
        return min(good, key=lambda record: (record.current_ua, record.number))
    complete = [record for record in records if record.complete]
    if complete:
        return min(complete, key=lambda record: (missed(record.violations), record.current_ua, record.number))
    return None


# TRIAL

def missed(values):
    """The summed miss of constraint values, zero for a feasible trial."""
    return sum(max(0.0, value) for value in values)


def evaluate(sizes, trim, folder, names, workers, bound=math.inf, command="a sizing trial", cmfb=None):
    """Netlists and both stages of a trial. The second stage runs only while the first stage's summed miss
    is at most bound, the least summed miss of a complete trial so far, since a trial above it can never be
    picked. Returns the per-corner figures and whether the second stage ran."""
    sizes_path, bias = runs.write_trial_files(sizes, {**cmfb_sizes(sizes, trim), **(cmfb or {})}, folder, command)
    netlists = runs.netlist(sizes_path, folder)
    figures, points = runs.stage(runs.FIRST_STAGE, names, netlists, bias, folder, workers, sizes, op=True)
    found = corner_figures(figures, points)
    first = worst_figures(found)
    if missed(violation(name, first[name][0]) for name in FIRST) > bound:
        return found, False
    more, _ = runs.stage(runs.SECOND_STAGE, names, netlists, bias, folder, workers)
    figures.update(more)
    return corner_figures(figures, points), True


def incumbent(study):
    """The least summed miss of the complete trials so far; infinite before the first."""
    import optuna

    return min((missed(trial.user_attrs["constraints"]) for trial in study.get_trials(deepcopy=False)
                if trial.state == optuna.trial.TrialState.COMPLETE and trial.user_attrs.get("complete")),
               default=math.inf)


def objective_factory(hand, folder, names, workers):
    def objective(trial):
        try:
            sizes, trim = suggest(trial, hand)
            ota.check_sizes(sizes)
        except ModelError as error:
            raise RunError(f"trial {trial.number}: {error}") from None
        trial_folder = Path(folder) / f"trial_{trial.number:04d}"
        # The hand model's point, the first trial, runs whole so that the note can set it beside the chosen one.
        bound = math.inf if trial.number == 0 else incumbent(trial.study)
        found, complete = evaluate(sizes, trim, trial_folder, names, workers, bound)
        picked = worst_figures(found)
        values = constraints(picked)
        for name, value in zip(TARGETS, values):
            trial.set_constraint(name, value)
        trial.set_user_attr("constraints", values)
        trial.set_user_attr("complete", complete)
        trial.set_user_attr("worst", {key: [value, corner] for key, (value, corner) in picked.items()})
        trial.set_user_attr("corners", found)
        trial.set_user_attr("cmfb", cmfb_sizes(sizes, trim))
        shutil.rmtree(trial_folder, ignore_errors=True)
        key = "current_ua" if complete else "op_current_ua"
        return picked[key][0]

    return objective


def records(study):
    import optuna

    found = []
    for trial in study.get_trials(deepcopy=False):
        if trial.state != optuna.trial.TrialState.COMPLETE:
            continue
        found.append(Record(trial.number, trial.value, tuple(trial.user_attrs["constraints"]),
                            bool(trial.user_attrs["complete"])))
    return found


def run_study(trials, seed, names, workers, folder=BUILD):
    """A fresh study of a fixed count of trials, kept in a journal file under build/sizing."""
    import optuna
    from optuna.storages import JournalStorage
    from optuna.storages.journal import JournalFileBackend

    if trials < 1:
        raise StudyError("the study needs at least one trial")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    hand = ota.read_sizes(ota.HAND_SIZES_FILE)
    width = ota.corner_table.read_toml(ota.HAND_SIZES_FILE, "the sizes", StudyError)["cmfb"]["replica_width"]
    folder = Path(folder) / f"seed_{seed}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    journal = folder / "journal.log"
    storage = JournalStorage(JournalFileBackend(str(journal)))
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP_TRIALS, multivariate=True)
    study = optuna.create_study(study_name=f"ota_seed_{seed}", storage=storage, sampler=sampler,
                                direction="minimize")
    study.enqueue_trial(hand_params(hand, width))
    for params in long_sink_starts(hand, width):
        study.enqueue_trial(params)
    objective = objective_factory(hand, folder, names, workers)

    def progress(study, trial):
        values = trial.user_attrs.get("constraints")
        state = "feasible" if values and feasible(values) and trial.user_attrs.get("complete") else "infeasible"
        if trial.state.name != "COMPLETE":
            state = trial.state.name.lower()
        value = f"{trial.value:.2f} uA" if trial.value is not None else "no value"
        print(f"size: trial {trial.number} {state}, {value}", file=sys.stderr, flush=True)

    study.optimize(objective, n_trials=trials, catch=(RunError, ModelError), callbacks=[progress])
    return study, hand, width


def sizes_of(params, hand):
    """The sizes of a trial's parameters."""
    class Fixed:
        def __init__(self, params):
            self.params = params

        def suggest_int(self, name, low, high):
            return self.params[name]

        def suggest_categorical(self, name, choices):
            return self.params[name]

        def suggest_float(self, name, low, high, step=None):
            return self.params[name]

    return suggest(Fixed(params), hand)


# RECORDS

def write_trials(study, path):
    """Every trial: its state, current, constraint values and worst figures, as CSV."""
    rows = []
    for trial in study.get_trials(deepcopy=False):
        worst_values = trial.user_attrs.get("worst", {})
        row = {"trial": trial.number, "state": trial.state.name.lower(),
               "complete": trial.user_attrs.get("complete", ""),
               "current_ua": "" if trial.value is None else f"{trial.value:.3f}"}
        for name in (*TARGETS, *RECORDED):
            row[name] = f"{worst_values[name][0]:.4g}" if name in worst_values else ""
        row["params"] = json.dumps(trial.params, sort_keys=True)
        rows.append(row)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]) if rows else ["trial"])
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Optuna sizing study of the OTA over the simulated benches.")
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--workers", type=int, default=runs.workers())
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--output", type=Path, default=ota.SIZES_FILE, help="the sizes file that the schematics read")
    parser.add_argument("--command", default=None, help="the command named in the sizes file's first line")
    arguments = parser.parse_args(argv)
    names = arguments.corner or ota.corner_names()
    command = arguments.command or f"make size TRIALS={arguments.trials} SEED={arguments.seed}"
    try:
        study, hand, width = run_study(arguments.trials, arguments.seed, names, arguments.workers)
        folder = BUILD / f"seed_{arguments.seed}"
        write_trials(study, folder / "trials.csv")
        chosen = best(records(study))
        if chosen is None:
            print("size: no trial completed, so no sizes were written", file=sys.stderr)
            return 1
        trial = study.trials[chosen.number]
        sizes, trim = sizes_of(trial.params, hand)
        header = (f"# generated by {command} (python -m mirscap.sizing.study, optuna TPE, seed {arguments.seed}): "
                  f"trial {chosen.number} of {arguments.trials}")
        ota.write_sizes(sizes, arguments.output, command,
                        updates={"cmfb": trial.user_attrs["cmfb"]}, header=header)
        (folder / "chosen.json").write_text(json.dumps({"trial": chosen.number, "params": trial.params,
                                                        "corners": trial.user_attrs["corners"]}, indent=1))
    except (StudyError, ModelError, RunError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    state = "meets every target" if feasible(chosen.violations) and chosen.complete else "misses a target"
    print(f"size: trial {chosen.number} chosen, {chosen.current_ua:.2f} uA, {state}; sizes written to "
          f"{arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
