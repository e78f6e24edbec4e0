import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "gain.py"
CASES = ROOT / "tests" / "cases" / "gain"
spec = importlib.util.spec_from_file_location("gain_bench", SCRIPT)
gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gain)

def log(gains=None, digits=6):
    """A run log of an ideal DDCC+ in mV from VREF, with the gain of each input scaled where asked."""
    gains = gains or {}
    lines = []
    for index, (one, two, three) in enumerate(gain.PLAN):
        x = gains.get("y1", 1) * one - gains.get("y2", 1) * two + gains.get("y3", 1) * three
        values = " ".join(f"{name} {1000 * value:.{digits}g}" for name, value in
                          (("x", x), ("y1", one), ("y2", two), ("y3", three)))
        lines.append(f"point {index} {values}")
    return "\n".join(lines) + "\n"


def stepped_points():
    """Each stepped point of the plan with its base, the last point before it with every input at VREF or every
    input 0.3 V from it."""
    bases, base = {}, None
    for index, offsets in enumerate(gain.PLAN):
        if len({abs(offset) for offset in offsets}) == 1:
            base = index
        else:
            bases[index] = base
    return bases


def run(folder, text):
    """The script run on a log, as signoff runs it."""
    if text is not None:
        (folder / "run.log").write_bytes(text if isinstance(text, bytes) else text.encode())
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)}, capture_output=True,
                          text=True)


# THE PLAN
def test_deck_inputs_follow_the_plan():
    deck = (ROOT / "benches" / "gain.sp").read_text()
    tables = {}
    for node, table in re.findall(r"(?im)^b\w*\s+(y[123])\s+0\s+v\s*=\s*\{vref\}\s*\+\s*pwl\(v\(point\),([^)]*)\)",
                                  deck):
        numbers = [float(word) for word in table.split(",")]
        tables[node.lower()] = list(zip(numbers[::2], numbers[1::2]))
    assert tables == {name: [(index, offsets[column]) for index, offsets in enumerate(gain.PLAN)]
                      for column, name in enumerate(gain.INPUTS)}


def test_steps_follow_the_plan():
    assert sorted(gain.STEPS) == sorted((base, point) for point, base in stepped_points().items())
    for base, point in gain.STEPS:
        assert sum(one != two for one, two in zip(gain.PLAN[base], gain.PLAN[point])) == 1


@pytest.mark.parametrize("point, base", sorted(stepped_points().items()))
def test_each_planned_step_counts(point, base):
    found = gain.points(log())
    found[point]["x"] += 0.5
    column = next(column for column in range(3) if gain.PLAN[point][column] != gain.PLAN[base][column])
    step = abs(gain.PLAN[point][column] - gain.PLAN[base][column])
    expected = {name: 0.05 / step if index == column else 0 for index, name in enumerate(gain.INPUTS)}
    assert gain.errors(found) == pytest.approx(expected, abs=1e-6)


# ERRORS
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
    found[first]["x"] += 1
    found[second]["x"] += 0.1
    assert gain.errors(found)["y1"] == pytest.approx(expected, rel=1e-6)


# INPUTS AGAINST THE PLAN
@pytest.mark.parametrize("scale, passes", [(0.9, True), (1.1, False)])
def test_input_tolerance(scale, passes):
    text = log().replace("point 4 x 100 y1 100 ", f"point 4 x 100 y1 {100 + scale * gain.TOLERANCE:.9g} ")
    if passes:
        gain.points(text)
    else:
        with pytest.raises(gain.GainError, match="point 4 has y1 .* mV from VREF, not the planned 100 mV"):
            gain.points(text)


# THE SCRIPT
def test_script_prints_the_three_figures_only(tmp_path):
    done = run(tmp_path, log({"y3": 0.995}) + "restarts = 2\n")
    assert (done.returncode, done.stderr) == (0, "")
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["error_y1_pct", "error_y2_pct", "error_y3_pct"]
    assert [float(value) for value in figures.values()] == pytest.approx([0, 0, 0.5], abs=1e-9)


def test_error_just_past_the_limit_prints_past_it(tmp_path):
    assert "error_y1_pct = 1.001\n" in run(tmp_path, log({"y1": 0.98999}, digits=9)).stdout


def test_script_reads_an_ngspice_log(tmp_path):
    done = run(tmp_path, (CASES / "tt_run.txt").read_text())
    assert done.stdout == "error_y1_pct = 0.011\nerror_y2_pct = 0.318\nerror_y3_pct = 0.002631\n"


def remove(text, point):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"point {point} "))


def replace(text, point, line):
    return "".join(line + "\n" if old.startswith(f"point {point} ") else old
                   for old in text.splitlines(keepends=True))


FAILURES = {
    "missing point": (remove(log(), 24), "the run printed no point 24"),
    "garbled point": (log().replace("point 3 x ", "point 3 x nan"), "unreadable point line 'point 3 x nan"),
    "infinite x": (log().replace("point 3 x -100 ", "point 3 x 1e999 "), "unreadable point line"),
    "garbled void": (replace(log(), 7, "point 7 void after restart"), "unreadable point line"),
    "duplicated point": (log() + "point 4 x 110 y1 100 y2 0 y3 0\n", "the run printed point 4 twice"),
    "extra point": (log() + "point 25 x 0 y1 0 y2 0 y3 0\n", "point 25, beyond the 25 points"),
    "stale point": (replace(log(), 4, "point 4 x -100 y1 -100 y2 0 y3 0"),
                    "point 4 has y1 -100 mV from VREF, not the planned 100 mV"),
    "half step": (replace(log(), 4, "point 4 x 50 y1 50 y2 0 y3 0"),
                  "point 4 has y1 50 mV from VREF, not the planned 100 mV"),
    "void point": (replace(log(), 7, "point 7 void"), "point 7 is void"),
    "binary log": (bytes(range(256)) * 4, "run.log is not text"),
    "log not in UTF-8": (log().encode() + b"\xff\xfe\n", "run.log is not text"),
    "no log": (None, "cannot read"),
}


@pytest.mark.parametrize("text, reason", FAILURES.values(), ids=FAILURES.keys())
def test_failure_exits_two_with_one_line(tmp_path, text, reason):
    done = run(tmp_path, text)
    assert (done.returncode, done.stdout) == (2, "")
    assert done.stderr.startswith("gain.py: ") and done.stderr.count("\n") == 1
    assert reason in done.stderr
