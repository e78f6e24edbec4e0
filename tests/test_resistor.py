from collections import Counter

import gdstk
import pytest

from dogmid.layout import resistor, route
from dogmid.layout.tech import LAYERS
from test_layout_primitives import boxes, encloses

PATTERN = ["dummy", "A", "B", "A", "B", "dummy"]
LONGER = ["dummy", "A", "B", "A", "B", "A", "B", "dummy"]
LENGTH = 22.8  # 80 squares of res_xhigh_po_2p85 in 10 segments
XHIGH = "res_xhigh_po_2p85"
HIGH = "res_high_po_0p69"
# model: body width, implant, implant not drawn, length of a segment of the built cell
MODELS = {XHIGH: (2.85, "urpm", "rpm", LENGTH), HIGH: (0.69, "rpm", "urpm", 20.7)}
METALS = ("li", "met1", "met2")
CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2")}


def merged(cell, name):
    layer, datatype = LAYERS[name]
    return gdstk.boolean([p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)], [], "or")


def extract(cell):
    """Net finder over merged li, met1 and met2 shapes joined through mcon and via."""
    shapes = {name: merged(cell, name) for name in METALS}
    parent = {(name, i): (name, i) for name in METALS for i in range(len(shapes[name]))}

    def at(name, point):
        return next(((name, i) for i, p in enumerate(shapes[name]) if p.contain(point)), None)

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    for cut, (below, above) in CUTS.items():
        for box in boxes(cell, cut):
            low, high = at(below, route.center(box)), at(above, route.center(box))
            if low and high:
                parent[root(low)] = root(high)

    def net(name, point):
        node = at(name, point)
        return node and root(node)

    return net


def heads(cell):
    """Bottom and top head point of each segment, left to right."""
    return [
        (((p[0] + p[2]) / 2, p[1] + resistor.HEAD / 2), ((p[0] + p[2]) / 2, p[3] - resistor.HEAD / 2))
        for p in sorted(boxes(cell, "poly"))
    ]


def series_ends(edges):
    """The two end nets when the segments' edges form one chain, else None."""
    degree = Counter(node for edge in edges for node in edge)
    ends = [node for node, count in degree.items() if count == 1]
    if len(degree) != len(edges) + 1 or len(ends) != 2 or max(degree.values()) > 2:
        return None
    node, left = ends[0], list(edges)
    while left:
        edge = next((e for e in left if node in e), None)
        if edge is None:
            return None
        left.remove(edge)
        node = edge[1] if edge[0] == node else edge[0]
    return set(ends)


def jumper_layers(cell, pattern, name, end):
    """Metals that hold both heads of two consecutive segments of name at one end."""
    points = [pair[end] for pair, n in zip(heads(cell), pattern) if n == name]
    found = set()
    for a, b in zip(points, points[1:]):
        for metal in ("met1", "met2"):
            if any(all(p.contain(a, b)) for p in merged(cell, metal)):
                found.add(metal)
    return found


# SEGMENT


@pytest.mark.parametrize("model", MODELS)
def test_segment_draws_poly_of_width_and_body_of_length(model):
    width, _, _, length = MODELS[model]
    cell = gdstk.Cell("segment")
    resistor.segment(cell, "A", 1.0, 2.0, length, width)
    (poly,) = boxes(cell, "poly")
    (body,) = boxes(cell, "poly_res")
    assert route.width(poly) == pytest.approx(width)
    assert route.height(poly) == pytest.approx(length + 2 * resistor.HEAD)
    assert body == pytest.approx((1.0, 2.0 + resistor.HEAD, 1.0 + width, 2.0 + resistor.HEAD + length))


# The kit's cifoutput lays slots across a head of 2.014 um or more, and along a narrower one.
@pytest.mark.parametrize("model, size, count", [(XHIGH, (2.0, 0.19), 3), (HIGH, (0.19, 2.0), 1)])
def test_segment_slots_lie_in_the_heads_off_the_body(model, size, count):
    width, _, _, length = MODELS[model]
    cell = gdstk.Cell("segment")
    segment = resistor.segment(cell, "A", 1.0, 2.0, length, width)
    (poly,) = boxes(cell, "poly")
    (body,) = boxes(cell, "poly_res")
    slots = boxes(cell, "licon")
    assert len(slots) == 2 * count
    for head in segment.heads:
        assert sum(encloses(head, s, 0) for s in slots) == count
    for s in slots:
        assert (route.width(s), route.height(s)) == pytest.approx(size)
        assert encloses(poly, s, resistor.SLOT_BORDER)
        assert s[3] <= body[1] + 1e-9 or s[1] >= body[3] - 1e-9


@pytest.mark.parametrize("model", MODELS)
def test_array_draws_its_own_implant_around_the_poly(model):
    _, implant, other, length = MODELS[model]
    cell = gdstk.Cell("array")
    resistor.array(cell, model, PATTERN, length)
    poly = route.union(*boxes(cell, "poly"))
    (drawn,) = boxes(cell, implant)
    assert encloses(drawn, poly, resistor.IMPLANT_ENCLOSURE)
    assert not boxes(cell, other)


def test_array_refuses_a_resistor_we_do_not_draw():
    with pytest.raises(ValueError, match="unknown resistor 'res_nokit_po'"):
        resistor.array(gdstk.Cell("x"), "res_nokit_po", PATTERN, LENGTH)


# ARRAY


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("pattern", [PATTERN, LONGER], ids=["two each", "three each"])
def test_array_joins_each_name_in_series_apart_from_the_others(pattern, model):
    cell = gdstk.Cell("array")
    resistor.array(cell, model, pattern, MODELS[model][3])
    net = extract(cell)
    edges = [(net("li", bottom), net("li", top)) for bottom, top in heads(cell)]
    nets = {}
    for name in ("A", "B"):
        chain = [edge for edge, n in zip(edges, pattern) if n == name]
        assert series_ends(chain)
        nets[name] = {node for edge in chain for node in edge}
    dummies = {node for edge, n in zip(edges, pattern) if n == "dummy" for node in edge}
    assert not nets["A"] & nets["B"] and not dummies & (nets["A"] | nets["B"])


@pytest.mark.parametrize("model", MODELS)
def test_array_dummy_heads_are_joined(model):
    cell = gdstk.Cell("array")
    resistor.array(cell, model, PATTERN, MODELS[model][3])
    net = extract(cell)
    for (bottom, top), name in zip(heads(cell), PATTERN):
        if name == "dummy":
            assert net("li", bottom) is not None and net("li", bottom) == net("li", top)


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("pattern", [PATTERN, LONGER], ids=["two each", "three each"])
def test_array_terminals_are_on_met2_at_the_chain_ends(pattern, model):
    cell = gdstk.Cell("array")
    drawn = resistor.array(cell, model, pattern, MODELS[model][3])
    net = extract(cell)
    edges = [(net("li", bottom), net("li", top)) for bottom, top in heads(cell)]
    for name, r in drawn.resistors.items():
        assert [layer for layer, _ in r.terminals] == ["met2", "met2"]
        terminals = {net("met2", route.center(box)) for _, box in r.terminals}
        assert terminals == series_ends([edge for edge, n in zip(edges, pattern) if n == name])


def test_two_names_jump_on_different_metals_at_each_end():
    cell = gdstk.Cell("array")
    resistor.array(cell, XHIGH, LONGER, LENGTH)
    for end in (0, 1):
        a, b = (jumper_layers(cell, LONGER, name, end) for name in ("A", "B"))
        assert len(a) == len(b) == 1 and a != b


def test_each_name_jumps_on_both_metals():
    cell = gdstk.Cell("array")
    resistor.array(cell, XHIGH, LONGER, LENGTH)
    for name in ("A", "B"):
        assert jumper_layers(cell, LONGER, name, 0) | jumper_layers(cell, LONGER, name, 1) == {"met1", "met2"}


def test_array_refuses_three_names():
    with pytest.raises(ValueError, match="at most 2"):
        resistor.array(gdstk.Cell("x"), XHIGH, ["dummy", "A", "B", "C", "dummy"], LENGTH)


@pytest.mark.parametrize("model, squares, segments, length", [
    (XHIGH, 80, 8, 28.5), (XHIGH, 80, 10, 22.8), (HIGH, 480, 16, 20.7), (HIGH, 488, 16, 21.045)])
def test_length_splits_squares_on_the_grid(model, squares, segments, length):
    assert resistor._length(model, squares, segments) == pytest.approx(length)


@pytest.mark.parametrize("model, squares, segments", [(XHIGH, 81, 8), (HIGH, 484, 16)])
def test_length_refuses_squares_off_the_grid(model, squares, segments):
    with pytest.raises(ValueError, match=f"{squares} squares"):
        resistor._length(model, squares, segments)


# WIRING RULE


def test_a_met2_jumper_over_a_terminal_is_refused():
    pattern = ["A", "A", "B", "A", "B"]
    assert resistor.wireable(pattern, start=0)
    assert not resistor.wireable(pattern, start=1)
    with pytest.raises(ValueError, match="met2 jumper would run over a terminal"):
        resistor.array(gdstk.Cell("x"), XHIGH, ["dummy", *pattern, "dummy"], LENGTH, start=1)


@pytest.mark.parametrize("start", [0, 1])
def test_terminals_lie_at_the_heads_that_start_names(start):
    drawn = resistor.array(gdstk.Cell("array"), XHIGH, PATTERN, LENGTH, start=start)
    for r in drawn.resistors.values():
        body = r.segments[0].poly
        above = [route.center(box)[1] > route.center(body)[1] for _, box in r.terminals]
        assert above == [bool(start)] * 2


@pytest.mark.parametrize("model, squares, segments", [(XHIGH, 80, 10), (HIGH, 480, 16)])
def test_interleaved_takes_the_built_order(model, squares, segments):
    drawn = resistor.interleaved(gdstk.Cell("pair"), model, squares, segments, names=("RA", "RB"), start=1)
    assert [len(r.segments) for r in drawn.resistors.values()] == [segments, segments]
