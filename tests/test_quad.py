import gdstk
import pytest

from dogmid import sizes
from dogmid.layout import mirror, mos, quad, route
from test_layout_primitives import boxes


def device(l=1.0, w=5.0):
    return sizes.Mos("M1", "nfet_01v8", w, l, 16, "P", "Y1", "S1", "S1")


def test_gate_lines_need_six_fingers_of_one_micron():
    assert "too short for both rows' gate lines" in quad.line_error(device(), 5, 1)
    assert quad.line_error(device(), 6, 1) is None


def test_shorter_fingers_need_more_of_them():
    assert quad.line_error(device(l=0.5), 8, 1) is not None
    assert quad.line_error(device(l=0.5), 9, 1) is None


@pytest.mark.parametrize("box,expected", [((0.0, 0.0, 5.0, 3.0), 6 * quad.LINE_PITCH), ((0.0, 0.0, 9.0, 3.0), 9.0)])
def test_island_room_takes_the_wider_of_devices_and_lines(box, expected):
    assert quad.island_clear(box) == (pytest.approx(expected), 3.0)


def test_quad_refuses_an_island_too_narrow_for_its_lines():
    small = sizes.Mos("M1", "nfet_01v8", 5.0, 1.0, 4, "P", "Y1", "S1", "S1")
    with pytest.raises(ValueError, match="too short"):
        quad.quad(gdstk.Cell("q"), [small], 1)


def test_islands_take_the_room_of_the_widest_device_wherever_it_stands():
    devices = [sizes.Mos(f"M{index}", "nfet_01v8", 5.5 if index == 3 else 5.0, 1.0, 16, "P", f"Y{index}", f"S{index}", f"S{index}")
               for index in range(1, 5)]
    cell = gdstk.Cell("q")
    drawn = quad.quad(cell, devices, 1)
    assert sorted({round(route.height(box), 4) for box in boxes(cell, "diff")}) == [5.0, 5.5]
    for box in boxes(cell, "diff") + boxes(cell, "poly"):
        assert any(clear[0] <= box[0] and box[2] <= clear[2] and clear[1] <= box[1] and box[3] <= clear[3]
                   for clear in (island.clear for island in drawn.well.islands)), box


# TIED ROW


def test_tied_row_puts_both_dummies_on_the_device_diffusion():
    cell = gdstk.Cell("row")
    main, outer, bar = mos.tied_row(cell, 5.0, 20.0, 4, 1.0, pattern="SDSDS")
    merged = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes(cell, "diff")], [], "or")
    assert len(merged) == 1
    (x0, y0), (x1, y1) = merged[0].bounding_box()
    assert x0 < main.diff[0] and x1 > main.diff[2]
    widths = sorted(round(route.width(b), 3) for b in boxes(cell, "poly") if b[1] < main.diff[1])
    assert widths == [1.0, 1.0, 20.0, 20.0, 20.0, 20.0]
    assert len(outer) == 2 and outer[0][2] < main.diff[0] and outer[1][0] > main.diff[2]


def test_tied_row_bar_leaves_room_for_a_tap():
    main, _, bar = mos.tied_row(gdstk.Cell("row"), 5.0, 20.0, 4, 1.0)
    assert main.diff[1] - bar[3] >= 0.27 - 1e-9


def test_tied_dummy_gates_reach_the_outer_stripes():
    cell = gdstk.Cell("row")
    main, outer, _ = mos.tied_row(cell, 5.0, 20.0, 4, 1.0)
    merged = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in boxes(cell, "met1")], [], "or")
    gate_contacts = [c for c in boxes(cell, "licon") if c[1] > main.diff[3]]
    for stripe in outer:
        (shape,) = [p for p in merged if gdstk.inside([route.center(stripe)], p)[0]]
        assert any(gdstk.inside([route.center(c)], shape)[0] for c in gate_contacts)
        assert not gdstk.inside([route.center(main.gate)], shape)[0]


@pytest.mark.parametrize("dummy_l,refused", [(0.33, False), (0.325, True)])
def test_tied_dummy_needs_room_for_its_contact(dummy_l, refused):
    if refused:
        with pytest.raises(ValueError, match="too short"):
            mos.tied_row(gdstk.Cell("row"), 5.0, 20.0, 4, dummy_l)
    else:
        mos.tied_row(gdstk.Cell("row"), 5.0, 20.0, 4, dummy_l)


# SINK ARRAY LIMITS


def sinks(w=5.0, fingers=8, sizes_of_last=None):
    devices = [sizes.Mos(f"MB{index}", "nfet_01v8", w, 20.0, fingers, f"S{index}", "VBN", "VSS", "VSS") for index in range(1, 5)]
    if sizes_of_last:
        devices[-1] = sizes.Mos("MB4", "nfet_01v8", *sizes_of_last, "S4", "VBN", "VSS", "VSS")
    return devices


@pytest.mark.parametrize("w,refused", [(2.3, False), (2.295, True)])
def test_four_drain_tracks_need_their_width(w, refused):
    error = mirror.array_error(sinks(w=w), 8)
    assert ("drain tracks need w of 2.3 um" in error) if refused else error is None


def test_sink_array_refuses_what_it_cannot_draw():
    assert "fingers do not pair" in mirror.array_error(sinks(fingers=7), 8)
    assert "one size" in mirror.array_error(sinks(sizes_of_last=(5.0, 10.0, 8)), 8)
    assert "do not fill 3 equal rows" in mirror.array_error(sinks(), 3)
    with pytest.raises(ValueError, match="do not fill 3 equal rows"):
        mirror.sink_array(gdstk.Cell("sinks"), sinks(), 3, 1.0)
