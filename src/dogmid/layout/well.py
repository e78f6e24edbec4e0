from dataclasses import dataclass

from dogmid.layout import guard, route
from dogmid.layout.route import grow, rect
from dogmid.layout.rules import RULES
from dogmid.layout.tech import GRID, snap

# RULES
DNWELL_WIDTH = RULES["dnwell.2"]
NWELL_OUTSIDE = RULES["nwell.5a"]
NWELL_INSIDE = RULES["nwell.6"]
NWELL_WIDTH = RULES["nwell.1"]
PTAP_TO_NWELL = RULES["difftap.11"]
MAGIC_PWELL_GROW = 0.13  # cifinput "layer pwell TAP,DIFF": grow 130
MAGIC_PWELL_CLOSE = 0.42  # then grow 420, shrink 420
# Magic reads a p-well round every tap outside nwell, grown and then closed, and paints
# it over the nwell. Two island rings PTAP_TO_NWELL from a strip of nwell.1 width meet
# that way and short the islands, so the strips are one grid wider than that.
STRIP = max(NWELL_WIDTH, snap(2 * (MAGIC_PWELL_GROW + MAGIC_PWELL_CLOSE - PTAP_TO_NWELL) + GRID))
# The island's ring keeps PTAP_TO_NWELL to the nwell round its hole, the well's
# n tap keeps guard.NWELL_TAP_ENCLOSURE inside it, and both lie TAP_SPACE from
# the boxes given to guard.ring.
HOLE_MARGIN = snap(guard.TAP_SPACE + guard.RING_WIDTH + PTAP_TO_NWELL)


@dataclass(frozen=True)
class Island:
    net: str
    clear: tuple  # box inside the ring, free for devices
    ring: guard.Ring  # ring.tap is the outer edge of its met1 band


@dataclass(frozen=True)
class DeepWell:
    dnwell: tuple
    nwell: tuple  # outer edge of the nwell ring
    tap: guard.Ring  # n tap ring inside the nwell ring, on the well's net
    islands: list  # row by row from the lower left
    guard: tuple  # box to give guard.ring for a p tap ring outside, PTAP_TO_NWELL clear of the nwell


def _band(outer, inner):
    x0, y0, x1, y1 = outer
    i0, j0, i1, j1 = inner
    return [(x0, y0, x1, j0), (x0, j1, x1, y1), (x0, j0, i0, j1), (i1, j0, x1, j1)]


def deep_well(cell, clear, nets, columns, net="VDD", origin=(0.0, 0.0), strip=STRIP):
    """Deep n-well holding one isolated p-well island per name in nets, columns to a row.

    clear is the (width, height) free for devices inside each island's p tap ring.
    The islands are parted by nwell strips of the given width, and an n tap ring on
    net lies in the nwell ring over the deep n-well's edge. origin is the lower left
    corner of the deep n-well.
    """
    if strip < STRIP - 1e-9:
        raise ValueError(f"nwell strip narrower than {STRIP} um")
    nets = list(nets)
    if not nets or columns < 1 or len(nets) % columns:
        raise ValueError(f"{len(nets)} islands do not fill rows of {columns}; a bare place would be a floating p-well")
    rows = len(nets) // columns
    hole = (snap(clear[0] + 2 * HOLE_MARGIN), snap(clear[1] + 2 * HOLE_MARGIN))
    inner = (snap(columns * hole[0] + (columns - 1) * strip), snap(rows * hole[1] + (rows - 1) * strip))
    x0, y0 = snap(origin[0] + NWELL_INSIDE), snap(origin[1] + NWELL_INSIDE)
    hull = (x0, y0, snap(x0 + inner[0]), snap(y0 + inner[1]))
    dnwell = rect(cell, "dnwell", grow(hull, NWELL_INSIDE))
    if min(route.width(dnwell), route.height(dnwell)) < DNWELL_WIDTH:
        raise ValueError(f"deep n-well narrower than {DNWELL_WIDTH} um")

    # NWELL
    outer = grow(dnwell, NWELL_OUTSIDE)
    for part in _band(outer, hull):
        rect(cell, "nwell", part)
    holes = []
    for i in range(len(nets)):
        row, column = divmod(i, columns)
        hx = snap(x0 + column * (hole[0] + strip))
        hy = snap(y0 + row * (hole[1] + strip))
        holes.append((hx, hy, snap(hx + hole[0]), snap(hy + hole[1])))
    for column in range(1, columns):
        gap = holes[column - 1][2]
        rect(cell, "nwell", (gap, hull[1], snap(gap + strip), hull[3]))
    for row in range(1, rows):
        gap = holes[(row - 1) * columns][3]
        rect(cell, "nwell", (hull[0], gap, hull[2], snap(gap + strip)))

    # TAPS
    tap = guard.ring(cell, "n", hull, net=net, well="band")
    islands = []
    for name, box in zip(nets, holes):
        inside = grow(box, -HOLE_MARGIN)
        islands.append(Island(name, inside, guard.ring(cell, "p", inside, net=name)))
    return DeepWell(dnwell, outer, tap, islands, grow(outer, PTAP_TO_NWELL - guard.TAP_SPACE))
