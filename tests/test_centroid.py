import pytest

from dogmid.layout import centroid

SINKS = ["MB1", "MB2", "MB3", "MB4"]


@pytest.mark.parametrize("units,rows", [(8, 2), (4, 2), (8, 4), (2, 1), (4, 4), (6, 2)])
def test_every_sink_centroid_is_the_array_centre(units, rows):
    placed = centroid.with_dummies(centroid.pattern(SINKS, units, rows), 1)
    middle = centroid.centre(placed)
    for name in SINKS:
        assert centroid.centroid(placed, name) == pytest.approx(middle)
        assert sum(row.count(name) for row in placed) == units


def test_quad_islands_meet_at_the_centre():
    placed = centroid.islands(["M1", "M2", "M3", "M4"])
    for name in ["M1", "M2", "M3", "M4"]:
        assert centroid.centroid(placed, name) == pytest.approx(centroid.centre(placed))


def test_dummies_stand_at_both_ends_of_every_row():
    for row in centroid.with_dummies(centroid.pattern(SINKS, 8, 2), 1):
        assert row[0] == row[-1] == centroid.DUMMY
        assert centroid.DUMMY not in row[1:-1]


def test_a_swapped_unit_moves_a_centroid():
    placed = centroid.pattern(SINKS, 4, 2)
    placed[0][0], placed[0][1] = placed[0][1], placed[0][0]
    assert centroid.centroid(placed, placed[0][0]) != pytest.approx(centroid.centre(placed))


@pytest.mark.parametrize("units,rows", [(3, 1), (5, 2), (3, 3), (4, 0)])
def test_counts_without_a_palindrome_or_mirrored_pair_fail(units, rows):
    with pytest.raises(ValueError):
        centroid.pattern(SINKS, units, rows)


def test_a_device_that_is_not_placed_fails():
    with pytest.raises(ValueError):
        centroid.centroid(centroid.pattern(SINKS, 4, 2), "M9")


def test_mirrored_rows_reverse_each_other():
    placed = centroid.pattern(SINKS, 4, 4)
    assert placed[1] == placed[0][::-1]
    assert placed[3] == placed[2][::-1]
    assert placed[2] != placed[0]
