import math
import os
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk
import pytest

from dogmid.cells import ddcc_gm
from dogmid.layout import mirror
from dogmid.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "ddcc_gm.toml"
FAULTS = ROOT / "tests" / "faults"
TOLERANCE = 0.005  # um, one grid step
PIN_ORDER = ["VBN", "Y1", "Y2", "Y3", "X", "VSS", "P", "N", "VDD"]
AREA_LIMIT = 11_500.0
# Issue 7 gives the sink order for four rows of four units. The sizes file folds each of its rows at
# the middle into two rows of two, the right half reversed in the row above the left half.
ISSUE_SINK_ORDER = [
    ["MB1", "MB2", "MB4", "MB3"],
    ["MB3", "MB4", "MB2", "MB1"],
    ["MB4", "MB3", "MB1", "MB2"],
    ["MB2", "MB1", "MB3", "MB4"],
]
RESISTOR_ORDER = "ABAABBABBABABBAABABBAABAABABAABB"
CENTROIDS = ("centroid x", "centroid y")


# GEOMETRY


def boxes(cell, name, depth=None):
    """Bounding box of every shape of a cell on one layer, its hierarchy flattened."""
    layer, datatype = LAYERS[name]
    found = []
    for polygon in cell.get_polygons(depth=depth, layer=layer, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(round(value, 4) for value in (x0, y0, x1, y1)))
    return found


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def width(box):
    return box[2] - box[0]


def holds(box, point):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def touch(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def near(value, goal):
    return math.isclose(value, goal, rel_tol=1e-6, abs_tol=TOLERANCE)


class Groups:
    """Union-find over hashable keys."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def touching(items):
    """Groups of boxes that touch, as lists of indices."""
    groups = Groups()
    for index, box in enumerate(items):
        groups.find(index)
        for other in range(index):
            if touch(box, items[other]):
                groups.join(index, other)
    found = {}
    for index in range(len(items)):
        found.setdefault(groups.find(index), []).append(index)
    return list(found.values())


def conductors(cell):
    """Union-find over the li, met1 and met2 boxes of a cell, joined where they touch and through mcon and via cuts."""
    shapes = {name: boxes(cell, name) for name in ("li", "met1", "met2")}
    groups = Groups()
    for name, items in shapes.items():
        for group in touching(items):
            for index in group:
                groups.join((name, index), (name, group[0]))
    for cut, below, above in (("mcon", "li", "met1"), ("via", "met1", "met2")):
        for box in boxes(cell, cut):
            point = middle(box)
            low = next((index for index, item in enumerate(shapes[below]) if holds(item, point)), None)
            high = next((index for index, item in enumerate(shapes[above]) if holds(item, point)), None)
            assert low is not None and high is not None, f"{cut} cut at {point} lands on no metal"
            groups.join((below, low), (above, high))
    return shapes, groups


def unequal(figures, centred=()):
    """Names of the figures that differ between devices, and of the centroids that miss the centre."""
    found = []
    for key in next(iter(figures.values())):
        values = [figure[key] for figure in figures.values()]
        goal = 0.0 if key in centred else values[0]
        if not all(near(value, goal) for value in values):
            found.append(key)
    return found


# SINKS


@dataclass
class Unit:
    device: str
    row: int
    x: float  # drain via
    y: float  # centre of the row's diffusion
    end: bool  # first or last unit of its row
    dummy: bool  # a dummy finger beside one of its two fingers


def sink_units(block, sinks):
    """Each sink unit's device and place, from its drain via, the diffusion rows and the poly fingers.

    A unit is two fingers of length l round one drain stripe, and its via lands on the met2 track of
    its drain net. The tracks stand over the row in the order of the drain nets in the sizes file.
    """
    nets = list(dict.fromkeys(device.drain for device in sinks.devices))
    device_of = {device.drain: device.name for device in sinks.devices}
    length, dummy_length = sinks.devices[0].l, sinks.options["dummy_l"]
    diffusion, poly, vias, tracks = (boxes(block, name) for name in ("diff", "poly", "via", "met2"))
    units = []
    for row, (bottom, top) in enumerate(sorted({(box[1], box[3]) for box in diffusion})):
        parts = sorted(box for box in diffusion if (box[1], box[3]) == (bottom, top))
        assert all(second[0] <= first[2] for first, second in zip(parts, parts[1:])), f"row {row}: the diffusion is split"
        left, right = parts[0][0], max(box[2] for box in parts)
        fingers = sorted(box for box in poly if box[1] < bottom and box[3] > top and left <= box[0] and box[2] <= right)
        assert near(width(fingers[0]), dummy_length) and near(width(fingers[-1]), dummy_length), f"row {row}: no dummy at an end"
        drains = sorted(middle(box) for box in vias if left < middle(box)[0] < right and bottom < middle(box)[1] < top)
        device_fingers = sum(near(width(finger), length) for finger in fingers)
        assert 2 * len(drains) == device_fingers, f"row {row}: {len(drains)} drain vias for {device_fingers} fingers"
        sides = []
        for place, (x, y) in enumerate(drains):
            level = round((y - bottom - mirror.TRACK_MARGIN) / mirror.TRACK_PITCH)
            assert 0 <= level < len(nets) and near(y, bottom + mirror.TRACK_MARGIN + level * mirror.TRACK_PITCH), (row, x, y)
            assert any(track[0] <= fingers[0][0] and fingers[-1][2] <= track[2] and track[1] < y < track[3]
                       for track in tracks), f"row {row}: the drain via at {x} lands on no track over every finger"
            side = sum(finger[2] <= x for finger in fingers)
            assert 0 < side < len(fingers), (row, x)
            assert all(near(width(finger), length) for finger in fingers[side - 1:side + 1]), (row, x)
            beside = [fingers[index] for index in (side - 2, side + 1) if 0 <= index < len(fingers)]
            dummy = any(near(width(finger), dummy_length) for finger in beside)
            units.append(Unit(device_of[nets[level]], row, x, (bottom + top) / 2, place in (0, len(drains) - 1), dummy))
            sides.append(side)
        assert len(set(sides)) == len(sides), f"row {row}: two drain vias between the same fingers"
    return units


def sink_rows(units):
    return [[unit.device for unit in sorted(units, key=lambda unit: unit.x) if unit.row == row]
            for row in sorted({unit.row for unit in units})]


def sink_figures(units):
    """Per device: units, rows, centroid and spread about the array's centre, row ends and dummy neighbours."""
    xs, ys = [unit.x for unit in units], [unit.y for unit in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    figures = {}
    for name in sorted({unit.device for unit in units}):
        own = [unit for unit in units if unit.device == name]
        figures[name] = {
            "units": len(own),
            "rows": len({unit.row for unit in own}),
            "centroid x": sum(unit.x for unit in own) / len(own) - centre[0],
            "centroid y": sum(unit.y for unit in own) / len(own) - centre[1],
            "spread x": sum((unit.x - centre[0]) ** 2 for unit in own),
            "spread y": sum((unit.y - centre[1]) ** 2 for unit in own),
            "row ends": sum(unit.end for unit in own),
            "dummy neighbours": sum(unit.dummy for unit in own),
        }
    return figures


# QUAD


def islands(block, quad):
    """Each device's islands, as (centre, fingers, gate bars), from the p tap rings labelled with its source."""
    device_of = {device.source: device.name for device in quad.devices}
    taps, implants, diffusion, poly = (boxes(block, name) for name in ("tap", "psdm", "diff", "poly"))
    rings = [[taps[index] for index in group] for group in touching(taps)]
    found = {name: [] for name in device_of.values()}
    for label in block.labels:
        if (label.layer, label.texttype) != LAYERS["met1_label"] or label.text not in device_of:
            continue
        [ring] = [ring for ring in rings if any(holds(box, label.origin) for box in ring)]
        assert any(holds(box, label.origin) for box in implants), f"the ring of {label.text} is no p tap"
        outline = (min(box[0] for box in ring), min(box[1] for box in ring), max(box[2] for box in ring), max(box[3] for box in ring))
        main = max((box for box in diffusion if overlap(box, outline)), key=width)
        fingers = [box for box in poly if box[1] < main[1] and box[3] > main[3] and main[0] <= box[0] and box[2] <= main[2]]
        bars = {bar for bar in poly if bar[1] > main[3] and any(overlap(bar, finger) for finger in fingers)}
        found[device_of[label.text]].append((middle(outline), fingers, bars))
    return found


def quad_figures(found):
    centres = [centre for own in found.values() for centre, _, _ in own]
    xs, ys = [x for x, _ in centres], [y for _, y in centres]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return {
        name: {
            "islands": len(own),
            "fingers": sum(len(fingers) for _, fingers, _ in own),
            "centroid x": sum(x for (x, _), _, _ in own) / len(own) - centre[0],
            "centroid y": sum(y for (_, y), _, _ in own) / len(own) - centre[1],
        }
        for name, own in found.items()
    }


def finger_widths(block, quad):
    """Per device, the width of each finger, as the height of the diffusion under it."""
    diffusion = boxes(block, "diff")
    found = {}
    for name, own in islands(block, quad).items():
        for _, fingers, _ in own:
            for finger in fingers:
                [under] = [box for box in diffusion if overlap(box, finger) and finger[1] < box[1] and box[3] < finger[3]]
                found.setdefault(name, []).append(round(under[3] - under[1], 4))
    return found


def island_fingers(block, quad):
    """Per device, its fingers about the centre of their island, island by island."""
    return {name: sorted(tuple(round(value - centre[index % 2], 4) for index, value in enumerate(finger))
                         for centre, fingers, _ in own for finger in fingers)
            for name, own in islands(block, quad).items()}


# RESISTORS


@dataclass
class Chains:
    chains: list  # body boxes of each series chain, left to right, the chain of the leftmost body first
    dummies: list  # body boxes on no chain
    bodies: list  # every body, left to right


def resistor_chains(block):
    """Series chains of poly_res bodies, joined through their li heads and the metal above them."""
    shapes, groups = conductors(block)
    bodies = sorted(boxes(block, "poly_res"))
    ends = []
    for body in bodies:
        low, high = set(), set()
        for index, head in enumerate(shapes["li"]):
            if overlap(head, body):
                (low if middle(head)[1] < middle(body)[1] else high).add(groups.find(("li", index)))
        assert len(low) == len(high) == 1, f"the body at {middle(body)} lacks a head at one end"
        ends.append((low.pop(), high.pop()))

    # Each body is an edge between the nets of its heads, and a chain is a path of such edges.
    chains = Groups()
    for first, second in ends:
        chains.join(first, second)
    found = {}
    for body, (first, second) in zip(bodies, ends):
        found.setdefault(chains.find(first), []).append((body, (first, second)))
    series, dummies = [], []
    for members in found.values():
        edges = [edge for _, edge in members]
        degree = Counter(net for edge in edges for net in edge)
        path = (all(first != second for first, second in edges) and max(degree.values()) <= 2
                and len(degree) == len(edges) + 1)
        if path:
            series.append([body for body, _ in members])
        else:
            dummies += [body for body, _ in members]
    return Chains(sorted(series), sorted(dummies), bodies)


def resistor_order(chains):
    name = {body: "AB"[index] for index, chain in enumerate(chains.chains) for body in chain}
    return "".join(name[body] for body in chains.bodies if body in name)


def resistor_pitch(chains):
    xs = [middle(body)[0] for body in chains.bodies]
    steps = {round(second - first, 4) for first, second in zip(xs, xs[1:])}
    assert len(steps) == 1, f"bodies stand at pitches {sorted(steps)}"
    return steps.pop()


def resistor_figures(chains):
    """Per chain: segments, centroid, second moment and mean distance about the centre of the two chains."""
    xs = [middle(body)[0] for chain in chains.chains for body in chain]
    centre = (min(xs) + max(xs)) / 2
    figures = {}
    for name, chain in zip("AB", chains.chains):
        offsets = [middle(body)[0] - centre for body in chain]
        figures[name] = {
            "segments": len(chain),
            "centroid": sum(offsets) / len(offsets),
            "second moment": sum(offset * offset for offset in offsets),
            "mean distance": sum(abs(offset) for offset in offsets) / len(offsets),
        }
    return figures


# FIXTURES


def read(gds):
    return {cell.name: cell for cell in gdstk.read_gds(gds).cells}


@pytest.fixture(scope="module")
def spec():
    return ddcc_gm.load(SPEC)


def drawn(sizes, folder):
    """The cells of the layout drawn from sizes, read back from their GDS in folder."""
    gds = folder / "ddcc_gm.gds"
    ddcc_gm.layout(sizes).write_gds(gds)
    return read(gds)


@pytest.fixture(scope="module")
def cells(spec, tmp_path_factory):
    return drawn(spec, tmp_path_factory.mktemp("clean"))


def faulted(tmp_path, patch):
    """The cells drawn from a copy of src with a planted fault, read back from their GDS."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, check=True)
    gds = tmp_path / "ddcc_gm.gds"
    script = f"from dogmid.cells import ddcc_gm; ddcc_gm.layout(ddcc_gm.load({str(SPEC)!r})).write_gds({str(gds)!r})"
    subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy / "src")), check=True)
    return read(gds)


# PORTS AND FLOORPLAN


def test_every_port_has_one_label_inside_its_pin(cells, spec):
    top = cells["ddcc_gm"]
    assert sorted(label.text for label in top.labels) == sorted(spec.ports)
    for label in top.labels:
        metal = next(name[:-len("_label")] for name, pair in LAYERS.items()
                     if name.endswith("_label") and pair == (label.layer, label.texttype))
        assert any(holds(pin, label.origin) for pin in boxes(top, f"{metal}_pin", depth=0)), label.text


def test_pins_lie_on_the_top_edge_in_order(cells):
    top = cells["ddcc_gm"]
    [boundary] = boxes(top, "boundary", depth=0)
    pins = [pin for name in LAYERS if name.endswith("_pin") for pin in boxes(top, name, depth=0)]
    placed = {}
    for label in top.labels:
        [placed[label.text]] = [pin for pin in pins if holds(pin, label.origin)]
    for net, pin in placed.items():
        assert near(pin[3], boundary[3]) and boundary[0] <= pin[0] and pin[2] <= boundary[2], (net, pin, boundary)
    assert sorted(placed, key=lambda net: placed[net][0]) == PIN_ORDER


# The sinks of 10/20 um that hold the offset at the cold crossings grew the cell past the floorplan's budget. The case
# stays as a listed miss, dogmid:test:gm_cell_area on signoff/pending.
@pytest.mark.xfail(strict=True, reason="listed miss dogmid:test:gm_cell_area")
def test_area_is_within_the_limit(cells):
    [boundary] = boxes(cells["ddcc_gm"], "boundary", depth=0)
    assert width(boundary) * (boundary[3] - boundary[1]) <= AREA_LIMIT


def test_blocks_do_not_overlap(cells):
    places = {reference.cell.name: reference.bounding_box() for reference in cells["ddcc_gm"].references}
    assert sorted(places) == ["ddcc_gm_quad", "ddcc_gm_resistors", "ddcc_gm_sinks"]
    names = sorted(places)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            (a0, a1), (b0, b1) = places[first], places[second]
            apart = a1[0] <= b0[0] or b1[0] <= a0[0] or a1[1] <= b0[1] or b1[1] <= a0[1]
            assert apart, (first, second)


# SINKS


def test_sinks_share_centroid_spread_row_ends_and_dummy_neighbours(cells, spec):
    sinks = spec["sinks"]
    units = sink_units(cells["ddcc_gm_sinks"], sinks)
    figures = sink_figures(units)
    assert sorted(figures) == sorted(device.name for device in sinks.devices)
    assert all(figure["units"] == sinks.devices[0].fingers // 2 for figure in figures.values()), figures
    assert unequal(figures, CENTROIDS) == [], figures


def test_sink_rows_follow_the_issue_order_folded(cells, spec):
    rows = sink_rows(sink_units(cells["ddcc_gm_sinks"], spec["sinks"]))
    folded = [half for row in ISSUE_SINK_ORDER for half in (row[:2], row[:1:-1])]
    assert len(rows) == spec["sinks"].options["rows"]
    assert all(len(set(row)) == len(row) for row in rows), rows
    assert rows == folded


def test_a_sink_unit_swapped_between_rows_fails_the_match(cells, spec, tmp_path):
    sinks = spec["sinks"]
    clean = sink_units(cells["ddcc_gm_sinks"], sinks)
    swapped = sink_units(faulted(tmp_path, "ddcc_gm_swap_sink_unit.patch")["ddcc_gm_sinks"], sinks)
    assert sink_rows(swapped) != sink_rows(clean)
    assert unequal(sink_figures(clean), CENTROIDS) == []
    assert "centroid y" in unequal(sink_figures(swapped), CENTROIDS)


# QUAD


def test_quad_islands_share_one_centroid(cells, spec):
    quad = spec["quad"]
    found = islands(cells["ddcc_gm_quad"], quad)
    figures = quad_figures(found)
    assert unequal(figures, CENTROIDS) == [], figures
    assert all(figure["islands"] == quad.options["islands"] for figure in figures.values()), figures


def test_quad_islands_hold_their_fingers_on_one_gate_bar(cells, spec):
    quad = spec["quad"]
    device = quad.devices[0]
    for name, own in islands(cells["ddcc_gm_quad"], quad).items():
        assert sum(len(fingers) for _, fingers, _ in own) == device.fingers, name
        for _, fingers, bars in own:
            assert len(fingers) == device.fingers // quad.options["islands"], name
            assert all(near(width(finger), device.l) for finger in fingers), name
            assert len(bars) == 1, name


# ONE DEVICE WIDENED


@pytest.fixture(scope="module")
def narrowed(tmp_path_factory):
    """The sizes with M1 alone at 9 um, as tests/faults/unbalance_quad.patch sets them."""
    path = tmp_path_factory.mktemp("narrowed") / "ddcc_gm.toml"
    path.write_text(SPEC.read_text().replace('{name = "M1", gate', '{name = "M1", w = 9.0, gate'))
    return ddcc_gm.load(path)


@pytest.fixture(scope="module")
def narrowed_cells(narrowed, tmp_path_factory):
    return drawn(narrowed, tmp_path_factory.mktemp("narrowed_gds"))


def test_a_device_width_reaches_its_schematic_fingers_alone(spec, narrowed):
    clean = ddcc_gm.schematic(spec, "specs/ddcc_gm.toml").splitlines()
    narrow = ddcc_gm.schematic(narrowed, "specs/ddcc_gm.toml").splitlines()
    assert len(narrow) == len(clean)
    changed = [(before.split(), after.split()) for before, after in zip(clean, narrow) if before != after]
    assert len(changed) == spec["quad"].devices[0].fingers
    for before, after in changed:
        assert before[0] == after[0] and after[0].startswith("XM1_")
        assert "w=10" in before and "w=9" in after


def test_a_narrowed_device_is_drawn_at_its_width_and_the_others_as_before(cells, spec, narrowed, narrowed_cells):
    widths = finger_widths(narrowed_cells["ddcc_gm_quad"], narrowed["quad"])
    assert widths["M1"] == [9.0] * narrowed["quad"].devices[0].fingers
    assert all(widths[name] == [10.0] * spec["quad"].devices[0].fingers for name in ("M2", "M3", "M4")), widths
    clean = island_fingers(cells["ddcc_gm_quad"], spec["quad"])
    narrow = island_fingers(narrowed_cells["ddcc_gm_quad"], narrowed["quad"])
    assert all(narrow[name] == clean[name] for name in ("M2", "M3", "M4"))
    assert narrow["M1"] != clean["M1"]


def test_islands_of_a_narrowed_device_keep_the_centroid_and_the_pins(narrowed, narrowed_cells):
    figures = quad_figures(islands(narrowed_cells["ddcc_gm_quad"], narrowed["quad"]))
    assert unequal(figures, CENTROIDS) == [], figures
    assert sorted(label.text for label in narrowed_cells["ddcc_gm"].labels) == sorted(narrowed.ports)


# RESISTORS


def test_resistor_chains_share_centroid_and_spread(cells, spec):
    chains = resistor_chains(cells["ddcc_gm_resistors"])
    assert len(chains.chains) == 2
    figures = resistor_figures(chains)
    assert [figure["segments"] for figure in figures.values()] == [device.segments for device in spec["degeneration"].devices]
    assert unequal(figures, ("centroid",)) == [], figures


def test_resistor_dummies_stand_at_the_row_ends_on_no_chain(cells):
    chains = resistor_chains(cells["ddcc_gm_resistors"])
    assert chains.dummies == [chains.bodies[0], chains.bodies[-1]]
    assert all(body not in chain for chain in chains.chains for body in chains.dummies)
    pitch = resistor_pitch(chains)
    segments = sorted(body for chain in chains.chains for body in chain)
    assert near(middle(segments[0])[0] - middle(chains.dummies[0])[0], pitch)
    assert near(middle(chains.dummies[1])[0] - middle(segments[-1])[0], pitch)


def test_resistor_order_is_the_built_one(cells):
    assert resistor_order(resistor_chains(cells["ddcc_gm_resistors"])) == RESISTOR_ORDER


def test_a_resistor_segment_swap_fails_the_match(cells, tmp_path):
    clean = resistor_chains(cells["ddcc_gm_resistors"])
    swapped = resistor_chains(faulted(tmp_path, "ddcc_gm_swap_resistor_segment.patch")["ddcc_gm_resistors"])
    assert resistor_order(swapped) != resistor_order(clean)
    assert unequal(resistor_figures(clean), ("centroid",)) == []
    assert "centroid" in unequal(resistor_figures(swapped), ("centroid",))
