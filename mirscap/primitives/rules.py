"""sky130 layers and the design rules that the layout generators draw to."""

# Values are in micrometres and carry the rule's name in the kit's rule deck.
# Where Magic's full deck checks a rule more tightly than the KLayout deck,
# the tighter value is kept and the comment says so.

KIT = "sky130"
GRID = 0.005

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "npc": (95, 20),
    "psdm": (94, 20),
    "boundary": (235, 4),
}

# RULES
RULES = {
    # diffusion and tap
    "difftap.1": 0.15,      # diff and tap width
    "difftap.3": 0.27,      # diff and tap spacing
    "diff/tap.8": 0.18,     # nwell enclosure of p diff
    "diff/tap.10": 0.18,    # nwell enclosure of n tap
    "psd.5a": 0.125,        # psdm enclosure of diff
    "psd.5b": 0.125,        # psdm enclosure of tap
    "psd.1": 0.38,          # psdm spacing
    "psd.2": 0.38,          # psdm width
    "psd.10b": 0.07011,     # p-tap area, um2
    "nsd.5a": 0.125,        # nsdm enclosure of diff
    "nsd.2": 0.38,          # nsdm width
    "nsd.5b": 0.125,        # nsdm enclosure of tap
    # poly
    "poly.1a": 0.15,        # poly width, the shortest gate
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly on field to diff
    "poly.7": 0.25,         # diff extension beyond the gate
    "poly.8": 0.13,         # poly extension beyond the diff
    # local interconnect contact
    "licon.1": 0.17,        # licon size
    "licon.2": 0.17,        # licon spacing
    "licon.7": 0.12,        # tap enclosure of licon, one direction
    "licon.5a": 0.04,       # diff enclosure of licon, all sides
    "licon.5c": 0.06,       # diff enclosure of licon, one direction
    "licon.8": 0.05,        # poly enclosure of licon, all sides
    "licon.8a": 0.08,       # poly enclosure of licon, one direction
    "licon.11": 0.055,      # diff licon to gate
    "licon.9": 0.11,        # poly licon to psdm, so 0.235 to p diff with psd.5a (Magic)
    "licon.14": 0.19,       # poly licon to diff
    "licon.15": 0.1,        # npc enclosure of poly licon
    "npc.1": 0.27,          # npc width
    "npc.4": 0.09,          # npc to gate
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,           # li enclosure of licon on two adjacent edges
    "li.6": 0.0561,         # li area, um2
    # mcon and metal 1
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3ab": 0.28,         # spacing to metal 1 wider than 3 um
    "m1.4": 0.03,           # m1 enclosure of mcon
    "m1.5": 0.06,           # m1 enclosure of mcon on two adjacent edges
    "m1.6": 0.083,          # m1 area, um2
    # via and metal 2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,        # m1 enclosure of via
    "via.5a": 0.085,        # m1 enclosure of via on two adjacent edges
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.3ab": 0.28,
    "m2.4": 0.055,          # m2 enclosure of via
    "m2.5": 0.085,          # m2 enclosure of via on two adjacent edges
    "m2.6": 0.0676,
    # via2 and metal 3
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,         # m2 enclosure of via2
    "via2.5": 0.085,        # m2 enclosure of via2 on two adjacent edges
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.3cd": 0.4,          # spacing to metal 3 wider than 3 um
    "m3.4": 0.065,          # m3 enclosure of via2
    "m3.6": 0.24,
    # via3 and metal 4
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,         # m3 enclosure of via3
    "via3.5": 0.09,         # m3 enclosure of via3 on two adjacent edges
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,          # m4 enclosure of via3
    "m4.4a": 0.24,
    "m4.5ab": 0.4,          # spacing to metal 4 wider than 3 um
    # via4 and metal 5
    "via4.1": 0.8,
    "via4.2": 0.8,
    "via4.4": 0.19,         # m4 enclosure of via4
    "m5.1": 1.6,
    "m5.2": 1.6,
    "m5.3": 0.31,           # m5 enclosure of via4
    "m5.4": 4.0,
    # MiM capacitor, first plate
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.2b": 1.2,         # spacing of bottom plates on separate metal 3
    "capm.3": 0.14,         # m3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm spacing to via3 outside it
    "capm.8": 0.14,         # capm spacing to via2 (Magic: 0.1 beyond the via2 enclosure)
    "capm.11": 1.34,        # capm to unrelated metal 3; Magic checks 1.34, the KLayout deck 0.5
    # deep n-well and n-well
    "dnwell.1": 3.0,        # dnwell width (dnwell.2 in Magic's deck)
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing, so also the narrowest hole in an n-well ring
    "nwell.5": 0.4,         # nwell enclosure of dnwell, Magic only (nwell.5a there)
    "nwell.6": 1.03,        # dnwell enclosure of a hole in the nwell
    "diff/tap.11": 0.13,    # p-tap spacing to nwell (Magic)
}


class KitError(ValueError):
    pass


def rules_for(kit):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: the generators draw for {KIT} only")
    return RULES


def layer(name):
    return LAYERS[name]


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round((int(steps) + 1) * GRID, 6)
