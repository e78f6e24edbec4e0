from pathlib import Path

import gdstk
import pytest

from dogmid import sizes
from dogmid.layout import centroid, ddcc_gm, mirror, quad
from dogmid.layout.tech import LAYERS

SPECS = Path(__file__).resolve().parent.parent / "specs"


@pytest.fixture(scope="module")
def top():
    library = ddcc_gm.draw(sizes.load(SPECS / "ddcc_gm.toml"))
    return library.top_level()[0]


def test_every_port_has_one_label_inside_its_pin(top):
    cell = sizes.load(SPECS / "ddcc_gm.toml")
    labels = [label.text for label in top.labels]
    assert sorted(labels) == sorted(cell.ports)
    for label in top.labels:
        metal = next(name[:-len("_label")] for name, pair in LAYERS.items()
                     if name.endswith("_label") and pair == (label.layer, label.texttype))
        pins = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == LAYERS[f"{metal}_pin"]]
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in pins), label.text


def test_blocks_do_not_overlap(top):
    boxes = {reference.cell.name: reference.bounding_box() for reference in top.references}
    names = sorted(boxes)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            (a0, a1), (b0, b1) = boxes[first], boxes[second]
            apart = a1[0] <= b0[0] or b1[0] <= a0[0] or a1[1] <= b0[1] or b1[1] <= a0[1]
            assert apart, (first, second)


@pytest.mark.parametrize("block", ["sinks", "quad"])
def test_drawn_rows_are_common_centroid_with_end_dummies(block):
    cell = sizes.load(SPECS / "ddcc_gm.toml")
    if block == "sinks":
        rows = mirror.sink_array(gdstk.Cell(block), cell.sinks, cell.sink_rows, cell.sink_dummies).rows
        assert all(row[0] == row[-1] == centroid.DUMMY for row in rows)
        names = [device.name for device in cell.sinks]
    else:
        rows = quad.quad(gdstk.Cell(block), cell.quad, cell.quad_dummies).rows
        names = [device.name for device in cell.quad]
    middle = centroid.centre(rows)
    for name in names:
        assert centroid.centroid(rows, name) == pytest.approx(middle), name
