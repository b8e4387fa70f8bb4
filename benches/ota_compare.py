"""Simulated OTA figures from a signoff run folder beside the hand model's, as markdown tables."""

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mirscap.model import ota
from mirscap.model.corners import CornerError
from mirscap.model.tables import TableError
from mirscap.numbers import finite, three_sigma_ends, worse_end

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class CompareError(ValueError):
    pass


def read_figures(log):
    """Every 'name = number' line that a run printed; a name printed twice keeps both values."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise CompareError(f"{log}: cannot read the run ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        value = finite(match.group(2), f"{log}: {match.group(1)}", CompareError)
        found.setdefault(match.group(1), []).append(value)
    return found


def figure(found, name, log):
    if name not in found:
        raise CompareError(f"{log}: the run printed no {name}")
    return found[name][0]


# SIMULATED FIGURES

BENCH_FIGURES = {
    "loop": ("dc_gain_db", "dm_phase_margin_deg", "cm_phase_margin_deg", "unity_gain_mhz"),
    "cmfb": ("current_ua", "slew_up_v_us", "slew_down_v_us"),
    "ota_noise": ("noise_1k_nv", "noise_100k_nv", "noise_uvrms"),
}


def simulated(folder, corner_names):
    """The figures of every bench at every corner, read from folder/BENCH/CORNER/run.log."""
    found = {}
    for corner in corner_names:
        values = {}
        for bench, names in BENCH_FIGURES.items():
            log = Path(folder) / bench / corner / "run.log"
            printed = read_figures(log)
            values.update({name: figure(printed, name, log) for name in names})
        found[corner] = values
    return found


def offset_samples(folder, corner="tt"):
    """The Monte Carlo offsets of every sample run."""
    logs = sorted(Path(folder, "ota_offset").glob(f"{corner}_sample_*/run.log"))
    samples = [figure(read_figures(log), "offset_mv", log) for log in logs]
    if len(samples) < 2:
        raise CompareError(f"{folder}/ota_offset: {len(samples)} Monte Carlo samples at {corner}, at least 2 needed")
    return samples


# HAND MODEL

def modelled(corner_names, sizes):
    found = {}
    for corner in corner_names:
        item = ota.evaluate(sizes, corner)
        found[corner] = {
            "dc_gain_db": item.dc_gain_db, "dm_phase_margin_deg": item.phase_margin_deg,
            "unity_gain_mhz": item.unity_gain_mhz, "current_ua": item.current_ua,
            "slew_up_v_us": item.slew_v_us["up"], "slew_down_v_us": item.slew_v_us["down"],
            "noise_1k_nv": item.density_nv["1k"], "noise_100k_nv": item.density_nv["100k"],
            "noise_uvrms": item.noise_uv["ota_total"],
        }
    return found


# TABLES

COLUMNS = (
    ("DC gain (dB)", "dc_gain_db", "difference"),
    ("phase margin, code 0 (deg)", "dm_phase_margin_deg", "difference"),
    ("unity gain, code 6 (MHz)", "unity_gain_mhz", "ratio"),
    ("current (uA)", "current_ua", "ratio"),
    ("slew up, code 0 (V/us)", "slew_up_v_us", "ratio"),
    ("slew down, code 0 (V/us)", "slew_down_v_us", "ratio"),
    ("noise at 1 kHz (nV/rtHz)", "noise_1k_nv", "ratio"),
    ("noise 20 Hz to 20 kHz (uV)", "noise_uvrms", "ratio"),
)


def _compared(simulation, model, kind):
    if kind == "difference":
        return simulation - model
    return 100 * (simulation / model - 1)


def _format(value, kind):
    return f"{value:+.2f}" if kind == "difference" else f"{value:+.1f} %"


def tables(simulation, model, offset=None):
    """One row a corner with each figure as simulated / hand model, then the least and greatest difference,
    and the offset's spread from its samples beside the hand model's sigma."""
    titles = [title for title, _, _ in COLUMNS]
    lines = ["| corner | " + " | ".join(titles) + " | common-mode margin (deg) |",
             "| --- " * (len(COLUMNS) + 2) + "|"]
    for corner, values in simulation.items():
        cells = [f"{values[name]:.4g} / {model[corner][name]:.4g}" for _, name, _ in COLUMNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {values['cm_phase_margin_deg']:.1f} |")
    lines += ["", "| figure | simulated against hand model, least | greatest | at |", "| --- | --- | --- | --- |"]
    for title, name, kind in COLUMNS:
        found = {corner: _compared(values[name], model[corner][name], kind) for corner, values in simulation.items()}
        least = min(found, key=found.get)
        greatest = max(found, key=found.get)
        lines.append(f"| {title} | {_format(found[least], kind)} | {_format(found[greatest], kind)} | "
                     f"{least}, {greatest} |")
    if offset is not None:
        samples, model_sigma = offset
        mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
        ends = three_sigma_ends(samples)
        lines += ["", "| offset at tt | samples | sigma, simulated (mV) | sigma, hand model (mV) | simulated against model "
                  "| mean (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | worse end (mV) |",
                  "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
                  f"| ota_offset | {len(samples)} | {sigma:.3f} | {model_sigma:.3f} | "
                  f"{_format(_compared(sigma, model_sigma, 'ratio'), 'ratio')} | {mean:+.3f} | {ends[0]:+.3f} "
                  f"| {ends[1]:+.3f} | {worse_end(ends):+.3f} |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/integrator/spec")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    arguments = parser.parse_args(argv)
    try:
        names = arguments.corner or ota.corner_names()
        sizes = ota.read_sizes()
        simulation = simulated(arguments.folder, names)
        model = modelled(names, sizes)
        samples = offset_samples(arguments.folder)
        model_sigma = ota.evaluate(sizes, "tt").offset_mv[0] / 3
    except (CompareError, ota.ModelError, TableError, CornerError) as error:
        print(f"ota_compare: {error}", file=sys.stderr)
        return 1
    print(tables(simulation, model, (samples, model_sigma)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
