"""One nfet_01v8 with contacted source, drain and gate, for test structures."""

from dataclasses import dataclass

from mirscap.primitives import rules
from mirscap.primitives.cell import GeneratorError, cut_row, is_number, on_grid

DEVICE = "sky130_fd_pr__nfet_01v8"
SMALLEST_WIDTH = 0.42   # diff/tap.2, the transistor width outside standard cells
GATE_METAL = 0.4        # metal 1 pad over the gate contact, wide enough for met1.6


@dataclass
class Terminals:
    """Centres of the metal 1 pads, and the outline of everything drawn."""
    drain: tuple
    gate: tuple
    source: tuple
    outline: tuple


def check_size(generator, width, length, kit="sky130", width_label="width"):
    """Stop on a width or length that is no number, off the grid, or under the kit's smallest."""
    design = rules.rules_for(kit)
    for label, value in ((width_label, width), ("length", length)):
        if not is_number(value):
            raise GeneratorError(f"{generator}: {label} must be a number of um, not {value!r}")
        if not on_grid(value):
            raise GeneratorError(f"{generator}: {label} {value:g} um is off the {rules.GRID} um grid")
    if width < SMALLEST_WIDTH - 1e-9:
        raise GeneratorError(f"{generator}: {width_label} {width:g} um is under {SMALLEST_WIDTH} um (diff/tap.2)")
    if length < design["poly.1a"] - 1e-9:
        raise GeneratorError(f"{generator}: length {length:g} um is under {design['poly.1a']} um (poly.1a)")
    return design


def outline(width, length, kit="sky130"):
    """Box that draw_nfet fills, implant included, relative to the diff's lower left corner."""
    design = check_size("nfet", width, length, kit)
    return _layout(width, length, design)["outline"]


def _layout(width, length, design):
    contact = design["licon.1"]
    end = design["licon.5c"]
    source_drain = rules.snap_up(max(design["poly.7"], end + contact + design["licon.11"]))
    diff_length = rules.snap(2 * source_drain + length)

    # The gate contact sits above the diff, far enough that its li and metal 1 keep their
    # spacing to the source and drain straps, which reach just past the diff edge.
    rows = cut_row(end, width - end, contact, design["licon.2"])
    strap_low = min(rows[0] - design["li.5"], 0.0)
    strap_high = max(rows[-1] + contact + design["li.5"], width)
    mcon = design["ct.1"]
    metal_rows = cut_row(strap_low, strap_high, mcon, design["ct.2"])
    metal_low = min(strap_low, metal_rows[0] - design["m1.5"])
    metal_high = max(strap_high, metal_rows[-1] + mcon + design["m1.5"])
    gate_contact = rules.snap_up(max(
        width + design["licon.14"],
        strap_high + design["li.3"],
        metal_high + design["m1.2"] + design["m1.5"],
        width + design["poly.4"] + design["licon.8"],
    ))
    centre = rules.snap(source_drain + length / 2)
    implant = design["nsd.5a"]
    pad_top = gate_contact + contact + max(design["licon.8"], design["licon.15"], design["m1.5"])
    left = min(-implant, centre - GATE_METAL / 2)
    right = max(diff_length + implant, centre + GATE_METAL / 2)
    bottom = min(-implant, -design["poly.8"], metal_low)
    return {
        "source_drain": source_drain,
        "diff_length": diff_length,
        "rows": rows,
        "strap": (strap_low, strap_high),
        "metal_rows": metal_rows,
        "metal": (metal_low, metal_high),
        "gate_contact": gate_contact,
        "centre": centre,
        "outline": tuple(rules.snap(value) for value in (left, bottom, right, pad_top)),
    }


def draw_nfet(drawing, x, y, width, length, kit="sky130"):
    """Draw one nfet whose diff has its lower left corner at (x, y); returns its terminals."""
    design = check_size("nfet", width, length, kit)
    plan = _layout(width, length, design)
    contact, mcon = design["licon.1"], design["ct.1"]
    source_drain, diff_length, centre = plan["source_drain"], plan["diff_length"], plan["centre"]
    end = design["licon.5c"]

    # DIFF, IMPLANT AND GATE
    drawing.box("diff", x, y, x + diff_length, y + width)
    implant = design["nsd.5a"]
    drawing.box("nsdm", x - implant, y - implant, x + diff_length + implant, y + width + implant)
    gate_contact = y + plan["gate_contact"]
    poly_top = gate_contact + contact + design["licon.8"]
    drawing.box("poly", x + source_drain, y - design["poly.8"], x + source_drain + length, poly_top)
    pad = contact / 2 + design["licon.8a"]
    drawing.box("poly", x + centre - pad, gate_contact - design["licon.8"], x + centre + pad, poly_top)

    # SOURCE AND DRAIN
    strap_low, strap_high = plan["strap"]
    metal_low, metal_high = plan["metal"]
    columns = {"source": x + end, "drain": x + diff_length - end - contact}
    for column in columns.values():
        for row in plan["rows"]:
            drawing.box("licon", column, y + row, column + contact, y + row + contact)
        drawing.box("li", column, y + strap_low, column + contact, y + strap_high)
        for row in plan["metal_rows"]:
            drawing.box("mcon", column, y + row, column + mcon, y + row + mcon)
        drawing.box("met1", column - design["m1.4"], y + metal_low, column + contact + design["m1.4"], y + metal_high)

    # GATE CONTACT
    left = x + centre - contact / 2
    drawing.box("licon", left, gate_contact, left + contact, gate_contact + contact)
    grow = design["licon.15"]
    drawing.box("npc", left - grow, gate_contact - grow, left + contact + grow, gate_contact + contact + grow)
    strap = design["li.5"]
    drawing.box("li", left - strap, gate_contact, left + contact + strap, gate_contact + contact + strap)
    drawing.box("mcon", left, gate_contact, left + mcon, gate_contact + mcon)
    drawing.box("met1", x + centre - GATE_METAL / 2, gate_contact - design["m1.5"],
                x + centre + GATE_METAL / 2, gate_contact + mcon + design["m1.5"])

    middle = y + (metal_low + metal_high) / 2
    outline = plan["outline"]
    return Terminals(
        drain=(columns["drain"] + contact / 2, middle),
        gate=(x + centre, gate_contact + contact / 2),
        source=(columns["source"] + contact / 2, middle),
        outline=(x + outline[0], y + outline[1], x + outline[2], y + outline[3]),
    )


def netlist_line(name, drain, gate, source, body, width, length):
    return f"{name} {drain} {gate} {source} {body} {DEVICE} w={width:g} l={length:g}"
