from pathlib import Path

import pytest

from dogmid import inputs, lut, predict, size

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"


def changed(tmp_path, line, replacement):
    """A copy of the committed limits with the first line that reads line replaced.

    We build each garbled file here from the committed one, so that it differs from the locked file in one line."""
    lines = LIMITS.read_text().splitlines()
    lines[lines.index(line)] = replacement
    path = tmp_path / "ddcc.limits.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# The tt corner holds the first vdd, temp and params lines, the ss corner the first res and cap lines.
VDD, TEMP, PARAMS, PROCESS = "vdd = 1.8", "temp = 27", "params = {vref = 1.1}", 'process = "tt"'

GARBLED = {
    "vdd negative": (VDD, "vdd = -1.8", "tt", "vdd"),
    "vdd zero": (VDD, "vdd = 0", "tt", "vdd"),
    "vdd of a megavolt": (VDD, "vdd = 1e6", "tt", "vdd"),
    "vdd nan": (VDD, "vdd = nan", "tt", "vdd"),
    "vdd infinite": (VDD, "vdd = inf", "tt", "vdd"),
    "vdd in quotes": (VDD, 'vdd = "1.8"', "tt", "vdd"),
    "vdd true": (VDD, "vdd = true", "tt", "vdd"),
    "vdd missing": (VDD, "", "tt", "vdd"),
    "temp below absolute zero": (TEMP, "temp = -300", "tt", "temp"),
    "temp nan": (TEMP, "temp = nan", "tt", "temp"),
    "temp minus infinity": (TEMP, "temp = -inf", "tt", "temp"),
    "process unknown": (PROCESS, 'process = "typical"', "tt", "process"),
    "process in capitals": (PROCESS, 'process = "TT"', "tt", "process"),
    "process missing": (PROCESS, "", "tt", "process"),
    "res nominal": ('res = "high"', 'res = "nominal"', "ss", "res"),
    "cap as a number": ('cap = "high"', "cap = 1", "ss", "cap"),
    "params none": (PARAMS, 'params = "none"', "tt", "params"),
    "params a list": (PARAMS, "params = [1.1]", "tt", "params"),
    "vref nan": (PARAMS, "params = {vref = nan}", "tt", "vref"),
    "vref minus infinity": (PARAMS, "params = {vref = -inf}", "tt", "vref"),
    "vref in quotes": (PARAMS, 'params = {vref = "1.1"}', "tt", "vref"),
    "vref negative": (PARAMS, "params = {vref = -1.1}", "tt", "vref"),
    "vref above vdd": (PARAMS, "params = {vref = 2.5}", "tt", "vref"),
    "other param in words": (PARAMS, 'params = {vref = 1.1, gain = "high"}', "tt", "gain"),
}


@pytest.mark.parametrize("line, replacement, corner, key", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_corner_stops_with_one_error(tmp_path, line, replacement, corner, key):
    path = changed(tmp_path, line, replacement)
    with pytest.raises(inputs.InputError) as stopped:
        inputs.locked_limits(path)
    message = str(stopped.value)
    assert "\n" not in message and message.startswith(f"{path}: the locked corner {corner}") and key in message, message


# EDGES
# Each bound with a case just inside and one just past it, at the tt corner, where vref is 1.1 V and vdd 1.8 V.
EDGES = [
    (VDD, "vdd = 1.2", True), (VDD, "vdd = 1.21", True), (VDD, "vdd = 1.19", False),
    (VDD, "vdd = 2.0", True), (VDD, "vdd = 1.99", True), (VDD, "vdd = 2.01", False),
    (TEMP, "temp = -55", True), (TEMP, "temp = -54", True), (TEMP, "temp = -56", False),
    (TEMP, "temp = 150", True), (TEMP, "temp = 149", True), (TEMP, "temp = 151", False),
    (PARAMS, "params = {vref = 0.001}", True), (PARAMS, "params = {vref = 0}", False),
    (PARAMS, "params = {vref = -0.001}", False),
    (PARAMS, "params = {vref = 1.799}", True), (PARAMS, "params = {vref = 1.8}", False),
    (PARAMS, "params = {vref = 1.801}", False),
    (PROCESS, 'process = "sf"', True), (PROCESS, 'process = "fs"', True),
    ('res = "high"', 'res = "low"', True), (PARAMS, "params = {}", True), (PARAMS, "", True),
]


@pytest.mark.parametrize("line, replacement, accepted", EDGES, ids=[edge[1] or f"no {edge[0]}" for edge in EDGES])
def test_bounds_accept_inside_and_refuse_past(tmp_path, line, replacement, accepted):
    path = changed(tmp_path, line, replacement)
    if accepted:
        corners, _ = inputs.locked_limits(path)
        assert list(corners) == ["tt", "ss", "ff"]
    else:
        with pytest.raises(inputs.InputError, match="the locked corner tt"):
            inputs.locked_limits(path)


def test_vref_bound_follows_the_corner_vdd(tmp_path):
    # The ss corner runs at 1.62 V, so a vref of 1.7 V that tt would hold lies above it.
    path = changed(tmp_path, "vdd = 1.62", "vdd = 1.65")
    path.write_text(path.read_text().replace("vref = 1.1", "vref = 1.7"))
    with pytest.raises(inputs.InputError, match="the locked corner ss's vref 1.7 V is not between 0 V and its vdd 1.65 V"):
        inputs.locked_limits(path)


# THE COMMITTED FILE
def test_committed_limits_pass():
    corners, rows = inputs.locked_limits(LIMITS)
    assert {name: (corner["process"], corner["vdd"], corner["temp"]) for name, corner in corners.items()} == {
        "tt": ("tt", 1.8, 27), "ss": ("ss", 1.62, 125), "ff": ("ff", 1.98, -40)}
    assert all(corner["params"]["vref"] == 1.1 for corner in corners.values())
    assert "offset" in rows


@pytest.mark.parametrize("content, message", [
    (None, "no such locked limits file"),
    ("folder", "a folder, not a locked limits file"),
    (bytes(range(256)), "not a text file, so not a locked limits file"),
    ("[[corner]\nname = ", "not readable TOML"),
], ids=["missing", "folder", "binary", "garbled"])
def test_missing_or_unreadable_file_stops(tmp_path, put, content, message):
    path = put(tmp_path / "ddcc.limits.toml", content)
    with pytest.raises(inputs.InputError, match=message) as stopped:
        inputs.locked_limits(path)
    assert str(stopped.value).startswith(str(path))


# CALLERS
def test_lut_size_and_predict_stop_alike(tmp_path):
    path = changed(tmp_path, VDD, "vdd = -1.8")
    expected = f"{path}: the locked corner tt's vdd -1.8 V is outside 1.2 to 2 V, the supplies of the kit's 1.8 V devices"
    with pytest.raises(lut.LutError) as failed:
        lut.locked_corners(path)
    with pytest.raises(size.SpecError) as stopped:
        size.locked(path)
    with pytest.raises(predict.PredictionError) as refused:
        predict.check_inputs(ROOT / "cells" / "ddcc.spice", ROOT / "cells" / "ddcc_gm.spice", {"devices": {}}, path)
    assert str(failed.value) == str(stopped.value) == str(refused.value) == expected
