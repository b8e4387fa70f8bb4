import re
import sys
from dataclasses import dataclass
from typing import Callable

import klayout.db as kdb

from mirscap.checks import GDS_HEADER, fingers
from mirscap.layout import stack
from mirscap.primitives import rules

SMALLEST_GRID = 3


@dataclass(frozen=True)
class Finding:
    cell: str
    text: str
    passed: bool

    @property
    def line(self):
        return f"{self.cell}: {self.text}" if self.passed else f"FAIL {self.cell}: {self.text}"


# LAYOUT ACCESS

class Reader:
    """Flattened shapes of one top cell, by the layer names of mirscap.primitives.rules."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def __call__(self, name):
        index = self.layout.find_layer(*rules.layer(name))
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))


def merged(region):
    # Merge with minimum coherence: shapes that only kiss at a corner stay apart,
    # so a ring joined at a single point counts as open.
    return region.merged(True, 0)


def _a(word):
    return f"an {word}" if word[0] in "aeiou" else f"a {word}"


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# RING KINDS

@dataclass(frozen=True)
class RingLayer:
    name: str
    derive: Callable


@dataclass(frozen=True)
class RingKind:
    """A ring and its layers; the first layer is the anchor that no other wiring may use."""
    name: str
    layers: tuple


PTAP = RingKind("p-tap", (
    RingLayer("tap", lambda read: read("tap") - read("nsdm")),
    RingLayer("li", lambda read: read("li")),
    RingLayer("met1", lambda read: read("met1")),
))

NTAP = RingKind("n-tap", (
    RingLayer("tap", lambda read: read("tap") & read("nsdm")),
    RingLayer("li", lambda read: read("li")),
    RingLayer("met1", lambda read: read("met1")),
))

# A deep n-well ring has two tap rings, so their layers carry the tap's name in the findings.
DNW_NTAP = RingKind("n-tap", (
    RingLayer("n-tap", lambda read: read("tap") & read("nsdm")),
    RingLayer("n-tap li", lambda read: read("li")),
    RingLayer("n-tap met1", lambda read: read("met1")),
    RingLayer("nwell", lambda read: read("nwell")),
))

DNW_PTAP = RingKind("p-tap", (
    RingLayer("p-tap", lambda read: read("tap") - read("nsdm")),
    RingLayer("p-tap li", lambda read: read("li")),
    RingLayer("p-tap met1", lambda read: read("met1")),
))


# RINGS

def ring_state(polygons):
    """Return (closed, text) for the merged polygons of one ring layer."""
    count = polygons.count()
    holes = sum(polygon.holes() for polygon in polygons.each())
    shape = f"({_plural(count, 'polygon')}, {_plural(holes, 'hole')})"
    if count == 0:
        return False, "absent (no shapes)"
    if count == 1 and holes == 1:
        return True, "closed"
    if holes == 0:
        return False, f"open {shape}"
    return False, f"not one ring {shape}"


def check_ring(cell, read, kind=PTAP, shared=False):
    """Check each layer of a ring alone; returns the findings and the anchor polygons.

    With shared set, the layers after the anchor carry other wiring too, and only
    their polygons that touch the anchor count as the ring.
    """
    anchor_layer = kind.layers[0]
    anchor = merged(anchor_layer.derive(read))
    if anchor.is_empty():
        return [Finding(cell, f"ring {anchor_layer.name} absent (no {kind.name} shapes)", False)], anchor

    findings = []
    for layer in kind.layers:
        if layer is anchor_layer:
            polygons = anchor
        else:
            polygons = merged(layer.derive(read))
            if shared:
                polygons.merged_semantics = False
                polygons = polygons.interacting(anchor)
        closed, text = ring_state(polygons)
        findings.append(Finding(cell, f"ring {layer.name} {text}", closed))
    return findings, anchor


def opening(ring):
    """The area inside a closed ring, as a region."""
    polygon = next(ring.each())
    return kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))


# ARRAYS

def check_array(cell, units, rows=None, cols=None):
    """Check that the units fill every place of the grid spanned by their centres.

    rows and cols, when given, are the active places that the cell's name calls for.
    """
    units = merged(units)
    if units.is_empty():
        return [Finding(cell, "array absent (no capm shapes)", False)]

    # Centres are kept doubled, in database units, so that they stay whole numbers.
    centres = {(box.left + box.right, box.bottom + box.top) for box in (polygon.bbox() for polygon in units.each())}
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    if len(xs) < SMALLEST_GRID or len(ys) < SMALLEST_GRID:
        return [Finding(cell, f"array of {len(ys)} x {len(xs)} places is under the "
                              f"{SMALLEST_GRID} x {SMALLEST_GRID} that a dummy ring needs", False)]

    findings = []
    if rows is not None and (len(ys), len(xs)) != (rows + 2, cols + 2):
        findings.append(Finding(cell, f"array grid {len(ys)} x {len(xs)} places, the name calls for "
                                      f"{rows + 2} x {cols + 2}", False))

    places = {(x, y) for x in xs for y in ys}
    edge = {(x, y) for x, y in places if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
    inner = places - edge
    filled_edge = len(edge & centres)
    filled_inner = len(inner & centres)
    if filled_edge == len(edge):
        findings.append(Finding(cell, f"dummies {filled_edge} of {len(edge)}", True))
    else:
        findings.append(Finding(cell, f"dummy ring missing {len(edge) - filled_edge} of {len(edge)} places", False))
    if filled_inner == len(inner):
        findings.append(Finding(cell, f"units {filled_inner} of {len(inner)} inside the dummy ring", True))
    else:
        findings.append(Finding(cell, f"array missing {len(inner) - filled_inner} of {len(inner)} inner places", False))
    return findings


# CELL KINDS

def _ptap_ring_cell(cell, read, match):
    findings, _ = check_ring(cell, read, PTAP)
    return findings


def _ring_test_cell(cell, read, match):
    findings, anchor = check_ring(cell, read, PTAP, shared=True)
    if not all(finding.passed for finding in findings):
        return findings
    return findings + _transistor_inside(cell, read, anchor, "ring", "ring tap")


def _transistor_inside(cell, read, ring, ring_name, tap_name):
    """A test cell's transistor lies inside the ring's opening, and no diff outside it."""
    gates = read("diff") & read("poly")
    if gates.is_empty():
        return [Finding(cell, f"no transistor inside the {ring_name}", False)]
    outside = merged(read("diff")) - opening(ring)
    if outside.is_empty():
        return [Finding(cell, f"{tap_name} encloses {_plural(merged(gates).count(), 'transistor')}", True)]
    return [Finding(cell, f"{tap_name} leaves {_plural(outside.count(), 'diff shape')} outside", False)]


def _mim_array_cell(cell, read, match):
    rows, cols = match.group(1, 2)
    units = read("capm")
    findings = check_array(cell, units, int(rows) if rows else None, int(cols) if cols else None)

    ring_findings, anchor = check_ring(cell, read, PTAP, shared=True)
    findings.extend(ring_findings)
    if all(finding.passed for finding in ring_findings) and not units.is_empty():
        outside = merged(units) - opening(anchor)
        if outside.is_empty():
            findings.append(Finding(cell, "ring tap encloses the array", True))
        else:
            findings.append(Finding(cell, f"ring tap leaves {_plural(outside.count(), 'unit')} "
                                          f"of the array outside", False))
    return findings


def _row_cell(cell, read, match):
    """A pair or mirror: its body ring closed around the row, dummies at both ends, fingers as named."""
    device = match.group(2)
    kind = PTAP if device == "nfet" else NTAP
    findings, anchor = check_ring(cell, read, kind, shared=True)
    if not all(finding.passed for finding in findings):
        return findings
    inside = opening(anchor)
    strips = merged(read("diff"))
    if strips.is_empty():
        findings.append(Finding(cell, "no transistor inside the ring", False))
        return findings
    outside = strips - inside
    if outside.is_empty():
        findings.append(Finding(cell, f"ring tap encloses {_plural(strips.count(), 'diff strip')}", True))
    else:
        findings.append(Finding(cell, f"ring tap leaves {_plural(outside.count(), 'diff shape')} outside", False))
    if device == "pfet":
        findings.append(_nwell_covers(cell, read, anchor, "ring"))

    try:
        rows = fingers.rows_of(read.layout, read.top, cell)
    except fingers.FingerError as error:
        findings.append(Finding(cell, f"fingers unreadable ({error})", False))
        return findings
    if len(rows) != 1:
        findings.append(Finding(cell, f"{_plural(len(rows), 'row')} of fingers, one was expected", False))
        return findings
    findings.extend(check_row(cell, rows[0], match))
    return findings


def _nwell_covers(cell, read, ring, ring_name):
    """A pfet's n-tap ring and its opening lie wholly in the n-well."""
    if ((opening(ring) + merged(ring)) - read("nwell")).is_empty():
        return Finding(cell, f"n-well covers the {ring_name} and its opening", True)
    return Finding(cell, f"n-well leaves part of the {ring_name} or its opening uncovered", False)


def check_row(cell, row, match):
    """Dummies on S at both ends and nowhere else, and the active fingers in the order that the name calls for."""
    gates = row.gates
    places = fingers.dummies(row)
    findings = []
    if places == [0, len(gates) - 1] and len(gates) > 2:
        findings.append(Finding(cell, "dummies at both ends of the row", True))
    else:
        missing = [end for end, place in (("left", 0), ("right", len(gates) - 1)) if place not in places]
        inner = [place for place in places if 0 < place < len(gates) - 1]
        text = []
        if missing:
            text.append(f"dummy missing at the {' and '.join(missing)} end")
        if inner:
            text.append(f"dummy inside the row at finger {', '.join(str(place) for place in inner)}")
        findings.append(Finding(cell, "; ".join(text), False))
        return findings

    # LVS drops a dummy only when both its sides are on one net, and the row's ends are on the source.
    ends = [(end, gate) for end, gate in (("left", gates[0]), ("right", gates[-1]))
            if (gate.left, gate.right) != ("S", "S")]
    if ends:
        findings.extend(Finding(cell, f"dummy at the {end} end joins {gate.left} and {gate.right}, "
                                      f"both sides on S were expected", False) for end, gate in ends)
        return findings

    active = gates[1:-1]
    if match.group(1) == "diff_pair":
        findings.append(check_pair_units(cell, active, int(match.group(3))))
    else:
        ratio = int(match.group(3))
        drains = [{gate.left, gate.right} - {"S"} for gate in active]
        reference = sum(1 for nets in drains if nets == {"IN"})
        output = sum(1 for nets in drains if nets == {"OUT"})
        if (reference, output, len(active)) == (2, 2 * ratio, 2 * ratio + 2):
            findings.append(Finding(cell, f"fingers 2 reference and {2 * ratio} output", True))
        else:
            findings.append(Finding(cell, f"fingers {reference} reference and {output} output of {len(active)}, "
                                          f"the name calls for 2 and {2 * ratio}", False))
    return findings


def pair_units(count):
    """Unit order of a pair of `count` fingers a device, or None where no such pair is drawn."""
    if count == 2:
        return "AB"
    if count >= 4 and count % 4 == 0:
        return "ABBA" * (count // 4)
    return None


def check_pair_units(cell, active, count):
    """Two-finger units in the order that the name calls for, each around its own device's drain."""
    units = pair_units(count)
    if units is None:
        return Finding(cell, f"finger count {count} in the name is neither 2 nor a multiple of 4", False)
    order = "".join(gate.gate[1:] if gate.gate in ("GA", "GB") else "?" for gate in active)
    wanted = "".join(unit * 2 for unit in units)
    if order != wanted:
        return Finding(cell, f"finger order {order} is not the {wanted} that the name calls for", False)

    # The drain sits inside each unit, so the first finger of a unit has S on its left.
    for index, gate in enumerate(active):
        drain = "D" + gate.gate[1]
        sides = ("S", drain) if index % 2 == 0 else (drain, "S")
        if (gate.left, gate.right) != sides:
            return Finding(cell, f"finger {index + 1} on {gate.gate} joins {gate.left} and {gate.right}, "
                                 f"its unit calls for {sides[0]} and {sides[1]}", False)
    shown = order if len(order) <= 8 else order[:8] + "..."
    return Finding(cell, f"fingers {shown} in two-finger units, {count} of each device", True)


# DEEP N-WELL RINGS

def check_dnw_ring(cell, read):
    """Check both rings of a deep n-well ring and the deep n-well between them.

    Returns the findings and the p-tap ring's anchor.
    """
    findings, outer = check_ring(cell, read, DNW_NTAP, shared=True)
    well = _ring_well(read, outer)
    if all(finding.passed for finding in findings):
        findings.extend(check_deep_nwell(cell, read, well))

    inner_findings, inner = check_ring(cell, read, DNW_PTAP, shared=True)
    findings.extend(inner_findings)
    if all(finding.passed for finding in findings):
        outside = inner - opening(well)
        if outside.is_empty():
            findings.append(Finding(cell, "p-tap ring inside the n-well ring's opening", True))
        else:
            findings.append(Finding(cell, "p-tap ring reaches outside the n-well ring's opening", False))
    return findings, inner


def _ring_well(read, anchor):
    """The merged n-well polygons that hold the n-tap ring."""
    well = merged(read("nwell"))
    well.merged_semantics = False
    return well.interacting(anchor)


def check_deep_nwell(cell, read, well):
    """The deep n-well must cover the n-well ring's opening and nwell.6 beyond it, and stop nwell.5
    short of the ring's outer edge."""
    closed, text = ring_state(well)
    if not closed:
        return [Finding(cell, f"deep n-well not checked, the n-well is {text}", False)]
    deep = merged(read("dnwell"))
    if deep.is_empty():
        return [Finding(cell, "deep n-well absent (no dnwell shapes)", False)]
    scale = read.layout.dbu
    reach, margin = rules.RULES["nwell.6"], rules.RULES["nwell.5"]

    findings = []
    needed = opening(well).sized(round(reach / scale))
    uncovered = needed - deep
    if uncovered.is_empty():
        findings.append(Finding(cell, f"deep n-well covers the n-well ring's opening and {reach:g} um beyond it", True))
    else:
        findings.append(Finding(cell, f"deep n-well leaves {uncovered.area() * scale * scale:.4g} um2 of the n-well "
                                      f"ring's opening and its {reach:g} um border uncovered", False))

    outline = kdb.Region(kdb.Polygon(list(next(well.each()).each_point_hull())))
    beyond = deep - outline.sized(-round(margin / scale))
    if beyond.is_empty():
        findings.append(Finding(cell, f"deep n-well stays {margin:g} um inside the n-well ring's outer edge", True))
    else:
        findings.append(Finding(cell, f"deep n-well reaches within {margin:g} um of the n-well ring's outer edge "
                                      f"or past it", False))
    return findings


def _dnw_ring_cell(cell, read, match):
    findings, _ = check_dnw_ring(cell, read)
    return findings


def _dnw_ring_test_cell(cell, read, match):
    findings, inner = check_dnw_ring(cell, read)
    if not all(finding.passed for finding in findings):
        return findings
    return findings + _transistor_inside(cell, read, inner, "p-tap ring", "p-tap ring")


# SWITCHES

SWITCH_GATES = {"nfet": ("CLK", "CLKB"), "pfet": ("CLKB", "CLK")}     # switch gate, dummy gate


def _tgate_cell(cell, read, match):
    """A transmission gate: each row in its own closed body ring, half-size dummies on the hold side."""
    findings = []
    anchors = {}
    for kind, device in ((PTAP, "nfet"), (NTAP, "pfet")):
        ring, anchors[device] = check_ring(cell, read, kind, shared=True)
        findings.extend(Finding(cell, f"{device} {finding.text}", finding.passed) for finding in ring)
    if not all(finding.passed for finding in findings):
        return findings
    findings.append(_nwell_covers(cell, read, anchors["pfet"], "pfet ring"))

    try:
        rows = fingers.rows_of(read.layout, read.top, cell)
    except fingers.FingerError as error:
        findings.append(Finding(cell, f"fingers unreadable ({error})", False))
        return findings
    kinds = sorted(gate.kind for row in rows for gate in row.gates[:1])
    if kinds != ["nfet", "pfet"]:
        findings.append(Finding(cell, f"rows {', '.join(kinds) or 'none'}, one nfet and one pfet row were expected",
                                False))
        return findings
    for row in rows:
        device = row.gates[0].kind
        inside = opening(anchors[device])
        strip = kdb.Region(kdb.DBox(*row.box).to_itype(read.layout.dbu))
        if not (strip - inside).is_empty():
            findings.append(Finding(cell, f"{device} row lies outside its own ring", False))
        findings.extend(check_switch_row(cell, row, float(match.group(1).replace("p", "."))))
    return findings


def check_switch_row(cell, row, width):
    """Switch fingers between A and B on one clock, dummies of half their width on B on the other."""
    device = row.gates[0].kind
    gate, dummy_gate = SWITCH_GATES[device]
    switch = [finger for finger in row.gates if not fingers.is_dummy(finger)]
    dummies = [finger for finger in row.gates if fingers.is_dummy(finger)]
    problems = []
    if any(finger.kind != device for finger in row.gates):
        problems.append("nfet and pfet fingers share the row")
    if not switch:
        problems.append("no switch finger")
    for finger in switch:
        if {finger.left, finger.right} != {"A", "B"} or finger.gate != gate:
            problems.append(f"finger at x = {finger.x:g} um joins {finger.left} and {finger.right} on {finger.gate}, "
                            f"a switch finger joins A and B on {gate}")
            break
    for finger in dummies:
        if (finger.left, finger.right, finger.gate) != ("B", "B", dummy_gate):
            problems.append(f"dummy at x = {finger.x:g} um sits on {finger.left} with its gate on {finger.gate}, "
                            f"the hold side B and {dummy_gate} were expected")
            break
    lengths = {finger.length for finger in row.gates}
    if len(lengths) > 1:
        problems.append(f"gate lengths {', '.join(f'{value:g}' for value in sorted(lengths))} um differ")
    if problems:
        return [Finding(cell, f"{device} row: {'; '.join(problems)}", False)]

    switch_width = round(sum(finger.width for finger in switch), 6)
    dummy_width = round(sum(finger.width for finger in dummies), 6)
    wanted = width if device == "nfet" else 2 * width
    findings = []
    if abs(switch_width - wanted) < 1e-6:
        findings.append(Finding(cell, f"{device} switch {switch_width:g} um in {_plural(len(switch), 'finger')}", True))
    else:
        findings.append(Finding(cell, f"{device} switch {switch_width:g} um wide, the name calls for {wanted:g} um",
                                False))
    if not dummies:
        findings.append(Finding(cell, f"{device} dummies missing on the hold side", False))
    elif abs(2 * dummy_width - switch_width) < 1e-6:
        findings.append(Finding(cell, f"{device} dummies {dummy_width:g} um on B, half the switch", True))
    else:
        findings.append(Finding(cell, f"{device} dummies {dummy_width:g} um on B, half the switch is "
                                      f"{switch_width / 2:g} um", False))
    return findings


# ASSEMBLED CELLS

# Verdicts on each stacked row, printed as one line for the cell where every row passes
STACK_TOPICS = ("ring", "well", "encloses", "dummies", "order")


class Clipped:
    """The shapes of a Reader inside one box."""

    def __init__(self, read, box):
        self.read = read
        self.box = kdb.Region(box)

    def __call__(self, name):
        return self.read(name) & self.box


def stack_plan(cell):
    """The placed parts of an assembled cell, as its generator plans them."""
    # Imported here because the OTA model reads the locked limits on import, which no primitive needs.
    from mirscap.layout import cmfb, ota
    plans = {"ota": ota.ota_stack, "cmfb": cmfb.cmfb_stack}
    return [item for _, item in stack.place(plans[cell]())]


def _stack_cell(cell, read, match):
    # The generators and the model raise their own ValueErrors on sizes that they cannot read.
    try:
        placed = stack_plan(cell)
    except (ValueError, OSError) as error:
        return [Finding(cell, f"plan unreadable ({error})", False)]
    return check_stack(cell, read, placed)


def check_stack(cell, read, placed):
    """Every planned MOS row in its own closed ring, with dummies at both ends and its fingers as planned."""
    rows = [item for item in placed if isinstance(item.part, stack.Row)]
    if not rows:
        return [Finding(cell, "the plan holds no MOS row", False)]
    scale = read.layout.dbu
    boxes = [kdb.DBox(*item.outer).to_itype(scale) for item in rows]
    topics = {topic: [] for topic in STACK_TOPICS}

    # RINGS
    for item, box in zip(rows, boxes):
        for topic, findings in _stack_ring(cell, Clipped(read, box), item.part).items():
            topics[topic].append((item.part, findings))

    # FINGERS
    plans = [row_plan(item) for item in rows]
    for item, found in zip(rows, fingers.planned_rows(read.layout, read.top, plans)):
        for topic, findings in check_planned_row(cell, item.part, found).items():
            topics[topic].append((item.part, findings))

    findings = []
    for topic in STACK_TOPICS:
        entries = [(part, found) for part, found in topics[topic] if found]
        if not entries:
            continue
        if all(finding.passed for _, found in entries for finding in found):
            findings.append(Finding(cell, _stack_summary(topic, [part for part, _ in entries]), True))
            continue
        for part, found in entries:
            if not all(finding.passed for finding in found):
                findings.extend(Finding(cell, f"row {part.name}: {finding.text}", finding.passed) for finding in found)

    outside = merged(read("diff")) - kdb.Region(boxes)
    if outside.is_empty():
        findings.append(Finding(cell, "no diff outside the planned rows", True))
    else:
        findings.append(Finding(cell, f"{_plural(outside.count(), 'diff shape')} outside every planned row", False))
    return findings


def row_plan(item):
    """What the finger reader needs of a placed row: its box, the middle of each bus, and its body net."""
    part = item.part
    buses = tuple((net, (left + right) / 2, centre) for net, (left, centre, right) in item.buses())
    return fingers.Planned(part.name, part.device, item.outer, buses, part.body)


def _stack_summary(topic, parts):
    count = _plural(len(parts), "row")
    if topic == "ring":
        nfets = sum(1 for part in parts if part.device == "nfet")
        return (f"rings of {count} closed on each layer "
                f"({nfets} p-tap, {len(parts) - nfets} n-tap)")
    if topic == "well":
        return f"n-well covers the ring and its opening of {_plural(len(parts), 'pfet row')}"
    if topic == "encloses":
        return f"the ring of each of {count} encloses its diff strip"
    if topic == "dummies":
        return f"dummies at both ends of {count}, each with its gate and both diffusions on one net"
    total = sum(len(part.fingers) for part in parts)
    return f"fingers of {count} in the planned order, {total} in all"


def _stack_ring(cell, read, part):
    """One row's body ring, by topic; a row whose ring is open gets no further ring verdicts."""
    kind = PTAP if part.device == "nfet" else NTAP
    ring, anchor = check_ring(cell, read, kind, shared=True)
    topics = {"ring": ring}
    if not all(finding.passed for finding in ring):
        return topics
    if part.device == "pfet":
        topics["well"] = [_nwell_covers(cell, read, anchor, "ring")]
    strips = merged(read("diff"))
    if strips.is_empty():
        topics["encloses"] = [Finding(cell, "no transistor inside the ring", False)]
        return topics
    outside = strips - opening(anchor)
    if outside.is_empty():
        topics["encloses"] = [Finding(cell, f"ring tap encloses {_plural(strips.count(), 'diff strip')}", True)]
    else:
        topics["encloses"] = [Finding(cell, f"ring tap leaves {_plural(outside.count(), 'diff shape')} outside",
                                      False)]
    return topics


def _shown(net):
    return "an unnamed net" if net.startswith(fingers.UNNAMED) else net


def _is_stack_dummy(gate):
    return gate.gate == gate.left == gate.right and not gate.gate.startswith(fingers.UNNAMED)


def check_planned_row(cell, part, found):
    """Dummies at both ends of the row read from the GDS where the row is drawn with them (a switch row is not),
    then its fingers against the plan, by topic."""
    if isinstance(found, fingers.FingerError):
        return {"order": [Finding(cell, f"fingers unreadable ({found})", False)]}
    gates = found.gates
    topics = {}
    if part.dummies:
        if len(gates) < 3:
            return {"dummies": [Finding(cell, f"{_plural(len(gates), 'finger')}, too few for a dummy at each end "
                                              f"and a finger between", False)]}
        missing = [end for end, gate in (("left", gates[0]), ("right", gates[-1])) if not _is_stack_dummy(gate)]
        if missing:
            return {"dummies": [Finding(cell, f"dummy missing at the {' and '.join(missing)} end", False)]}
        topics["dummies"] = [Finding(cell, "dummies at both ends", True)]

    planned = part.fingers
    if len(gates) != len(planned):
        topics["order"] = [Finding(cell, f"{len(gates)} fingers, the plan has {len(planned)}", False)]
        return topics
    problems = []
    kinds = sorted({gate.kind for gate in gates} - {part.device})
    if kinds:
        problems.append(f"{' and '.join(kinds)} fingers in a {part.device} row")
    for index, (gate, finger) in enumerate(zip(gates, planned)):
        where = f"finger {index + 1} of {len(gates)} ({finger.name})"
        if (gate.width, gate.length) != (round(part.width, 6), round(part.length, 6)):
            problems.append(f"{where} is {gate.width:g} x {gate.length:g} um, "
                            f"the plan has {part.width:g} x {part.length:g} um")
            break
    for index, (gate, finger) in enumerate(zip(gates, planned)):
        where = f"finger {index + 1} of {len(gates)} ({finger.name})"
        sides = [(side, read, plan) for side, read, plan in (("gate", gate.gate, finger.gate),
                                                             ("left diffusion", gate.left, finger.left),
                                                             ("right diffusion", gate.right, finger.right),
                                                             ("body", gate.body, part.body))
                 if read != plan]
        if sides:
            problems.append(f"{where} has its {' and its '.join(f'{side} on {_shown(read)}' for side, read, _ in sides)}"
                            f", the plan has {' and '.join(plan for _, _, plan in sides)}")
            break
    if problems:
        topics["order"] = [Finding(cell, problem, False) for problem in problems]
    else:
        topics["order"] = [Finding(cell, f"fingers in the planned order, {len(gates)} of them", True)]
    return topics


# LAYERS OF EACH KIND

RING_LAYERS = frozenset({"tap", "psdm", "licon", "li", "mcon", "met1", "met1_label"})
DEVICE_LAYERS = RING_LAYERS | {"diff", "poly", "npc", "nsdm"}
ROW_LAYERS = DEVICE_LAYERS | {"nwell", "via", "met2", "met2_label"}
DNW_LAYERS = RING_LAYERS | {"nsdm", "nwell", "dnwell"}
STACK_LAYERS = ROW_LAYERS | {"via2", "met3", "met3_label", "via3", "met4"}
MIM_LAYERS = RING_LAYERS | {"capm", "via", "met2", "via2", "met3", "met3_label", "via3", "met4", "met4_label",
                            "via4", "met5", "met5_label"}


def _row_layers(match):
    return ROW_LAYERS if match.group(2) == "pfet" else ROW_LAYERS - {"nwell"}


def check_layers(cell, layout, top, allowed, family):
    """Every shape, text included, lies on a layer that this kind of cell holds."""
    names = {number: name for name, number in rules.LAYERS.items()}
    counts = {}
    for index in layout.layer_indexes():
        count = sum(1 for _ in top.begin_shapes_rec(index))
        if count:
            info = layout.get_info(index)
            counts[(info.layer, info.datatype)] = counts.get((info.layer, info.datatype), 0) + count

    findings = []
    for number, count in sorted(counts.items()):
        name = names.get(number)
        if name is None:
            findings.append(Finding(cell, f"{_plural(count, 'shape')} on {number[0]}/{number[1]}, "
                                          f"a layer outside the kit table", False))
        elif name not in allowed:
            findings.append(Finding(cell, f"{_plural(count, 'shape')} on {name}, a layer that {_a(family)} cell "
                                          f"never holds", False))
    if not findings:
        findings.append(Finding(cell, f"{_plural(sum(counts.values()), 'shape')} on "
                                      f"{_plural(len(counts), 'layer')} of {_a(family)} cell", True))
    return findings


CELL_KINDS = (
    ("ptap_ring_*", re.compile(r"ptap_ring_\w+"), _ptap_ring_cell, RING_LAYERS),
    ("test_ptap_ring_*", re.compile(r"test_ptap_ring_\w+"), _ring_test_cell, DEVICE_LAYERS),
    ("mim_array_*", re.compile(r"mim_array_(?:(\d+)x(\d+)|\w+)"), _mim_array_cell, MIM_LAYERS),
    ("diff_pair_*", re.compile(r"(diff_pair)_(nfet|pfet)_w[0-9p]+_l[0-9p]+_f(\d+)"), _row_cell, _row_layers),
    ("current_mirror_*", re.compile(r"(current_mirror)_(nfet|pfet)_r(\d+)_w[0-9p]+_l[0-9p]+"), _row_cell,
     _row_layers),
    ("dnw_ring_*", re.compile(r"dnw_ring_\w+"), _dnw_ring_cell, DNW_LAYERS),
    ("test_dnw_ring_*", re.compile(r"test_dnw_ring_\w+"), _dnw_ring_test_cell, DNW_LAYERS | DEVICE_LAYERS),
    ("tgate_*", re.compile(r"tgate_w([0-9]+(?:p[0-9]+)?)"), _tgate_cell, ROW_LAYERS | {"via2", "met3"}),
    ("ota", re.compile(r"ota"), _stack_cell, STACK_LAYERS),
    ("cmfb", re.compile(r"cmfb"), _stack_cell, STACK_LAYERS | {"capm"}),
)


def check_cell(layout, top):
    for family, pattern, check, layers in CELL_KINDS:
        match = pattern.fullmatch(top.name)
        if match:
            findings = check(top.name, Reader(layout, top), match)
            allowed = layers(match) if callable(layers) else layers
            return findings + check_layers(top.name, layout, top, allowed, family)
    known = ", ".join(family for family, _, _, _ in CELL_KINDS)
    return [Finding(top.name, f"unknown cell name, the check knows {known} only", False)]


# FILES

def check_file(path):
    """Read one GDS file and check its top cell."""
    label = str(path)
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        return [Finding(label, f"cannot read GDS ({error.strerror})", False)]
    if header != GDS_HEADER:
        return [Finding(label, "cannot read GDS (no GDS header)", False)]

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        return [Finding(label, f"cannot read GDS ({reason})", False)]

    tops = layout.top_cells()
    if len(tops) != 1:
        return [Finding(label, f"{_plural(len(tops), 'top cell')} in the GDS, the check needs one", False)]
    return check_cell(layout, tops[0])


def check_files(paths):
    if not paths:
        return [Finding("layout check", "no GDS files given", False)]
    findings = []
    for path in paths:
        findings.extend(check_file(path))
    return findings


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    findings = check_files(paths)
    for finding in findings:
        print(finding.line)
    if not paths:
        print("usage: python3 -m mirscap.checks.layout FILE.gds [FILE.gds ...]", file=sys.stderr)
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
