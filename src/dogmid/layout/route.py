import math
from dataclasses import dataclass

import gdstk

from dogmid.layout.rules import RULES
from dogmid.layout.tech import GRID, LAYERS, snap

# RULES


@dataclass(frozen=True)
class Metal:
    width: float
    space: float
    area: float


@dataclass(frozen=True)
class Cut:
    size: float
    space: float
    below: str
    above: str
    # enclosure by the metal below and above: (every side, both ends of one axis)
    below_enclosure: tuple
    above_enclosure: tuple


METALS = {
    "li": Metal(RULES["li.1"], RULES["li.3"], RULES["li.6"]),
    "met1": Metal(RULES["m1.1"], RULES["m1.2"], RULES["m1.6"]),
    "met2": Metal(RULES["m2.1"], RULES["m2.2"], RULES["m2.6"]),
    "met3": Metal(RULES["m3.1"], RULES["m3.2"], RULES["m3.6"]),
}

CUTS = {
    "mcon": Cut(RULES["ct.1"], RULES["ct.2"], "li", "met1", (0.0, 0.0), (RULES["m1.4"], RULES["m1.5"])),
    "via": Cut(RULES["via.1a"], RULES["via.2"], "met1", "met2", (RULES["via.4a"], RULES["via.5a"]), (RULES["m2.4"], RULES["m2.5"])),
    "via2": Cut(RULES["via2.1a"], RULES["via2.2"], "met2", "met3", (RULES["via2.4"], RULES["via2.5"]), (RULES["m3.4"], RULES["m3.4"])),
}

STACK = ["li", "met1", "met2", "met3"]

# BOXES
# A box is (x0, y0, x1, y1) in um with x0 < x1 and y0 < y1.


def units(value):
    return round(value / GRID)


def width(box):
    return box[2] - box[0]


def height(box):
    return box[3] - box[1]


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return tuple(snap(v) for v in (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy))


def union(*boxes):
    boxes = [b for b in boxes if b is not None]
    return (
        min(b[0] for b in boxes),
        min(b[1] for b in boxes),
        max(b[2] for b in boxes),
        max(b[3] for b in boxes),
    )


def centred(point, sx, sy):
    """Box of size sx by sy about point, corners on the grid."""
    x0 = units(point[0]) - units(sx) // 2
    y0 = units(point[1]) - units(sy) // 2
    return (x0 * GRID, y0 * GRID, (x0 + units(sx)) * GRID, (y0 + units(sy)) * GRID)


def at_least(box, min_width, min_height=None):
    """Grow box about its centre to a minimum width and height."""
    min_height = min_width if min_height is None else min_height
    dx = max(0, units(min_width) - units(width(box)))
    dy = max(0, units(min_height) - units(height(box)))
    x0 = units(box[0]) - dx // 2
    y0 = units(box[1]) - dy // 2
    x1 = units(box[2]) + dx - dx // 2
    y1 = units(box[3]) + dy - dy // 2
    return (x0 * GRID, y0 * GRID, x1 * GRID, y1 * GRID)


def with_area(box, area, long="y"):
    """Lengthen box along its long axis until it has the minimum area."""
    if width(box) * height(box) >= area - 1e-9:
        return box
    if long == "y":
        return at_least(box, width(box), math.ceil(area / width(box) / GRID) * GRID)
    return at_least(box, math.ceil(area / height(box) / GRID) * GRID, height(box))


def rows(low, high, size, space):
    """Starts of as many cuts of size and space as fit in [low, high], centred on the grid."""
    low, high, size, space = units(low), units(high), units(size), units(space)
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2
    return [(start + i * (size + space)) * GRID for i in range(count)]


def cut_array(box, size, space):
    """Cut boxes of size and space that fit in box, centred."""
    return [
        (x, y, snap(x + size), snap(y + size))
        for x in rows(box[0], box[2], size, space)
        for y in rows(box[1], box[3], size, space)
    ]


# DRAWING


def rect(cell, name, box):
    """Rectangle on a layer named as in tech.LAYERS."""
    layer, datatype = LAYERS[name]
    box = tuple(snap(v) for v in box)
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    return box


def _cuts_between(bottom, top):
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise ValueError(f"no via from {bottom} up to {top}")
    return [name for name in CUTS if STACK.index(CUTS[name].below) >= low and STACK.index(CUTS[name].above) <= high]


def _pad(cut, side, end, long):
    """Metal pad about one cut: side enclosure across, end enclosure along the long axis."""
    across = cut.size + 2 * side
    along = cut.size + 2 * end
    return (across, along) if long == "y" else (along, across)


def via(cell, bottom, top, at=None, box=None, long="y"):
    """Via stack from bottom to top metal, one cut per level at a point or an array filling a box.

    Returns the metal box drawn on each layer of the stack.
    """
    if (at is None) == (box is None):
        raise ValueError("give either at or box")
    metals = {}
    for name in _cuts_between(bottom, top):
        cut = CUTS[name]
        if box is not None:
            long_axis = "x" if width(box) > height(box) else "y"
            side = max(cut.below_enclosure[0], cut.above_enclosure[0])
            end = max(cut.below_enclosure[1], cut.above_enclosure[1])
            dx, dy = (end, side) if long_axis == "x" else (side, end)
            cuts = cut_array(grow(box, -dx, -dy), cut.size, cut.space)
            if cuts:
                for c in cuts:
                    rect(cell, name, c)
                for metal in (cut.below, cut.above):
                    metals[metal] = union(metals.get(metal), box)
                continue
            point = center(box)
        else:
            point = at
        c = centred(point, cut.size, cut.size)
        rect(cell, name, c)
        for metal, (side, end) in ((cut.below, cut.below_enclosure), (cut.above, cut.above_enclosure)):
            pad = centred(center(c), *_pad(cut, side, end, long))
            metals[metal] = union(metals.get(metal), pad)
    for metal, pad in metals.items():
        rule = METALS[metal]
        pad = at_least(pad, rule.width)
        metals[metal] = rect(cell, metal, with_area(pad, rule.area, long))
    return metals


def port(cell, name, box, text):
    """Port on li, met1, met2 or met3: drawing, pin shape and label at the centre."""
    if name not in METALS:
        raise ValueError(f"no port layer {name}")
    rect(cell, name, box)
    rect(cell, f"{name}_pin", box)
    layer, texttype = LAYERS[f"{name}_label"]
    cell.add(gdstk.Label(text, center(box), layer=layer, texttype=texttype))
    return box
