import argparse
import random
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from mirscap.checks import fingers
from mirscap.checks.layout import Reader, check_file, merged, opening
from mirscap.primitives import rules

DRAWS = 40
WIDTH_SCALES = (1, 10, 100, 600)    # widest gap of a draw in grid steps, 0.005 um to 3 um
SIDES = ("bottom", "top", "left", "right")

# The layers of a tap ring that the check proves closed one by one. An n-well counts only
# where it is drawn as a ring of its own (deep n-well rings), because a pfet row's n-well
# is a solid cover and a cut in it opens no ring.
RING_LAYERS = ("tap", "li", "met1")
WELL_LAYER = "nwell"


class DrawError(Exception):
    pass


@dataclass(frozen=True)
class Cut:
    layer: str      # layer name of mirscap.primitives.rules
    box: tuple      # left, bottom, right, top in um
    text: str


@dataclass(frozen=True)
class Draw:
    path: str
    cell: str
    cut: Cut


@dataclass(frozen=True)
class Outcome:
    draw: Draw
    caught: bool
    failure: str    # first FAIL line of the check, empty when it survived

    @property
    def line(self):
        if self.caught:
            return f"caught   {self.draw.cell}: {self.draw.cut.text}; first {self.failure}"
        return f"survived {self.draw.cell}: {self.draw.cut.text}"


@dataclass(frozen=True)
class RingLayer:
    ring: str       # p-tap ring or n-tap ring
    layer: str
    outer: tuple    # bounding box of the ring polygon, database units
    hole: tuple     # bounding box of its opening, database units


@dataclass
class Survey:
    path: str
    cell: str
    dbu: float
    rings: list     # of lists of RingLayer, one list for each ring
    dummies: list   # of Cut


# SURVEY

def _box(box):
    return (box.left, box.bottom, box.right, box.top)


def _um(value, dbu):
    return round(value * dbu, 6)


def _ring_polygon(polygons):
    """The one polygon of a layer that forms a closed ring, or None."""
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return None
    return polygons[0]


def _ring_layer(ring, layer, polygon):
    hole = opening(kdb.Region(polygon)).bbox()
    return RingLayer(ring, layer, _box(polygon.bbox()), _box(hole))


def find_rings(read, cell):
    """Every closed p-tap and n-tap ring of a cell, with each of its layers that is a ring of its own."""
    taps = {
        "p-tap ring": merged(read("tap") - read("nsdm")),
        "n-tap ring": merged(read("tap") & read("nsdm")),
    }
    found = []
    for ring, tap in taps.items():
        anchors = sorted((polygon for polygon in tap.each() if polygon.holes() == 1),
                         key=lambda polygon: _box(polygon.bbox()))
        for anchor in anchors:
            layers = [_ring_layer(ring, "tap", anchor)]
            for layer in RING_LAYERS[1:] + ((WELL_LAYER,) if ring == "n-tap ring" else ()):
                region = merged(read(layer))
                region.merged_semantics = False
                polygon = _ring_polygon(list(region.interacting(kdb.Region(anchor)).each()))
                if polygon is not None:
                    layers.append(_ring_layer(ring, layer, polygon))
                elif layer in RING_LAYERS:
                    raise DrawError(f"{cell}: the {layer} over the {ring} is not one closed ring, "
                                    f"so no gap can be placed in it")
            found.append(layers)
    return found


def _array_dummies(read, dbu):
    """Every unit on the edge of a MiM array's grid, as the capm to remove."""
    units = merged(read("capm"))
    boxes = sorted((polygon.bbox() for polygon in units.each()), key=lambda box: (box.bottom, box.left))
    if not boxes:
        return []
    xs = sorted({box.center().x for box in boxes})
    ys = sorted({box.center().y for box in boxes})
    cuts = []
    for box in boxes:
        x, y = box.center().x, box.center().y
        if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1]):
            text = (f"dummy unit dropped (capm) at row {ys.index(y)}, column {xs.index(x)}, "
                    f"centre ({_um(x, dbu):g}, {_um(y, dbu):g}) um")
            cuts.append(Cut("capm", tuple(_um(value, dbu) for value in _box(box)), text))
    return cuts


def _finger_dummies(layout, top, path):
    """Every dummy finger of the cell's MOS rows, as the gate poly to remove.

    fingers.py reads a finger as poly over diff and nothing more, so a dummy is dropped by
    removing its poly where it crosses the diff. The diffusions on both sides then merge,
    and the poly end, its contact and its strap to the ring stay behind as a floating stub.
    """
    try:
        rows = fingers.rows_of(layout, top, path)
    except fingers.FingerError as error:
        raise DrawError(f"fingers unreadable, {error}") from None
    cuts = []
    for row in rows:
        for index, gate in enumerate(row.gates):
            if not fingers.is_dummy(gate):
                continue
            low, high = gate.box[0], gate.box[2]
            text = (f"dummy finger dropped (poly over diff), {gate.kind} finger {index + 1} of {len(row.gates)} "
                    f"at x {low:g} to {high:g} um, gate on {gate.gate}")
            cuts.append(Cut("poly", gate.box, text))
    return cuts


def _read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DrawError(f"{path}: {len(tops)} top cells, one was expected")
    return layout, tops[0]


def survey(path):
    """Check one unmutated file and list the rings and dummies that a draw can cut."""
    failures = [finding.line for finding in check_file(path) if not finding.passed]
    if failures:
        raise DrawError(f"{path} fails the layout check unmutated: {failures[0]}")

    layout, top = _read(path)
    read = Reader(layout, top)
    rings = find_rings(read, top.name)
    dummies = _array_dummies(read, layout.dbu)
    if not (read("diff") & read("poly")).is_empty():
        dummies += _finger_dummies(layout, top, path)
    return Survey(str(path), top.name, layout.dbu, rings, dummies)


# DRAWS

def _gap(rng, target, layer):
    """A gap of random width at a random place along one side of a ring layer, clear of the corners."""
    side = rng.choice(SIDES)
    grid = round(rules.GRID / target.dbu)
    outer_left, outer_bottom, outer_right, outer_top = layer.outer
    hole_left, hole_bottom, hole_right, hole_top = layer.hole
    if side in ("bottom", "top"):
        low, high = hole_left, hole_right
        across = (outer_bottom, hole_bottom) if side == "bottom" else (hole_top, outer_top)
    else:
        low, high = hole_bottom, hole_top
        across = (outer_left, hole_left) if side == "left" else (hole_right, outer_right)

    span = (high - low) // grid
    if span < 1:
        raise DrawError(f"{target.cell}: the {side} side of the {layer.ring} {layer.layer} is shorter than one "
                        f"grid step, so no gap can be placed in it")
    steps = min(rng.randint(1, rng.choice(WIDTH_SCALES)), span)
    start = low + rng.randint(0, span - steps) * grid
    along = (start, start + steps * grid)

    if side in ("bottom", "top"):
        box, names = (along[0], across[0], along[1], across[1]), ("x", "y")
    else:
        box, names = (across[0], along[0], across[1], along[1]), ("y", "x")
    along_um, across_um = ([_um(value, target.dbu) for value in pair] for pair in (along, across))
    text = (f"gap {_um(steps * grid, target.dbu):g} um in the {layer.ring} {layer.layer}, {side} side, "
            f"{names[0]} {along_um[0]:g} to {along_um[1]:g} um, {names[1]} {across_um[0]:g} to {across_um[1]:g} um")
    return Cut(layer.layer, tuple(_um(value, target.dbu) for value in box), text)


def plan(seed, count, surveys):
    """The draws of one seed: half gaps and half dropped dummies on average, each in a random cell."""
    kinds = {
        "gap": [found for found in surveys if found.rings],
        "dummy": [found for found in surveys if found.dummies],
    }
    kinds = {kind: found for kind, found in kinds.items() if found}
    if not kinds:
        raise DrawError("no ring and no dummy in the given files, so no draw can be placed")

    rng = random.Random(seed)
    draws = []
    for _ in range(count):
        kind = rng.choice(sorted(kinds))
        target = rng.choice(kinds[kind])
        if kind == "gap":
            ring = rng.choice(target.rings)
            cut = _gap(rng, target, rng.choice(ring))
        else:
            cut = rng.choice(target.dummies)
        draws.append(Draw(target.path, target.cell, cut))
    return draws


# MUTATION

def mutate(draw, folder):
    """Write a copy of the draw's GDS with the cut applied; returns its path."""
    layout, top = _read(draw.path)
    layout.flatten(top.cell_index(), -1, True)
    index = layout.find_layer(*rules.layer(draw.cut.layer))
    shapes = top.shapes(index) if index is not None else None
    window = kdb.Region(kdb.DBox(*draw.cut.box).to_itype(layout.dbu))
    if shapes is None or (kdb.Region(shapes) & window).is_empty():
        raise DrawError(f"{draw.cell}: nothing on {draw.cut.layer} to cut for the {draw.cut.text}")
    kept = kdb.Region(shapes) - window
    shapes.clear()
    shapes.insert(kept)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / Path(draw.path).name
    layout.write(str(path))
    return path


def score(draw, folder):
    """Apply one draw in the folder and check the copy."""
    findings = check_file(mutate(draw, folder))
    failures = [finding.line for finding in findings if not finding.passed]
    return Outcome(draw, bool(failures), failures[0] if failures else "")


def run(seed, count, paths, show=print):
    if not paths:
        raise DrawError("no GDS files given")
    if count < 1:
        raise DrawError(f"--count {count} draws nothing, one or more are needed")

    surveys = [survey(path) for path in sorted(set(str(path) for path in paths))]
    draws = plan(seed, count, surveys)
    outcomes = []
    with tempfile.TemporaryDirectory(prefix="fault_draw_") as folder:
        for number, draw in enumerate(draws, 1):
            outcome = score(draw, Path(folder) / f"draw_{number}")
            outcomes.append(outcome)
            show(f"{number:3d} {outcome.line}")

    caught = sum(outcome.caught for outcome in outcomes)
    show(f"fault draw seed {seed}: caught {caught} of {len(outcomes)}, survived {len(outcomes) - caught}")
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m mirscap.checks.fault_draw",
        description="Cut ring gaps and drop dummies at random in copies of built cells and score the layout check.")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=DRAWS, help=f"number of draws (default {DRAWS})")
    parser.add_argument("paths", nargs="*", metavar="GDS")
    options = parser.parse_args(argv)

    # The score never sets the exit code. Only a draw that cannot run does.
    try:
        run(options.seed, options.count, options.paths)
    except DrawError as error:
        print(f"fault draw: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
