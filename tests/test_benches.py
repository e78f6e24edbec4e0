import re
import shutil
import subprocess
import sys

import pytest

import bench_run
from bench_run import BENCHES, CELLS, NUMBER, ROOT, values

VREF = 1.1
FAULTS = ROOT / "tests" / "faults"
POINT = re.compile(rf"(?m)^point (\S+) x ({NUMBER}) mxn ({NUMBER}) mzn ({NUMBER})\s*$")
ZPOINT = re.compile(rf"(?m)^point (\S+) (\S+) x ({NUMBER}) z ({NUMBER}) mxn ({NUMBER}) mzn ({NUMBER})\s*$")
TPOINT = re.compile(rf"(?m)^point (\S+) (\S+) x ({NUMBER}) iz_na ({NUMBER})\s*$")
FORCED = {"-20u": -20e-6, "0": 0.0, "20u": 20e-6, "-1u": -1e-6, "1u": 1e-6, "-2u": -2e-6, "2u": 2e-6,
          "-5u": -5e-6, "5u": 5e-6, "-10u": -10e-6, "10u": 10e-6}


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Each deck of the block run once at tt."""
    return {bench: bench_run.run_deck(tmp_path_factory.mktemp(bench), bench)
            for bench in ("xres", "zres", "tracking", "bw", "thd", "ring")}


# X RESISTANCE
def test_xres_points_differ_by_twenty_microamps(logs):
    points = POINT.findall(logs["xres"])
    assert [point[0] for point in points] == ["-20u", "0", "20u"]
    for column in (2, 3):
        currents = [float(point[column]) for point in points]
        assert currents[1] - currents[0] == pytest.approx(20.0, rel=0.01)
        assert currents[2] - currents[1] == pytest.approx(20.0, rel=0.01)
    assert all(abs(float(point[1]) - VREF) < 1e-3 for point in points)


def test_xres_is_highest_where_x_sources_current(logs):
    resistances = values(logs["xres"], "rx_ohm")
    assert len(resistances) == 3
    assert resistances[0] > resistances[1] > resistances[2] > 0
    assert values(logs["xres"], "restarts") == [0]


# Z RESISTANCE
def test_zres_holds_x_and_sets_z_at_each_of_nine_points(logs):
    points = ZPOINT.findall(logs["zres"])
    assert [(point[0], point[1]) for point in points] == [(forced, level) for forced in ("-20u", "0", "20u")
                                                          for level in ("-0.15", "0", "0.15")]
    for forced, level, x, z, *_ in points:
        assert abs(float(x) - VREF) < 1e-3
        assert float(z) == pytest.approx(VREF + float(level), abs=1e-6)
    assert len(values(logs["zres"], "rz_mohm")) == 9


def test_zres_step_agrees_with_a_small_signal_run(logs, tmp_path):
    deck = (BENCHES / "zres.sp").read_text()
    deck = deck.replace("vzm zset z 0\n", "vzm zset z 0 ac 1\n")
    deck = deck[:deck.index(".control")] + "\n".join([
        ".control", ".include ddcc_nodes.ctl", "set restarts = 0", "set hold = ( ix=0 vstep=0 )",
        ".include operating_point.ctl", "ac lin 1 1 1", "let resistance = 1/abs(i(vzm))/1e6",
        'echo "small_mohm = $&resistance"', ".endc", ".end", ""])
    small = values(bench_run.run_deck(tmp_path, "zres", deck=deck), "small_mohm")
    assert len(small) == 1
    step = values(logs["zres"], "rz_mohm")[4]
    assert step == pytest.approx(small[0], rel=0.05)


# TRACKING
def test_tracking_error_is_the_printed_z_current_over_the_forced_one(logs):
    points = TPOINT.findall(logs["tracking"])
    assert len(points) == 33
    errors = iter(values(logs["tracking"], "error_pct"))
    offsets = iter(values(logs["tracking"], "offset_na"))
    for move, forced, x, current in points:
        assert abs(float(x) - VREF - float(move)) < 2e-3
        if FORCED[forced] == 0:
            assert next(offsets) == pytest.approx(float(current), abs=1e-3)
            continue
        ratio = float(current) * 1e-9 / FORCED[forced]
        assert ratio > 0
        # The printed current has six digits, so at 20 uA it carries 1e-3 % of the error.
        assert next(errors) == pytest.approx(abs(ratio - 1) * 100, rel=1e-3, abs=2e-3)
    assert next(errors, None) is None and next(offsets, None) is None


# BANDWIDTH
def test_bw_gives_one_edge_for_each_input(logs):
    edges = values(logs["bw"], "f3db_mhz")
    assert len(edges) == 3
    assert all(1 < edge < 100 for edge in edges)


# DISTORTION
def test_thd_agrees_with_ngspice_fourier_of_the_same_waveform(logs):
    transform = values(logs["thd"], "thd_pct")
    fourier = [float(value) for value in re.findall(rf"THD: ({NUMBER}) %", logs["thd"])]
    assert len(transform) == 1 and len(fourier) == 1
    assert transform[0] == pytest.approx(fourier[0], rel=0.2)


# STABILITY
def test_stability_command_fails_without_signoff_settings(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "stability.py")], cwd=tmp_path, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 2 and "SIGNOFF_DIR is not set" in done.stderr


def stability_on(tmp_path, old, new):
    """The stability command on the committed block with one line changed."""
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / "ddcc_gm.spice", cells / "ddcc_gm.spice")
    text = (CELLS / "ddcc.spice").read_text()
    assert text.count(old) == 1
    (cells / "ddcc.spice").write_text(text.replace(old, new))
    return bench_run.run_stability(tmp_path / "run", cells=cells)


def test_stability_command_fails_on_a_block_it_cannot_cut(tmp_path):
    status, output = stability_on(tmp_path, "Xgm Y1 Y2 Y3 X P N", "Xgain Y1 Y2 Y3 X P N")
    assert status == 2 and "does not hold the lines" in output
    assert not (tmp_path / "run" / "ddcc_cut.spice").exists()


def test_stability_command_fails_on_a_broken_block(tmp_path):
    status, output = stability_on(tmp_path, "XCC CC X sky130_fd_pr__cap_mim_m3_1", "XCC CC X no_such_model")
    assert status != 0 and "ngspice failed" in output


def test_stability_command_refuses_a_garbled_bias_scale(tmp_path):
    status, output = bench_run.run_stability(tmp_path, scale="0,8")
    assert status == 2 and "cannot set ibias_scale" in output


def test_stability_command_takes_the_bias_scale(tmp_path):
    status, output = bench_run.run_stability(tmp_path / "scaled", scale="0.8")
    assert status == 0, output
    assert ".param ibias_scale=0.8\n" in (tmp_path / "scaled" / "stability.sp").read_text()
    # Every bias current moves with IBIAS, so the loop's figures must move too.
    nominal = bench_run.run_stability(tmp_path / "nominal")[1]
    moved = [abs(a / b - 1) for name in ("unity_mhz", "phase_margin_deg")
             for a, b in zip(values(output, name), values(nominal, name))]
    assert len(moved) == 6 and max(moved) > 0.01


def test_stability_prints_a_margin_and_unity_gain_at_each_point(tmp_path):
    status, output = bench_run.run_stability(tmp_path)
    assert status == 0, output
    margins, unity = values(output, "phase_margin_deg"), values(output, "unity_mhz")
    assert len(margins) == len(unity) == 3
    assert all(0 < margin < 90 for margin in margins) and all(0.5 < one < 50 for one in unity)
    assert (tmp_path / "ddcc_cut.spice").read_text().count(" XF P N ") == 1


# PLANTED FAULTS
def patched(tmp_path, name):
    """cells/ddcc.spice after one patch of tests/faults, applied to a copy as signoff applies it."""
    (tmp_path / "cells").mkdir()
    shutil.copy(CELLS / "ddcc.spice", tmp_path / "cells" / "ddcc.spice")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (tmp_path / "cells" / "ddcc.spice").read_text()


@pytest.mark.parametrize("name", ["halve_x_follower", "starve_z_rgc", "drop_output_miller"])
def test_fault_patch_says_it_is_deliberate(name):
    assert "Deliberate test bug" in (FAULTS / f"{name}.patch").read_text().split("\n")[0]


def test_halve_x_follower_takes_out_half_of_mxp(tmp_path):
    fingers = len(re.findall(r"(?m)^XMXP_\d+ ", (CELLS / "ddcc.spice").read_text()))
    assert len(re.findall(r"(?m)^XMXP_\d+ XP VBX VDD VDD ", patched(tmp_path, "halve_x_follower"))) * 2 == fingers


def test_starve_z_rgc_turns_the_amplifier_bias_off(tmp_path):
    text = patched(tmp_path, "starve_z_rgc")
    assert re.findall(r"(?m)^XMZL_\d+_1 \S+ (\S+) ", text) == ["VDD", "VDD"]
    assert re.findall(r"(?m)^XMZL_\d+_1 \S+ (\S+) ", (CELLS / "ddcc.spice").read_text()) == ["VBX", "VBX"]


# RINGING
def test_ring_settles_on_the_committed_block(logs):
    assert values(logs["ring"], "ring_uv")[0] < 100


def test_ring_catches_the_inner_loop_without_cm(tmp_path):
    text = patched(tmp_path, "drop_output_miller")
    assert "XCM " in (CELLS / "ddcc.spice").read_text() and "XCM " not in text
    shutil.copy(CELLS / "ddcc_gm.spice", tmp_path / "cells" / "ddcc_gm.spice")
    log = bench_run.run_deck(tmp_path / "run", "ring", cells=tmp_path / "cells")
    assert values(log, "ring_uv")[0] > 1e5
