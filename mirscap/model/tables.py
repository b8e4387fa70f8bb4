"""Device tables of nfet_01v8 and pfet_01v8 at the integrator's corners, from batch ngspice, and their reader."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from mirscap.model import corners as corner_table
from mirscap.model.corners import CornerError
from mirscap.numbers import finite

FOLDER = Path(__file__).resolve().parent / "tables"
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
UNIT_WIDTH = 5.0                       # um, the finger width of the primitives
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0)   # um
VGS = tuple(round(0.3 + 0.05 * step, 3) for step in range(27))
VDS = (0.15, 0.25, 0.35, 0.5, 0.8, 1.2, 1.6)
VSB = (0.0, 0.3, 0.6)
# The long lengths are swept on a coarser grid, which keeps the committed tables small.
LONG_LENGTH = 4.0                      # um, the shortest of them
LONG_VGS = VGS[::2]
LONG_VDS = (0.15, 0.25, 0.35, 0.5, 0.8, 1.6)
MIM_SIDE = 8.5                         # um, the unit capacitor
NOISE_FREQUENCIES = ("1k", "100k")
DIFFUSION = 0.29                       # um, drain and source length of one finger, as the kit's xschem symbols set it
COLUMNS = ("device", "l_um", "vds", "vsb", "vgs", "id_w", "gm_id", "gmb_id", "gds_id", "vdsat", "cgg_w", "cdd_w", "css_w",
           "sth_1k", "sfl_1k", "sth_100k", "sfl_100k")
UNITS = ("", "um", "V", "V", "V", "A/um", "1/V", "1/V", "1/V", "V", "F/um", "F/um", "F/um",
         "A2/Hz/um", "A2/Hz/um", "A2/Hz/um", "A2/Hz/um")
COMMAND = "python -m mirscap.model.tables --corner {corner}"
TIMEOUT = 600                          # s, one device and length at one corner


class TableError(ValueError):
    pass


def grid(length):
    """Vds, Vsb and Vgs of the sweep at one length."""
    return (VDS, VSB, VGS) if length < LONG_LENGTH else (LONG_VDS, VSB, LONG_VGS)


# DECKS

def fingers(label, count, drain, gate, source, body, device, length):
    """Instance lines of count parallel unit fingers, with the diffusion of the table's unit device."""
    area, perimeter = UNIT_WIDTH * DIFFUSION, 2 * (UNIT_WIDTH + DIFFUSION)
    return [f"X{label}{index} {drain} {gate} {source} {body} {DEVICES[device]} w={UNIT_WIDTH:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}" for index in range(1, count + 1)]


def _device_deck(corner, device, length, pdk_root=None):
    """Deck that echoes one op row and one noise row for every grid point of one device and length."""
    sign = 1 if device == "nfet" else -1
    name = f"m.xm1.m{DEVICES[device]}"
    vds_grid, vsb_grid, vgs_grid = grid(length)
    values = lambda grid, factor: " ".join(f"{factor * value:g}" for value in grid)
    lines = [
        f"* {device} table sweep at {corner.name}, L = {length:g} um",
        corner_table.header(corner, pdk_root),
        "VD dd 0 0",
        "VS dd d 0",
        "HN n 0 VS 1",
        "VG g 0 dc 0 ac 1",
        "VB b 0 0",
        *fingers("M", 1, "d", "g", "0", "b", device, length),
        ".control",
        "set num_threads=1",
        f"foreach vds {values(vds_grid, sign)}",
        "alter VD dc = $vds",
        f"foreach vsb {values(vsb_grid, -sign)}",
        "alter VB dc = $vsb",
        f"foreach vgs {values(vgs_grid, sign)}",
        "alter VG dc = $vgs",
        "op",
        "let id = abs(i(VS))",
        *(f"let {quantity} = @{name}[{quantity}]"
          for quantity in ("gm", "gmbs", "gds", "vdsat", "cgg", "cdd", "capbd", "css", "capbs")),
        "let drain = cdd + capbd",
        "let source = css + capbs",
        "echo op $vds $vsb $vgs $&id $&gm $&gmbs $&gds $&vdsat $&cgg $&drain $&source",
        "noise v(n) VG lin 2 1k 100k 1",
        "setplot previous",
        *(f'let {kind}{index} = "onoise.{name}.{part}"[{index}]'
          for kind, part in (("th", "id"), ("fl", "1overf")) for index in range(2)),
        "echo noise $&th0 $&fl0 $&th1 $&fl1",
        "destroy all",
        "end",
        "end",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _mim_deck(corner, pdk_root=None):
    return "\n".join([
        f"* mim unit at {corner.name}",
        corner_table.header(corner, pdk_root),
        f"XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE:g} l={MIM_SIDE:g}",
        "VT top 0 0",
        ".control",
        "set num_threads=1",
        "op",
        "let farad = @c.xc1.c1[capacitance]",
        "echo mim $&farad",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def run(deck, folder, label, timeout=TIMEOUT):
    """Output of batch ngspice on the deck; an error line, a non-zero exit or a time-out fails."""
    path = Path(folder) / f"{label}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise TableError(f"{label}: ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{label}: ngspice ran past {timeout} s") from None
    errors = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise TableError(f"{label}: ngspice failed ({detail})")
    return result.stdout + result.stderr


def _number(text, label):
    return finite(text, label, TableError)


def _device_rows(output, device, length, label):
    """Table rows from the op and noise lines of one sweep, in grid order."""
    lines = [line.split() for line in output.splitlines() if line.startswith(("op ", "noise "))]
    expected = math.prod(len(axis) for axis in grid(length))
    if len(lines) != 2 * expected:
        raise TableError(f"{label}: {len(lines) // 2} points in the ngspice output, {expected} expected")
    rows = []
    for op, noise in zip(lines[0::2], lines[1::2]):
        if op[0] != "op" or len(op) != 12 or noise[0] != "noise" or len(noise) != 5:
            raise TableError(f"{label}: unexpected lines {' '.join(op)!r} and {' '.join(noise)!r}")
        vds, vsb, vgs, current, gm, gmb, gds, vdsat, cgg, cdd, css = (abs(_number(word, label)) for word in op[1:])
        densities = [_number(word, label) ** 2 / UNIT_WIDTH for word in noise[1:]]
        if current <= 0:
            raise TableError(f"{label}: no drain current at vgs {vgs:g} vds {vds:g}")
        rows.append((device, length, vds, vsb, vgs, current / UNIT_WIDTH, gm / current, gmb / current, gds / current, vdsat,
                     cgg / UNIT_WIDTH, cdd / UNIT_WIDTH, css / UNIT_WIDTH, *densities))
    return rows


def _format(value):
    return value if isinstance(value, str) else f"{value:.5g}"


def build(corner_name, output_folder=FOLDER, workers=None, pdk_root=None):
    """Run every sweep of one corner, one ngspice thread a run, and write its table."""
    corner = corner_table.corner(corner_name)
    jobs = [(device, length) for device in DEVICES for length in LENGTHS]
    with tempfile.TemporaryDirectory(prefix=f"tables_{corner.name}_") as folder:
        with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
            mim = pool.submit(run, _mim_deck(corner, pdk_root), folder, "mim")
            sweeps = [pool.submit(run, _device_deck(corner, device, length, pdk_root), folder,
                                  f"{device}_l{length:g}") for device, length in jobs]
            outputs = [future.result() for future in sweeps]
            mim_lines = [line.split() for line in mim.result().splitlines() if line.startswith("mim ")]
    if len(mim_lines) != 1 or len(mim_lines[0]) != 2:
        raise TableError(f"{corner.name}: no mim line in the ngspice output")
    mim_farad = _number(mim_lines[0][1], f"{corner.name} mim")

    rows = []
    for (device, length), output in zip(jobs, outputs):
        rows += _device_rows(output, device, length, f"{corner.name} {device} L {length:g}")
    lines = [
        f"# generated by {COMMAND.format(corner=corner.name)} (make tables); do not edit",
        f"# corner {corner.name} process {corner.process} vdd {corner.vdd:g} temp {corner.temp:g} "
        f"res {corner.res or 'typical'} cap {corner.cap or 'typical'} unit_width_um {UNIT_WIDTH:g} "
        f"mim_unit_f {mim_farad:.5g}",
        "# units " + " ".join(unit or "-" for unit in UNITS),
        "\t".join(COLUMNS),
        *("\t".join(_format(value) for value in row) for row in rows),
    ]
    path = Path(output_folder) / f"{corner.name}.tsv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# READER

def _edge(h0, h1, d0, d1):
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
    slope = np.where(np.sign(slope) != np.sign(d0), 0.0, slope)
    return np.where((np.sign(d0) != np.sign(d1)) & (np.abs(slope) > np.abs(3 * d0)), 3 * d0, slope)


class Pchip:
    """The pchip through x (rising) and y, with the Fritsch-Carlson derivatives that scipy's
    PchipInterpolator takes (y may carry columns), built cheaply for one or two evaluations."""

    def __init__(self, x, y):
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        h = np.diff(self.x).reshape((-1,) + (1,) * (self.y.ndim - 1))
        secant = np.diff(self.y, axis=0) / h
        self.slopes = np.empty_like(self.y)
        if len(self.x) == 2:
            self.slopes[:] = secant[0]
            return
        w1, w2 = 2 * h[1:] + h[:-1], h[1:] + 2 * h[:-1]
        with np.errstate(divide="ignore", invalid="ignore"):
            mean = (w1 + w2) / (w1 / secant[:-1] + w2 / secant[1:])
        flat = (np.sign(secant[:-1]) != np.sign(secant[1:])) | (secant[:-1] == 0) | (secant[1:] == 0)
        self.slopes[1:-1] = np.where(flat, 0.0, mean)
        self.slopes[0] = _edge(h[0], h[1], secant[0], secant[1])
        self.slopes[-1] = _edge(h[-1], h[-2], secant[-1], secant[-2])

    def __call__(self, at):
        x = self.x
        index = min(max(int(np.searchsorted(x, at, side="right")) - 1, 0), len(x) - 2)
        h = x[index + 1] - x[index]
        t = (at - x[index]) / h
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * self.y[index] + (t ** 3 - 2 * t ** 2 + t) * h * self.slopes[index]
                + (-2 * t ** 3 + 3 * t ** 2) * self.y[index + 1] + (t ** 3 - t ** 2) * h * self.slopes[index + 1])


def pchip(x, y, at):
    """Value at one abscissa of the pchip through x (rising) and y."""
    return Pchip(x, y)(at)


@dataclass(frozen=True)
class Point:
    """One device of W x L at its bias, every quantity for the whole device."""
    device: str
    width: float
    length: float
    current: float     # A
    vgs: float         # V, magnitude
    vds: float
    vsb: float
    gm: float          # S
    gmb: float
    gds: float
    vdsat: float       # V
    cgg: float         # F
    cdd: float         # drain to AC ground, intrinsic and junction
    css: float         # source to AC ground, intrinsic and junction
    sth_1k: float      # A2/Hz of drain current
    sfl_1k: float
    sth_100k: float
    sfl_100k: float

    @property
    def gm_id(self):
        return self.gm / self.current

    @property
    def margin(self):
        """Drain-source voltage above Vdsat."""
        return self.vds - self.vdsat


class Table:
    """One corner's table. Columns are interpolated by pchip along Vds, Vsb and Vgs, as logarithms where
    they span decades, and never extrapolated."""

    LOG = ("id_w", "gds_id", "sth_1k", "sfl_1k", "sth_100k", "sfl_100k")

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise TableError(f"{self.path}: cannot read the device table ({error.strerror})") from None
        lines = text.splitlines()
        if len(lines) < 5 or not lines[0].startswith("# generated by "):
            raise TableError(f"{self.path}: not a device table (no generated-by line)")
        self.info = self._info(lines[1])
        if lines[3].split("\t") != list(COLUMNS):
            raise TableError(f"{self.path}:4: the column line is not {' '.join(COLUMNS)}")
        self.corner = self.info["corner"]
        self.mim_unit = float(self.info["mim_unit_f"])
        self.unit_width = float(self.info["unit_width_um"])
        self.vdd = float(self.info["vdd"])
        self.temp = float(self.info["temp"])

        data = {}
        for number, line in enumerate(lines[4:], 5):
            words = line.split("\t")
            if len(words) != len(COLUMNS) or words[0] not in DEVICES:
                raise TableError(f"{self.path}:{number}: garbled line {line!r}")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise TableError(f"{self.path}:{number}: garbled line {line!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{self.path}:{number}: a value is not finite")
            data.setdefault((words[0], values[0]), {})[tuple(values[1:4])] = values[4:]
        self.grids = {key: self._grid(*key, points) for key, points in sorted(data.items())}
        self.lengths = {device: [length for kind, length in self.grids if kind == device] for device in DEVICES}
        for device, lengths in self.lengths.items():
            if not lengths:
                raise TableError(f"{self.path}: no {device} rows")

    def _info(self, line):
        words = line.lstrip("# ").split()
        if len(words) % 2 or not words or words[0] != "corner":
            raise TableError(f"{self.path}:2: the corner line is garbled")
        info = dict(zip(words[0::2], words[1::2]))
        for key in ("corner", "vdd", "temp", "unit_width_um", "mim_unit_f"):
            if key not in info:
                raise TableError(f"{self.path}:2: the corner line has no {key}")
        return info

    def _grid(self, device, length, points):
        """Columns over the Vds, Vsb and Vgs grid of one device and length, which the long lengths
        have coarser than the short ones."""
        axes = [sorted({key[index] for key in points}) for index in range(3)]
        shape = tuple(len(axis) for axis in axes)
        if math.prod(shape) != len(points) or min(shape) < 2:
            raise TableError(f"{self.path}: the {device} rows at L = {length:g} um do not fill a grid "
                             f"of Vds, Vsb and Vgs")
        values = np.empty(shape + (len(COLUMNS) - 5,))
        for key, row in points.items():
            values[tuple(axis.index(value) for axis, value in zip(axes, key))] = row
        for index, column in enumerate(COLUMNS[5:]):
            if column in self.LOG:
                if np.any(values[..., index] <= 0):
                    raise TableError(f"{self.path}: {device} {column} at L = {length:g} um is not positive "
                                     f"everywhere")
                values[..., index] = np.log(values[..., index])
        # Every column along Vds at once
        return axes, PchipInterpolator(axes[0], values, axis=0)

    def _check(self, device, length, vds, vsb, vgs=None):
        """Axes and Vds interpolator of the table length that length names, after checking that the bias
        lies inside that length's grid."""
        lengths = self.lengths[device]
        matches = [value for value in lengths if math.isclose(length, value)]
        if not matches:
            held = ", ".join(f"{value:g}" for value in lengths)
            where = "lies past the longest table length" if length > lengths[-1] else "is not a table length"
            raise TableError(f"{self.corner}: {device} L = {length:g} um {where} (the table holds {held} um)")
        axes, along_vds = self.grids[device, matches[0]]
        for label, value, axis in (("Vds", vds, axes[0]), ("Vsb", vsb, axes[1]), ("Vgs", vgs, axes[2])):
            if value is not None and not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
                raise TableError(f"{self.corner}: {device} {label} = {value:.4g} V lies outside the table "
                                 f"at L = {length:g} um ({axis[0]:g} to {axis[-1]:g} V)")
        return axes, along_vds

    def curve(self, device, length, vds, vsb):
        """Every column against Vgs at one length, Vds and Vsb, as an array Vgs x column
        (logarithms for the LOG columns)."""
        axes, along_vds = self._check(device, length, vds, vsb)
        plane = along_vds(vds)                             # Vsb x Vgs x column
        if vsb in axes[1]:
            return np.array(axes[2]), plane[axes[1].index(vsb)]
        return np.array(axes[2]), pchip(axes[1], plane, vsb)

    def _values(self, row):
        return {column: (math.exp(value) if column in self.LOG else float(value))
                for column, value in zip(COLUMNS[5:], row)}

    def at_vgs(self, device, length, vds, vsb, vgs):
        """Columns at one bias, per unit width."""
        self._check(device, length, vds, vsb, vgs)
        grid, curves = self.curve(device, length, vds, vsb)
        return self._values(pchip(grid, curves, vgs))

    def point(self, device, width, length, current, vds, vsb):
        """The device of width x length um carrying current A at |Vds| and |Vsb|: Vgs from the table."""
        if not (current > 0 and width > 0):
            raise TableError(f"{device} {width:g}/{length:g} um: current and width must be positive")
        self._check(device, length, vds, vsb)
        grid, curves = self.curve(device, length, vds, vsb)
        log_current = curves[:, COLUMNS.index("id_w") - 5]
        # At the cold corners junction leakage floors the current at the lowest Vgs, so only the
        # part above the last step that does not rise is inverted.
        flat = np.flatnonzero(np.diff(log_current) <= 0)
        start = int(flat[-1]) + 1 if flat.size else 0
        target = math.log(current / width)
        if start > len(grid) - 2 or not (log_current[start] <= target <= log_current[-1]):
            raise TableError(f"{self.corner}: {device} {width:g}/{length:g} um at {current * 1e6:.3g} uA "
                             f"needs a Vgs outside the table ({grid[start]:g} to {grid[-1]:g} V)")
        vgs = float(pchip(log_current[start:], grid[start:], target))
        values = self._values(pchip(grid, curves, vgs))
        return Point(device=device, width=width, length=length, current=current, vgs=vgs, vds=vds, vsb=vsb,
                     gm=values["gm_id"] * current, gmb=values["gmb_id"] * current, gds=values["gds_id"] * current,
                     vdsat=values["vdsat"], cgg=values["cgg_w"] * width, cdd=values["cdd_w"] * width,
                     css=values["css_w"] * width, sth_1k=values["sth_1k"] * width, sfl_1k=values["sfl_1k"] * width,
                     sth_100k=values["sth_100k"] * width, sfl_100k=values["sfl_100k"] * width)

    def current(self, device, width, length, vgs, vds, vsb):
        """Drain current in A of a device of width x length um at the given bias."""
        return self.at_vgs(device, length, vds, vsb, vgs)["id_w"] * width


def load(corner_name, folder=FOLDER):
    """The committed table of a corner of the integrator limits."""
    corner_table.corner(corner_name)
    return Table(Path(folder) / f"{corner_name}.tsv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the device tables of the integrator's corners.")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    parser.add_argument("--output", type=Path, default=FOLDER)
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (default: the cores)")
    arguments = parser.parse_args(argv)
    try:
        names = arguments.corner or [corner.name for corner in corner_table.corners()]
        for name in names:
            print(build(name, arguments.output, arguments.workers))
    except (TableError, CornerError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
