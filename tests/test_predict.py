import copy
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import bench_run
from dogmid import cli, loop, predict, size

ROOT = Path(__file__).resolve().parents[1]
GM_CELL = ROOT / "cells" / "ddcc_gm.spice"
NETLIST = ROOT / "cells" / "ddcc.spice"


def corner_loop(unity=3e6, margin=50.0, low=60.0, high=25.0):
    return {"unity_gain": unity, "phase_margin": margin, "resistance": {"-1": low, "1": high}}


def record(current=10e-6, gm=100e-6, stack=1, **loops):
    return {"devices": {"MA": {"name": "MA", "model": "nfet_01v8", "fingers": 2, "stack": stack, "current": current,
                               "prediction": {"gm": gm}}},
            "loop": {"tt": loops.get("tt", corner_loop()), "ss": loops.get("ss", corner_loop(2e6, 45.0, 90.0, 40.0))},
            "values": {"load": 1e-12, "resistance_current": 20e-6, "resistance_frequency": 1e5}}


def measured(current=10e-6, gm=100e-6, **loops):
    expected = record()["loop"]
    return {corner: {"MA": {"current": current, "gm": gm},
                     "loop": {"vx": 1.1, "restarts": 0, **loops.get(corner, expected[corner])}}
            for corner in ("tt", "ss")}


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


LOOP_FIGURES = [("unity_gain", "unity-gain frequency at ss"), ("phase_margin", "phase margin at ss")]


@pytest.mark.parametrize("key, figure", LOOP_FIGURES)
@pytest.mark.parametrize("factor, expected", [(1.29, True), (1.31, False), (1 / 1.29, True), (1 / 1.31, False)])
def test_loop_tolerance_both_ways(key, figure, factor, expected):
    found = copy.deepcopy(record()["loop"])
    found["ss"][key] *= factor
    assert agrees(predict.compare(record(), measured(**found)), figure) is expected


@pytest.mark.parametrize("sign, figure", [("-1", "X resistance at tt, I(X) = -20 uA"),
                                          ("1", "X resistance at tt, I(X) = +20 uA")])
@pytest.mark.parametrize("factor, expected", [(1.29, True), (1.31, False), (1 / 1.29, True), (1 / 1.31, False)])
def test_resistance_tolerance_both_ways(sign, figure, factor, expected):
    found = copy.deepcopy(record()["loop"])
    found["tt"]["resistance"][sign] *= factor
    assert agrees(predict.compare(record(), measured(**found)), figure) is expected


def test_swapped_resistance_points_disagree():
    found = copy.deepcopy(record()["loop"])
    found["ss"]["resistance"] = {"-1": 40.0, "1": 90.0}
    rows = predict.compare(record(), measured(**found))
    assert not agrees(rows, "X resistance at ss, I(X) = -20 uA")
    assert not agrees(rows, "X resistance at ss, I(X) = +20 uA")


def test_factor_of_two_and_wrong_sign_disagree():
    loops = {"tt": corner_loop(1.5e6, -50.0, 120.0, 50.0), "ss": corner_loop(4e6, -45.0, 180.0, 80.0)}
    rows = predict.compare(record(), measured(current=20e-6, gm=-100e-6, **loops))
    assert [row[4] for row in rows] == [False] * len(rows)


@pytest.mark.parametrize("first, second", [(1.2, 1.1), (1.1, 1.2)])
def test_worst_ratio_comes_first_in_both_orders(first, second):
    rows = predict.compare(record(), measured(current=10e-6 * first, gm=100e-6 * second))
    assert rows[0][0] == ("MA current" if first > second else "MA gm")
    assert rows[0][3] == pytest.approx(max(first, second))


def test_missing_measurement_fails():
    found = measured()
    del found["tt"]["MA"]
    with pytest.raises(predict.PredictionError, match="no measurement of MA"):
        predict.compare(record(), found)


# STACKS
def test_stack_gm_matches_hand_calculation():
    # Two levels, drain end first: v1 = (10 - 20)/(10 + 1 + 2 + 3) = -0.625, i = 20 + 3 v1 = 18.125.
    levels = [{"gm": 10, "gds": 1, "gmbs": 2}, {"gm": 20, "gds": 3, "gmbs": 0}]
    assert loop.stack_gm(levels) == pytest.approx(18.125)
    # Swapped: v1 = (20 - 10)/(20 + 3 + 0 + 1) = 0.41667, i = 10 + 1 v1 = 10.41667.
    assert loop.stack_gm(levels[::-1]) == pytest.approx(10.416667)


def small(levels):
    return loop.Small(gm=0, gds=0, gmb=0, cgg=0, cgd=0, cgs=0, levels=levels)


def test_stack_response_at_dc_is_the_stack_gm():
    levels = [{"gm": 10, "gds": 1, "gmb": 2, "cgs": 5, "cgd": 1}, {"gm": 20, "gds": 3, "gmb": 0, "cgs": 6, "cgd": 2}]
    transfer, drain, gate = small(levels).response(0)
    assert transfer == pytest.approx(18.125)
    assert gate == 0
    # Drain admittance by hand: v1 = 1/16 from the same node equation, i = gds (1 - v1) - (gm + gmb) v1 = 0.0625.
    assert drain == pytest.approx(1 * (1 - 1 / 16) - 12 / 16)


def test_one_level_response_by_hand():
    # One device: the drain takes gm from the gate, less the current that cgd returns, and gds plus cgd from itself.
    s = 2j * math.pi * 1e6
    transfer, drain, gate = small([{"gm": 1e-4, "gds": 1e-6, "gmb": 0, "cgs": 2e-13, "cgd": 1e-13}]).response(s)
    assert transfer == pytest.approx(1e-4 - s * 1e-13)
    assert drain == pytest.approx(1e-6 + s * 1e-13)
    assert gate == pytest.approx(s * 3e-13)


# RECORDS
def write(tmp_path, data):
    path = tmp_path / "sizes.json"
    path.write_bytes(data if isinstance(data, bytes) else json.dumps(data).encode())
    return path


def full_record(**changes):
    data = record()
    data["devices"] = list(data["devices"].values())
    for key, value in changes.items():
        data["devices"][0][key] = value
    return data


RECORDS = {
    "empty device list": ({**full_record(), "devices": []}, "lists no devices"),
    "stack as text": (full_record(stack="2"), "'stack' must be a whole number of at least 1, not '2'"),
    "stack of zero": (full_record(stack=0), "'stack' must be a whole number of at least 1, not 0"),
    "fingers as text": (full_record(fingers="2"), "'fingers' must be a whole number of at least 1, not '2'"),
    "current as text": (full_record(current="4e-05"), "'current' must be a positive finite number, not '4e-05'"),
    "negative current": (full_record(current=-4e-05), "'current' must be a positive finite number"),
    "unknown model": (full_record(model="nfet_nokit"), "unknown model nfet_nokit"),
    "device twice": ({**full_record(), "devices": full_record()["devices"] * 2}, "lists the device MA twice"),
    "no ss loop": ({**full_record(), "loop": {"tt": corner_loop()}}, "loop at ss: 'unity_gain' must be"),
    "binary": (bytes(range(256)), "not a text file, so not a prediction record"),
    "garbled": (b'{"devices": [', "is not a readable prediction record"),
}


@pytest.mark.parametrize("data, message", RECORDS.values(), ids=RECORDS.keys())
def test_load_refuses_a_bad_record(tmp_path, data, message):
    with pytest.raises(predict.PredictionError, match=message):
        predict.load(write(tmp_path, data))


def test_load_refuses_missing_and_folder(tmp_path):
    with pytest.raises(predict.PredictionError, match="no prediction record"):
        predict.load(tmp_path / "absent.json")
    with pytest.raises(predict.PredictionError, match="a folder"):
        predict.load(tmp_path)


def test_load_accepts_a_good_record(tmp_path):
    assert list(predict.load(write(tmp_path, full_record()))["devices"]) == ["MA"]


# INPUTS
LOOP_LOG = "vx = 1.1\nunity = 3e6\nlag = -120\nresistance -1 = 55\nresistance 1 = 25\nrestarts = 0\n"


def finger_log(name, level, finger, current, gm, gds=1e-07, gmbs=1e-05):
    return "".join(f"{name} {level} {finger} {quantity} = {value}\n"
                   for quantity, value in (("id", current), ("gm", gm), ("gds", gds), ("gmbs", gmbs)))


def test_parse_reads_levels_and_loop():
    log = finger_log("MA", 1, 1, "5e-06", "5E-05") + finger_log("MA", 1, 2, "5e-06", "5E-05") + LOOP_LOG
    result = predict.parse(log, record())
    assert result["MA"] == {"current": pytest.approx(10e-6), "gm": pytest.approx(100e-6)}
    assert result["loop"]["phase_margin"] == pytest.approx(60.0)
    assert result["loop"]["resistance"] == {"-1": 55, "1": 25}


def test_parse_sums_fingers_that_differ():
    # A finger that carries 4 uA beside one of 6 uA makes 10 uA, where twice the first finger would make 8 uA.
    log = finger_log("MA", 1, 1, "-4e-06", "3e-05") + finger_log("MA", 1, 2, "-6e-06", "7e-05") + LOOP_LOG
    assert predict.parse(log, record())["MA"] == {"current": pytest.approx(10e-6), "gm": pytest.approx(100e-6)}


def test_parse_sums_each_level_of_a_stack_before_its_gm():
    # The levels of test_stack_gm_matches_hand_calculation, each split unevenly over two fingers, give 18.125.
    log = (finger_log("MA", 1, 1, 2e-6, 4, 0.25, 0.5) + finger_log("MA", 1, 2, 3e-6, 6, 0.75, 1.5)
           + finger_log("MA", 2, 1, 2e-6, 8, 1, 0) + finger_log("MA", 2, 2, 3e-6, 12, 2, 0) + LOOP_LOG)
    assert predict.parse(log, record(stack=2))["MA"] == {"current": pytest.approx(5e-6), "gm": pytest.approx(18.125)}


@pytest.mark.parametrize("log, missing", [
    ("MA 1 1 id = 5e-06\nMA 1 1 gm = garbled\nMA 1 1 gds = 1e-07\nMA 1 1 gmbs = 1e-05\n"
     + finger_log("MA", 1, 2, "5e-06", "5e-05") + LOOP_LOG, "operating point of MA, level 1, finger 1"),
    (finger_log("MA", 1, 1, "5e-06", "5e-05") + LOOP_LOG, "operating point of MA, level 1, finger 2"),
    (finger_log("MA", 1, 1, "5e-06", "5e-05") + finger_log("MA", 1, 2, "5e-06", "5e-05")
     + LOOP_LOG.replace("unity = 3e6\n", ""), "no unity"),
    (finger_log("MA", 1, 1, "5e-06", "5e-05") + finger_log("MA", 1, 2, "5e-06", "5e-05")
     + LOOP_LOG.replace("resistance 1 = 25\n", ""), "no resistance 1"),
], ids=["garbled gm", "missing finger", "no unity", "no resistance"])
def test_parse_refuses_garbled_or_missing_lines(log, missing):
    with pytest.raises(predict.PredictionError, match=missing):
        predict.parse(log, record())


def test_deck_prints_every_finger_of_every_level():
    text = predict.deck("tt", [], record(stack=2))
    for level in (1, 2):
        for finger in (1, 2):
            for quantity in predict.QUANTITIES:
                assert (f'echo "MA {level} {finger} {quantity} = $&@m.xdut.xma_{level}_{finger}.msky130_fd_pr__nfet_01v8'
                        f'[{quantity}]"') in text
    assert text.count('echo "MA ') == 2 * 2 * 4


def test_cut_refuses_a_netlist_without_the_gates_of_the_transconductor():
    with pytest.raises(predict.PredictionError, match="holds no gate on net X of ddcc"):
        predict.cut(".subckt ddcc Y1 Y2 Y3 X Z IBIAS VDD VSS\n.ends ddcc\n", "ddcc.spice")


def test_cut_takes_the_width_of_m4_from_the_gm_cell():
    assert predict.transconductor_width() == pytest.approx(8 * 10.0)


def predict_files(tmp_path):
    record_path = write(tmp_path, full_record())
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)))
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt ddcc Y1 Y2 Y3 X Z IBIAS VDD VSS\n.ends ddcc\n")
    return record_path, binary, plain


@pytest.mark.parametrize("which, message", [
    ("absent", "no such netlist"), ("binary", "not a text file, so not a netlist"), ("folder", "a folder, not a netlist"),
    ("plain", "holds no gate on net X of ddcc"), ("no ngspice", "ngspice is not on PATH"),
    ("empty record", "lists no devices"), ("bad stack", "'stack' must be a whole number"),
])
def test_predict_command_stops_with_one_line_and_writes_nothing(tmp_path, capsys, monkeypatch, which, message):
    monkeypatch.chdir(ROOT)
    record_path, binary, plain = predict_files(tmp_path)
    netlist = {"absent": tmp_path / "absent.spice", "binary": binary, "folder": tmp_path, "plain": plain}.get(which,
                                                                                                               NETLIST)
    if which == "no ngspice":
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    if which == "empty record":
        record_path = write(tmp_path, {**full_record(), "devices": []})
    if which == "bad stack":
        record_path = write(tmp_path, full_record(stack="2"))
    folder = tmp_path / "run"
    code = cli.main(["predict", "--record", str(record_path), "--netlist", str(netlist), "--gm-cell", str(GM_CELL),
                     "--folder", str(folder)])
    error = capsys.readouterr().err.strip().splitlines()
    assert code == 2 and len(error) == 1 and message in error[0], error
    assert not folder.exists()


# AGAINST NGSPICE
@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("sized")
    files = size.run(ROOT / "specs" / "ddcc.toml", output=folder, report=lambda line: None)
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    shutil.copy(GM_CELL, folder / "netlist" / "ddcc_gm.spice")
    return folder, predict.load(folder / "ddcc" / "sizes.json")


@pytest.fixture(scope="module")
def sized(sizing):
    folder, data = sizing
    return data, predict.measure(folder / "netlist" / "ddcc.spice", GM_CELL, data, folder / "run",
                                 limits=ROOT / "signoff" / "ddcc.limits.toml")


@pytest.fixture(scope="module")
def benched(sizing):
    """The xres deck and the stability command of signoff/ddcc.toml on the sized netlist at tt and ss."""
    folder, _ = sizing
    found = {}
    for corner in predict.CORNERS:
        log = bench_run.run_deck(folder / "bench" / corner / "xres", "xres", corner, cells=folder / "netlist")
        status, output = bench_run.run_stability(folder / "bench" / corner / "stability", corner, cells=folder / "netlist")
        assert status == 0, output
        found[corner] = {"resistance": bench_run.values(log, "rx_ohm"),
                         "unity_gain": [value * 1e6 for value in bench_run.values(output, "unity_mhz")],
                         "phase_margin": bench_run.values(output, "phase_margin_deg")}
    return found


# FINGERS
def without(line_start):
    """The committed netlist with the one instance line that starts with line_start taken out."""
    lines = NETLIST.read_text().splitlines(keepends=True)
    found = [line for line in lines if line.startswith(line_start + " ")]
    assert len(found) == 1, line_start
    return "".join(line for line in lines if line not in found)


def test_committed_netlist_holds_every_finger_of_the_record(sizing):
    _, data = sizing
    predict.check_fingers(NETLIST.read_text(), data, NETLIST)


@pytest.mark.parametrize("line_start, message", [
    ("XMZN_2", "the finger count of MZN is 1 in the netlist and 2 in the prediction record"),
    ("XMZC_3", "the finger count of MZC is 2 in the netlist and 3 in the prediction record"),
    ("XMZD_2_3", "the finger count of MZD at level 2 is 2 in the netlist and 3 in the prediction record"),
])
def test_netlist_short_of_a_finger_stops(sizing, line_start, message):
    _, data = sizing
    with pytest.raises(predict.PredictionError, match=message):
        predict.check_fingers(without(line_start), data, NETLIST)


def test_netlist_with_a_finger_out_of_its_numbering_stops(sizing):
    _, data = sizing
    text = NETLIST.read_text().replace("XMZN_2 ", "XMZN_3 ")
    with pytest.raises(predict.PredictionError, match="the fingers of MZN are numbered 1 3, not 1 to 2"):
        predict.check_fingers(text, data, NETLIST)


def test_netlist_with_a_level_too_many_stops(sizing):
    _, data = sizing
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMXL_2_1 "))
    text = text.replace(line, line + "\n" + line.replace("XMXL_2_1", "XMXL_3_1"))
    with pytest.raises(predict.PredictionError, match="the stack of MXL is 3 high in the netlist and 2 in"):
        predict.check_fingers(text, data, NETLIST)


@pytest.mark.parametrize("line_start, device, counts", [("XMZN_2", "MZN", "1 in the netlist and 2"),
                                                        ("XMZC_3", "MZC", "2 in the netlist and 3")])
def test_predict_command_stops_on_a_missing_finger_before_any_run(tmp_path, capsys, monkeypatch, sizing, line_start,
                                                                  device, counts):
    monkeypatch.chdir(ROOT)
    folder, _ = sizing
    netlist = tmp_path / "ddcc.spice"
    netlist.write_text(without(line_start))
    run = tmp_path / "run"
    code = cli.main(["predict", "--record", str(folder / "ddcc" / "sizes.json"), "--netlist", str(netlist),
                     "--gm-cell", str(GM_CELL), "--folder", str(run)])
    error = capsys.readouterr().err.strip().splitlines()
    assert code == 2 and len(error) == 1 and f"the finger count of {device} is {counts}" in error[0], error
    assert not run.exists()


def test_every_device_and_loop_figure_agrees_with_ngspice(sized):
    data, found = sized
    rows = predict.compare(data, found)
    assert len(rows) == 2 * len(data["devices"]) + 2 * 4
    assert [row for row in rows if not row[4]] == []


def test_loop_holds_x_at_vref_without_a_restart(sized):
    _, found = sized
    for corner in ("tt", "ss"):
        assert found[corner]["loop"]["vx"] == pytest.approx(1.1, abs=2e-3)
        assert found[corner]["loop"]["restarts"] == 0


def test_loop_predictions_agree_with_the_benches(sizing, benched):
    _, data = sizing
    for corner in predict.CORNERS:
        predicted, bench = data["loop"][corner], benched[corner]
        assert len(bench["resistance"]) == len(bench["unity_gain"]) == len(bench["phase_margin"]) == 3
        # The benches force I(X) to -20, 0 and +20 uA in that order; the loop is predicted at I(X) = 0.
        pairs = [(predicted["resistance"]["-1"], bench["resistance"][0], "resistance"),
                 (predicted["resistance"]["1"], bench["resistance"][2], "resistance"),
                 (predicted["unity_gain"], bench["unity_gain"][1], "unity_gain"),
                 (predicted["phase_margin"], bench["phase_margin"][1], "phase_margin")]
        for expected, found, key in pairs:
            assert predict.ratio(found, expected) <= predict.TOLERANCE[key], (corner, key, expected, found)


def test_weak_direction_has_the_higher_resistance(sized):
    data, found = sized
    for corner in ("tt", "ss"):
        for figures in (data["loop"][corner], found[corner]["loop"]):
            assert figures["resistance"]["-1"] > 1.5 * figures["resistance"]["1"]


# PLANTED FAULT
def test_a_diode_of_twice_its_ratio_fails_the_comparison(tmp_path):
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy_root / "src")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "size_wide_output_diode.patch")], cwd=copy_root,
                   check=True)
    output = tmp_path / "out"
    script = ("from pathlib import Path; from dogmid import size\n"
              f"files = size.run({str(ROOT / 'specs' / 'ddcc.toml')!r}, output={str(output)!r}, report=lambda line: None)\n"
              "for path, text in files.items():\n"
              "    path.parent.mkdir(parents=True, exist_ok=True)\n"
              "    path.write_text(text)\n")
    subprocess.run([sys.executable, "-c", script], env=dict(os.environ, PYTHONPATH=str(copy_root / "src")), cwd=ROOT,
                   check=True)
    data = predict.load(output / "ddcc" / "sizes.json")
    found = predict.measure(output / "netlist" / "ddcc.spice", GM_CELL, data, tmp_path / "run",
                            limits=ROOT / "signoff" / "ddcc.limits.toml")
    misses = {row[0] for row in predict.compare(data, found) if not row[4]}
    assert {"MXP current", "MZP current"} <= misses
