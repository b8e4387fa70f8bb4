"""The ota cell from MOS rows, its sizes read from the sizes file that the schematics read."""

import sys

from mirscap.model import ota
from mirscap.model.corners import ROOT
from mirscap.primitives.cell import GeneratorError
from mirscap.layout import stack
from mirscap.layout.stack import Device, Row, Stack, row
from mirscap.primitives.diff_pair import pair_fingers
from mirscap.primitives.mos_row import BUS_SPACE, Finger

FINGER = 5.0            # um, every device of the sizes file's device tables
SINK_ROWS = 4           # a sink's 34 fingers of 10 um in one row would be 350 um long
FOLD_SPACE = 1.0        # um between the sink rows' buses, against the folding nodes' coupling
INPUT_SPACE = 0.6       # um between the pair's buses, where INP and INN then couple alike to COMMON

# Differential nets run in mirror order on both sides, the OTA's P half on the left.
SIDES = {
    "VSS": "both", "VDDA": "both", "VBPC": "both", "VBNC": "both",
    "OUTP": "left", "OUTN": "right", "CSP": "left", "CSN": "right",
    "COMMON": "left", "VCMC": "right", "VBP": "left", "VBIAS": "right", "REPD": "left", "IBIAS": "right",
    "LEVEL": "left",
}
# The folding nodes run inside the gap between the halves, from the pair's drains straight down to the
# cascodes and sinks, which keeps their wiring short.
INNER = {"FOLDP": -1.5, "FOLDN": 1.5}
PORTS = {"INP": ("pair", "INP"), "INN": ("pair", "INN"), "OUTP": "trunk", "OUTN": "trunk", "VCMC": "trunk",
         "VBIAS": "trunk", "IBIAS": "trunk", "VDDA": "trunk", "VSS": "trunk"}


def split(fingers, rows):
    """Finger counts of one device spread over `rows` rows, the larger shares first."""
    return [fingers // rows + (1 if index < fingers % rows else 0) for index in range(rows)]


def halves(name, device, width, length, drains, gate, sources, body, fingers, rows=1, bus_space=BUS_SPACE):
    """Bands of the P device on the left and the N device mirrored on the right."""
    bands = []
    for index, count in enumerate(split(fingers, rows)):
        suffix = f"_{index}" if rows > 1 else ""
        bands.append([
            row(f"{name}_p{suffix}", device, width, length, [Device(f"{name.upper()}P", drains[0], gate, count)],
                sources[0], body, side="left", bus_space=bus_space),
            row(f"{name}_n{suffix}", device, width, length, [Device(f"{name.upper()}N", drains[1], gate, count)],
                sources[1], body, side="right", mirror=True, bus_space=bus_space)])
    return bands


def input_pair(sizes):
    """The interdigitated pair primitive's row on the OTA's nets: device A is MINP, device B MINN. A COMMON bus
    below the input buses gives INP the neighbours that the ring gives INN, so that both inputs see one COMMON
    line and each other."""
    nets = {"DA": "FOLDN", "DB": "FOLDP", "GA": "INP", "GB": "INN", "S": "COMMON", "B": "COMMON"}
    fingers = [Finger(finger.name, nets[finger.gate], nets[finger.left], nets[finger.right])
               for finger in pair_fingers(sizes.pair.fingers)]
    return Row("pair", "pfet", FINGER, sizes.pair.length, fingers, "COMMON", ["COMMON", "FOLDN", "FOLDP"],
               ["COMMON", "INP", "INN"], bus_space=INPUT_SPACE)


def bands(sizes, cmfb):
    """The rows, top band first. The pair sits between the pfets and the nfets, so that the folding nodes
    run short from its drains to the cascodes and sinks below it."""
    d = sizes.devices()
    fingers = lambda name: d[name].fingers
    length = lambda name: d[name].length
    return [
        [row("bias_p", "pfet", FINGER, length("diode_vbp"),
             [Device("MDVBP", "VBP", "VBP", fingers("diode_vbp")),
              Device("MSREP", "VBIAS", "VBP", fingers("source_replica")),
              Device("MSVBNC", "VBNC", "VBP", fingers("source_vbnc"))],
             "VDDA", "VDDA")],
        [row("diode_vbpc", "pfet", FINGER, length("diode_vbpc"),
             [Device("MDVBPC", "VBPC", "VBPC", fingers("diode_vbpc"))], "VDDA", "VDDA")],
        *halves("msrc", "pfet", FINGER, length("source"), ("CSP", "CSN"), "VBP", ("VDDA", "VDDA"), "VDDA",
                fingers("source")),
        *halves("mpc", "pfet", FINGER, length("pcascode"), ("OUTP", "OUTN"), "VBPC", ("CSP", "CSN"), "VDDA",
                fingers("pcascode")),
        [row("tail", "pfet", FINGER, length("tail"), [Device("MTAIL", "COMMON", "VBP", fingers("tail"))],
             "VDDA", "VDDA")],
        [input_pair(sizes)],
        *halves("mnc", "nfet", FINGER, length("ncascode"), ("OUTP", "OUTN"), "VBNC", ("FOLDP", "FOLDN"), "VSS",
                fingers("ncascode")),
        *halves("msink", "nfet", FINGER, length("sink"), ("FOLDP", "FOLDN"), "VCMC", ("VSS", "VSS"), "VSS",
                fingers("sink"), rows=SINK_ROWS, bus_space=FOLD_SPACE),
        [row("replica_cascode", "nfet", cmfb["replica_cascode_width"], length("ncascode"),
             [Device("MREPC", "VBIAS", "VBNC", 1)], "REPD", "VSS")],
        [row("replica", "nfet", cmfb["replica_width"], length("sink"), [Device("MREP", "REPD", "VBIAS", 1)],
             "VSS", "VSS")],
        [row("bias_n", "nfet", FINGER, length("reference"),
             [Device("MREF", "IBIAS", "IBIAS", fingers("reference")),
              Device("MMVBP", "VBP", "IBIAS", fingers("mirror_vbp")),
              Device("MMVBPC", "VBPC", "IBIAS", fingers("mirror_vbpc"))],
             "VSS", "VSS")],
        [row("diode_vbnc", "nfet", FINGER, length("diode_vbnc"),
             [Device("MDVBNC", "VBNC", "VBNC", fingers("diode_vbnc"))], "LEVEL", "VSS")],
        [row("level_vbnc", "nfet", FINGER, length("level_vbnc"),
             [Device("MLVBNC", "LEVEL", "LEVEL", fingers("level_vbnc"))], "VSS", "VSS")],
    ]


def ota_stack(sizes_file=ota.SIZES_FILE, kit="sky130"):
    sizes = ota.read_sizes(sizes_file)
    cmfb = ota.corner_table.read_toml(sizes_file, "the sizes", GeneratorError)["cmfb"]
    return Stack("ota", bands(sizes, cmfb), SIDES, PORTS, INNER, kit=kit)


def main(argv=None):
    return stack.main("ota", ota_stack, ota.SIZES_FILE, ROOT / "build" / "gds" / "ota.gds", (ota.ModelError,), argv)


if __name__ == "__main__":
    sys.exit(main())
