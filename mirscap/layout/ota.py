"""The ota cell from MOS rows, its sizes read from the sizes file that the schematics read."""

import argparse
import sys

from mirscap.model import ota
from mirscap.model.corners import ROOT
from mirscap.primitives.cell import GeneratorError, write_layout
from mirscap.layout.stack import Device, Stack, assemble, row

FINGER = 5.0            # um, every device of the sizes file's device tables
SINK_ROWS = 4           # the 10 um sinks would make one row 700 um long

# Differential nets run in mirror order on both sides, the OTA's P half on the left.
SIDES = {
    "VSS": "both", "VDDA": "both", "VBPC": "both", "VBNC": "both",
    "OUTP": "left", "OUTN": "right", "FOLDP": "left", "FOLDN": "right", "CSP": "left", "CSN": "right",
    "COMMON": "left", "VCMC": "right", "VBP": "left", "VBIAS": "right", "REPD": "left", "IBIAS": "right",
    "LEVEL": "left",
}
PORTS = {"INP": ("pair", "INP"), "INN": ("pair", "INN"), "OUTP": "trunk", "OUTN": "trunk", "VCMC": "trunk",
         "VBIAS": "trunk", "IBIAS": "trunk", "VDDA": "trunk", "VSS": "trunk"}


def split_pair(fingers, rows):
    """Finger counts of two matched devices in each of `rows` rows, equal in every row."""
    counts = [fingers // rows + (1 if index < fingers % rows else 0) for index in range(rows)]
    return [(count, count) for count in counts]


def bands(sizes, cmfb):
    """The rows, top band first: the input pair, the pfets, then the nfets."""
    d = {name: device for name, device in sizes.devices().items()}
    fingers = lambda name: d[name].fingers
    length = lambda name: d[name].length
    pfet_rows = [
        [row("pair", "pfet", FINGER, length("pair"),
             [Device("MINP", "FOLDN", "INP", fingers("pair")), Device("MINN", "FOLDP", "INN", fingers("pair"))],
             "COMMON", "COMMON")],
        [row("tail", "pfet", FINGER, length("tail"), [Device("MTAIL", "COMMON", "VBP", fingers("tail"))],
             "VDDA", "VDDA")],
        [row("sources", "pfet", FINGER, length("source"),
             [Device("MSRCP", "CSP", "VBP", fingers("source")), Device("MSRCN", "CSN", "VBP", fingers("source"))],
             "VDDA", "VDDA")],
        [row("bias_p", "pfet", FINGER, length("diode_vbp"),
             [Device("MDVBP", "VBP", "VBP", fingers("diode_vbp")),
              Device("MSREP", "VBIAS", "VBP", fingers("source_replica")),
              Device("MSVBNC", "VBNC", "VBP", fingers("source_vbnc"))],
             "VDDA", "VDDA")],
        [row("pcascode_p", "pfet", FINGER, length("pcascode"), [Device("MPCP", "OUTP", "VBPC", fingers("pcascode"))],
             "CSP", "VDDA", side="left"),
         row("pcascode_n", "pfet", FINGER, length("pcascode"), [Device("MPCN", "OUTN", "VBPC", fingers("pcascode"))],
             "CSN", "VDDA", side="right", mirror=True)],
        [row("diode_vbpc", "pfet", FINGER, length("diode_vbpc"),
             [Device("MDVBPC", "VBPC", "VBPC", fingers("diode_vbpc"))], "VDDA", "VDDA")],
    ]
    nfet_rows = [
        [row("ncascode_p", "nfet", FINGER, length("ncascode"), [Device("MNCP", "OUTP", "VBNC", fingers("ncascode"))],
             "FOLDP", "VSS", side="left"),
         row("ncascode_n", "nfet", FINGER, length("ncascode"), [Device("MNCN", "OUTN", "VBNC", fingers("ncascode"))],
             "FOLDN", "VSS", side="right", mirror=True)],
        *([row(f"sinks_{index}", "nfet", FINGER, length("sink"),
               [Device("MSINKP", "FOLDP", "VCMC", count), Device("MSINKN", "FOLDN", "VCMC", other)],
               "VSS", "VSS", mirror=bool(index % 2))]
          for index, (count, other) in enumerate(split_pair(fingers("sink"), SINK_ROWS))),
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
    return pfet_rows + nfet_rows


def ota_stack(sizes_file=ota.SIZES_FILE, kit="sky130"):
    sizes = ota.read_sizes(sizes_file)
    cmfb = ota.corner_table.read_toml(sizes_file, "the sizes", GeneratorError)["cmfb"]
    return Stack("ota", bands(sizes, cmfb), SIDES, PORTS, kit)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the ota cell's GDS from the sizes file.")
    parser.add_argument("--sizes", default=ota.SIZES_FILE)
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / "ota.gds")
    options = parser.parse_args(argv)
    try:
        drawing, placed = assemble(ota_stack(options.sizes))
    except (GeneratorError, ota.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    box = drawing.bbox()
    write_layout(drawing, str(options.gds))
    print(f"wrote {options.gds}: {len(placed)} rows, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
