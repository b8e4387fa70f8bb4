"""The CMFB's capacitors and replica trim of the study's best trials, the trim centred on the cmfb bench, and the
pick among them."""

import argparse
import json
import sys
from pathlib import Path

from mirscap.model import ota
from mirscap.model.ota import ModelError
from mirscap.sizing import report, runs
from mirscap.sizing import study as sizing
from mirscap.sizing.runs import RunError
from mirscap.sizing.study import TARGETS, StudyError

# The output common mode follows the replica's current error, which a sampled trim seldom puts inside
# ±5 mV, so the best trials run again at the trim that centres their errors over the corners. Long sinks
# load VCMC with their gates, and the sense capacitors then couple too little of a common-mode error onto
# it to take it back in ten periods, so each trial also runs with larger CMFB capacitors.
CANDIDATES = 2
SIDES = (5.0, 8.0)       # um, the CMFB's MiM capacitors
STEP = 0.05              # trim between the secant's two runs
CM_INDEX = list(TARGETS).index("cm_error_mv")


def centre(errors):
    """The middle of the signed errors' span, which a trim moves as a whole."""
    if not errors:
        raise StudyError("no common-mode error to centre")
    return (max(errors) + min(errors)) / 2


def cm_errors(sizes, trim, folder, names, workers, side):
    """Signed common-mode errors at the ends of P2 and P1, every corner, in mV."""
    cmfb = {**sizing.cmfb_sizes(sizes, trim), "capacitor_side": side}
    sizes_path, bias = runs.write_trial_files(sizes, cmfb, folder, "a trim run")
    netlists = runs.netlist(sizes_path, folder)
    figures, _ = runs.stage(("cmfb",), names, netlists, bias, folder, workers)
    return [value for corner in figures["cmfb"].values() for key in ("cm_error_mv", "cm_error_p1_mv")
            for value in corner[key]]


def secant(trim, first, second, step=STEP):
    """The trim at which the centre crosses zero, on the line through (trim, first) and (trim + step, second),
    on the study's grid and inside its range."""
    if first == second:
        raise StudyError(f"the trim moves no common-mode error between {trim:g} and {trim + step:g}")
    target = trim - first * step / (second - first)
    target = round(target / sizing.TRIM_STEP) * sizing.TRIM_STEP
    return round(min(max(target, sizing.TRIM_RANGE[0]), sizing.TRIM_RANGE[1]), 2)


def ranked(trials, count=CANDIDATES):
    """The complete trials of least summed miss, the common-mode error left out, fewest first."""
    complete = [trial for trial in trials if trial.state.name == "COMPLETE" and trial.user_attrs.get("complete")]
    key = lambda trial: (sizing.missed(value for index, value in enumerate(trial.user_attrs["constraints"])
                                       if index != CM_INDEX), trial.value, trial.number)
    return sorted(complete, key=key)[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centre the replica trim of the study's best trials and pick.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=CANDIDATES)
    parser.add_argument("--workers", type=int, default=runs.workers())
    parser.add_argument("--output", type=Path, default=ota.SIZES_FILE)
    arguments = parser.parse_args(argv)
    names = ota.corner_names()
    folder = sizing.BUILD / f"seed_{arguments.seed}"
    try:
        study = report.load(arguments.seed)
        trials = study.get_trials(deepcopy=False)
        hand = ota.read_sizes(ota.HAND_SIZES_FILE)
        found = []
        for trial in ranked(trials, arguments.count):
            sizes, trim = sizing.sizes_of(trial.params, hand)
            for side in SIDES:
                work = folder / f"centre_{trial.number:04d}_{side:g}"
                # A run that fails drops this pair of trial and capacitors, as a failed trial drops out of the study.
                try:
                    first = centre(cm_errors(sizes, trim, work / "first", names, arguments.workers, side))
                    second = centre(cm_errors(sizes, trim + STEP, work / "second", names, arguments.workers, side))
                    centred = secant(trim, first, second)
                    corners, complete = sizing.evaluate(sizes, centred, work / "centred", names, arguments.workers,
                                                        cmfb={"capacitor_side": side})
                except (RunError, StudyError) as error:
                    print(f"centre: trial {trial.number}, capacitors {side:g} um failed: {error}", file=sys.stderr,
                          flush=True)
                    continue
                picked = sizing.worst_figures(corners)
                values = sizing.constraints(picked)
                print(f"centre: trial {trial.number}, capacitors {side:g} um, trim {trim:.2f} to {centred:.2f} "
                      f"(centres {first:+.2f} mV and {second:+.2f} mV), common-mode error "
                      f"{picked['cm_error_mv'][0]:.2f} mV, summed miss {sizing.missed(values):.3f}",
                      file=sys.stderr, flush=True)
                found.append((sizing.Record(trial.number, picked["current_ua"][0], tuple(values), complete),
                              trial, sizes, centred, side, corners, picked))
        chosen = sizing.best([entry[0] for entry in found])
        if chosen is None:
            raise StudyError("no centred trial ran whole")
        _, trial, sizes, trim, side, corners, picked = next(entry for entry in found if entry[0] is chosen)
        cmfb = {**sizing.cmfb_sizes(sizes, trim), "capacitor_side": side}
        header = (f"# generated by make size TRIALS={len(trials)} SEED={arguments.seed} (python -m mirscap.sizing.study, "
                  f"optuna TPE, seed {arguments.seed}, then python -m mirscap.sizing.centre --seed {arguments.seed}): "
                  f"trial {trial.number} of {len(trials)}, CMFB capacitors {side:g} um, replica trim {trim:.2f}")
        ota.write_sizes(sizes, arguments.output, "make size", updates={"cmfb": cmfb}, header=header)
        (folder / "chosen.json").write_text(json.dumps({
            "trial": trial.number, "params": {**trial.params, "replica_trim": trim}, "corners": corners,
            "worst": {key: list(value) for key, value in picked.items()}, "cmfb": cmfb,
            "constraints": list(chosen.violations)}, indent=1))
    except (StudyError, ModelError, RunError, OSError) as error:
        print(f"centre: {error}", file=sys.stderr)
        return 1
    state = "meets every target" if sizing.feasible(chosen.violations) else "misses a target"
    print(f"centre: trial {chosen.number} chosen with its trim centred, {chosen.current_ua:.2f} uA, {state}; "
          f"sizes written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
