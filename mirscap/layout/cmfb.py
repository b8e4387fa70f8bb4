"""The cmfb cell from MOS rows and MiM units, its sizes read from the sizes file that the schematics read."""

import sys

from mirscap.model import ota
from mirscap.model.corners import ROOT
from mirscap.primitives import rules
from mirscap.primitives.cell import Drawing, GeneratorError, cut_row
from mirscap.layout import stack
from mirscap.layout.stack import Block, Device, Lead, Stack, row

# MIM UNITS (um)
PLATE = 0.14            # metal 3 bottom plate beyond the capm, capm.3
TAB = 0.7               # bottom plate below the capm that carries the via2 of its lead
VIA_CLEARANCE = 0.3     # capm edge to a via2 on the tab or a via3 on the capm's edge
UNIT_GAP = 16.0         # capm to capm across the axis, the inner trunks and capm.11 to them
ROW_GAP = 3.0           # capm to capm between the rows, past the upper tab
PAD_MARGIN = 0.235      # capm edge to the top plate's metal 4
NARROWEST = 0.42        # finger width, below which a switch stays one finger

# Nets of the P half run on the left of the axis and those of the N half on the right.
# A clock edge coupled onto VCMC moves the output common mode by the coupled charge over the sense capacitors,
# about 7 mV a femtofarad, so the level nets and the refreshed capacitors' plates run in trunks inside the gap
# between the halves and never cross a clock line, and the clocks run in the side channels.
INNER = {"XP": -5.0, "YP": -3.0, "VCMC": -1.0, "VBIAS": 1.0, "YN": 3.0, "XN": 5.0}
HALF_GAP = 13.0

SIDES = {
    "START": "right", "STARTC": "right", "OUTP": "left", "OUTN": "right",
    "VSS": "both", "VDDD": "both", "VCM": "both", "STARTP": "left",
    "P1": "both", "P1D": "both", "P2": "both", "P2D": "both", "RST": "left",
    "P1B_CP": "left", "P1B_CN": "right", "P1DB_OP": "left", "P1DB_ON": "right",
    "P2B_BP": "left", "P2B_BN": "right", "P2DB_MP": "left", "P2DB_MN": "right",
}
PORTS = {name: "trunk" for name in ("OUTP", "OUTN", "VCM", "VBIAS", "VCMC", "P1", "P1D", "P2", "P2D", "RST",
                                    "VDDD", "VSS")}


def capacitors(side, kit="sky130"):
    """Four MiM units in two rows, the sense capacitors above the refreshed ones, the P half on the left.

    Each top plate leaves on metal 4 toward the axis, where the level nets' trunks run. Each bottom plate leaves
    on metal 2 from its tab, the refreshed capacitors' toward the axis and the sense capacitors' toward their
    own side.
    """
    design = rules.rules_for(kit)
    via3, via2 = design["via3.1"], design["via2.1a"]
    drawing = Drawing("capacitors")
    units = {("upper", "left"): ("VCMC", "OUTP"), ("upper", "right"): ("VCMC", "OUTN"),
             ("lower", "left"): ("YP", "XP"), ("lower", "right"): ("YN", "XN")}
    leads = []
    for (level, half), (top, bottom) in units.items():
        x0 = -UNIT_GAP / 2 - side if half == "left" else UNIT_GAP / 2
        y0 = 0.0 if level == "lower" else side + ROW_GAP
        x0, y0 = rules.snap(x0), rules.snap(y0)
        drawing.box("capm", x0, y0, x0 + side, y0 + side)
        drawing.box("met3", x0 - PLATE, y0 - TAB, x0 + side + PLATE, y0 + side + PLATE)

        # top plate
        cuts = cut_row(x0 + VIA_CLEARANCE, x0 + side - VIA_CLEARANCE, via3, design["via3.2"])
        for x in cuts:
            for y in cut_row(y0 + VIA_CLEARANCE, y0 + side - VIA_CLEARANCE, via3, design["via3.2"]):
                drawing.box("via3", x, y, x + via3, y + via3)
        drawing.box("met4", x0 + PAD_MARGIN, y0 + PAD_MARGIN, x0 + side - PAD_MARGIN, y0 + side - PAD_MARGIN)
        edge = x0 + side - PAD_MARGIN if half == "left" else x0 + PAD_MARGIN
        inward = -0.3 if half == "left" else 0.3
        leads.append(Lead(top, "met4", rules.snap(y0 + side / 2), rules.snap(edge + inward), "inner"))

        # bottom plate
        tab_y = rules.snap(y0 - VIA_CLEARANCE - via2 / 2)
        inner = bottom.startswith("X")
        tab_x = rules.snap(x0 + 0.5 if (half == "left") != inner else x0 + side - 0.5)
        drawing.box("via2", tab_x - via2 / 2, tab_y - via2 / 2, tab_x + via2 / 2, tab_y + via2 / 2)
        enclosed = via2 / 2 + design["via2.5"]
        inner = bottom.startswith("X")
        outward = enclosed if half == "left" else -enclosed
        leads.append(Lead(bottom, "met2", tab_y, rules.snap(tab_x - outward if inner else tab_x + outward),
                          "inner" if inner else half))
    box = drawing.bbox()
    return Block("capacitors", drawing, (box.left, box.bottom, box.right, box.top), leads)


def switch(name, device, width, length, drain, gate, source, side, body):
    """One switch, inverter half or dummy in a row of its own, drawn as two fingers where the width allows.

    A switch row has no end dummies. Their gates would need a bus of the switch's own level net beside the clock
    bus, and that coupling put the output common mode 70 mV low (doc/ota.md, Layout).
    """
    halves = width / 2 >= NARROWEST - 1e-9 and abs(rules.snap(width / 2) - width / 2) < 1e-9
    if halves and drain != source:
        return row(name, device, width / 2, length, [Device(name, drain, gate, 2)], source, body, side=side,
                   mirror=side == "right", dummies=False)
    return row(name, device, width, length, [Device(name, drain, gate, 1)], source, body, side=side,
               mirror=side == "right", dummies=False)


def bands(sizes, table):
    switch_length = table["switch_length"]
    level, dummy = table["switch_level_width"], table["switch_level_width"] / 2
    nfet, pfet = table["switch_nfet_width"], table["switch_pfet_width"]
    inverter_n, inverter_p = table["inverter_nfet_width"], table["inverter_pfet_width"]

    def pair(name, device, width, drains, gate, sources, body):
        """The P half's device on the left and the N half's mirrored on the right."""
        gates = gate if isinstance(gate, tuple) else (gate, gate)
        return [switch(f"{name}P", device, width, switch_length, drains[0], gates[0], sources[0], "left", body),
                switch(f"{name}N", device, width, switch_length, drains[1], gates[1], sources[1], "right", body)]

    def inverter(name, clock, outputs):
        return [pair(f"MIP{name}", "pfet", inverter_p, outputs, clock, ("VDDD", "VDDD"), "VDDD"),
                pair(f"MIN{name}", "nfet", inverter_n, outputs, clock, ("VSS", "VSS"), "VSS")]

    sink_length = sizes.sink.length
    replica = table["replica_width"]
    ratio = int(table["start_ratio"])
    first = ratio // 2
    return [
        [capacitors(table["capacitor_side"])],

        # Each dummy or pfet half sits beside the inverter that drives it, because a long inverted clock is slow
        # at ss_cold and the dummy then no longer takes its switch's charge in step.
        pair("MNC", "nfet", level, ("YP", "YN"), "P1", ("VCMC", "VCMC"), "VSS"),
        pair("MNDC", "nfet", dummy, ("VCMC", "VCMC"), ("P1B_CP", "P1B_CN"), ("VCMC", "VCMC"), "VSS"),
        *inverter("C", "P1", ("P1B_CP", "P1B_CN")),
        pair("MNB", "nfet", level, ("YP", "YN"), "P2", ("VBIAS", "VBIAS"), "VSS"),
        pair("MNDB", "nfet", dummy, ("YP", "YN"), ("P2B_BP", "P2B_BN"), ("YP", "YN"), "VSS"),
        *inverter("B", "P2", ("P2B_BP", "P2B_BN")),
        pair("MNO", "nfet", nfet, ("XP", "XN"), "P1D", ("OUTP", "OUTN"), "VSS"),
        pair("MPO", "pfet", pfet, ("XP", "XN"), ("P1DB_OP", "P1DB_ON"), ("OUTP", "OUTN"), "VDDD"),
        *inverter("O", "P1D", ("P1DB_OP", "P1DB_ON")),
        pair("MNM", "nfet", nfet, ("XP", "XN"), "P2D", ("VCM", "VCM"), "VSS"),
        pair("MPM", "pfet", pfet, ("XP", "XN"), ("P2DB_MP", "P2DB_MN"), ("VCM", "VCM"), "VDDD"),
        *inverter("M", "P2D", ("P2DB_MP", "P2DB_MN")),

        # start-up branch
        [row("start_mirror", "pfet", 5.0, sizes.source_replica.length,
             [Device("MPBX", "STARTP", "STARTP", 1), Device("MPBO", "START", "STARTP", ratio)], "VDDD", "VDDD")],
        [switch("MPBU", "pfet", level, switch_length, "STARTP", "RST", "VDDD", "centre", "VDDD")],
        [switch("MNST", "nfet", table["start_width"], switch_length, "VCMC", "RST", "START", "centre", "VSS")],
        [switch("MNBE", "nfet", level, switch_length, "STARTP", "RST", "STARTC", "centre", "VSS")],
        [row("start_diode_a", "nfet", replica, sink_length,
             [Device("MNBC", "STARTC", "VBIAS", 1), Device("MNBD", "START", "START", first)], "VSS", "VSS")],
        [row("start_diode_b", "nfet", replica, sink_length, [Device("MNBD", "START", "START", ratio - first)],
             "VSS", "VSS")],
    ]


def cmfb_stack(sizes_file=ota.SIZES_FILE, kit="sky130"):
    sizes = ota.read_sizes(sizes_file)
    table = ota.corner_table.read_toml(sizes_file, "the sizes", GeneratorError)["cmfb"]
    return Stack("cmfb", bands(sizes, table), SIDES, PORTS, INNER, kit=kit, half_gap=HALF_GAP)


def main(argv=None):
    return stack.main("cmfb", cmfb_stack, ota.SIZES_FILE, ROOT / "build" / "gds" / "cmfb.gds", (ota.ModelError,), argv)


if __name__ == "__main__":
    sys.exit(main())
