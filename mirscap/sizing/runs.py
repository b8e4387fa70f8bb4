"""A sizing trial's netlists and bench runs at every corner, through batch ngspice in the trial's own folder."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from mirscap.checks import netlist as netlist_check
from mirscap.model import corners as corner_table
from mirscap.model import ota, ota_op, tables
from mirscap.model.corners import CornerError
from mirscap.model.ota_op import OpError
from mirscap.model.tables import TableError
from mirscap.numbers import finite

ROOT = corner_table.ROOT
SCHEMATICS = ("ota", "cmfb")
BIAS_INCLUDE = "$ROOT/build/spice/ota_bias.spice"
XSCHEM_TIMEOUT = 120     # s, one netlist
BENCH_TIMEOUT = 300      # s, one ngspice run, about six times the longest (cmfb); a hang fails the trial

# Figures that each bench must print for a trial, by name. A figure printed twice (ota_settling_ns, one a
# copy) keeps every value.
BENCHES = {
    "loop": ("dc_gain_db", "dm_phase_margin_deg", "cm_phase_margin_deg", "unity_gain_mhz", "op_current_ua"),
    "cmfb": ("current_ua", "cm_error_mv", "cm_error_p1_mv", "slew_up_v_us", "slew_down_v_us"),
    "step": ("ota_settling_ns", "settling_up_ns", "settling_down_ns", "slew_up_v_us", "slew_down_v_us",
             "slew_up_ns", "slew_down_ns"),
    "ota_noise": ("noise_uvrms",),
}
FIRST_STAGE = ("loop",)
SECOND_STAGE = ("cmfb", "step", "ota_noise")
# Longest runs first, so that the pool's last wave is short.
ORDER = ("cmfb", "step", "ota_noise", "loop")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# ngspice's start-up lines for the kit, as signoff sets them for a bench, so that a trial's figures are the
# sign-off run's.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class RunError(RuntimeError):
    """A netlist or a simulation of a trial that failed or could not be read: the trial fails."""


# NETLISTS

def netlist(sizes_path, folder):
    """The ota and cmfb netlists of a sizes file, written by xschem in batch into folder, and checked."""
    folder = Path(folder)
    home = folder / "xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise RunError(f"{rcfile}: the kit's xschemrc is missing (PDK_ROOT)")
    for cell in SCHEMATICS:
        target = folder / f"{cell}.spice"
        target.unlink(missing_ok=True)
        command = ["xschem", "-n", "-x", "-q", "-s", "--rcfile", str(rcfile),
                   "--tcl", f"source {ROOT / 'xschem' / 'sizes.tcl'}; set top_is_subckt 1",
                   "--netlist_path", str(folder), "--netlist_filename", target.name,
                   str(ROOT / "xschem" / f"{cell}.sch")]
        environment = {**os.environ, "HOME": str(home), "MIRSCAP_SIZES": str(Path(sizes_path).resolve())}
        try:
            result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    timeout=XSCHEM_TIMEOUT, env=environment)
        except FileNotFoundError:
            raise RunError("xschem is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise RunError(f"xschem ran past {XSCHEM_TIMEOUT} s on {cell}") from None
        if result.returncode != 0 or not target.is_file() or target.stat().st_size == 0:
            raise RunError(f"xschem wrote no netlist of {cell} (exit {result.returncode}): {result.stderr[-500:]}")
        problems = netlist_check.check(target, ROOT / "xschem" / f"{cell}.sym", cell)
        if problems:
            raise RunError("; ".join(problems))
    return {cell: folder / f"{cell}.spice" for cell in SCHEMATICS}


# BENCHES

def bench_deck(bench, corner, netlists, bias):
    """The bench deck made runnable at the corner on the trial's netlists and bias levels."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if BIAS_INCLUDE not in text:
        raise RunError(f"benches/{bench}.sp does not include {BIAS_INCLUDE}")
    text = text.replace(BIAS_INCLUDE, str(Path(bias).resolve()))
    try:
        return corner_table.bench_deck(corner, text, [netlists[cell] for cell in SCHEMATICS])
    except CornerError as error:
        raise RunError(str(error)) from None


def parse(output, bench, label):
    """The bench's figures from its output: every name that the bench must print, each a finite number."""
    wanted = BENCHES[bench]
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        found.setdefault(match.group(1), []).append(finite(match.group(2), f"{label}: {match.group(1)}", RunError))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{label}: the output lacks {', '.join(missing)}")
    return found


def run_bench(bench, corner, netlists, bias, folder):
    label = f"{bench}_{corner.name}"
    deck = bench_deck(bench, corner, netlists, bias)
    run_folder = Path(folder).resolve() / label
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    try:
        output = tables.run(deck, run_folder, label, timeout=BENCH_TIMEOUT)
    except TableError as error:
        raise RunError(str(error)) from None
    (run_folder / f"{label}.out").write_text(output)
    return parse(output, bench, label)


# OPERATING POINT

@dataclass(frozen=True)
class OpResult:
    corner: str
    least_margin_mv: float
    device: str
    tail_error: float
    hold_error_mv: float
    failures: tuple
    offset_mv: float = 0.0   # 3 sigma at the OTA input
    sink_over_tail: float = math.inf


# The hand model's offset sum over the pair, the sinks and the pfet sources, on the gm of the simulated
# operating point, each side's two devices averaged.
OFFSET_GROUPS = {"pair": ("XMINP", "XMINN"), "sink": ("XMSINKP", "XMSINKN"), "source": ("XMSRCP", "XMSRCN")}


def offset_mv(sizes, devices):
    """3 sigma input offset of the OTA in mV from its sizes and the gm of each group at an operating point."""
    points = {name: SimpleNamespace(gm=sum(abs(devices[instance].gm) for instance in instances) / len(instances))
              for name, instances in OFFSET_GROUPS.items()}
    return 3e3 * ota.offset_sigma(sizes, points)


def run_op(corner_name, point, sizes, netlist_path):
    try:
        measurement = ota_op.measure(corner_name, point, netlist_path, vcmi=sizes.vcmi)
    except (OpError, CornerError) as error:
        raise RunError(str(error)) from None
    verdict = ota_op.judge(measurement, ota_op.design_tail(sizes))
    name, margin = verdict.least
    held = max(abs(verdict.output_cm - point.common_mode), abs(verdict.output_difference - point.difference))
    devices = measurement.devices
    sinks = min(abs(devices[instance].current) for instance in ("XMSINKP", "XMSINKN"))
    return OpResult(corner_name, 1e3 * margin, name, verdict.tail_error, 1e3 * held, verdict.failures,
                    offset_mv(sizes, devices), sinks / abs(devices[ota_op.TAIL].current))


# A TRIAL'S RUNS

def run_all(jobs, workers):
    """Every job (a callable) in a pool of workers; the first failure fails them all."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def stage(benches, names, netlists, bias, folder, workers, sizes=None, op=False):
    """Figures of the benches at every corner, and the operating points when op is set, as
    {bench: {corner: figures}} and a list of OpResult."""
    corners = [corner_table.corner(name) for name in names]
    ordered = [bench for bench in ORDER if bench in benches]
    jobs, keys = [], []
    for bench in ordered:
        for corner in corners:
            jobs.append(lambda bench=bench, corner=corner: run_bench(bench, corner, netlists, bias, folder))
            keys.append((bench, corner.name))
    if op:
        try:
            _, instances = ota_op.read_netlist(netlists["ota"])
            ota_op.check_sizes(instances, sizes, netlists["ota"])
        except OpError as error:
            raise RunError(str(error)) from None
        for name in names:
            for point in ota_op.POINTS:
                jobs.append(lambda name=name, point=point: run_op(name, point, sizes, netlists["ota"]))
                keys.append(("op", name))
    results = run_all(jobs, workers)
    figures, points = {}, []
    for (bench, name), result in zip(keys, results):
        if bench == "op":
            points.append(result)
        else:
            figures.setdefault(bench, {})[name] = result
    return figures, points


def workers():
    return max(1, os.cpu_count() or 1)


def write_trial_files(sizes, cmfb, folder, command):
    """The trial's sizes file and bias parameters, with the cmfb table's keys of cmfb put in; the CMFB's
    other sizes come from the committed file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizes.toml"
    path.write_text(ota.SIZES_FILE.read_text())
    ota.write_sizes(sizes, path, command, updates={"cmfb": cmfb})
    bias = folder / "ota_bias.spice"
    ota.write_params(sizes, bias, path)
    return path, bias
