"""Operating point of the OTA netlist at every corner of the integrator limits, from batch ngspice."""

import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mirscap.checks.netlist import joined
from mirscap.model import corners as corner_table
from mirscap.model import ota, tables
from mirscap.model.corners import CornerError
from mirscap.model.ota import IBIAS, MARGIN, OUTPUT_HIGH, OUTPUT_LOW, VCM, VCMI_SPAN, ModelError
from mirscap.model.tables import TableError
from mirscap.numbers import finite

NETLIST = corner_table.ROOT / "build" / "spice" / "ota.spice"
CELL = "ota"
TAIL = "XMTAIL"
TAIL_TOLERANCE = 0.10
CM_TOLERANCE = 1e-3                # V, output common mode against the mean of the held levels
DIFFERENCE_TOLERANCE = 1e-3        # V, output difference against its target
SENSE_GAIN = 1e4                   # V/V, output common mode into VCMC
SERVO_GAIN = 1e4                   # V/V, output difference error into the input difference
KCL_TOLERANCE = 1e-3               # tail current against the sum of the pair's
RELTOL = 1e-6
WORKERS = 4
TIMEOUT = 120                      # s, one run
PREFIX = "otaop"
NODES = ("outp", "outn", "vcmc", "inp", "inn")
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# Instances of the schematic and the devices of the sizes file that they draw. The CMFB's replica of a sink
# and its cascode take their widths from the cmfb table, which the hand model does not read.
SIZES = {"XMREF": "reference", "XMMVBP": "mirror_vbp", "XMDVBP": "diode_vbp", "XMMVBPC": "mirror_vbpc",
         "XMDVBPC": "diode_vbpc", "XMSVBNC": "source_vbnc", "XMDVBNC": "diode_vbnc", "XMLVBNC": "level_vbnc",
         "XMSREP": "source_replica", "XMREPC": None, "XMREP": None, "XMTAIL": "tail", "XMINP": "pair",
         "XMINN": "pair", "XMSRCP": "source", "XMSRCN": "source", "XMPCP": "pcascode", "XMPCN": "pcascode",
         "XMNCP": "ncascode", "XMNCN": "ncascode", "XMSINKP": "sink", "XMSINKN": "sink"}
PAIR = ("XMINP", "XMINN")


class OpError(ValueError):
    pass


# POINTS

@dataclass(frozen=True)
class Point:
    summing_offset: float   # V, summing nodes' common mode above VCMI
    outputs: tuple          # V, OUTP and OUTN

    @property
    def common_mode(self):
        return (self.outputs[0] + self.outputs[1]) / 2

    @property
    def difference(self):
        return self.outputs[0] - self.outputs[1]

    @property
    def name(self):
        summing = f"VCMI{self.summing_offset:+.1f}" if self.summing_offset else "VCMI"
        if self.outputs == (VCM, VCM):
            return summing
        outputs = f"out {self.outputs[0]:.2f}/{self.outputs[1]:.2f}"
        return f"{summing}, {outputs}" if self.summing_offset else outputs


# Summing nodes at both ends of DR12 and outputs at both ends of DR13.
POINTS = (Point(-VCMI_SPAN, (VCM, VCM)), Point(VCMI_SPAN, (VCM, VCM)),
          Point(0.0, (OUTPUT_LOW, OUTPUT_HIGH)), Point(0.0, (OUTPUT_HIGH, OUTPUT_LOW)))


# NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    params: dict

    def vector(self, quantity):
        model = next(model for model, kind in MODELS.items() if kind == self.kind)
        return f"@m.x{CELL}.{self.name.lower()}.m{model}[{quantity}]"


PARAM = re.compile(r"(\w+)=('[^']*'|\S+)")


def read_netlist(path=NETLIST):
    """The subcircuit's ports and its MOS instances, in netlist order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OpError(f"{path}: cannot read the netlist ({error.strerror}); make netlists writes it") from None
    lines = joined(text)
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1 or headers[0][1:2] != [CELL]:
        raise OpError(f"{path}: not one .subckt {CELL}")
    ports = [word for word in headers[0][2:] if "=" not in word]
    instances = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not line.upper().startswith("X") or words[5] not in MODELS:
            continue
        params = {key.lower(): value for key, value in PARAM.findall(line)}
        instances.append(Instance(words[0].upper(), MODELS[words[5]], *(word.upper() for word in words[1:5]),
                                  params))
    if not instances:
        raise OpError(f"{path}: no nfet_01v8 or pfet_01v8 instance")
    return ports, instances


def _number(params, key, where):
    return finite(params.get(key), f"{where}: {key}", OpError)


def check_sizes(instances, sizes, path=NETLIST):
    """The netlist must draw the sizes file, since the tail's design value comes from it."""
    names = {instance.name for instance in instances}
    stale = [f"{name} is missing" for name in sorted(set(SIZES) - names)]
    for instance in instances:
        if instance.name not in SIZES:
            stale.append(f"{instance.name} is not a device of the sizes file")
            continue
        if SIZES[instance.name] is None:
            continue
        device = getattr(sizes, SIZES[instance.name])
        where = f"{path}: {instance.name}"
        fingers = _number(instance.params, "m", where)
        width, length = _number(instance.params, "w", where), _number(instance.params, "l", where)
        if instance.kind != device.kind:
            stale.append(f"{instance.name} is a {instance.kind}, the sizes file has a {device.kind}")
        if fingers != device.fingers or width != tables.UNIT_WIDTH or length != device.length:
            stale.append(f"{instance.name} has m={fingers:g} W={width:g} L={length:g}, the sizes file "
                         f"{device.fingers} x {tables.UNIT_WIDTH:g}/{device.length:g} um")
    if stale:
        raise OpError(f"{path} does not draw the sizes ({'; '.join(stale)}); run make netlists")


def design_tail(sizes):
    """IBIAS through the VBP mirror and the tail's ratio to the VBP diode."""
    return (IBIAS * sizes.mirror_vbp.fingers / sizes.reference.fingers
            * sizes.tail.fingers / sizes.diode_vbp.fingers)


# DECK

def deck(corner, point, vcmi, netlist_text, ports, instances, pdk_root=None):
    nets = {port: "0" if port == "VSS" else port for port in ports}
    quantities = ("vds", "vdsat", "id", "gm")
    summing = vcmi + point.summing_offset
    lines = [
        f"* {CELL} operating point at {corner.name}, {point.name}, summing nodes at {summing:.4g} V",
        corner_table.header(corner, pdk_root),
        netlist_text.rstrip(),
        f"VDDA VDDA 0 {corner.vdd:g}",
        f"IB VDDA IBIAS {IBIAS:g}",
        f"X{CELL.upper()} {' '.join(nets[port] for port in ports)} {CELL}",

        # SUMMING NODES
        f"VCMI CMI 0 {summing:.6g}",
        "EINP INP CMI DIFF 0 0.5",
        "EINN INN CMI DIFF 0 -0.5",

        # DIFFERENTIAL SERVO
        # INP raises OUTP, so the servo closes a negative loop around the OTA's own gain, as in the offset
        # bench. It leaves the output difference off its target by the input difference over 1e4.
        f"ESERVO DIFF 0 value={{{SERVO_GAIN:g}*({point.difference:.6g} - (v(outp)-v(outn)))}}",

        # COMMON-MODE SENSE
        # The sense starts from VBIAS, so its finite gain leaves well under a millivolt on the outputs.
        f"ECM VCMC 0 value={{max(0, min({corner.vdd:g}, v(vbias) + {SENSE_GAIN:g}*((v(outp)+v(outn))/2"
        f" - {point.common_mode:.6g})))}}",

        # OPERATING POINT
        # With the differential servo's gain above about 100, gmin and source stepping fail at VCMI + 0.1 V
        # at tt, so the solver starts from the point's own output levels with no input difference. ngspice
        # releases the nodeset before the final solution.
        f".nodeset v(diff)=0 v(outp)={point.outputs[0]:.6g} v(outn)={point.outputs[1]:.6g}",
        ".control",
        "set num_threads=1",
        # ngspice reports device values of the last Newton iterate, which the default reltol leaves up to a
        # millivolt from the solution (2 % of the pair's current at sf_cold), so the tolerance is tightened.
        f"option reltol={RELTOL:g}",
        "op",
    ]
    for instance in instances:
        label = instance.name.lower()
        lines += [f"let {quantity}_{label} = {instance.vector(quantity)}" for quantity in quantities]
        lines.append(f"echo {PREFIX} device {instance.name} "
                     + " ".join(f"$&{quantity}_{label}" for quantity in quantities))
    for node in NODES:
        lines += [f"let node_{node} = v({node})", f"echo {PREFIX} node {node} $&node_{node}"]
    lines += [f"echo {PREFIX} end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# PARSER

@dataclass(frozen=True)
class DeviceOp:
    name: str
    vds: float
    vdsat: float
    current: float     # A, whole device
    gm: float          # S, whole device

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)


@dataclass(frozen=True)
class Measurement:
    corner: str
    point: Point
    devices: dict      # name: DeviceOp
    nodes: dict        # name: V


def _value(word, label):
    return finite(word, label, OpError)


def parse(output, names, corner, point):
    """Every device and node value of one run; a missing, doubled or garbled line fails."""
    label = f"{corner} at {point.name}"
    devices, nodes, ends = {}, {}, 0
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != PREFIX:
            continue
        if words[1:2] == ["device"] and len(words) == 7 and words[2] in names and words[2] not in devices:
            vds, vdsat, current, gm = (_value(word, f"{label} {words[2]}") for word in words[3:])
            devices[words[2]] = DeviceOp(words[2], vds, vdsat, current, gm)
        elif words[1:2] == ["node"] and len(words) == 4 and words[2] in NODES and words[2] not in nodes:
            nodes[words[2]] = _value(words[3], f"{label} {words[2]}")
        elif words[1:] == ["end"]:
            ends += 1
        else:
            raise OpError(f"{label}: unparsed line {line.strip()!r} in the ngspice output")
    missing = [name for name in names if name not in devices] + [node for node in NODES if node not in nodes]
    if missing or ends != 1:
        raise OpError(f"{label}: the ngspice output lacks {', '.join(missing) or 'its end line'}")
    return Measurement(corner, point, devices, nodes)


# JUDGE

@dataclass(frozen=True)
class Verdict:
    corner: str
    point: Point
    least: tuple       # device, margin in V
    tail: float        # A
    design: float      # A
    output_cm: float   # V
    output_difference: float   # V
    input_difference: float    # V
    failures: tuple

    @property
    def tail_error(self):
        return self.tail / self.design - 1

    @property
    def passed(self):
        return not self.failures


def least_margin(devices):
    name = min(devices, key=lambda key: devices[key].margin)
    return name, devices[name].margin


def judge(measurement, design):
    """Every device at least MARGIN above Vdsat, the tail within TAIL_TOLERANCE of its design value and the
    outputs on the point's levels. Each failure names the point."""
    devices, nodes, point = measurement.devices, measurement.nodes, measurement.point
    failures = [f"{name} margin {device.margin * 1e3:.1f} mV" for name, device in devices.items()
                if not device.margin >= MARGIN]
    tail = abs(devices[TAIL].current)
    error = tail / design - 1
    if not abs(error) <= TAIL_TOLERANCE:
        failures.append(f"tail {tail * 1e6:.2f} uA, {error:+.1%} from {design * 1e6:.2f} uA")
    output_cm = (nodes["outp"] + nodes["outn"]) / 2
    if not abs(output_cm - point.common_mode) <= CM_TOLERANCE:
        failures.append(f"output common mode {output_cm:.4f} V against {point.common_mode:.4f} V "
                        f"with VCMC at {nodes['vcmc']:.3f} V")
    output_difference = nodes["outp"] - nodes["outn"]
    if not abs(output_difference - point.difference) <= DIFFERENCE_TOLERANCE:
        failures.append(f"output difference {output_difference:+.4f} V against {point.difference:+.4f} V")
    return Verdict(measurement.corner, point, least_margin(devices), tail, design, output_cm, output_difference,
                   nodes["inp"] - nodes["inn"], tuple(f"{point.name}: {failure}" for failure in failures))


# RUNS

def measure(corner_name, point, netlist=NETLIST, pdk_root=None, vcmi=None):
    """One ngspice run of the OTA at a corner and a point, in a folder of its own. VCMI is that of the
    committed sizes unless given."""
    corner = corner_table.corner(corner_name)
    vcmi = ota.read_sizes().vcmi if vcmi is None else vcmi
    ports, instances = read_netlist(netlist)
    text = deck(corner, point, vcmi, Path(netlist).read_text(), ports, instances, pdk_root)
    label = f"ota_op_{corner.name}"
    with tempfile.TemporaryDirectory(prefix=f"{label}_") as folder:
        try:
            output = tables.run(text, folder, label, timeout=TIMEOUT)
        except TableError as error:
            raise OpError(f"{point.name}: {error}") from None
    measurement = parse(output, [instance.name for instance in instances], corner.name, point)

    # The pair's sources carry exactly the tail, so this catches a device multiplier read twice or not at all.
    pair = sum(abs(measurement.devices[name].current) for name in PAIR)
    tail = abs(measurement.devices[TAIL].current)
    if not abs(pair / tail - 1) <= KCL_TOLERANCE:
        raise OpError(f"{corner.name} at {point.name}: the pair carries {pair * 1e6:.3f} uA against the tail's "
                      f"{tail * 1e6:.3f} uA")
    return measurement


def _job(arguments):
    return measure(*arguments)


def measure_all(names=None, sizes=None, netlist=NETLIST, workers=WORKERS, points=POINTS):
    """Measurements at every corner and point, in corner order and then point order, with one ngspice
    thread a run. A sizing trial passes its own netlist and sizes, and then neither build/spice nor the
    committed sizes file is read."""
    sizes = ota.read_sizes() if sizes is None else sizes
    netlist = Path(netlist).resolve()
    _, instances = read_netlist(netlist)
    check_sizes(instances, sizes, netlist)
    names = [corner.name for corner in corner_table.corners()] if names is None else list(names)
    jobs = [(name, point, netlist, None, sizes.vcmi) for name in names for point in points]
    if not jobs:
        raise OpError("no corner or no point to measure")
    if not workers >= 1:
        raise OpError(f"{workers} workers, at least one is needed")
    with ProcessPoolExecutor(max_workers=min(workers, os.cpu_count() or 1, len(jobs))) as pool:
        return list(pool.map(_job, jobs))


# REPORT

def table(verdicts, vcmi):
    header = ["corner", "point", "summing (V)", "least margin (mV)", "device", "tail (uA)", "design (uA)",
              "tail error", "output cm (V)", "output difference (V)", "input (mV)", "verdict"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for verdict in verdicts:
        name, margin = verdict.least
        cells = [verdict.corner, verdict.point.name, f"{vcmi + verdict.point.summing_offset:.3f}",
                 f"{margin * 1e3:.1f}", name, f"{verdict.tail * 1e6:.2f}", f"{verdict.design * 1e6:.2f}",
                 f"{verdict.tail_error:+.1%}", f"{verdict.output_cm:.4f}", f"{verdict.output_difference:+.4f}",
                 f"{verdict.input_difference * 1e3:+.3f}",
                 "pass" if verdict.passed else "FAIL " + "; ".join(verdict.failures)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of the OTA netlist at every integrator corner.")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"parallel ngspice runs, at most the {os.cpu_count()} processors")
    arguments = parser.parse_args(argv)
    try:
        sizes = ota.read_sizes()
        design = design_tail(sizes)
        verdicts = [judge(measurement, design)
                    for measurement in measure_all(arguments.corner, sizes, arguments.netlist, arguments.workers)]
    except (OpError, ModelError, CornerError) as error:
        print(f"ota_op: {error}", file=sys.stderr)
        return 1
    print(f"OTA operating point: VCMI {sizes.vcmi:.3f} V, IBIAS {IBIAS * 1e6:g} uA, "
          f"points {', '.join(point.name for point in POINTS)}, margin {MARGIN * 1e3:g} mV, "
          f"tail within {TAIL_TOLERANCE:.0%} of {design * 1e6:.2f} uA")
    print(table(verdicts, sizes.vcmi), end="")
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
