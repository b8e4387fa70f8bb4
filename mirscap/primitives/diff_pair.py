"""Interdigitated differential pair: fingers in ABBA order on one diff strip, dummies at both ends."""

from mirscap.primitives.cell import GeneratorError
from mirscap.primitives.mos_row import Finger, check_device, row_cell, size_name

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]


def abba(fingers):
    """Gate order of two devices of the given finger count each: A B B A repeated."""
    return "ABBA" * (fingers // 2)


def diff_pair(device, width, length, fingers, kit="sky130"):
    """Two devices of width x length um in `fingers` fingers each, sharing the source S.

    The n-well of a pfet pair is its own port B, so that it can be tied to the common source.
    """
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise GeneratorError(f"diff_pair: finger count {fingers!r} must be an even whole number of 2 or more, "
                             f"so that each device has whole ABBA groups")
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise GeneratorError(f"diff_pair: width must be a number of um, not {width!r}")
    finger_width = round(width / fingers, 6)
    check_device("diff_pair", device, finger_width, length, kit)
    if abs(finger_width * fingers - width) > 1e-9:
        raise GeneratorError(f"diff_pair: width {width:g} um does not split into {fingers} equal fingers")
    name = f"diff_pair_{device}_w{size_name(width)}_l{size_name(length)}_f{fingers}"

    # The diffusion between an A and a B finger is the source, so the row ends on A's drain
    # and both dummies sit on DA.
    row = [Finger("DUMMYL", "B", "DA", "DA")]
    count = {"A": 0, "B": 0}
    left = "DA"
    for side in abba(fingers):
        count[side] += 1
        drain = "D" + side
        right = "S" if left == drain else drain
        row.append(Finger(f"{side}{count[side]}", "G" + side, left, right))
        left = right
    row.append(Finger("DUMMYR", "B", left, left))
    return row_cell(name, device, finger_width, length, row, body="B", source="S",
                    bottom_nets=["S", "DA", "DB"], top_nets=["GA", "GB"], ports=PORTS,
                    generator="mirscap.primitives.diff_pair", kit=kit)
