"""The primitive cells that the project builds, at every size."""

import argparse
import os
import sys

from mirscap.primitives.cell import GeneratorError
from mirscap.primitives.current_mirror import current_mirror
from mirscap.primitives.diff_pair import diff_pair
from mirscap.primitives.dnw_ring import dnw_ring_test
from mirscap.primitives.mim_array import mim_array
from mirscap.primitives.ptap_ring import ptap_ring_test
from mirscap.primitives.tgate import tgate


def integrator_array():
    """C_DAC and C_S of both sides: four DAC units each, six single sampling units each."""
    groups = {"DACP": 4, "DACN": 4}
    groups.update({f"SP{index}": 1 for index in range(6)})
    groups.update({f"SN{index}": 1 for index in range(6)})
    buses = {f"SP{index}": "SP" for index in range(6)}
    buses.update({f"SN{index}": "SN" for index in range(6)})
    return mim_array(4, 5, groups, buses)


def integrating_array():
    """C_I of both sides, sixteen units each."""
    return mim_array(4, 8, {"CIP": 16, "CIN": 16})


def small_array():
    return mim_array(2, 3, {"A": 2, "B": 2, "C0": 1, "C1": 1}, {"C0": "C", "C1": "C"})


# The OTA's input pair is the 100/0.5 um pfet pair (DR12), its sinks the 5/2 um nfet mirror
# at four units, and its tail the 10/2 um pfet mirror at four units.
PAIRS = [
    ("nfet", 2, 0.15, 2),
    ("nfet", 10, 1, 4),
    ("nfet", 20, 0.5, 8),
    ("pfet", 8, 0.5, 2),
    ("pfet", 40, 1, 8),
    ("pfet", 100, 0.5, 20),
]
MIRRORS = [
    ("nfet", 1, 2, 1),
    ("nfet", 2, 1, 0.5),
    ("nfet", 4, 5, 2),
    ("pfet", 1, 4, 1),
    ("pfet", 2, 2, 0.5),
    ("pfet", 4, 10, 2),
]

# Switches by nfet width and finger count; the pfet is twice as wide.
TGATES = [
    (2, 2),
    (10, 4),
    (40, 8),
]


def cells():
    return [
        integrator_array(),
        integrating_array(),
        small_array(),
        ptap_ring_test(10, 10),
        ptap_ring_test(20, 8),
        ptap_ring_test(40, 30),
        dnw_ring_test(15, 15),
        dnw_ring_test(30, 20),
        dnw_ring_test(60, 40),
        *(diff_pair(*size) for size in PAIRS),
        *(current_mirror(*size) for size in MIRRORS),
        *(tgate(*size) for size in TGATES),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write GDS and SPICE of every primitive cell.")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--spice", default="build/spice")
    parser.add_argument("--list", action="store_true", help="print the cell names only")
    options = parser.parse_args(argv)
    try:
        built = cells()
    except GeneratorError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell in built:
        if options.list:
            print(cell.name)
            continue
        cell.write(os.path.join(options.gds, f"{cell.name}.gds"), os.path.join(options.spice, f"{cell.name}.spice"))
        print(f"wrote {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
