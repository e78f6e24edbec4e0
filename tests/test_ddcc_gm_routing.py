import pytest

from dogmid.cells import ddcc_gm


def line(x):
    return (x - 0.2, 0.0, x + 0.2, 5.0)


def test_pin_places_skip_the_quad_lines():
    slots = ddcc_gm._free_slots(3, 0.0, 20.0, [line(0.5), line(3.0)])
    assert slots == pytest.approx([1.25, 3.75, 5.35])
    assert all(abs(slot - x) >= ddcc_gm.LINE_CLEAR for slot in slots for x in (0.5, 3.0))


def test_pins_that_do_not_fit_stop():
    with pytest.raises(ValueError, match="3 pins do not fit"):
        ddcc_gm._free_slots(3, 0.0, 3.0, [line(1.0)])


@pytest.mark.parametrize("stub_level,line_level,clash", [(0, 3, False), (3, 0, True), (1, 1, True)])
def test_a_stub_clashes_only_when_it_rises_past_a_falling_line(stub_level, line_level, clash):
    bus_y = {"S1": 10.0 + 0.8 * stub_level, "S2": 10.0 + 0.8 * line_level}
    if stub_level == line_level:
        bus_y["S2"] = bus_y["S1"]
    lines, stubs = [("S2", line(5.0))], [("S1", line(5.3))]
    assert ddcc_gm._clash(lines, stubs, bus_y) is clash
    assert ddcc_gm._clash(lines, [("S1", line(6.0))], bus_y) is False
