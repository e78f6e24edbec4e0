from dataclasses import dataclass

from dogmid.layout import route
from dogmid.layout.rules import DRAWN, RULES, finger_width_error, length_error
from dogmid.layout.route import CUTS, at_least, cut_array, grow, rows, union, with_area
from dogmid.layout.tech import snap

# RULES
W_RANGE = (RULES["difftap.2"], DRAWN["finger_width_max"])
L_RANGE = (RULES["poly.1a"], DRAWN["length_max"])
LICON = RULES["licon.1"]
LICON_SPACE = RULES["licon.2"]
CONTACT_GATE = RULES["licon.11"]
DIFF_LICON = RULES["licon.5c"]
POLY_ENDCAP = RULES["poly.8"]
POLY_LICON_SIDE = RULES["licon.8"]
POLY_LICON_END = RULES["licon.8a"]
LI_LICON_END = RULES["li.5"]
NPC_ENCLOSURE = 0.10  # npc grown round poly contacts as Magic writes it
NPC_WIDTH = RULES["npc.1"]
IMPLANT_ENCLOSURE = RULES["nsd.5a"]
IMPLANT_WIDTH = RULES["nsdm.2"]
NWELL_DIFF_ENCLOSURE = RULES["difftap.8"]
NWELL_WIDTH = RULES["nwell.1"]
# Diffusion edge to the poly contact row. It is more than licon.14 (0.19) and
# licon.9 (0.235 to p diffusion) so that the gate met1 bar keeps m1.2 to the
# ends of the source and drain stripes.
GATE_GAP = 0.30
BAR_GAP = 0.3  # stripe end to a row's source bar, more than m1.2
BAR = 0.34  # source bar height
DUMMY_GAP = 0.5  # diffusion of a row to its end dummies, more than difftap.3

SD_WIDTH = 2 * CONTACT_GATE + LICON  # diffusion between two gates
SD_END = CONTACT_GATE + LICON + DIFF_LICON  # diffusion beyond the outer gates, over poly.7 (0.25)

KINDS = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "implant": "nsdm", "well": False},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8", "implant": "psdm", "well": True},
}


@dataclass
class Device:
    kind: str
    w: float
    l: float
    nf: int
    pattern: str  # role of each source and drain stripe from left to right
    side: str  # side of the diffusion that holds the gate bar, top or bottom
    stripes: list  # met1 box of each source and drain stripe, left to right
    gate: tuple  # met1 box of the gate bar
    diff: tuple
    box: tuple  # diffusion, poly, npc, li and met1
    outer: tuple  # everything, implant and nwell included

    @property
    def model(self):
        return KINDS[self.kind]["model"]

    @property
    def source(self):
        return [s for s, role in zip(self.stripes, self.pattern) if role == "S"]

    @property
    def drain(self):
        return [s for s, role in zip(self.stripes, self.pattern) if role == "D"]


def _check(kind, w, l, nf, pattern):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {sorted(KINDS)}")
    for error in (finger_width_error(w), length_error(l)):
        if error:
            raise ValueError(error)
    if nf < 1:
        raise ValueError("nf must be at least 1")
    if len(pattern) != nf + 1 or set(pattern) - set("SD"):
        raise ValueError(f"pattern needs {nf + 1} letters S or D, not {pattern!r}")


def _stripe(x, w):
    """Contacts, li, mcon and met1 of one source or drain stripe centred at x over a diffusion of width w."""
    mcon = CUTS["mcon"]
    shapes = []
    ys = rows(DIFF_LICON, w - DIFF_LICON, LICON, LICON_SPACE)
    for y in ys:
        shapes.append(("licon", (snap(x - LICON / 2), y, snap(x + LICON / 2), snap(y + LICON))))
    li = (snap(x - LICON / 2), snap(ys[0] - LI_LICON_END), snap(x + LICON / 2), snap(ys[-1] + LICON + LI_LICON_END))
    li = with_area(li, route.METALS["li"].area)
    shapes.append(("li", li))
    cuts = cut_array(li, mcon.size, mcon.space)
    shapes += [("mcon", c) for c in cuts]
    metal = grow(union(*cuts), mcon.above_enclosure[0], mcon.above_enclosure[1])
    return shapes, with_area(metal, route.METALS["met1"].area)


def _shapes(kind, w, l, nf, dummy):
    """Layer and box of every shape with the diffusion's lower left at the origin, gate bar above."""
    shapes = []
    pitch = l + SD_WIDTH
    gates = [snap(SD_END + i * pitch) for i in range(nf)]
    diff = (0.0, 0.0, snap(2 * SD_END + nf * l + (nf - 1) * SD_WIDTH), w)
    shapes.append(("diff", diff))

    # SOURCE AND DRAIN STRIPES
    mcon = CUTS["mcon"]
    centres = [snap(g - CONTACT_GATE - LICON / 2) for g in gates]
    centres.append(snap(gates[-1] + l + CONTACT_GATE + LICON / 2))
    stripes = []
    for x in centres:
        parts, metal = _stripe(x, w)
        shapes += parts
        stripes.append(metal)

    # GATE
    row_y = snap(w + GATE_GAP)
    span = (gates[0], snap(gates[-1] + l))
    licon_x = rows(span[0] + POLY_LICON_END, span[1] - POLY_LICON_END, LICON, LICON_SPACE)
    if not licon_x:
        licon_x = [snap((span[0] + span[1] - LICON) / 2)]
    licons = [(x, row_y, snap(x + LICON), snap(row_y + LICON)) for x in licon_x]
    shapes += [("licon", c) for c in licons]
    row = union(*licons)
    strap = union(grow(row, POLY_LICON_END, POLY_LICON_SIDE), (span[0], row[1] - POLY_LICON_SIDE, span[1], row[3] + POLY_LICON_SIDE))
    shapes.append(("poly", strap))
    for g in gates:
        shapes.append(("poly", (g, -POLY_ENDCAP, snap(g + l), strap[3])))
    shapes.append(("npc", at_least(grow(row, NPC_ENCLOSURE), NPC_WIDTH)))
    li = with_area(grow(row, LI_LICON_END, 0), route.METALS["li"].area, "x")
    shapes.append(("li", li))
    cuts = cut_array(li, mcon.size, mcon.space)
    shapes += [("mcon", c) for c in cuts]
    gate = with_area(grow(union(*cuts), mcon.above_enclosure[1], mcon.above_enclosure[0]), route.METALS["met1"].area, "x")

    # DUMMY TIES
    # Every stripe runs up into a gate bar as wide as the device.
    if dummy:
        gate = union(gate, (stripes[0][0], gate[1], stripes[-1][2], gate[3]))
        stripes = [(s[0], s[1], s[2], gate[3]) for s in stripes]
    shapes += [("met1", s) for s in stripes]
    shapes.append(("met1", gate))

    # IMPLANT AND WELL
    shapes.append((KINDS[kind]["implant"], at_least(grow(diff, IMPLANT_ENCLOSURE), IMPLANT_WIDTH)))
    if KINDS[kind]["well"]:
        shapes.append(("nwell", at_least(grow(diff, NWELL_DIFF_ENCLOSURE), NWELL_WIDTH)))
    return shapes, diff, stripes, gate


def _place(box, w, at, flip):
    x0, y0, x1, y1 = box
    if flip:
        y0, y1 = w - y1, w - y0
    return (snap(x0 + at[0]), snap(y0 + at[1]), snap(x1 + at[0]), snap(y1 + at[1]))


def mos(cell, kind, w, l, nf=1, at=(0.0, 0.0), pattern=None, gate="top", dummy=False):
    """Draw an nfet or pfet of nf fingers sharing diffusion into cell.

    at is the lower left corner of the diffusion. pattern gives the role of each
    source and drain stripe, S or D, left to right (default S D S ...). The gate
    bar lies above the diffusion (gate="top") or below it ("bottom"). A dummy
    ties gate, source and drain together on met1; its stripes all count as source.
    The body is left to the caller.
    """
    if pattern is None:
        pattern = "".join("SD"[i % 2] for i in range(nf + 1))
    if dummy:
        pattern = "S" * (nf + 1)
    if gate not in ("top", "bottom"):
        raise ValueError("gate must be 'top' or 'bottom'")
    _check(kind, w, l, nf, pattern)
    shapes, diff, stripes, bar = _shapes(kind, snap(w), snap(l), nf, dummy)
    flip = gate == "bottom"
    w = snap(w)
    placed = [(name, _place(box, w, at, flip)) for name, box in shapes]
    for name, box in placed:
        route.rect(cell, name, box)
    core = union(*(box for name, box in placed if name not in ("nsdm", "psdm", "nwell")))
    return Device(
        kind=kind,
        w=snap(w),
        l=snap(l),
        nf=nf,
        pattern=pattern,
        side=gate,
        stripes=[_place(s, w, at, flip) for s in stripes],
        gate=_place(bar, w, at, flip),
        diff=_place(diff, w, at, flip),
        box=core,
        outer=union(*(box for _, box in placed)),
    )


def nfet(cell, w, l, nf=1, **options):
    return mos(cell, "nfet", w, l, nf, **options)


def pfet(cell, w, l, nf=1, **options):
    return mos(cell, "pfet", w, l, nf, **options)


def row(cell, w, l, fingers, dummies, at=(0.0, 0.0), pattern=None):
    """An nfet of fingers between end dummies, under one implant, its sources tied to a met1 bar below.

    Returns the device, the dummies and the bar.
    """
    x, y = at
    ends = []
    for _ in range(dummies):
        ends.append(nfet(cell, w, l, 1, at=(x, y), dummy=True))
        x = ends[-1].diff[2] + DUMMY_GAP
    main = nfet(cell, w, l, fingers, at=(x, y), pattern=pattern)
    x = main.diff[2] + DUMMY_GAP
    for _ in range(dummies):
        ends.append(nfet(cell, w, l, 1, at=(x, y), dummy=True))
        x = ends[-1].diff[2] + DUMMY_GAP
    # One implant over the row closes the gaps between the dummies' implants and the device's.
    route.rect(cell, "nsdm", grow(union(*(part.diff for part in [main, *ends])), IMPLANT_ENCLOSURE))
    ties = main.source + [stripe for end in ends for stripe in end.stripes]
    low = min(stripe[1] for stripe in ties)
    bar = route.rect(cell, "met1", (at[0], low - BAR_GAP - BAR, x - DUMMY_GAP, low - BAR_GAP))
    for stripe in ties:
        route.rect(cell, "met1", union(stripe, (stripe[0], bar[1], stripe[2], stripe[3])))
    return main, ends, bar


def _tied_gate(cell, w, l, x, y):
    """A dummy finger of length l at x over a diffusion at y, contacted above it on its own.

    Returns the met1 pad of its gate contact.
    """
    mcon = CUTS["mcon"]
    if l < LICON + 2 * POLY_LICON_END - 1e-9:
        raise ValueError(f"a dummy finger of l={l} is too short for its own gate contact")
    licon = route.centred((x + l / 2, y + w + GATE_GAP + LICON / 2), LICON, LICON)
    route.rect(cell, "licon", licon)
    route.rect(cell, "poly", (x, y - POLY_ENDCAP, snap(x + l), snap(licon[3] + POLY_LICON_SIDE)))
    route.rect(cell, "npc", at_least(grow(licon, NPC_ENCLOSURE), NPC_WIDTH))
    li = route.rect(cell, "li", with_area(grow(licon, LI_LICON_END, 0), route.METALS["li"].area, "x"))
    cuts = cut_array(li, mcon.size, mcon.space)
    for cut in cuts:
        route.rect(cell, "mcon", cut)
    pad = grow(union(*cuts), mcon.above_enclosure[1], mcon.above_enclosure[0])
    return route.rect(cell, "met1", with_area(pad, route.METALS["met1"].area, "x"))


def tied_row(cell, w, l, fingers, dummy_l, at=(0.0, 0.0), pattern=None):
    """An nfet of fingers with one dummy finger of dummy_l at each end of the same diffusion.

    Each dummy's gate is contacted on its own and tied on met1 to the outer stripe beside it, and
    the outer stripes and the device's sources run down to a met1 bar below the row, far enough from
    the diffusion for a tap to lie under it. The dummies
    are off devices with every terminal on the bar's net, so extraction leaves them out.
    Returns the device, the two outer stripes and the bar.
    """
    x, y = at
    main = nfet(cell, w, l, fingers, at=(snap(x + dummy_l + SD_WIDTH), y), pattern=pattern)
    outer = []
    for side in (-1, 1):
        edge = main.diff[0] if side < 0 else main.diff[2]
        inner_gap = SD_WIDTH - SD_END  # first gate of the device lies SD_END inside its diffusion
        gate = snap(edge - inner_gap - dummy_l) if side < 0 else snap(edge + inner_gap)
        far = snap(gate - SD_END) if side < 0 else snap(gate + dummy_l + SD_END)
        route.rect(cell, "diff", (min(far, edge), y, max(far, edge), snap(y + w)))
        centre = snap(gate - CONTACT_GATE - LICON / 2) if side < 0 else snap(gate + dummy_l + CONTACT_GATE + LICON / 2)
        parts, stripe = _stripe(centre, w)
        for name, box in parts:
            route.rect(cell, name, (box[0], snap(box[1] + y), box[2], snap(box[3] + y)))
        stripe = (stripe[0], snap(stripe[1] + y), stripe[2], snap(stripe[3] + y))
        pad = _tied_gate(cell, w, dummy_l, gate, y)
        tie = union(stripe, (stripe[0], pad[1], stripe[2], pad[3]))
        route.rect(cell, "met1", (min(tie[0], pad[0]), pad[1], max(tie[2], pad[2]), pad[3]))
        outer.append(route.rect(cell, "met1", tie))
    left, right = outer[0][0] - SD_END, outer[1][2] + SD_END
    diff = (snap(min(left, main.diff[0])), y, snap(max(right, main.diff[2])), snap(y + w))
    route.rect(cell, "nsdm", at_least(grow(diff, IMPLANT_ENCLOSURE), IMPLANT_WIDTH))
    ties = main.source + outer
    high = min(min(stripe[1] for stripe in ties) - BAR_GAP, diff[1] - RULES["difftap.3"])
    bar = route.rect(cell, "met1", (diff[0], high - BAR, diff[2], high))
    for stripe in ties:
        route.rect(cell, "met1", union(stripe, (stripe[0], bar[1], stripe[2], stripe[3])))
    return main, outer, bar
