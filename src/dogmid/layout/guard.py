from dataclasses import dataclass

import gdstk

from dogmid.layout import route
from dogmid.layout.mos import IMPLANT_ENCLOSURE, IMPLANT_WIDTH, LICON, LICON_SPACE, NWELL_WIDTH
from dogmid.layout.route import CUTS, grow, rect
from dogmid.layout.rules import DRAWN, RULES
from dogmid.layout.tech import LAYERS

# RULES
TAP_SPACE = RULES["difftap.3"]
TAP_LICON_SIDE = RULES["licon.5a"]  # held for tap on every side
TAP_LICON_END = RULES["licon.7"]
NWELL_TAP_ENCLOSURE = RULES["difftap.10"]
MIN_WIDTH = DRAWN["ring_width_min"]
RING_WIDTH = DRAWN["ring_width"]

IMPLANT = {"p": "psdm", "n": "nsdm"}


@dataclass(frozen=True)
class Ring:
    outer: tuple  # bounding box of every shape of the ring, implant and nwell included
    inner: tuple  # clear box inside, as asked for
    tap: tuple  # outer edge of the tap, li and met1 band
    width: float


def _check(kind, size):
    if kind not in IMPLANT:
        raise ValueError(f"tap kind must be 'p' or 'n', not {kind!r}")
    if size < MIN_WIDTH - 1e-9:
        raise ValueError(f"tap narrower than {MIN_WIDTH} um")


def _contacts(cell, box, along):
    """Licon, li, mcon and met1 over a tap box, contact rows running along one axis."""
    mcon = CUTS["mcon"]
    if along == "x":
        licon_area = grow(box, -TAP_LICON_END, -TAP_LICON_SIDE)
        mcon_area = grow(box, -mcon.above_enclosure[1], -mcon.above_enclosure[0])
    else:
        licon_area = grow(box, -TAP_LICON_SIDE, -TAP_LICON_END)
        mcon_area = grow(box, -mcon.above_enclosure[0], -mcon.above_enclosure[1])
    for cut in route.cut_array(licon_area, LICON, LICON_SPACE):
        rect(cell, "licon", cut)
    for cut in route.cut_array(mcon_area, mcon.size, mcon.space):
        rect(cell, "mcon", cut)
    rect(cell, "li", box)
    rect(cell, "met1", box)


def _band(box, size):
    """Four boxes of a closed band of the given size lying outside box."""
    x0, y0, x1, y1 = box
    return [
        (x0 - size, y1, x1 + size, y1 + size),
        (x0 - size, y0 - size, x1 + size, y0),
        (x0 - size, y0, x0, y1),
        (x1, y0, x1 + size, y1),
    ]


def tap(cell, kind, box):
    """Tap stripe filling box, contacted to met1. Returns the box of all its shapes."""
    _check(kind, min(route.width(box), route.height(box)))
    rect(cell, "tap", box)
    _contacts(cell, box, "x" if route.width(box) >= route.height(box) else "y")
    implant = route.at_least(grow(box, IMPLANT_ENCLOSURE), IMPLANT_WIDTH)
    outer = rect(cell, IMPLANT[kind], implant)
    if kind == "n":
        well = route.at_least(grow(box, NWELL_TAP_ENCLOSURE), NWELL_WIDTH)
        outer = route.union(outer, rect(cell, "nwell", well))
    return outer


def ring(cell, kind, box, net=None, width=RING_WIDTH, well="fill"):
    """Closed tap ring round box, contacted all round to a closed met1 band.

    The tap lies TAP_SPACE outside box, so diffusion, poly, li and met1 anywhere
    in box keep their spacing to the ring. An n ring draws its nwell over the
    whole ring and box (well="fill"), or as a band over the ring only
    (well="band", for a p-well island in deep nwell).
    """
    _check(kind, width)
    tap_inner = grow(box, TAP_SPACE)
    tap_outer = grow(tap_inner, width)
    x0, y0, x1, y1 = tap_inner
    half = width / 2
    # Contact rows stop short of the corners so that two rows keep licon and mcon spacing.
    margin = max(LICON_SPACE, CUTS["mcon"].space)
    sides = [
        ((x0 + margin, y1, x1 - margin, y1 + width), "x"),
        ((x0 + margin, y0 - width, x1 - margin, y0), "x"),
        ((x0 - width, y0 + margin, x0, y1 - margin), "y"),
        ((x1, y0 + margin, x1 + width, y1 - margin), "y"),
    ]
    for part in _band(tap_inner, width):
        rect(cell, "tap", part)
        rect(cell, "li", part)
        rect(cell, "met1", part)
    for side, along in sides:
        _contacts(cell, side, along)
    implant_size = max(width + 2 * IMPLANT_ENCLOSURE, IMPLANT_WIDTH)
    implant_inner = grow(tap_inner, -(implant_size - width) / 2)
    for part in _band(implant_inner, implant_size):
        rect(cell, IMPLANT[kind], part)
    outer = route.union(tap_outer, grow(implant_inner, implant_size))
    if kind == "n":
        if well == "fill":
            outer = rect(cell, "nwell", grow(tap_outer, NWELL_TAP_ENCLOSURE))
        elif well == "band":
            well_size = max(width + 2 * NWELL_TAP_ENCLOSURE, NWELL_WIDTH)
            well_inner = grow(tap_inner, -(well_size - width) / 2)
            for part in _band(well_inner, well_size):
                rect(cell, "nwell", part)
            outer = route.union(outer, grow(well_inner, well_size))
        else:
            raise ValueError(f"well must be 'fill' or 'band', not {well!r}")
    if net:
        _label(cell, net, (x0 - half, y0 - half))
    return Ring(outer=outer, inner=tuple(box), tap=tap_outer, width=width)


def _label(cell, text, point):
    layer, texttype = LAYERS["met1_label"]
    cell.add(gdstk.Label(text, point, layer=layer, texttype=texttype))
