"""Shares of each device group in the ota_noise bench's in-band noise, read from the deck's ota_noise_totals.txt."""

import math
import os
import re
import sys
from pathlib import Path

# The shares are taken from the input-referred totals. The bench holds the OTA's inputs, so its output noise
# is shaped by the open-loop output pole (about 6 kHz at tt) inside the band, while in the integrating loop the
# noise gain is flat over the band and the input shares are the output shares. share_total_pct is the devices'
# power over inoise_total squared, which shows that no device was left out or read twice.
TOTALS = "ota_noise_totals.txt"
CELLS = "cells.spice"   # the netlists of the run, beside the totals; on extracted cells the OTA's devices are X0, X1...
TOTAL = "inoise_total"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^([A-Za-z_][\w.]*) = ({NUMBER})$")

# Instances of the OTA schematic by group. Each group's share is printed in this order.
OTA = "xota"
CMFB = "xcmfb"
GROUPS = {
    "pair": ("xminp", "xminn"),
    "sink": ("xmsinkp", "xmsinkn"),
    "source": ("xmsrcp", "xmsrcn"),
    "ncascode": ("xmncp", "xmncn"),
    "pcascode": ("xmpcp", "xmpcn"),
    "tail": ("xmtail",),
    "bias": ("xmref", "xmmvbp", "xmdvbp", "xmmvbpc", "xmdvbpc", "xmsvbnc", "xmdvbnc", "xmlvbnc", "xmsrep", "xmrepc",
             "xmrep"),
}
ORDER = (*GROUPS, "cmfb", "other")
GROUP_OF = {instance: group for group, instances in GROUPS.items() for instance in instances}
# The devices' powers must add up to the total's within this, or a device was missed or read twice.
TOTAL_TOLERANCE = 0.005


class ShareError(ValueError):
    pass


def parse(text):
    """inoise_total and the input-referred total of every device, V rms, from the lines of the integrated
    plot. Every line must be 'name = number'."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ShareError(f"line {number}: garbled line {line.strip()[:80]!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ShareError(f"line {number}: {name} is {value}")
        if name in values:
            raise ShareError(f"line {number}: {name} is printed twice")
        values[name] = value
    if TOTAL not in values:
        raise ShareError(f"no {TOTAL} line")
    if values[TOTAL] <= 0:
        raise ShareError(f"{TOTAL} is {values[TOTAL]}")
    prefix = TOTAL + "."
    names = {name[len(prefix):]: value for name, value in values.items() if name.startswith(prefix)}
    # A generator's line extends its device's name by one part (.id, .1overf, .rd, ...), so a device is a
    # name that no other name is a dotted start of.
    devices = {name: value for name, value in names.items()
               if not any(name.startswith(other + ".") for other in names if other != name)}
    if not devices:
        raise ShareError(f"no {prefix}DEVICE lines")
    return values[TOTAL], devices


def extracted_devices(path):
    """{instance: (drain, gate, source)} of the ota subcircuit of an extracted netlist, nets in lower case; {} when
    the file is not there, as for a run on the schematic."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise ShareError(f"{path}: cannot read the cells ({error.strerror})") from None
    found, inside = {}, False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "ota"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0].startswith("x") and len(words) >= 6:
            found[words[0]] = tuple(words[1:4])
    return found


def classify(drain, gate, source):
    """The group of an extracted OTA device, by its nets."""
    ends = {drain, source}
    if drain == gate == source:
        return "bias"       # a dummy, whose terminals are one net and which carries no noise
    if gate in ("inp", "inn"):
        return "pair"
    if gate == "vcmc":
        return "sink"
    if gate == "vbp" and ends & {"csp", "csn"}:
        return "source"
    if gate == "vbp" and "common" in ends:
        return "tail"
    if gate == "vbpc" and ends & {"outp", "outn"}:
        return "pcascode"
    if gate == "vbnc" and ends & {"outp", "outn"}:
        return "ncascode"
    if gate in ("vbp", "vbpc", "vbnc", "ibias", "level", "vbias"):
        return "bias"
    raise ShareError(f"a device on {drain}, {gate}, {source} fits no group")


def group(device, extracted=None):
    """The group of a device, from its instance path (m.xota.xminp.msky130_fd_pr__pfet_01v8), or for an extracted
    OTA from the nets of its instance in the extracted netlist."""
    path = device.split(".")
    if len(path) >= 3 and path[1] == OTA:
        if path[2] in GROUP_OF:
            return GROUP_OF[path[2]]
        if extracted and path[2] in extracted:
            return classify(*extracted[path[2]])
        raise ShareError(f"{device}: OTA instance {path[2]} is in no group; add it to GROUPS")
    if len(path) >= 3 and path[1] == CMFB:
        return "cmfb"
    return "other"


def shares(total, devices, extracted=None):
    """Percent of the devices' summed power by group, in ORDER, and that sum over the total's power."""
    powers = dict.fromkeys(ORDER, 0.0)
    for device, value in devices.items():
        powers[group(device, extracted)] += value ** 2
    summed = sum(powers.values())
    if summed <= 0:
        raise ShareError("the devices carry no noise")
    found = {name: 100 * power / summed for name, power in powers.items()}
    coverage = summed / total ** 2
    if abs(coverage - 1) > TOTAL_TOLERANCE:
        raise ShareError(f"the devices' powers add up to {100 * coverage:.2f} % of {TOTAL}")
    found["total"] = 100 * coverage
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / TOTALS
    else:
        print("usage: python3 benches/ota_noise_post.py [TOTALS_FILE] (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        try:
            text = path.read_text()
        except OSError as error:
            raise ShareError(f"{path}: cannot read the noise totals ({error.strerror})") from None
        found = shares(*parse(text), extracted_devices(path.parent / CELLS))
    except ShareError as error:
        print(f"ota_noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"share_{name}_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
