"""Ratioed current mirror: one reference unit and `ratio` output units in a row, dummies at both ends."""

from mirscap.primitives.cell import GeneratorError, is_number
from mirscap.primitives.mos_row import Finger, check_device, row_cell, size_name

PORTS = ["IN", "OUT", "G", "S", "B"]


def unit_order(ratio):
    """Reference unit R in the middle of the output units O."""
    return "O" * (ratio // 2) + "R" + "O" * (ratio - ratio // 2)


def current_mirror(device, ratio, width, length, kit="sky130"):
    """Units of width x length um, each drawn as two fingers of width/2 around its own drain.

    The reference's drain is IN and every gate is G, so the diode connection is made outside.
    """
    if not is_number(ratio) or ratio < 1 or abs(ratio - round(ratio)) > 1e-9:
        raise GeneratorError(f"current_mirror: ratio {ratio!r} must be a whole number of output units, 1 or more")
    ratio = int(round(ratio))
    if not is_number(width):
        raise GeneratorError(f"current_mirror: width must be a number of um, not {width!r}")
    finger_width = round(width / 2, 6)
    check_device("current_mirror", device, finger_width, length, kit)
    name = f"current_mirror_{device}_r{ratio}_w{size_name(width)}_l{size_name(length)}"

    row = [Finger("DUMMYL", "B", "S", "S")]
    count = 0
    for unit in unit_order(ratio):
        if unit == "R":
            drain, prefix = "IN", "R"
        else:
            count += 1
            drain, prefix = "OUT", f"O{count}"
        row.append(Finger(f"{prefix}A", "G", "S", drain))
        row.append(Finger(f"{prefix}B", "G", drain, "S"))
    row.append(Finger("DUMMYR", "B", "S", "S"))
    return row_cell(name, device, finger_width, length, row, body="B", source="S",
                    bottom_nets=["S", "IN", "OUT"], top_nets=["G"], ports=PORTS,
                    generator="mirscap.primitives.current_mirror", kit=kit)
