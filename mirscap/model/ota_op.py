"""Operating point of the OTA netlist at every corner of the integrator limits, from batch ngspice."""

import argparse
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
from mirscap.model.ota import IBIAS, MARGIN, VCM, VCMI_SPAN, ModelError
from mirscap.model.tables import TableError
from mirscap.numbers import finite

NETLIST = corner_table.ROOT / "build" / "spice" / "ota.spice"
CELL = "ota"
LEVELS = (-VCMI_SPAN, VCMI_SPAN)   # V, summing nodes about VCMI
TAIL = "XMTAIL"
TAIL_TOLERANCE = 0.10
CM_TOLERANCE = 1e-3                # V, output common mode against VCM
SENSE_GAIN = 1e4                   # V/V, output common mode into VCMC
KCL_TOLERANCE = 1e-3               # tail current against the sum of the pair's
RELTOL = 1e-6
WORKERS = 4
TIMEOUT = 120                      # s, one run
PREFIX = "otaop"
NODES = ("outp", "outn", "vcmc")
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# Instances of the schematic and the devices of the sizes file that they draw. The CMFB's replica of a sink
# takes its width from the cmfb table, which the hand model does not read.
SIZES = {"XMREF": "reference", "XMMVBP": "mirror_vbp", "XMDVBP": "diode_vbp", "XMMVBPC": "mirror_vbpc",
         "XMDVBPC": "diode_vbpc", "XMSVBNC": "source_vbnc", "XMDVBNC": "diode_vbnc", "XMLVBNC": "level_vbnc",
         "XMSREP": "source_replica", "XMREP": None, "XMTAIL": "tail", "XMINP": "pair", "XMINN": "pair",
         "XMSRCP": "source", "XMSRCN": "source", "XMPCP": "pcascode", "XMPCN": "pcascode",
         "XMNCP": "ncascode", "XMNCN": "ncascode", "XMSINKP": "sink", "XMSINKN": "sink"}
PAIR = ("XMINP", "XMINN")


class OpError(ValueError):
    pass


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
        raise OpError(f"{path} does not draw {ota.SIZES_FILE.name} ({'; '.join(stale)}); run make netlists")


def design_tail(sizes):
    """IBIAS through the VBP mirror and the tail's ratio to the VBP diode."""
    return (IBIAS * sizes.mirror_vbp.fingers / sizes.reference.fingers
            * sizes.tail.fingers / sizes.diode_vbp.fingers)


# DECK

def deck(corner, summing, netlist_text, ports, instances, pdk_root=None):
    nets = {port: "0" if port == "VSS" else port for port in ports}
    quantities = ("vds", "vdsat", "id")
    lines = [
        f"* {CELL} operating point at {corner.name}, summing nodes at {summing:.4g} V",
        corner_table.header(corner, pdk_root),
        netlist_text.rstrip(),
        f"VDDA VDDA 0 {corner.vdd:g}",
        f"IB VDDA IBIAS {IBIAS:g}",
        f"VINP INP 0 {summing:.6g}",
        f"VINN INN 0 {summing:.6g}",
        f"X{CELL.upper()} {' '.join(nets[port] for port in ports)} {CELL}",
        # The sense starts from VBIAS, so its finite gain leaves well under a millivolt on the outputs.
        f"ECM VCMC 0 value={{max(0, min({corner.vdd:g}, v(vbias) + {SENSE_GAIN:g}*((v(outp)+v(outn))/2 - {VCM:g})))}}",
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

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)


@dataclass(frozen=True)
class Measurement:
    corner: str
    summing: float     # V
    devices: dict      # name: DeviceOp
    nodes: dict        # name: V


def _value(word, label):
    return finite(word, label, OpError)


def parse(output, names, corner, summing):
    """Every device and node value of one run; a missing, doubled or garbled line fails."""
    label = f"{corner} at {summing:.3f} V"
    devices, nodes, ends = {}, {}, 0
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != PREFIX:
            continue
        if words[1:2] == ["device"] and len(words) == 6 and words[2] in names and words[2] not in devices:
            vds, vdsat, current = (_value(word, f"{label} {words[2]}") for word in words[3:])
            devices[words[2]] = DeviceOp(words[2], vds, vdsat, current)
        elif words[1:2] == ["node"] and len(words) == 4 and words[2] in NODES and words[2] not in nodes:
            nodes[words[2]] = _value(words[3], f"{label} {words[2]}")
        elif words[1:] == ["end"]:
            ends += 1
        else:
            raise OpError(f"{label}: unparsed line {line.strip()!r} in the ngspice output")
    missing = [name for name in names if name not in devices] + [node for node in NODES if node not in nodes]
    if missing or ends != 1:
        raise OpError(f"{label}: the ngspice output lacks {', '.join(missing) or 'its end line'}")
    return Measurement(corner, summing, devices, nodes)


# JUDGE

@dataclass(frozen=True)
class Verdict:
    corner: str
    summing: float
    least: tuple       # device, margin in V
    tail: float        # A
    design: float      # A
    output_cm: float   # V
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
    """Every device at least MARGIN above Vdsat and the tail within TAIL_TOLERANCE of its design value."""
    devices = measurement.devices
    failures = [f"{name} margin {device.margin * 1e3:.1f} mV" for name, device in devices.items()
                if not device.margin >= MARGIN]
    tail = abs(devices[TAIL].current)
    error = tail / design - 1
    if not abs(error) <= TAIL_TOLERANCE:
        failures.append(f"tail {tail * 1e6:.2f} uA, {error:+.1%} from {design * 1e6:.2f} uA")
    output_cm = (measurement.nodes["outp"] + measurement.nodes["outn"]) / 2
    if not abs(output_cm - VCM) <= CM_TOLERANCE:
        failures.append(f"output common mode {output_cm:.4f} V with VCMC at {measurement.nodes['vcmc']:.3f} V")
    return Verdict(measurement.corner, measurement.summing, least_margin(devices), tail, design, output_cm,
                   tuple(failures))


# RUNS

def measure(corner_name, summing, netlist=NETLIST, pdk_root=None):
    """One ngspice run of the OTA at a corner and a summing-node voltage."""
    corner = corner_table.corner(corner_name)
    ports, instances = read_netlist(netlist)
    text = deck(corner, summing, Path(netlist).read_text(), ports, instances, pdk_root)
    label = f"ota_op_{corner.name}_{summing:.3f}"
    with tempfile.TemporaryDirectory(prefix=f"{label}_") as folder:
        try:
            output = tables.run(text, folder, label, timeout=TIMEOUT)
        except TableError as error:
            raise OpError(str(error)) from None
    measurement = parse(output, [instance.name for instance in instances], corner.name, summing)

    # The pair's sources carry exactly the tail, so this catches a device multiplier read twice or not at all.
    pair = sum(abs(measurement.devices[name].current) for name in PAIR)
    tail = abs(measurement.devices[TAIL].current)
    if not abs(pair / tail - 1) <= KCL_TOLERANCE:
        raise OpError(f"{label}: the pair carries {pair * 1e6:.3f} uA against the tail's {tail * 1e6:.3f} uA")
    return measurement


def _job(arguments):
    return measure(*arguments)


def measure_all(names=None, sizes=None, netlist=NETLIST, workers=WORKERS):
    """Measurements at every corner and both summing levels, in corner order, with one ngspice thread a run."""
    sizes = sizes or ota.read_sizes()
    _, instances = read_netlist(netlist)
    check_sizes(instances, sizes, netlist)
    names = names or [corner.name for corner in corner_table.corners()]
    jobs = [(name, sizes.vcmi + level, netlist) for name in names for level in LEVELS]
    with ProcessPoolExecutor(max_workers=min(workers, WORKERS, len(jobs))) as pool:
        return list(pool.map(_job, jobs))


# REPORT

def level_name(summing, vcmi):
    return f"VCMI{summing - vcmi:+.1f}"


def table(verdicts, vcmi):
    header = ["corner", "summing", "least margin (mV)", "device", "tail (uA)", "design (uA)", "tail error",
              "output cm (V)", "verdict"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for verdict in verdicts:
        name, margin = verdict.least
        cells = [verdict.corner, f"{level_name(verdict.summing, vcmi)} ({verdict.summing:.3f} V)",
                 f"{margin * 1e3:.1f}", name, f"{verdict.tail * 1e6:.2f}", f"{verdict.design * 1e6:.2f}",
                 f"{verdict.tail_error:+.1%}", f"{verdict.output_cm:.4f}",
                 "pass" if verdict.passed else "FAIL " + "; ".join(verdict.failures)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating point of the OTA netlist at every integrator corner.")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, at most {WORKERS}")
    arguments = parser.parse_args(argv)
    try:
        sizes = ota.read_sizes()
        design = design_tail(sizes)
        verdicts = [judge(measurement, design)
                    for measurement in measure_all(arguments.corner, sizes, arguments.netlist, arguments.workers)]
    except (OpError, ModelError, CornerError) as error:
        print(f"ota_op: {error}", file=sys.stderr)
        return 1
    print(f"OTA operating point: VCMI {sizes.vcmi:.3f} V, IBIAS {IBIAS * 1e6:g} uA, outputs held at {VCM:g} V, "
          f"margin {MARGIN * 1e3:g} mV, tail within {TAIL_TOLERANCE:.0%} of {design * 1e6:.2f} uA")
    print(table(verdicts, sizes.vcmi), end="")
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
