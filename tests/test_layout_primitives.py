import re

import gdstk
import pytest

from dogmid.layout import guard, mos, route
from dogmid.layout.rules import DRAWN
from dogmid.layout.tech import GRID, LAYERS

LEAST_RING = DRAWN["ring_width_min"]
WIDEST = DRAWN["finger_width_max"]
LONGEST = DRAWN["length_max"]


def boxes(cell, name):
    layer, datatype = LAYERS[name]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (layer, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def encloses(outer, inner, margin):
    return (
        inner[0] - outer[0] >= margin - 1e-9
        and inner[1] - outer[1] >= margin - 1e-9
        and outer[2] - inner[2] >= margin - 1e-9
        and outer[3] - inner[3] >= margin - 1e-9
    )


def closed(cell, name):
    """A band is closed when the frame round it and the hole inside it come apart."""
    layer, datatype = LAYERS[name]
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]
    merged = gdstk.boolean(shapes, [], "or")
    (x0, y0), (x1, y1) = merged[0].bounding_box()
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    return len(gdstk.boolean(frame, merged, "not")) == 2


# GUARD


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_is_closed_on_every_layer(kind):
    cell = gdstk.Cell("ring")
    ring = guard.ring(cell, kind, (0, 0, 4, 3))
    for name in ("tap", "li", "met1", guard.IMPLANT[kind]):
        assert closed(cell, name)
    assert ring.inner == (0, 0, 4, 3)
    assert encloses(ring.tap, ring.inner, guard.TAP_SPACE + ring.width)
    assert boxes(cell, "licon") and boxes(cell, "mcon")


def test_ring_with_a_gap_is_seen_as_open():
    cell = gdstk.Cell("open")
    guard.ring(cell, "p", (0, 0, 4, 3))
    tap = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["tap"]]
    cut = gdstk.rectangle((1.0, -1.0), (1.0 + GRID, 0.0))
    opened = gdstk.Cell("opened")
    opened.add(*gdstk.boolean(tap, cut, "not", layer=LAYERS["tap"][0], datatype=LAYERS["tap"][1]))
    assert closed(cell, "tap") and not closed(opened, "tap")


def test_n_ring_well_fills_or_bands():
    cell = gdstk.Cell("fill")
    ring = guard.ring(cell, "n", (0, 0, 4, 3))
    (well,) = boxes(cell, "nwell")
    assert encloses(well, ring.tap, guard.NWELL_TAP_ENCLOSURE) and well == ring.outer

    cell = gdstk.Cell("band")
    ring = guard.ring(cell, "n", (0, 0, 4, 3), well="band")
    assert closed(cell, "nwell")
    assert all(min(route.width(b), route.height(b)) >= guard.NWELL_WIDTH - 1e-9 for b in boxes(cell, "nwell"))


def test_tap_contacts_sit_inside_with_end_enclosure():
    cell = gdstk.Cell("tap")
    outer = guard.tap(cell, "n", (0, 0, 3, 0.34))
    licons = boxes(cell, "licon")
    assert licons and all(encloses((0, 0, 3, 0.34), c, guard.TAP_LICON_SIDE) for c in licons)
    assert min(c[0] for c in licons) >= guard.TAP_LICON_END - 1e-9
    assert encloses(outer, (0, 0, 3, 0.34), guard.NWELL_TAP_ENCLOSURE)


def test_tap_refuses_bad_kind_and_width():
    with pytest.raises(ValueError):
        guard.tap(gdstk.Cell("x"), "q", (0, 0, 1, 1))
    with pytest.raises(ValueError):
        guard.ring(gdstk.Cell("x"), "p", (0, 0, 1, 1), width=0.2)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_at_its_least_width_is_drawn_that_wide_with_contacts(kind):
    cell = gdstk.Cell("least")
    guard.ring(cell, kind, (0, 0, 4, 3), width=LEAST_RING)
    bands = boxes(cell, "tap")
    licons = boxes(cell, "licon")
    assert closed(cell, "tap")
    assert [min(route.width(b), route.height(b)) for b in bands] == pytest.approx([LEAST_RING] * 4)
    assert all(any(encloses(b, c, guard.TAP_LICON_SIDE) for c in licons) for b in bands)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_under_its_least_width_is_refused(kind):
    with pytest.raises(ValueError, match="narrower"):
        guard.ring(gdstk.Cell("x"), kind, (0, 0, 4, 3), width=LEAST_RING - GRID)


@pytest.mark.parametrize("box", [(0, 0, 3, LEAST_RING), (0, 0, LEAST_RING, 3)])
def test_tap_at_its_least_width_is_drawn_that_wide_with_contacts(box):
    cell = gdstk.Cell("least")
    guard.tap(cell, "p", box)
    assert boxes(cell, "tap") == [pytest.approx(box)]
    licons = boxes(cell, "licon")
    assert licons and all(encloses(box, c, guard.TAP_LICON_SIDE) for c in licons)


@pytest.mark.parametrize("box", [(0, 0, 3, LEAST_RING - GRID), (0, 0, LEAST_RING - GRID, 3)])
def test_tap_under_its_least_width_is_refused(box):
    with pytest.raises(ValueError, match="narrower"):
        guard.tap(gdstk.Cell("x"), "p", box)


# MOS


def test_nfet_fingers_stripes_and_gate():
    cell = gdstk.Cell("n")
    d = mos.nfet(cell, 5, 1, 4, at=(2.0, 1.0))
    assert d.pattern == "SDSDS" and len(d.source) == 3 and len(d.drain) == 2
    assert route.width(d.diff) == pytest.approx(2 * mos.SD_END + 4 * 1 + 3 * mos.SD_WIDTH)
    assert d.diff[:2] == (2.0, 1.0)
    assert d.gate[1] > d.diff[3] and all(s[3] < d.gate[1] - 0.14 + 1e-9 for s in d.stripes)
    gates = [b for b in boxes(cell, "poly") if route.width(b) == pytest.approx(1)]
    assert len(gates) == 4
    for c in boxes(cell, "licon"):
        if c[1] < d.diff[3]:
            assert all(c[2] <= g[0] - mos.CONTACT_GATE + 1e-9 or c[0] >= g[2] + mos.CONTACT_GATE - 1e-9 for g in gates)
    assert encloses(boxes(cell, "nsdm")[0], d.diff, mos.IMPLANT_ENCLOSURE)
    assert all(on_grid(v) for p in cell.polygons for v in p.points.flatten())


def test_pfet_has_its_nwell_and_gate_below():
    cell = gdstk.Cell("p")
    d = mos.pfet(cell, 0.42, 0.15, gate="bottom")
    (well,) = boxes(cell, "nwell")
    assert encloses(well, d.diff, mos.NWELL_DIFF_ENCLOSURE)
    assert d.gate[3] < d.diff[1] and d.side == "bottom"
    assert d.model == "sky130_fd_pr__pfet_01v8"


def test_caller_chooses_sources_and_drains():
    d = mos.nfet(gdstk.Cell("x"), 1, 0.15, 3, pattern="DSSD")
    assert d.drain == [d.stripes[0], d.stripes[3]] and d.source == d.stripes[1:3]


def test_dummy_ties_every_stripe_to_the_gate_bar():
    d = mos.nfet(gdstk.Cell("x"), 1, 0.5, 2, dummy=True)
    assert d.drain == [] and len(d.source) == 3
    assert all(s[3] >= d.gate[1] and d.gate[0] <= s[0] and s[2] <= d.gate[2] for s in d.stripes)


@pytest.mark.parametrize("w,l,nf,pattern", [(0.3, 1, 1, None), (5, 0.1, 1, None), (5, 21, 1, None), (5, 1, 2, "SD"), (5, 1, 0, "S")])
def test_mos_refuses_bad_sizes(w, l, nf, pattern):
    with pytest.raises(ValueError):
        mos.nfet(gdstk.Cell("x"), w, l, nf, pattern=pattern)


def gates(cell, device):
    return [b for b in boxes(cell, "poly") if b[1] < device.diff[1] and b[3] > device.diff[3]]


@pytest.mark.parametrize("w", [0.42, WIDEST])
def test_nfet_draws_a_width_at_its_edge(w):
    cell = gdstk.Cell("w")
    mos.nfet(cell, w, 1)
    (diff,) = boxes(cell, "diff")
    assert route.height(diff) == pytest.approx(w)


@pytest.mark.parametrize("w", [0.41, WIDEST + GRID, 5.003])
def test_nfet_refuses_a_width_past_its_edge_or_off_grid(w):
    with pytest.raises(ValueError, match=re.escape(f"w={w} ")):
        mos.nfet(gdstk.Cell("x"), w, 1)


@pytest.mark.parametrize("l", [0.15, LONGEST])
def test_nfet_draws_a_length_at_its_edge(l):
    cell = gdstk.Cell("l")
    d = mos.nfet(cell, 1, l, 2)
    assert [route.width(g) for g in gates(cell, d)] == pytest.approx([l, l])


@pytest.mark.parametrize("l", [0.14, LONGEST + GRID, 1.003])
def test_nfet_refuses_a_length_past_its_edge_or_off_grid(l):
    with pytest.raises(ValueError, match=re.escape(f"l={l} ")):
        mos.nfet(gdstk.Cell("x"), 1, l)
