import pytest

from dogmid import lut
from dogmid.layout.rules import DRAWN, RESISTORS, RULES, finger_width_error, length_error, segment_length_error
from dogmid.layout.tech import GRID


@pytest.mark.parametrize("w", [0.42, 5.0, DRAWN["finger_width_max"]])
def test_finger_width_inside_its_edges(w):
    assert finger_width_error(w) is None


@pytest.mark.parametrize("w", [0.41, DRAWN["finger_width_max"] + GRID, 5.003])
def test_finger_width_past_its_edges_or_off_grid(w):
    assert finger_width_error(w) is not None


@pytest.mark.parametrize("l", [0.15, 1.0, DRAWN["length_max"]])
def test_length_inside_its_edges(l):
    assert length_error(l) is None


@pytest.mark.parametrize("l", [0.14, DRAWN["length_max"] + GRID, 1.003])
def test_length_past_its_edges_or_off_grid(l):
    assert length_error(l) is not None


def test_longest_gate_is_the_top_of_the_tables():
    assert DRAWN["length_max"] == max(lut.LENGTHS) == 20.0


@pytest.mark.parametrize("squares, segments, width", [(80, 8, 2.85), (80, 10, 2.85), (480, 16, 0.69)])
def test_squares_that_split_on_the_grid(squares, segments, width):
    assert segment_length_error(squares, segments, width) is None


@pytest.mark.parametrize("squares, segments, width", [(81, 8, 2.85), (481, 16, 0.69), (484, 16, 0.69)])
def test_squares_that_do_not_split_on_the_grid(squares, segments, width):
    assert f"{squares} squares" in segment_length_error(squares, segments, width)


def test_resistor_widths_are_the_kits_device_widths():
    # The kit's Magic device rules accept 0.35, 0.69, 1.41, 2.85 and 5.73 um bodies.
    assert {width for width, _ in RESISTORS.values()} <= {0.35, 0.69, 1.41, 2.85, 5.73}
    assert {name: implant for name, (_, implant) in RESISTORS.items()} == {
        "res_high_po_0p69": "rpm", "res_xhigh_po_2p85": "urpm"}


def test_least_ring_width_holds_a_contact_row():
    # The ring's tap holds a licon row and its met1 an mcon row across the band.
    licon = RULES["licon.1"] + 2 * RULES["licon.5a"]
    mcon = RULES["ct.1"] + 2 * RULES["m1.4"]
    assert DRAWN["ring_width_min"] == pytest.approx(max(licon, mcon)) == pytest.approx(0.25)
