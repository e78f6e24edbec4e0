from dogmid.layout.tech import GRID

# KIT RULES
# Values in um and um2 from libs.tech/klayout/drc/sky130A_mr.drc and the drc section of
# libs.tech/magic/sky130A.tech, keyed by the rule names of the kit's design rule manual.
RULES = {
    "difftap.1": 0.15,  # diffusion width, and tap width
    "difftap.2": 0.42,  # transistor width
    "difftap.3": 0.27,  # diffusion or tap to tap
    "difftap.8": 0.18,  # nwell enclosure of p diffusion
    "difftap.10": 0.18,  # nwell enclosure of n tap
    "difftap.11": 0.13,  # p tap to nwell
    "poly.1a": 0.15,  # transistor length
    "poly.2": 0.21,  # poly to poly
    "poly.8": 0.13,  # poly endcap beyond diffusion
    "poly.9": 0.48,  # poly resistor to diffusion
    "licon.1": 0.17,  # contact size
    "licon.1b": 2.0,  # resistor head slot length
    "licon.1c": 0.19,  # resistor head slot width
    "licon.2": 0.17,  # contact to contact
    "licon.5a": 0.04,  # tap enclosure of its contact
    "licon.5c": 0.06,  # diffusion enclosure of its contact in one direction
    "licon.7": 0.12,  # tap enclosure of its contact in one direction
    "licon.8": 0.05,  # poly enclosure of its contact
    "licon.8a": 0.08,  # poly enclosure of its contact in one direction
    "licon.11": 0.055,  # diffusion contact to gate
    "npc.1": 0.27,  # npc width
    "nsd.5a": 0.125,  # implant enclosure of diffusion and tap
    "nsdm.2": 0.38,  # implant width and spacing
    "nwell.1": 0.84,  # nwell width
    "nwell.5a": 0.4,  # nwell over the deep n-well edge, outside
    "nwell.6": 1.03,  # deep n-well enclosure of a hole in the nwell
    "dnwell.2": 3.0,  # deep n-well width
    "rpm.1a": 1.27,  # rpm width
    "urpm.1a": 1.27,  # urpm width
    "li.1": 0.17,  # li width
    "li.3": 0.17,  # li to li
    "li.5": 0.08,  # li enclosure of licon in one direction
    "li.6": 0.0561,  # li area
    "ct.1": 0.17,  # mcon size
    "ct.2": 0.19,  # mcon to mcon
    "m1.1": 0.14,  # met1 width
    "m1.2": 0.14,  # met1 to met1
    "m1.4": 0.03,  # met1 enclosure of mcon
    "m1.5": 0.06,  # met1 enclosure of mcon in one direction
    "m1.6": 0.083,  # met1 area
    "via.1a": 0.15,  # via size
    "via.2": 0.17,  # via to via
    "via.4a": 0.055,  # met1 enclosure of via
    "via.5a": 0.085,  # met1 enclosure of via in one direction
    "m2.1": 0.14,  # met2 width
    "m2.2": 0.14,  # met2 to met2
    "m2.4": 0.055,  # met2 enclosure of via
    "m2.5": 0.085,  # met2 enclosure of via in one direction
    "m2.6": 0.0676,  # met2 area
    "via2.1a": 0.20,  # via2 size
    "via2.2": 0.20,  # via2 to via2
    "via2.4": 0.04,  # met2 enclosure of via2
    "via2.5": 0.085,  # met2 enclosure of via2 in one direction
    "m3.1": 0.30,  # met3 width
    "m3.2": 0.30,  # met3 to met3
    "m3.4": 0.065,  # met3 enclosure of via2
    "m3.6": 0.240,  # met3 area
}

# DRAWN LIMITS
# Our own bounds on what the primitives draw, beside the kit's rules.
DRAWN = {
    "finger_width_max": 10.0,  # widest finger we draw
    "length_max": 20.0,  # longest gate we draw, the top of the swept device tables
    "ring_width": 0.34,  # default tap ring width
    "ring_width_min": 0.25,  # licon with licon.5a each side, or met1 over mcon with m1.4 each side
}

# POLY RESISTORS
# Body width and implant of each precision poly resistor we draw, one entry for each that a cell has taken through
# signoff's DRC and LVS. The widths are those the kit's Magic device rules accept for the model (w>0.68 w<0.70 for
# res_high_po_0p69), and the two kinds differ only in the implant.
RESISTORS = {
    "res_high_po_0p69": (0.69, "rpm"),
    "res_xhigh_po_2p85": (2.85, "urpm"),
}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def finger_width_error(w):
    """Why a MOS finger width cannot be drawn, or None."""
    low, high = RULES["difftap.2"], DRAWN["finger_width_max"]
    if not on_grid(w):
        return f"w={w} is off the {GRID} um grid"
    if not low - 1e-9 <= w <= high + 1e-9:
        return f"w={w} is outside {low} to {high} um (difftap.2 and our widest finger)"
    return None


def length_error(l):
    """Why a MOS gate length cannot be drawn, or None."""
    low, high = RULES["poly.1a"], DRAWN["length_max"]
    if not on_grid(l):
        return f"l={l} is off the {GRID} um grid"
    if not low - 1e-9 <= l <= high + 1e-9:
        return f"l={l} is outside {low} to {high} um (poly.1a and our longest gate)"
    return None


def segment_length_error(squares, segments, width):
    """Why squares of a resistor do not split into segments of one length on the grid, or None."""
    length = squares * width / segments
    if not on_grid(length):
        return f"{squares} squares of {width} um do not split into {segments} segments on the {GRID} um grid"
    return None
