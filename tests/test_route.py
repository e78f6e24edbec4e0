import gdstk
import pytest

from dogmid.layout import route
from dogmid.layout.rules import RULES
from dogmid.layout.tech import GRID
from test_layout_primitives import boxes, encloses, on_grid

# ROWS AND PORTS


def test_rows_centre_cuts_on_the_grid():
    starts = route.rows(0.0, 1.0, 0.17, 0.17)
    assert len(starts) == 3
    assert all(on_grid(s) for s in starts)
    assert starts[0] >= 0 and starts[-1] + 0.17 <= 1.0 + 1e-9
    assert route.rows(0.0, 0.16, 0.17, 0.17) == []


def test_port_draws_shape_pin_and_label():
    cell = gdstk.Cell("port")
    route.port(cell, "met2", (0, 0, 1, 0.3), "OUT")
    assert boxes(cell, "met2") == boxes(cell, "met2_pin") == [(0, 0, 1, 0.3)]
    (label,) = cell.labels
    assert (label.text, label.layer, label.texttype) == ("OUT", 69, 5)


# LEAST AND GREATEST


@pytest.mark.parametrize("order", [1, -1])
def test_union_takes_each_side_from_the_box_that_holds_it(order):
    left_top = (0.0, 1.0, 3.0, 5.0)
    bottom_right = (1.0, 0.0, 4.0, 4.0)
    assert route.union(*[left_top, bottom_right][::order]) == (0.0, 0.0, 4.0, 5.0)


def test_union_skips_a_missing_box():
    assert route.union(None, (1.0, 2.0, 3.0, 4.0)) == (1.0, 2.0, 3.0, 4.0)


@pytest.mark.parametrize(
    "box, grown",
    [
        ((1.0, 1.0, 1.1, 2.0), (0.9, 1.0, 1.2, 2.0)),
        ((1.0, 1.0, 2.0, 1.1), (1.0, 0.9, 2.0, 1.2)),
        ((1.0, 1.0, 2.0, 2.0), (1.0, 1.0, 2.0, 2.0)),
    ],
    ids=["narrow in x", "narrow in y", "wide"],
)
def test_at_least_grows_only_a_short_side(box, grown):
    assert route.at_least(box, 0.3) == pytest.approx(grown)


def test_at_least_grows_an_odd_step_count_about_the_centre():
    box = route.at_least((1.0, 1.0, 1.105, 2.0), 0.3)
    assert route.width(box) == pytest.approx(0.3)
    assert all(on_grid(v) for v in box)
    assert abs(route.center(box)[0] - 1.0525) <= GRID / 2 + 1e-9


def test_at_least_takes_width_and_height_apart():
    assert route.at_least((0.0, 0.0, 0.1, 0.1), 0.2, 0.4) == pytest.approx((-0.05, -0.15, 0.15, 0.25))


@pytest.mark.parametrize(
    "box, long, grown",
    [
        ((0.0, 0.0, 0.14, 0.14), "y", (0.0, -0.225, 0.14, 0.37)),
        ((0.0, 0.0, 0.14, 0.14), "x", (-0.225, 0.0, 0.37, 0.14)),
        ((0.0, 0.0, 0.3, 0.3), "y", (0.0, 0.0, 0.3, 0.3)),
    ],
    ids=["under along y", "under along x", "over"],
)
def test_with_area_lengthens_the_long_axis_by_the_least_grid_steps(box, long, grown):
    assert route.with_area(box, 0.083, long) == pytest.approx(grown)


# VIAS


def test_point_stack_meets_enclosures_and_areas():
    cell = gdstk.Cell("stack")
    metals = route.via(cell, "li", "met3", at=(1.0, 1.0))
    assert set(metals) == {"li", "met1", "met2", "met3"}
    for metal, box in metals.items():
        assert route.width(box) * route.height(box) >= route.METALS[metal].area - 1e-9
    for name, cut in route.CUTS.items():
        (c,) = boxes(cell, name)
        assert route.width(c) == pytest.approx(cut.size)
        assert encloses(metals[cut.below], c, cut.below_enclosure[0])
        assert encloses(metals[cut.above], c, cut.above_enclosure[0])


def test_filled_via_keeps_spacing_inside_the_box():
    cell = gdstk.Cell("fill")
    box = (0.0, 0.0, 2.0, 0.34)
    route.via(cell, "met1", "met3", box=box)
    for name in ("via", "via2"):
        cuts = sorted(boxes(cell, name))
        cut = route.CUTS[name]
        assert len(cuts) > 1
        assert all(encloses(box, c, cut.below_enclosure[0]) for c in cuts)
        assert all(b[0] - a[2] >= cut.space - 1e-9 for a, b in zip(cuts, cuts[1:]))


# Each metal round each cut, with the rule and value held on every side and then at both ends of the long axis.
ENCLOSURES = [
    ("mcon", "met1", "m1.4", 0.03, "m1.5", 0.06),
    ("via", "met1", "via.4a", 0.055, "via.5a", 0.085),
    ("via", "met2", "m2.4", 0.055, "m2.5", 0.085),
    ("via2", "met2", "via2.4", 0.04, "via2.5", 0.085),
    ("via2", "met3", "m3.4", 0.065, "m3.4", 0.065),
]


@pytest.mark.parametrize("cut, metal, side_rule, side, end_rule, end", ENCLOSURES)
def test_cut_table_holds_the_kit_enclosures(cut, metal, side_rule, side, end_rule, end):
    assert (RULES[side_rule], RULES[end_rule]) == (side, end)
    rule = route.CUTS[cut]
    held = rule.below_enclosure if metal == rule.below else rule.above_enclosure
    assert held == (side, end)


@pytest.mark.parametrize("long", ["x", "y"])
@pytest.mark.parametrize("cut, metal, side_rule, side, end_rule, end", ENCLOSURES)
def test_point_via_encloses_the_cut_at_both_ends_and_across(cut, metal, side_rule, side, end_rule, end, long):
    cell = gdstk.Cell("via")
    rule = route.CUTS[cut]
    route.via(cell, rule.below, rule.above, at=(1.0, 1.0), long=long)
    (c,) = boxes(cell, cut)
    (pad,) = boxes(cell, metal)
    along_x = (c[0] - pad[0], pad[2] - c[2])
    along_y = (c[1] - pad[1], pad[3] - c[3])
    ends, sides = (along_x, along_y) if long == "x" else (along_y, along_x)
    assert min(ends) >= RULES[end_rule] - 1e-9
    assert min(sides) >= RULES[side_rule] - 1e-9
