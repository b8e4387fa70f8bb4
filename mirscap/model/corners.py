"""Corners of the locked integrator limits and the kit header that signoff writes for each."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from mirscap.model import mismatch

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
COMBINED = "libs.tech/combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_FILES = {"low": "low", "high": "high", None: "nom"}
RESCAP = {"low": "low", "high": "high", None: "typical"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None
    cap: str | None


def read_toml(path, what, error_class):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise error_class(f"{path}: cannot read {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{path}: {what} is not TOML ({error})") from None


def corners(limits=LIMITS):
    """Every corner of the limits file, in its order."""
    path = Path(limits)
    data = read_toml(path, "the limits", CornerError)
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')!r} is incomplete ({error})") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has an unknown process {corner.process!r}")
        for passive in (corner.res, corner.cap):
            if passive not in PASSIVE_FILES:
                raise CornerError(f"{path}: corner {corner.name} has an unknown res or cap {passive!r}")
        found.append(corner)
    if not found:
        raise CornerError(f"{path}: no [[corner]] entries")
    return found


def corner(name, limits=LIMITS):
    for candidate in corners(limits):
        if candidate.name == name:
            return candidate
    known = ", ".join(candidate.name for candidate in corners(limits))
    raise CornerError(f"unknown corner {name!r}: the integrator limits name {known}")


def header(corner, pdk_root=None):
    """Model lines of a deck at the corner, as signoff writes them for a run without mismatch."""
    try:
        combined = mismatch.kit_root(pdk_root=pdk_root) / COMBINED
    except mismatch.KitError as error:
        raise CornerError(str(error)) from None
    continuous = combined / "continuous"
    rescap = f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.process}.spice",
        f".include {continuous}/parameters_res_{PASSIVE_FILES[corner.res]}.spice",
        f".include {continuous}/parameters_cap_{PASSIVE_FILES[corner.cap]}.spice",
        *(f".include {continuous}/models_{kind}.spice"
          for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        f".include {combined}/corners/{corner.process}.spice",
        f".include {combined}/corners/{corner.process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {corner.temp:g}",
    ]
    for path in (line.split(None, 1)[1] for line in lines if line.startswith(".include")):
        if not Path(path).is_file():
            raise CornerError(f"{path}: the kit file of corner {corner.name} is missing")
    return "\n".join(lines) + "\n"


def bench_deck(corner, deck, cells, root=ROOT):
    """A bench deck made runnable without signoff: the corner's models, vdd, the cells' netlists, and
    $ROOT replaced by the project's folder. The deck's title line stays first."""
    title, _, body = Path(deck).read_text().partition("\n") if isinstance(deck, Path) else deck.partition("\n")
    includes = []
    for cell in cells:
        path = Path(cell)
        if not path.is_file():
            raise CornerError(f"{path}: the netlist is missing (make netlists)")
        includes.append(f".include {path.resolve()}")
    return "\n".join([title, header(corner).rstrip("\n"), f".param vdd={corner.vdd:g}", *includes,
                      body.replace("$ROOT", str(Path(root).resolve()))])
