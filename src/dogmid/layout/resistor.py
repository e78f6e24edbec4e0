from dataclasses import dataclass, field

from dogmid.layout import centroid, guard, route
from dogmid.layout.route import grow, rect, union
from dogmid.layout.rules import RESISTORS, RULES, segment_length_error
from dogmid.layout.tech import snap

# RULES
# Values from the rpm and urpm rules, cifinput and cifoutput of libs.tech/magic/sky130A.tech
# and libs.tech/klayout/drc/sky130A_mr.drc, in um.
HEAD = 2.08  # poly beyond POLYRES; with CONTACT_OVERLAP the xpc extends 2.16 (licon.1c + li.5)
CONTACT_OVERLAP = 0.08  # POLYRES runs this far into the head, up to the contact slots
SPACE = RULES["poly.2"]  # precision resistor to precision resistor
IMPLANT_ENCLOSURE = 0.2  # cifoutput RPM and URPM: grow 200
IMPLANT_WIDTH = {"rpm": RULES["rpm.1a"], "urpm": RULES["urpm.1a"]}
PSDM_ENCLOSURE = 0.11  # cifoutput basePSDM: grow 110
NPC_ENCLOSURE = 0.095  # cifoutput NPC: grow 95
SLOT = (RULES["licon.1b"], RULES["licon.1c"])  # (long, short)
SLOT_BORDER = RULES["licon.8a"]  # cifoutput slots border
SLOT_SPACE = (0.35, 0.52)  # cifoutput slots spacing beside the long side and beside the short side
# Heads at least this wide take slots lying across the resistor, narrower heads slots along it (cifoutput xpc_horiz).
ACROSS = 2.014
IMPLANT_SPACE = RULES["nsdm.2"]  # psdm spacing too
TO_DIFF = RULES["poly.9"]
# A tap must also keep its psdm IMPLANT_SPACE from the resistor's psdm.
TO_TAP = max(TO_DIFF, snap(PSDM_ENCLOSURE + IMPLANT_SPACE + guard.IMPLANT_ENCLOSURE))
JUMPER = 0.5  # met1 jumper width beyond the heads

DUMMY = "dummy"
LAYERS = ("met1", "met2")


def model_of(name):
    """Body width and implant layer of a resistor model we draw."""
    if name not in RESISTORS:
        raise ValueError(f"unknown resistor '{name}'; we draw {', '.join(sorted(RESISTORS))}")
    return RESISTORS[name]


@dataclass
class Segment:
    name: str
    poly: tuple
    heads: tuple  # (bottom, top) xpc boxes: head poly plus CONTACT_OVERLAP, all covered by li


@dataclass
class Resistor:
    name: str
    segments: list = field(default_factory=list)
    terminals: list = field(default_factory=list)  # (layer, box) at the first and last segment


@dataclass
class Array:
    resistors: dict
    dummies: list  # met1 box of each dummy, both heads joined
    box: tuple  # every shape, implants included
    guard: tuple  # box to give guard.ring: its tap then keeps TO_TAP from the poly


# SEGMENT


def segment(cell, name, x, y, length, width):
    """One body of length along y with contact heads; lower left corner of the poly at (x, y)."""
    poly = rect(cell, "poly", (x, y, x + width, y + 2 * HEAD + length))
    body = rect(cell, "poly_res", (x, y + HEAD, x + width, y + HEAD + length))
    heads = (
        (x, y, x + width, body[1] + CONTACT_OVERLAP),
        (x, body[3] - CONTACT_OVERLAP, x + width, poly[3]),
    )
    size, space = (SLOT, SLOT_SPACE) if width >= ACROSS else (SLOT[::-1], SLOT_SPACE[::-1])
    for head, outer in zip(heads, (poly[1], poly[3])):
        low = outer + SLOT_BORDER if outer == poly[1] else body[3]
        high = body[1] if outer == poly[1] else outer - SLOT_BORDER
        for xs in route.rows(x + SLOT_BORDER, x + width - SLOT_BORDER, size[0], space[0]):
            for ys in route.rows(low, high, size[1], space[1]):
                rect(cell, "licon", (xs, ys, xs + size[0], ys + size[1]))
        rect(cell, "li", head)
    return Segment(name, poly, heads)


# ARRAY


def _length(model, squares, segments):
    width = model_of(model)[0]
    if error := segment_length_error(squares, segments, width):
        raise ValueError(error)
    return snap(squares * width / segments)


def _ends(count, start):
    """Head joined after each segment of a chain of count, and the heads of its two terminals."""
    joins = [1 - start if index % 2 == 0 else start for index in range(count - 1)]
    return joins, (start, start if count % 2 == 0 else 1 - start)


def wireable(pattern, start=0):
    """True when no met2 jumper of one resistor runs over a terminal of another."""
    names = [n for n in dict.fromkeys(pattern) if n != DUMMY]
    spots = {name: [index for index, item in enumerate(pattern) if item == name] for name in names}
    for name in names:
        joins, _ = _ends(len(spots[name]), start)
        for index, end in enumerate(joins):
            if LAYERS[(names.index(name) + end) % len(names)] != "met2":
                continue
            low, high = spots[name][index], spots[name][index + 1]
            for other in names:
                terminals = zip((spots[other][0], spots[other][-1]), _ends(len(spots[other]), start)[1])
                if other != name and any(low < spot < high and head == end for spot, head in terminals):
                    return False
    return True


def array(cell, model, pattern, length, origin=(0.0, 0.0), start=0):
    """Segments side by side in the order of pattern, each name joined in series.

    Each chain's terminals lie at the bottom heads (start=0) or the top heads (start=1), and
    consecutive segments of one name are joined at alternate ends.
    With two names, at each end one name jumps on met1 beyond the heads and the other on
    met2 over the heads, and the two swap at the other end so that both see the same wiring.
    A dummy gets both heads on met1 joined over its body, for the caller to tie to a net:
    Magic extracts a floating dummy as a resistor that LVS cannot match.
    """
    names = [n for n in dict.fromkeys(pattern) if n != DUMMY]
    if len(names) > len(LAYERS):
        raise ValueError(f"at most {len(LAYERS)} interleaved resistors, not {len(names)}")
    if not wireable(pattern, start):
        raise ValueError(f"a met2 jumper would run over a terminal in {pattern}")
    width, implant = model_of(model)
    x, y = origin
    pitch = snap(width + SPACE)
    segments = [segment(cell, n, snap(x + i * pitch), y, length, width) for i, n in enumerate(pattern)]
    poly = union(*(s.poly for s in segments))
    resistors = {n: Resistor(n, [s for s in segments if s.name == n]) for n in names}
    metals = []

    def layer(name, end):
        return LAYERS[(names.index(name) + end) % len(names)]

    def contact(head, metal):
        return route.via(cell, "li", metal, box=head)[metal]

    for r in resistors.values():
        joins, terminals = _ends(len(r.segments), start)
        for (a, b), end in zip(zip(r.segments, r.segments[1:]), joins):
            metal = layer(r.name, end)
            if metal == "met2":
                jumper = union(contact(a.heads[end], "met2"), contact(b.heads[end], "met2"))
            else:
                space = route.METALS["met1"].space
                edge = poly[3] + space if end else poly[1] - space
                far = edge + JUMPER if end else edge - JUMPER
                for s in (a, b):
                    contact(s.heads[end], "met1")
                    metals.append(rect(cell, "met1", union(s.heads[end], (s.poly[0], min(edge, far), s.poly[2], max(edge, far)))))
                jumper = (a.poly[0], min(edge, far), b.poly[2], max(edge, far))
            metals.append(rect(cell, metal, jumper))
        for s, end in zip((r.segments[0], r.segments[-1]), terminals):
            r.terminals.append(("met2", contact(s.heads[end], "met2")))
    dummies = []
    for s in segments:
        if s.name == DUMMY:
            for head in s.heads:
                contact(head, "met1")
            dummies.append(rect(cell, "met1", (s.poly[0], s.heads[0][1], s.poly[2], s.heads[1][3])))
    implants = [
        rect(cell, implant, route.at_least(grow(poly, IMPLANT_ENCLOSURE), IMPLANT_WIDTH[implant])),
        rect(cell, "psdm", grow(poly, PSDM_ENCLOSURE)),
        rect(cell, "npc", grow(poly, NPC_ENCLOSURE)),
    ]
    box = union(poly, *implants, *metals)
    keep = union(grow(poly, TO_TAP - guard.TAP_SPACE), *metals)
    return Array(resistors, dummies, box, keep)


def interleaved(cell, model, squares, segments, names=("A", "B"), origin=(0.0, 0.0), start=0):
    """Two resistors of squares each in an order of equal centroid and spread, one dummy at each end."""
    length = _length(model, squares, segments)
    order = centroid.interleave(names, segments, lambda order: wireable(order, start))
    pattern = [DUMMY, *order, DUMMY]
    return array(cell, model, pattern, length, origin, start)
