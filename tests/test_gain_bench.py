import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gain.py"
spec = importlib.util.spec_from_file_location("gain_bench", SCRIPT)
gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gain)

VREF = 1.1
# The deck's 25 points, as Y1, Y2 and Y3 less VREF.
OFFSETS = [(0, 0, 0), (-0.3, 0, 0), (-0.2, 0, 0), (-0.1, 0, 0), (0.1, 0, 0), (0.2, 0, 0), (0.3, 0, 0),
           (0, -0.3, 0), (0, -0.2, 0), (0, -0.1, 0), (0, 0.1, 0), (0, 0.2, 0), (0, 0.3, 0),
           (0, 0, -0.3), (0, 0, -0.2), (0, 0, -0.1), (0, 0, 0.1), (0, 0, 0.2), (0, 0, 0.3),
           (0.3, -0.3, -0.3), (0.2, -0.3, -0.3), (0.3, -0.2, -0.3), (-0.3, 0.3, 0.3), (-0.2, 0.3, 0.3),
           (-0.3, 0.2, 0.3)]


def log(gains=None, extra=""):
    """A run log of an ideal DDCC+, with the gain of each input scaled where asked."""
    gains = gains or {}
    lines = []
    for index, (one, two, three) in enumerate(OFFSETS):
        x = VREF + gains.get("y1", 1) * one - gains.get("y2", 1) * two + gains.get("y3", 1) * three
        lines.append(f"point {index} x {x:.9g} y1 {VREF + one:.9g} y2 {VREF + two:.9g} y3 {VREF + three:.9g}")
    return "\n".join(lines) + "\n" + extra


def test_ideal_block_has_no_error():
    worst = gain.errors(gain.points(log()))
    assert worst == pytest.approx({"y1": 0, "y2": 0, "y3": 0}, abs=1e-9)


@pytest.mark.parametrize("name", ["y1", "y2", "y3"])
def test_gain_one_percent_low_reads_one_percent_on_its_input_only(name):
    worst = gain.errors(gain.points(log({name: 0.99})))
    assert worst[name] == pytest.approx(1.0, rel=1e-6)
    assert all(value == pytest.approx(0, abs=1e-9) for other, value in worst.items() if other != name)


def test_wrong_sign_on_y2_reads_two_hundred_percent():
    assert gain.errors(gain.points(log({"y2": -1})))["y2"] == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("first, second, expected", [(4, 6, 1.0), (6, 4, 1 / 3)])
def test_worst_step_is_taken_in_either_order(first, second, expected):
    # Point 4 steps Y1 by 0.1 V and point 6 by 0.3 V: 1 mV more X is 1% on the first and 1/3% on the second.
    found = gain.points(log())
    found[first]["x"] += 0.001
    found[second]["x"] += 0.0001
    assert gain.errors(found)["y1"] == pytest.approx(expected, rel=1e-6)


def test_case_point_steps_count():
    found = gain.points(log())
    found[20]["x"] -= 0.0005
    assert gain.errors(found)["y1"] == pytest.approx(0.5, rel=1e-6)


def test_missing_point_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("point 24 "))
    with pytest.raises(gain.GainError, match="no point 24"):
        gain.points(text)


def test_garbled_point_line_fails():
    with pytest.raises(gain.GainError, match="unreadable point line"):
        gain.points(log().replace("point 3 x ", "point 3 x nan"))


def test_two_inputs_moved_in_one_step_fails():
    found = gain.points(log())
    found[4]["y2"] += 0.05
    with pytest.raises(gain.GainError, match="differ in 2 inputs"):
        gain.errors(found)


def test_script_prints_figures_and_fails_without_a_log(tmp_path):
    (tmp_path / "run.log").write_text(log({"y3": 0.995}))
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True,
                          text=True)
    assert done.returncode == 0
    assert "error_y3_pct = 0.5" in done.stdout and "x_case1 = 1.4" in done.stdout
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True,
                          text=True)
    assert done.returncode == 1 and "gain.py:" in done.stderr
