import gdstk
import pytest

from dogmid.layout import guard, route, well
from dogmid.layout.rules import RULES
from dogmid.layout.tech import GRID, LAYERS
from test_layout_primitives import boxes, closed, encloses

NETS = ["A", "B", "C", "D"]
COLUMNS = 2


def draw(nets=NETS, columns=COLUMNS, clear=(3.0, 2.0), **options):
    cell = gdstk.Cell("well")
    return cell, well.deep_well(cell, clear, nets, columns, **options)


def shapes(cell, name):
    layer, datatype = LAYERS[name]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


def holes(cell):
    """Boxes of the deep n-well left bare of nwell, bottom row first."""
    (dnwell,) = boxes(cell, "dnwell")
    # Merge the nwell first, since gdstk otherwise returns two holes that meet an abutting edge as one.
    nwell = gdstk.boolean(shapes(cell, "nwell"), [], "or")
    bare = gdstk.boolean(gdstk.rectangle(dnwell[:2], dnwell[2:]), nwell, "not")
    found = [tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1]) for p in bare]
    return sorted(found, key=lambda b: (round(b[1], 3), round(b[0], 3)))


def inside(cell, box):
    """A cell holding the shapes of cell that lie in box."""
    part = gdstk.Cell("part")
    for p in cell.polygons:
        (x0, y0), (x1, y1) = p.bounding_box()
        if encloses(box, (x0, y0, x1, y1), 0):
            part.add(p.copy())
    return part


def island_taps(cell, drawn):
    return [p for island in drawn.islands for p in shapes(inside(cell, island.ring.tap), "tap")]


# ISLANDS


def test_one_island_per_net_in_rows_of_columns():
    nets = NETS
    cell, drawn = draw(nets=nets)
    found = holes(cell)
    assert len(found) == len(nets) == len(drawn.islands)
    xs = sorted({round(h[0], 3) for h in found})
    ys = sorted({round(h[1], 3) for h in found})
    assert (len(xs), len(ys)) == (COLUMNS, -(-len(nets) // COLUMNS))
    for i, (name, island) in enumerate(zip(nets, drawn.islands)):
        row, column = divmod(i, COLUMNS)
        (hole,) = [h for h in found if (round(h[0], 3), round(h[1], 3)) == (xs[column], ys[row])]
        assert island.net == name and encloses(hole, island.ring.tap, 0)
        assert [label.text for label in cell.labels if encloses(hole, (*label.origin, *label.origin), 0)] == [name]


@pytest.mark.parametrize("count,columns", [(5, 2), (1, 3), (4, 0), (0, 2)])
def test_islands_that_leave_a_bare_place_are_refused(count, columns):
    with pytest.raises(ValueError, match="floating p-well|do not fill"):
        well.deep_well(gdstk.Cell("short"), (4.0, 3.0), [f"S{index}" for index in range(count)], columns)


def test_islands_do_not_overlap():
    _, drawn = draw()
    outers = [island.ring.outer for island in drawn.islands]
    for i, a in enumerate(outers):
        for b in outers[i + 1 :]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]


@pytest.mark.parametrize("name", ["tap", "li", "met1", "psdm"])
def test_island_rings_are_closed(name):
    cell, drawn = draw()
    for island in drawn.islands:
        assert closed(inside(cell, island.ring.outer), name)


# NWELL


def test_strips_between_islands_are_at_least_strip_wide():
    cell, _ = draw()
    found = holes(cell)
    assert well.STRIP >= RULES["nwell.1"] == 0.84
    for a, b in zip(found, found[1:]):
        if a[1] == pytest.approx(b[1]):
            assert b[0] - a[2] >= well.STRIP - 1e-9
    for a, b in zip(found, found[COLUMNS:]):
        assert b[1] - a[3] >= well.STRIP - 1e-9


def test_strip_at_its_rule_is_drawn_that_wide():
    cell, _ = draw(strip=well.STRIP)
    left, right, top, _ = holes(cell)
    assert right[0] - left[2] == pytest.approx(well.STRIP)
    assert top[1] - left[3] == pytest.approx(well.STRIP)


def test_strip_under_its_rule_is_refused():
    with pytest.raises(ValueError, match="strip"):
        draw(strip=well.STRIP - GRID)


@pytest.mark.parametrize(
    "nets, columns, clear", [(NETS, COLUMNS, (3.0, 2.0)), (["A"], 1, (0.5, 0.5))], ids=["four", "one small"]
)
def test_deep_nwell_is_wide_and_encloses_every_hole(nets, columns, clear):
    cell, _ = draw(nets=nets, columns=columns, clear=clear)
    (dnwell,) = boxes(cell, "dnwell")
    assert (RULES["dnwell.2"], RULES["nwell.6"]) == (3.0, 1.03)
    assert min(route.width(dnwell), route.height(dnwell)) >= RULES["dnwell.2"]
    assert all(encloses(dnwell, hole, RULES["nwell.6"]) for hole in holes(cell))


# P TAPS


def test_island_taps_keep_clear_of_the_nwell():
    cell, drawn = draw()
    assert RULES["difftap.11"] == 0.13
    keep = gdstk.offset(shapes(cell, "nwell"), RULES["difftap.11"] - GRID / 2, use_union=True)
    assert not gdstk.boolean(island_taps(cell, drawn), keep, "and")


def test_guard_box_keeps_its_ring_clear_of_the_nwell():
    cell, drawn = draw()
    outside = gdstk.Cell("outside")
    guard.ring(outside, "p", drawn.guard)
    keep = gdstk.offset(shapes(cell, "nwell"), RULES["difftap.11"] - GRID / 2, use_union=True)
    assert not gdstk.boolean(shapes(outside, "tap"), keep, "and")
