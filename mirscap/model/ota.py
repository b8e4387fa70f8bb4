"""Hand model of the folded-cascode OTA in the integrating phase, with device behaviour from the kit's tables."""

import argparse
import math
import sys
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from mirscap.model import corners as corner_table
from mirscap.model import mismatch, tables
from mirscap.model.corners import CornerError
from mirscap.model.tables import UNIT_WIDTH, TableError

# OPERATING CONDITIONS OF THE ARCHITECTURE
IBIAS = 10e-6            # A, into the pin
VCM = 0.9                # V, output common mode
VCMI_SPAN = 0.1          # V, summing node about VCMI (DR12)
OUTPUT_LOW = 0.65        # V, each side (DR13)
OUTPUT_HIGH = 1.15
MARGIN = 0.05            # V, Vds above Vdsat that counts as saturated
SETTLED = 1e-5           # V, node movement that ends an operating-point iteration
SINK_OVER_TAIL = 1.0     # each sink carries at least the whole tail, so no cascode turns off while slewing

# INTEGRATOR CAPACITORS OF THE ARCHITECTURE
UNIT_NOMINAL = 150e-15   # F, C_u; the kit's unit at each corner scales every MiM capacitor
DAC_UNITS = 4
INTEGRATING_UNITS = 16
CODES = (0, 6)           # trim code k: C_S = k C_u
SUMMING_WIRING = 0.15e-12    # F, wiring and switches on each summing node
NEXT_STAGE = 0.3e-12         # F, each output
CMFB_CAPACITORS = 0.1e-12    # F, two 50 fF MiM units each side
OUTPUT_WIRING = 0.1e-12

# SETTLING OF THE ARCHITECTURE'S BUDGET
P3 = 8e-9                # s, outputs shorted at the start of P2
TRAVEL = 0.25            # V, one side from VCM to the end of the output range
STEP = 0.2               # V, one side of the largest step (0.4 V differential)
ACCURACY = 1e-3          # of the step
SETTLING_CODE = 6
MARGIN_CODE = 0

# NOISE BAND
BAND = (20.0, 20e3)      # Hz
NOISE_CODE = 6           # M = 1.5

# LOCKED ROWS THAT THE MODEL PREDICTS, AND THE PROJECT'S OWN TARGETS
ROWS = {"current": "current_ua", "dc_gain": "dc_gain_db", "settling": "settling_ns",
        "phase_margin": "phase_margin_deg", "offset": "offset_mv"}
MAGNITUDE_ROWS = {"offset"}   # an offset has no sign, so its row bounds both ends
TARGETS = {"current_ua": ("max", 75.0), "dc_gain_db": ("min", 70.0), "settling_ns": ("max", 110.0),
           "offset_mv": ("max", 3.5)}

FINGER_LIMIT = 64
SIZES_FILE = Path(__file__).resolve().parent / "ota_sizes.toml"          # the schematics', from the sizing study
HAND_SIZES_FILE = Path(__file__).resolve().parent / "ota_hand_sizes.toml"  # the hand model's search, its start


class ModelError(ValueError):
    pass


def read_limits(path=corner_table.LIMITS):
    """The bound of each row that the model predicts, from the locked limits."""
    path = Path(path)
    data = corner_table.read_toml(path, "the limits", ModelError)
    found = {}
    for row in data.get("spec", []):
        if row.get("name") not in ROWS or row.get("stretch"):
            continue
        if row["name"] in MAGNITUDE_ROWS:
            found[ROWS[row["name"]]] = ("max", _magnitude_bound(path, row))
            continue
        senses = [sense for sense in ("min", "max") if sense in row]
        if len(senses) != 1:
            raise ModelError(f"{path}: row {row['name']} needs exactly one of min and max for the model")
        found[ROWS[row["name"]]] = (senses[0], float(row[senses[0]]))
    missing = sorted(set(ROWS.values()) - set(found))
    if missing:
        raise ModelError(f"{path}: no locked row for {', '.join(missing)}")
    return found


def _magnitude_bound(path, row):
    """The model's offset is a 3 sigma spread about a zero mean, which reaches both ends of the row
    alike, so the nearer end bounds it."""
    ends = {sense: float(row[sense]) for sense in ("min", "max") if sense in row}
    if not ends:
        raise ModelError(f"{path}: row {row['name']} has neither min nor max")
    if ends.get("min", -1.0) >= 0 or ends.get("max", 1.0) <= 0:
        raise ModelError(f"{path}: row {row['name']} bounds a magnitude, so its min must be below zero "
                         f"and its max above it")
    return min(abs(value) for value in ends.values())


LIMITS = read_limits()


# SIZES

@dataclass(frozen=True)
class Device:
    kind: str            # nfet or pfet
    fingers: int         # of UNIT_WIDTH each
    length: float        # um

    @property
    def width(self):
        return self.fingers * UNIT_WIDTH


# Every pfet source and mirror shares the tail's length, and every nfet mirror the reference diode's,
# so the currents follow the finger ratios.
@dataclass(frozen=True)
class Sizes:
    pair: Device         # each input device, in its own n-well tied to the common source
    tail: Device
    source: Device       # pfet current source, each side
    pcascode: Device
    ncascode: Device
    sink: Device         # nfet folding sink, each side, gate at VCMC
    reference: Device    # nfet diode taking IBIAS
    mirror_vbp: Device   # nfet mirror of the reference into the VBP diode
    diode_vbp: Device    # pfet diode setting VBP for the tail, the sources and the bias branches
    mirror_vbpc: Device  # nfet mirror of the reference into the VBPC diode
    diode_vbpc: Device   # low-overdrive pfet diode setting the pfet cascode gates
    source_vbnc: Device  # pfet from VBP into the VBNC stack
    diode_vbnc: Device   # nfet diode at the top of the VBNC stack, a replica of the nfet cascode
    level_vbnc: Device   # wide nfet diode below it, whose Vgs sets the folding node
    source_replica: Device  # pfet from VBP into the CMFB's replica of a sink
    vcmi: float          # V

    def devices(self):
        return {field.name: getattr(self, field.name) for field in fields(self) if field.name != "vcmi"}


def read_sizes(path=SIZES_FILE):
    path = Path(path)
    data = corner_table.read_toml(path, "the sizes", ModelError)
    try:
        devices = {name: Device(entry["kind"], int(entry["fingers"]), float(entry["length"]))
                   for name, entry in data["device"].items()}
        sizes = Sizes(vcmi=float(data["vcmi"]), **devices)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: incomplete or unknown sizes ({error})") from None
    check_sizes(sizes)
    return sizes


def write_sizes(sizes, path, command, updates=None, header=None):
    """Writes VCMI and the devices, and keeps every other table of an existing file (the CMFB's sizes)
    with the keys of updates, a table name's dict, put in."""
    path = Path(path)
    kept = {}
    if path.exists():
        kept = {name: table for name, table in corner_table.read_toml(path, "the sizes", ModelError).items()
                if name not in ("vcmi", "device")}
    for name, values in (updates or {}).items():
        kept[name] = {**kept.get(name, {}), **values}
    header = header or f"# vcmi and the device tables generated by {command}, which keeps the other tables"
    lines = [header, "", f"vcmi = {sizes.vcmi:.3f}", ""]
    for name, device in sizes.devices().items():
        lines += [f"[device.{name}]", f'kind = "{device.kind}"', f"fingers = {device.fingers}",
                  f"length = {device.length:g}", ""]
    for name, table in kept.items():
        if not isinstance(table, dict) or any(isinstance(value, bool) or not isinstance(value, (int, float, str))
                                              for value in table.values()):
            raise ModelError(f"{path}: table {name} must hold plain values")
        lines += [f"[{name}]", *(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"'
                                 for key, value in table.items()), ""]
    path.write_text("\n".join(lines))


def write_params(sizes, path, source):
    """The levels that the benches take from the sizes file, as SPICE parameters."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* generated by python -m mirscap.model.ota --params from {Path(source).name}\n"
                    f".param vcmi={sizes.vcmi:.4g} vcm={VCM:g} ibias={IBIAS:g}\n")


KINDS = {"pair": "pfet", "tail": "pfet", "source": "pfet", "pcascode": "pfet", "ncascode": "nfet", "sink": "nfet",
         "reference": "nfet", "mirror_vbp": "nfet", "diode_vbp": "pfet", "mirror_vbpc": "nfet", "diode_vbpc": "pfet",
         "source_vbnc": "pfet", "diode_vbnc": "nfet", "level_vbnc": "nfet", "source_replica": "pfet"}


def check_sizes(sizes):
    for name, device in sizes.devices().items():
        if device.kind != KINDS[name]:
            raise ModelError(f"{name} must be a {KINDS[name]}, not a {device.kind}")
        if not 1 <= device.fingers <= FINGER_LIMIT:
            raise ModelError(f"{name} has {device.fingers} fingers, outside 1 to {FINGER_LIMIT}")
    for name in ("tail", "source", "diode_vbp", "source_vbnc", "source_replica"):
        if getattr(sizes, name).length != sizes.tail.length:
            raise ModelError(f"{name} must have the tail's length, {sizes.tail.length:g} um")
    for name in ("mirror_vbp", "mirror_vbpc"):
        if getattr(sizes, name).length != sizes.reference.length:
            raise ModelError(f"{name} must have the reference's length, {sizes.reference.length:g} um")
    if not 0.0 < sizes.vcmi < 0.9:
        raise ModelError(f"VCMI = {sizes.vcmi:g} V is outside 0 to 0.9 V")


# OPERATING POINT

class _Devices:
    """Table lookups of the sized devices, with the device's name in every error."""

    def __init__(self, sizes, table):
        self.sizes = sizes
        self.table = table

    def _lookup(self, name, lookup, *bias):
        device = getattr(self.sizes, name)
        try:
            return lookup(device.kind, device.width, device.length, *bias)
        except TableError as error:
            raise ModelError(f"{name}: {error}") from None

    def point(self, name, current, vds, vsb=0.0):
        return self._lookup(name, self.table.point, current, vds, vsb)

    def current(self, name, vgs, vds, vsb=0.0):
        return self._lookup(name, self.table.current, vgs, vds, vsb)

    def diode(self, name, current, guess=0.8, vsb=0.0):
        """A diode-connected device: Vds equals Vgs."""
        vgs = guess
        for _ in range(20):
            point = self.point(name, current, vgs, vsb)
            if abs(point.vgs - vgs) < SETTLED:
                return point
            vgs = point.vgs
        raise ModelError(f"{self.table.corner}: {name}: the diode's Vgs does not converge")

    def mirrored(self, mirror, diode, gate):
        """A mirror device at a gate voltage, feeding a diode from the other rail, whose Vgs sets its Vds."""
        vds = self.table.vdd / 2
        for _ in range(20):
            current = self.current(mirror, gate, vds)
            point = self.diode(diode, current, self.table.vdd - vds)
            if abs(self.table.vdd - point.vgs - vds) < SETTLED:
                return self.point(mirror, current, vds), point
            vds = self.table.vdd - point.vgs
        raise ModelError(f"{self.table.corner}: {mirror} into {diode} does not converge")

    def stack(self, vsg):
        """VBNC: the cascode's replica diode over a wide diode, fed from a pfet at VBP."""
        vdd = self.table.vdd
        vbnc = 0.9
        for _ in range(40):
            current = self.current("source_vbnc", vsg, vdd - vbnc)
            bottom = self.diode("level_vbnc", current)
            top = self.diode("diode_vbnc", current, vbnc - bottom.vgs, bottom.vgs)
            new = bottom.vgs + top.vgs
            if abs(new - vbnc) < SETTLED:
                return self.point("source_vbnc", current, vdd - vbnc), top, bottom
            vbnc = new
        raise ModelError(f"{self.table.corner}: the VBNC stack does not converge")


VGS_FLOOR = tables.VGS[0]


def _clamp(value, low, high):
    return min(max(value, low), high)


def operating_point(sizes, table, summing=None, output=VCM):
    """Every device at its bias with the summing node at summing (default VCMI) and both outputs at output."""
    vdd = table.vdd
    summing = sizes.vcmi if summing is None else summing
    devices = _Devices(sizes, table)
    points = {}

    # BIAS NETWORK
    points["reference"] = devices.diode("reference", IBIAS)
    vbn = points["reference"].vgs
    points["mirror_vbp"], points["diode_vbp"] = devices.mirrored("mirror_vbp", "diode_vbp", vbn)
    vsg = points["diode_vbp"].vgs
    points["mirror_vbpc"], points["diode_vbpc"] = devices.mirrored("mirror_vbpc", "diode_vbpc", vbn)
    vbpc = vdd - points["diode_vbpc"].vgs
    points["source_vbnc"], points["diode_vbnc"], points["level_vbnc"] = devices.stack(vsg)
    vbnc = points["diode_vbnc"].vgs + points["level_vbnc"].vgs

    # SIGNAL PATH
    low, high = tables.VDS[0], tables.VSB[-1]
    common = min(summing + vsg, vdd - low)
    folding, cascode_source = (low + high) / 2, vdd - (low + high) / 2
    for _ in range(30):
        tail_current = devices.current("tail", vsg, vdd - common)
        source_current = devices.current("source", vsg, vdd - cascode_source)
        points["ncascode"] = devices.point("ncascode", source_current, output - folding, folding)
        points["pcascode"] = devices.point("pcascode", source_current, cascode_source - output,
                                           vdd - cascode_source)
        points["pair"] = devices.point("pair", tail_current / 2, common - folding)
        wanted = (vbnc - points["ncascode"].vgs, vbpc + points["pcascode"].vgs, summing + points["pair"].vgs)
        # Iterates stay inside the table, so only the converged voltages are judged.
        clamped = (_clamp(wanted[0], low, high), _clamp(wanted[1], vdd - high, vdd - low),
                   _clamp(wanted[2], summing + VGS_FLOOR, vdd - low))
        moved = max(abs(new - old) for new, old in zip(clamped, (folding, cascode_source, common)))
        folding, cascode_source, common = clamped
        if moved < SETTLED:
            break
    else:
        raise ModelError(f"{table.corner}: the signal path's node voltages do not converge")
    if max(abs(new - old) for new, old in zip(wanted, clamped)) > 1e-4:
        raise ModelError(f"{table.corner}: the folding node ({wanted[0]:.3f} V), the pfet cascode source "
                         f"({wanted[1]:.3f} V) or the common source ({wanted[2]:.3f} V) lies outside the table")
    points["tail"] = devices.point("tail", tail_current, vdd - common)
    points["source"] = devices.point("source", source_current, vdd - cascode_source)
    points["sink"] = devices.point("sink", tail_current / 2 + source_current, folding)
    vcmc = points["sink"].vgs

    # The CMFB's replica runs at the sink's current density, so its Vgs is VCMC.
    replica_current = devices.current("source_replica", vsg, vdd - vcmc)
    points["source_replica"] = devices.point("source_replica", replica_current, vdd - vcmc)
    nodes = {"vbn": vbn, "vbp": vdd - vsg, "vbpc": vbpc, "vbnc": vbnc, "vcmc": vcmc, "common": common,
             "folding": folding, "cascode_source": cascode_source, "summing": summing, "output": output}
    return points, nodes


# FIGURES

@dataclass(frozen=True)
class Figures:
    corner: str
    current_ua: float
    branch_ua: dict
    margin_v: dict
    worst_margin: tuple
    input_range: tuple
    sink_over_tail: float
    tail_margin_v: float     # with the summing node at VCMI + 0.1 V
    pair_margin_v: float     # with the summing node at VCMI - 0.1 V
    output_range: tuple
    dc_gain_db: float
    folding_pole_mhz: float
    output_pole_khz: float
    phase_margin_deg: float  # code 0
    unity_gain_mhz: float    # code 6
    beta: dict
    load_pf: dict
    slew_ns: dict            # up and down, code 6
    slew_v_us: dict          # up and down, code 0, as the cmfb bench steps it
    settling_ns: float       # code 6
    offset_mv: dict          # 3 sigma at the integrator input, by code
    noise_uv: dict           # in band, OTA input and integrator input at M = 1.5
    density_nv: dict         # OTA input at 1 kHz and 100 kHz, nV/sqrt(Hz)
    nodes: dict
    points: dict


def _cascode_resistance(cascode, below):
    """Output resistance of a cascode over a conductance below it."""
    return 1 / cascode.gds + 1 / below + (cascode.gm + cascode.gmb) / (cascode.gds * below)


def cascode_gain(input_point, source, cascode):
    """Gain of one cascoded branch: a transconductor into the source of a cascode over a current source,
    output open."""
    below = source.gds + input_point.gds
    return input_point.gm * _cascode_resistance(cascode, below)


def differential_gain(points):
    below = points["sink"].gds + points["pair"].gds
    cascode = points["ncascode"]
    inward = cascode.gm + cascode.gmb + cascode.gds
    upper = _cascode_resistance(points["pcascode"], points["source"].gds)
    lower = _cascode_resistance(cascode, below)
    resistance = upper * lower / (upper + lower)
    return points["pair"].gm * inward / (inward + below) * resistance, resistance


def _loop(gain, output_pole, folding_pole):
    """Unity-gain angular frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2))."""
    magnitude = lambda omega: gain / math.hypot(1, omega / output_pole) / math.hypot(1, omega / folding_pole)
    if gain <= 1:
        raise ModelError("the loop gain is below one at DC")
    crossing = brentq(lambda omega: magnitude(omega) - 1, output_pole * 1e-3, folding_pole * 1e3 + output_pole * gain)
    phase = math.degrees(math.atan(crossing / output_pole) + math.atan(crossing / folding_pole))
    return crossing, 180 - phase


def linear_time(ratio, gain, output_pole, folding_pole):
    """Time for the error of the loop gain / ((1 + s/p1)(1 + s/p2)), closed around a step, to fall to
    ratio of its start and stay below it."""
    a = output_pole + folding_pole
    b = output_pole * folding_pole * (1 + gain)
    discriminant = a * a - 4 * b
    if discriminant > 0:
        root = math.sqrt(discriminant)
        slow, fast = (-a + root) / 2, (-a - root) / 2
        error = lambda t: (fast * math.exp(slow * t) - slow * math.exp(fast * t)) / (fast - slow)
        end = 1 / -slow
        while error(end) > ratio:
            end *= 2
        return brentq(lambda t: error(t) - ratio, 0.0, end, xtol=1e-13)

    # two complex poles: the last time the ringing leaves the band lies before the envelope's time
    decay, ring = a / 2, max(math.sqrt(-discriminant) / 2, 1e-6 * a)
    error = lambda t: np.exp(-decay * t) * (np.cos(ring * t) + decay / ring * np.sin(ring * t))
    envelope = math.log(math.hypot(1, decay / ring) / ratio) / decay
    times = np.linspace(0.0, envelope, 4001)
    outside = np.flatnonzero(np.abs(error(times)) > ratio)
    last = int(outside[-1])
    if last == len(times) - 1:
        return envelope
    bound = ratio if error(times[last]) > 0 else -ratio
    return brentq(lambda t: error(t) - bound, times[last], times[last + 1], xtol=1e-13)


def _settling_time(current, gm, beta, load, gain, output_pole, folding_pole):
    """P3, slewing until the pair leaves its limit, then linear settling to the accuracy."""
    edge = current / (gm * beta)
    slewing = max(0.0, TRAVEL - edge) * load / current
    start = min(TRAVEL, edge)
    return slewing, P3 + slewing + linear_time(ACCURACY * STEP / start, gain, output_pole, folding_pole)


@lru_cache(maxsize=None)
def _table(corner_name):
    return tables.load(corner_name)


@lru_cache(maxsize=None)
def _vth_sigma(kind, length):
    return mismatch.vth_sigma(kind, UNIT_WIDTH, length)


def offset_sigma(sizes, points):
    """One-sigma input offset of the OTA from the pair, the sinks and the pfet sources."""
    total = 0.0
    for name in ("pair", "sink", "source"):
        device = getattr(sizes, name)
        device_sigma = _vth_sigma(device.kind, device.length) / math.sqrt(device.fingers)
        ratio = points[name].gm / points["pair"].gm
        total += 2 * (device_sigma * ratio) ** 2
    return math.sqrt(total)


def _band_power(point):
    """Drain-current noise power of one device over the band: thermal and flicker, A^2."""
    low, high = BAND
    thermal = point.sth_100k * (high - low)
    exponent = math.log10(point.sfl_1k / point.sfl_100k) / 2
    if abs(exponent - 1) < 1e-6:
        flicker = point.sfl_1k * 1e3 * math.log(high / low)
    else:
        flicker = point.sfl_1k * 1e3 ** exponent * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return thermal, flicker


def _density(points):
    """Input-referred differential noise density of the pair, the sinks and the sources, nV/sqrt(Hz)."""
    gm = points["pair"].gm
    found = {}
    for frequency in ("1k", "100k"):
        power = sum(getattr(points[name], f"sth_{frequency}") + getattr(points[name], f"sfl_{frequency}")
                    for name in ("pair", "sink", "source"))
        found[frequency] = 1e9 * math.sqrt(2 * power) / gm
    return found


def _noise(points):
    thermal = flicker = 0.0
    for name in ("pair", "sink", "source"):
        device_thermal, device_flicker = _band_power(points[name])
        thermal += device_thermal
        flicker += device_flicker
    gm = points["pair"].gm
    # two sides, referred to the differential input
    thermal_v, flicker_v = 2 * thermal / gm ** 2, 2 * flicker / gm ** 2
    factor = (4 + NOISE_CODE) / (4 + 2 * NOISE_CODE)
    return {"ota_thermal": 1e6 * math.sqrt(thermal_v), "ota_flicker": 1e6 * math.sqrt(flicker_v),
            "ota_total": 1e6 * math.sqrt(thermal_v + flicker_v),
            "integrator_flicker": 1e6 * factor * math.sqrt(flicker_v),
            "integrator_thermal": 1e6 * factor * math.sqrt(thermal_v)}


def evaluate(sizes, corner_name):
    """Every figure of the sized OTA at one corner."""
    check_sizes(sizes)
    table = _table(corner_name)
    points, nodes = operating_point(sizes, table)
    vdd = table.vdd

    # CURRENT
    branch = {
        "ibias": IBIAS,
        "vbp": points["diode_vbp"].current,
        "vbpc": points["diode_vbpc"].current,
        "vbnc": points["diode_vbnc"].current,
        "replica": points["source_replica"].current,
        "tail": points["tail"].current,
        "sources": 2 * points["source"].current,
    }
    current = sum(branch.values())

    # SATURATION AND RANGES
    margins = {name: point.margin for name, point in points.items()}
    worst = min(margins.items(), key=lambda item: item[1])
    pair, tail = points["pair"], points["tail"]
    high = vdd - tail.vdsat - MARGIN - pair.vgs
    low = nodes["folding"] + pair.vdsat + MARGIN - pair.vgs
    # the summing node at either end of VCMI +- 0.1 V moves the common source with it
    tail_margin = high + MARGIN - (sizes.vcmi + VCMI_SPAN)
    pair_margin = sizes.vcmi - VCMI_SPAN - low + MARGIN
    output_range = (nodes["folding"] + points["ncascode"].vdsat + MARGIN,
                    nodes["cascode_source"] - points["pcascode"].vdsat - MARGIN)

    # GAIN AND POLES
    gain, resistance = differential_gain(points)
    unit = table.mim_unit
    mim = unit / UNIT_NOMINAL
    integrating = INTEGRATING_UNITS * unit
    folding_capacitance = points["sink"].cdd + pair.cdd + points["ncascode"].css
    folding_pole = (points["ncascode"].gm + points["ncascode"].gmb) / folding_capacitance
    own = points["ncascode"].cdd + points["pcascode"].cdd
    beta, load = {}, {}
    for code in CODES:
        summing_capacitance = (DAC_UNITS + code) * unit + pair.cgg + SUMMING_WIRING
        beta[code] = integrating / (integrating + summing_capacitance)
        series = integrating * summing_capacitance / (integrating + summing_capacitance)
        load[code] = NEXT_STAGE + CMFB_CAPACITORS * mim + OUTPUT_WIRING + series + own
    output_pole = 1 / (resistance * load[MARGIN_CODE])
    _, phase_margin = _loop(beta[MARGIN_CODE] * gain, output_pole, folding_pole)
    unity, _ = _loop(beta[SETTLING_CODE] * gain, 1 / (resistance * load[SETTLING_CODE]), folding_pole)

    # SLEWING AND SETTLING AT CODE 6
    half_tail = tail.current / 2
    directions = {"up": min(points["source"].current, half_tail), "down": half_tail}
    slew, settling = {}, {}
    for direction, available in directions.items():
        slew[direction], settling[direction] = _settling_time(
            available, pair.gm, beta[SETTLING_CODE], load[SETTLING_CODE], beta[SETTLING_CODE] * gain,
            1 / (resistance * load[SETTLING_CODE]), folding_pole)

    # OFFSET AND NOISE
    sigma = offset_sigma(sizes, points)
    offset = {code: 3e3 * sigma * (4 + code) / (4 + 2 * code) for code in CODES}

    return Figures(
        corner=corner_name, current_ua=1e6 * current, branch_ua={key: 1e6 * value for key, value in branch.items()},
        margin_v=margins, worst_margin=worst, input_range=(low, high),
        sink_over_tail=points["sink"].current / tail.current, tail_margin_v=tail_margin,
        pair_margin_v=pair_margin, output_range=output_range, dc_gain_db=20 * math.log10(gain),
        folding_pole_mhz=folding_pole / (2e6 * math.pi), output_pole_khz=output_pole / (2e3 * math.pi),
        phase_margin_deg=phase_margin, unity_gain_mhz=unity / (2e6 * math.pi), beta=beta,
        load_pf={code: 1e12 * value for code, value in load.items()}, slew_ns={key: 1e9 * value for key, value in
                                                                                slew.items()},
        slew_v_us={key: 1e-6 * value / load[MARGIN_CODE] for key, value in directions.items()},
        settling_ns=1e9 * max(settling.values()), offset_mv=offset, noise_uv=_noise(points),
        density_nv=_density(points), nodes=nodes,
        points=points)


# VERDICTS

@dataclass(frozen=True)
class Check:
    name: str
    kind: str            # limit (a locked row), target (the project's own) or constraint (headroom)
    sense: str           # min or max
    bound: float
    value: float
    corner: str

    @property
    def passed(self):
        return self.value >= self.bound if self.sense == "min" else self.value <= self.bound

    @property
    def shortfall(self):
        """How far the value misses its bound, relative to the bound; zero when it holds."""
        miss = self.bound - self.value if self.sense == "min" else self.value - self.bound
        return max(0.0, miss) / abs(self.bound)


def checks(figures):
    values = {
        "current_ua": figures.current_ua,
        "dc_gain_db": figures.dc_gain_db,
        "settling_ns": figures.settling_ns,
        "phase_margin_deg": figures.phase_margin_deg,
        "offset_mv": max(abs(value) for value in figures.offset_mv.values()),
    }
    found = [Check(name, "limit", sense, bound, values[name], figures.corner)
             for name, (sense, bound) in LIMITS.items()]
    target_values = {**values, "offset_mv": abs(figures.offset_mv[0])}
    found += [Check(name, "target", sense, bound, target_values[name], figures.corner)
              for name, (sense, bound) in TARGETS.items()]
    found += [
        Check("saturation_margin_v", "constraint", "min", MARGIN, figures.worst_margin[1], figures.corner),
        Check("sink_over_tail", "constraint", "min", SINK_OVER_TAIL, figures.sink_over_tail, figures.corner),
        Check("tail_margin_v", "constraint", "min", MARGIN, figures.tail_margin_v, figures.corner),
        Check("pair_margin_v", "constraint", "min", MARGIN, figures.pair_margin_v, figures.corner),
        Check("output_low_v", "constraint", "max", OUTPUT_LOW, figures.output_range[0], figures.corner),
        Check("output_high_v", "constraint", "min", OUTPUT_HIGH, figures.output_range[1], figures.corner),
    ]
    return found


def worst(found):
    """The worst check of each name and kind over the corners: the lowest value of a min bound,
    the highest of a max bound."""
    picked = {}
    for check in found:
        key = (check.name, check.kind)
        if key not in picked:
            picked[key] = check
            continue
        held = picked[key]
        if (check.value < held.value) if check.sense == "min" else (check.value > held.value):
            picked[key] = check
    return list(picked.values())


def corner_names():
    return [corner.name for corner in corner_table.corners()]


def evaluate_all(sizes, names=None):
    return [evaluate(sizes, name) for name in (names or corner_names())]


# SEARCH

LENGTHS = tables.LENGTHS
# name, finger range, lengths it may take (None: shares the tail's or the reference's)
SEARCH_DEVICES = (
    ("pair", (8, 64), (0.15, 0.5, 1.0)),
    ("tail", (4, 64), (0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0)),
    ("source", (2, 32), None),
    ("pcascode", (1, 32), (0.15, 0.5, 1.0)),
    ("ncascode", (1, 32), (0.15, 0.5, 1.0)),
    ("sink", (2, 64), (0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0)),
    ("reference", (2, 32), (1.0, 2.0)),
    ("mirror_vbp", (1, 4), None),
    ("diode_vbp", (1, 4), None),
    ("mirror_vbpc", (1, 4), None),
    ("diode_vbpc", (1, 4), (0.5, 1.0, 2.0)),
    ("source_vbnc", (1, 4), None),
    ("diode_vbnc", (1, 8), (0.15, 0.5, 1.0)),
    ("level_vbnc", (1, 64), (0.15, 0.5)),
    ("source_replica", (1, 4), None),
)
VCMI_RANGE = (0.05, 0.4)
SHARED = {"source": "tail", "diode_vbp": "tail", "source_vbnc": "tail", "source_replica": "tail",
          "mirror_vbp": "reference", "mirror_vbpc": "reference"}
PENALTY = {"limit": 1000.0, "constraint": 1000.0, "target": 10.0}
INFEASIBLE = 1e4


# The search's fixed start: the plan's 100/0.5 um pair, 2 um current sources from 1.25 uA mirror units,
# short pfet cascodes for the low-overdrive VBPC diode and a wide diode under the VBNC replica.
START = Sizes(
    pair=Device("pfet", 20, 0.5), tail=Device("pfet", 24, 2.0), source=Device("pfet", 12, 2.0),
    pcascode=Device("pfet", 8, 0.15), ncascode=Device("nfet", 8, 0.5), sink=Device("nfet", 12, 2.0),
    reference=Device("nfet", 8, 2.0), mirror_vbp=Device("nfet", 1, 2.0), diode_vbp=Device("pfet", 1, 2.0),
    mirror_vbpc=Device("nfet", 1, 2.0), diode_vbpc=Device("pfet", 1, 2.0), source_vbnc=Device("pfet", 1, 2.0),
    diode_vbnc=Device("nfet", 1, 0.5), level_vbnc=Device("nfet", 16, 0.15), source_replica=Device("pfet", 1, 2.0),
    vcmi=0.15)


def _variables():
    bounds, integral = [], []
    for _, fingers, lengths in SEARCH_DEVICES:
        bounds.append(fingers)
        integral.append(True)
        if lengths:
            bounds.append((0, len(lengths) - 1))
            integral.append(True)
    bounds.append(VCMI_RANGE)
    integral.append(False)
    return bounds, integral


def decode(vector):
    values = list(vector)
    devices, lengths = {}, {}
    for name, _, choices in SEARCH_DEVICES:
        fingers = int(round(values.pop(0)))
        if choices:
            lengths[name] = choices[int(round(values.pop(0)))]
        devices[name] = fingers
    for name, owner in SHARED.items():
        lengths[name] = lengths[owner]
    built = {name: Device(KINDS[name], devices[name], lengths[name]) for name in devices}
    return Sizes(vcmi=round(float(values.pop(0)), 3), **built)


def encode(sizes):
    vector = []
    for name, _, choices in SEARCH_DEVICES:
        device = getattr(sizes, name)
        vector.append(device.fingers)
        if choices:
            vector.append(choices.index(device.length))
    vector.append(sizes.vcmi)
    return vector


def cost(vector, names):
    """Weighted shortfall of every check at every corner, then the current as a tie-break. A corner where
    the model finds no operating point costs as much as a large miss."""
    sizes = decode(vector)
    try:
        check_sizes(sizes)
    except ModelError:
        return INFEASIBLE * len(names)
    total, current = 0.0, 0.0
    for name in names:
        try:
            found = checks(evaluate(sizes, name))
        except (ModelError, TableError, ZeroDivisionError, ValueError):
            total += INFEASIBLE
            continue
        total += sum(PENALTY[check.kind] * check.shortfall for check in found)
        current = max([current] + [check.value for check in found if check.name == "current_ua"])
    return total + current / TARGETS["current_ua"][1]


def search(start, seed, generations, workers=1, population=8):
    from scipy.optimize import differential_evolution

    bounds, integral = _variables()
    names = corner_names()
    generation = iter(range(1, generations + 1))

    def progress(intermediate_result):
        print(f"search: generation {next(generation)}, cost {intermediate_result.fun:.4g}", file=sys.stderr, flush=True)

    result = differential_evolution(cost, bounds, args=(names,), integrality=integral, x0=encode(start),
                                    seed=seed, maxiter=generations, popsize=population, polish=False,
                                    updating="deferred", workers=workers, tol=0, init="sobol",
                                    callback=progress)
    return decode(result.x), result.fun


# REPORT

def _row(cells):
    return "| " + " | ".join(cells) + " |"


def report(sizes, names=None):
    figures = evaluate_all(sizes, names)
    lines = ["## Sizes", "", _row(["device", "kind", "fingers", "W (um)", "L (um)"]), _row(["---"] * 5)]
    for name, device in sizes.devices().items():
        lines.append(_row([name, device.kind, str(device.fingers), f"{device.width:g}", f"{device.length:g}"]))
    lines += ["", f"VCMI = {sizes.vcmi:.3f} V", "", "## Figures at each corner", ""]
    header = ["corner", "current (uA)", "gain (dB)", "PM code 0 (deg)", "UGF code 6 (MHz)", "folding pole (MHz)",
              "slew up/down (ns)", "settling (ns)", "offset 3s code 0/6 (mV)", "input range (V)", "tail/pair margin (V)",
              "output range (V)", "least margin (V)"]
    lines += [_row(header), _row(["---"] * len(header))]
    for item in figures:
        lines.append(_row([
            item.corner, f"{item.current_ua:.1f}", f"{item.dc_gain_db:.1f}", f"{item.phase_margin_deg:.1f}",
            f"{item.unity_gain_mhz:.1f}", f"{item.folding_pole_mhz:.0f}",
            f"{item.slew_ns['up']:.1f}/{item.slew_ns['down']:.1f}", f"{item.settling_ns:.1f}",
            f"{item.offset_mv[0]:.2f}/{item.offset_mv[6]:.2f}",
            f"{item.input_range[0]:.2f} to {item.input_range[1]:.2f}",
            f"{item.tail_margin_v:.3f}/{item.pair_margin_v:.3f}",
            f"{item.output_range[0]:.2f} to {item.output_range[1]:.2f}",
            f"{item.worst_margin[1]:.3f} ({item.worst_margin[0]})"]))
    lines += ["", "## Worst corner of each check", "",
              _row(["check", "kind", "bound", "worst value", "corner", "verdict"]), _row(["---"] * 6)]
    for check in worst([found for item in figures for found in checks(item)]):
        bound = f"{'>=' if check.sense == 'min' else '<='} {check.bound:g}"
        lines.append(_row([check.name, check.kind, bound, f"{check.value:.4g}", check.corner,
                           "met" if check.passed else "missed"]))
    typical = figures[0]
    lines += ["", f"## Branch currents at {typical.corner} (uA)", "",
              _row(list(typical.branch_ua)), _row(["---"] * len(typical.branch_ua)),
              _row([f"{value:.2f}" for value in typical.branch_ua.values()]),
              "", f"## In-band noise at {typical.corner} (uV rms, 20 Hz to 20 kHz)", "",
              _row(list(typical.noise_uv)), _row(["---"] * len(typical.noise_uv)),
              _row([f"{value:.2f}" for value in typical.noise_uv.values()])]
    return "\n".join(lines) + "\n", figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand model of the OTA at every corner of the integrator limits.")
    parser.add_argument("--sizes", type=Path, default=SIZES_FILE)
    parser.add_argument("--output", type=Path, default=HAND_SIZES_FILE, help="where the search writes its sizes")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--search", action="store_true", help="search from the fixed start and write --output")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--generations", type=int, default=60)
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--params", type=Path, help="write the benches' .param lines of the sizes file here and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.params:
            write_params(read_sizes(arguments.sizes), arguments.params, arguments.sizes)
            return 0
        if arguments.search:
            sizes, score = search(START, arguments.seed, arguments.generations, arguments.workers)
            command = (f"python -m mirscap.model.ota --search --seed {arguments.seed} "
                       f"--generations {arguments.generations}")
            write_sizes(sizes, arguments.output, command)
            print(f"search: cost {score:.4g}, sizes written to {arguments.output}")
        sizes = read_sizes(arguments.output if arguments.search else arguments.sizes)
        text, figures = report(sizes, arguments.corner)
    except (ModelError, TableError, CornerError) as error:
        print(f"ota: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    missed = [check for item in figures for check in checks(item) if check.kind != "target" and not check.passed]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
