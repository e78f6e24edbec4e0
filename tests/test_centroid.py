import pytest

from dogmid.layout import centroid

SINKS = ["MB1", "MB2", "MB3", "MB4"]


def moments(rows, name):
    spots = [(row, column) for row, units in enumerate(rows) for column, unit in enumerate(units) if unit == name]
    width = len(rows[0])
    return {
        "count": len(spots),
        "row": sum(row for row, _ in spots),
        "column": sum(column for _, column in spots),
        "row2": sum(row * row for row, _ in spots),
        "column2": sum(column * column for _, column in spots),
        "ends": sum(1 for _, column in spots if column in (0, width - 1)),
    }


@pytest.mark.parametrize("units,rows", [(4, 8), (4, 4), (4, 2)])
def test_every_sink_shares_centroid_spread_and_row_ends(units, rows):
    placed = centroid.pattern(SINKS, units, rows)
    assert len(placed) == rows
    first = moments(placed, SINKS[0])
    assert first["count"] == units
    for name in SINKS[1:]:
        assert moments(placed, name) == first
    for name in SINKS:
        assert centroid.centroid(placed, name) == pytest.approx(centroid.centre(placed))


def test_built_order_of_eight_rows():
    placed = centroid.pattern(SINKS, 4, 8)
    assert placed == [["MB1", "MB2"], ["MB3", "MB4"], ["MB3", "MB4"], ["MB1", "MB2"],
                      ["MB4", "MB3"], ["MB2", "MB1"], ["MB2", "MB1"], ["MB4", "MB3"]]


def test_four_rows_of_four_is_a_latin_square():
    placed = centroid.pattern(SINKS, 4, 4)
    assert all(sorted(row) == SINKS for row in placed)
    assert all(sorted(column) == SINKS for column in zip(*placed))


def test_a_swapped_unit_breaks_the_moments():
    placed = centroid.pattern(SINKS, 4, 8)
    placed[0][0], placed[1][0] = placed[1][0], placed[0][0]
    assert moments(placed, "MB1") != moments(placed, "MB2")


@pytest.mark.parametrize("units,rows", [(3, 2), (4, 3), (4, 0), (0, 2), (1, 4), (2, 2), (2, 4)])
def test_counts_that_cannot_share_fail(units, rows):
    with pytest.raises(centroid.PatternError):
        centroid.pattern(SINKS, units, rows)


def test_search_gives_up_after_its_count():
    with pytest.raises(centroid.PatternError, match="200000 tries"):
        centroid.pattern(SINKS, 8, 2)


def test_no_devices_fail():
    with pytest.raises(centroid.PatternError):
        centroid.pattern([], 4, 2)


@pytest.mark.parametrize("segments", [4, 8, 10, 16, 20])
def test_interleaved_resistors_share_centroid_moment_and_spread(segments):
    order = centroid.interleave(["RA", "RB"], segments)
    middle = (2 * segments - 1) / 2
    spots = {name: [index for index, item in enumerate(order) if item == name] for name in ("RA", "RB")}
    assert len(spots["RA"]) == len(spots["RB"]) == segments
    for measure in (lambda x: x - middle, lambda x: (x - middle) ** 2, lambda x: abs(x - middle)):
        assert sum(map(measure, spots["RA"])) == pytest.approx(sum(map(measure, spots["RB"])))
    assert not any(a == b == c for a, b, c in zip(order, order[1:], order[2:]))


@pytest.mark.parametrize("segments, built", [(10, "ABABABBABBAABAABABAB"), (16, "AABABBABBABBABAABBABAABAABAABABB")])
def test_built_resistor_order(segments, built):
    assert "".join(centroid.interleave(["A", "B"], segments)) == built


def test_interleave_honours_the_wiring_rule():
    first = centroid.interleave(["A", "B"], 8)
    second = centroid.interleave(["A", "B"], 8, lambda order: order != first)
    assert second != first
    assert "".join(second) == "ABBAABBABAABBAAB"


def test_interleave_without_an_order_fails():
    with pytest.raises(centroid.PatternError):
        centroid.interleave(["A", "B"], 6)
    with pytest.raises(centroid.PatternError):
        centroid.interleave(["A", "B"], 10, lambda order: False)
    with pytest.raises(centroid.PatternError):
        centroid.interleave(["A", "B", "C"], 4)


def test_quad_islands_meet_at_the_centre():
    placed = centroid.islands(["M1", "M2", "M3", "M4"])
    for name in ["M1", "M2", "M3", "M4"]:
        assert centroid.centroid(placed, name) == pytest.approx(centroid.centre(placed))


def test_a_device_that_is_not_placed_fails():
    with pytest.raises(centroid.PatternError):
        centroid.centroid(centroid.pattern(SINKS, 4, 2), "M9")
