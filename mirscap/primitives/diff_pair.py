"""Interdigitated differential pair: two-finger units in ABBA order on one diff strip, dummies at both ends."""

from mirscap.primitives.cell import GeneratorError
from mirscap.primitives.mos_row import Finger, check_device, row_cell, size_name

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]


def check_fingers(fingers):
    whole = isinstance(fingers, int) and not isinstance(fingers, bool)
    if not whole or not (fingers == 2 or fingers >= 4 and fingers % 4 == 0):
        raise GeneratorError(f"diff_pair: finger count {fingers!r} must be 2 or a multiple of 4, so that each device "
                             f"has one two-finger unit or whole ABBA groups of them")


def unit_order(fingers):
    """Order of the two-finger units of devices A and B, `fingers` fingers each."""
    check_fingers(fingers)
    if fingers == 2:
        return "AB"
    return "ABBA" * (fingers // 4)


def pair_fingers(fingers):
    """The row of a pair of `fingers` fingers a device, end dummies included, on nets DA DB GA GB S B.

    Each unit is S | g | D | g | S around its own drain, and neighbouring units share a source, so every
    drain diffusion serves two fingers of its own device and the row ends on S at both sides.
    """
    row = [Finger("DUMMYL", "B", "S", "S")]
    count = {"A": 0, "B": 0}
    for side in unit_order(fingers):
        drain, gate = "D" + side, "G" + side
        row.append(Finger(f"{side}{count[side] + 1}", gate, "S", drain))
        row.append(Finger(f"{side}{count[side] + 2}", gate, drain, "S"))
        count[side] += 2
    row.append(Finger("DUMMYR", "B", "S", "S"))
    return row


def diff_pair(device, width, length, fingers, kit="sky130"):
    """Two devices of width x length um in `fingers` fingers each, sharing the source S.

    The n-well of a pfet pair is its own port B, so that it can be tied to the common source.
    """
    check_fingers(fingers)
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise GeneratorError(f"diff_pair: width must be a number of um, not {width!r}")
    finger_width = round(width / fingers, 6)
    check_device("diff_pair", device, finger_width, length, kit)
    if abs(finger_width * fingers - width) > 1e-9:
        raise GeneratorError(f"diff_pair: width {width:g} um does not split into {fingers} equal fingers")
    name = f"diff_pair_{device}_w{size_name(width)}_l{size_name(length)}_f{fingers}"
    return row_cell(name, device, finger_width, length, pair_fingers(fingers), body="B", source="S",
                    bottom_nets=["S", "DA", "DB"], top_nets=["GA", "GB"], ports=PORTS,
                    generator="mirscap.primitives.diff_pair", kit=kit)
