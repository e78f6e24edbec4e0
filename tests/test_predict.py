import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dogmid import predict, size

ROOT = Path(__file__).resolve().parents[1]


def record(current=10e-6, gm=100e-6, unity=3e6, stack=1):
    return {"devices": {"MA": {"name": "MA", "model": "nfet_01v8", "fingers": 2, "stack": stack, "current": current,
                               "prediction": {"gm": gm}}},
            "loop": {"unity_tt": unity}}


def measured(current=10e-6, gm=100e-6, unity=3e6):
    return {"MA": {"current": current, "gm": gm}, "loop": {"vx": 1.1, "unity_gain": unity, "phase_margin": 60.0}}


def agrees(rows, figure):
    return next(row for row in rows if row[0] == figure)[4]


# COMPARISON
@pytest.mark.parametrize("factor", [1.24, 1 / 1.24])
def test_current_inside_tolerance_agrees(factor):
    assert agrees(predict.compare(record(), measured(current=10e-6 * factor)), "MA current")


@pytest.mark.parametrize("factor", [1.26, 1 / 1.26])
def test_current_past_tolerance_disagrees(factor):
    assert not agrees(predict.compare(record(), measured(current=10e-6 * factor)), "MA current")


@pytest.mark.parametrize("factor, expected", [(1.29, True), (1.31, False), (1 / 1.29, True), (1 / 1.31, False)])
def test_gm_tolerance_both_ways(factor, expected):
    assert agrees(predict.compare(record(), measured(gm=100e-6 * factor)), "MA gm") is expected


@pytest.mark.parametrize("factor, expected", [(1.34, True), (1.36, False), (1 / 1.34, True), (1 / 1.36, False)])
def test_unity_gain_tolerance_both_ways(factor, expected):
    assert agrees(predict.compare(record(), measured(unity=3e6 * factor)), "unity-gain frequency") is expected


def test_factor_of_two_and_wrong_sign_disagree():
    rows = predict.compare(record(), measured(current=20e-6, gm=-100e-6, unity=1.5e6))
    assert [row[4] for row in rows] == [False, False, False]


@pytest.mark.parametrize("first, second", [(1.2, 1.1), (1.1, 1.2)])
def test_worst_ratio_comes_first_in_both_orders(first, second):
    rows = predict.compare(record(), measured(current=10e-6 * first, gm=100e-6 * second))
    assert rows[0][0] == ("MA current" if first > second else "MA gm")
    assert rows[0][3] == pytest.approx(max(first, second))


def test_missing_measurement_fails():
    with pytest.raises(predict.PredictionError, match="no measurement of MA"):
        predict.compare(record(), {"loop": measured()["loop"]})


# STACKS
def test_stack_gm_matches_hand_calculation():
    # Two levels, drain end first: v1 = (10 - 20)/(10 + 1 + 2 + 3) = -0.625, i = 20 + 3 v1 = 18.125.
    levels = [{"gm": 10, "gds": 1, "gmbs": 2}, {"gm": 20, "gds": 3, "gmbs": 0}]
    assert predict.stack_gm(levels) == pytest.approx(18.125)
    # Swapped: v1 = (20 - 10)/(20 + 3 + 0 + 1) = 0.41667, i = 10 + 1 v1 = 10.41667.
    assert predict.stack_gm(levels[::-1]) == pytest.approx(10.416667)


def test_stack_of_one_is_its_own_gm():
    assert predict.stack_gm([{"gm": 7.0, "gds": 1.0, "gmbs": 1.0}]) == 7.0


# INPUTS
def test_parse_reads_levels_and_loop():
    log = "MA 1 id = 5e-06\nMA 1 gm = 5E-05\nMA 1 gds = 1e-07\nMA 1 gmbs = 1e-05\nvx = 1.1\nunity = 3e6\nlag = -120\n"
    result = predict.parse(log, record())
    assert result["MA"] == {"current": pytest.approx(10e-6), "gm": pytest.approx(100e-6)}
    assert result["loop"]["phase_margin"] == pytest.approx(60.0)


@pytest.mark.parametrize("log, missing", [
    ("MA 1 id = 5e-06\nMA 1 gm = garbled\nMA 1 gds = 1e-07\nMA 1 gmbs = 1e-05\nvx = 1.1\nunity = 3e6\nlag = -120\n",
     "operating point of MA"),
    ("MA 1 id = 5e-06\nMA 1 gm = 5e-05\nMA 1 gds = 1e-07\nMA 1 gmbs = 1e-05\nvx = 1.1\nlag = -120\n", "no unity"),
])
def test_parse_refuses_garbled_or_missing_lines(log, missing):
    with pytest.raises(predict.PredictionError, match=missing):
        predict.parse(log, record())


def test_load_refuses_missing_garbled_and_incomplete_records(tmp_path):
    with pytest.raises(predict.PredictionError, match="no prediction record"):
        predict.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{devices: [")
    with pytest.raises(predict.PredictionError, match="not a readable"):
        predict.load(garbled)
    incomplete = tmp_path / "incomplete.json"
    incomplete.write_text(json.dumps({"devices": [{"name": "MA", "model": "nfet_01v8"}], "loop": {}}))
    with pytest.raises(predict.PredictionError, match="lacks"):
        predict.load(incomplete)


def test_deck_refuses_a_netlist_without_the_gm_cell_line(tmp_path):
    netlist = tmp_path / "ddcc.spice"
    netlist.write_text(".subckt ddcc Y1 Y2 Y3 X Z IBIAS VDD VSS\n.ends ddcc\n")
    with pytest.raises(predict.PredictionError, match="does not hold the line"):
        predict.deck(netlist, ROOT / "cells" / "ddcc_gm.spice", record())


# AGAINST NGSPICE
@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("sized")
    files = size.run(ROOT / "specs" / "ddcc.toml", output=folder, report=lambda line: None)
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    data = predict.load(folder / "ddcc" / "sizes.json")
    return data, predict.measure(folder / "netlist" / "ddcc.spice", ROOT / "cells" / "ddcc_gm.spice", data,
                                 folder / "run")


def test_every_device_and_the_unity_gain_frequency_agree_with_ngspice(sized):
    data, measured = sized
    rows = predict.compare(data, measured)
    assert len(rows) == 2 * len(data["devices"]) + 1
    assert [row for row in rows if not row[4]] == []


def test_loop_holds_x_at_vref(sized):
    _, measured = sized
    assert measured["loop"]["vx"] == pytest.approx(1.1, abs=2e-3)


# PLANTED FAULT
def test_a_diode_of_twice_its_ratio_fails_the_comparison(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "size_wide_output_diode.patch")], cwd=copy,
                   check=True)
    output = tmp_path / "out"
    script = ("from pathlib import Path; from dogmid import size\n"
              f"files = size.run({str(ROOT / 'specs' / 'ddcc.toml')!r}, output={str(output)!r}, report=lambda line: None)\n"
              "for path, text in files.items():\n"
              "    path.parent.mkdir(parents=True, exist_ok=True)\n"
              "    path.write_text(text)\n")
    subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy / "src")), cwd=ROOT,
                   check=True)
    data = predict.load(output / "ddcc" / "sizes.json")
    measured = predict.measure(output / "netlist" / "ddcc.spice", ROOT / "cells" / "ddcc_gm.spice", data,
                               tmp_path / "run")
    misses = {row[0] for row in predict.compare(data, measured) if not row[4]}
    assert {"MXP current", "MZP current"} <= misses
