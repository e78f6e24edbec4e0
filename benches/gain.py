import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"point (\d+) x ({NUMBER}) y1 ({NUMBER}) y2 ({NUMBER}) y3 ({NUMBER})")
VOID = re.compile(r"point (\d+) void")
INPUTS = ("y1", "y2", "y3")
# Y1, Y2 and Y3 less VREF at each point of benches/gain.sp: VREF, each Y stepped alone, then case 1 of the design
# review and its mirror, each followed by a step of 0.1 V toward VREF in Y1 and in Y2.
PLAN = [
    (0, 0, 0),
    (-0.3, 0, 0), (-0.2, 0, 0), (-0.1, 0, 0), (0.1, 0, 0), (0.2, 0, 0), (0.3, 0, 0),
    (0, -0.3, 0), (0, -0.2, 0), (0, -0.1, 0), (0, 0.1, 0), (0, 0.2, 0), (0, 0.3, 0),
    (0, 0, -0.3), (0, 0, -0.2), (0, 0, -0.1), (0, 0, 0.1), (0, 0, 0.2), (0, 0, 0.3),
    (0.3, -0.3, -0.3), (0.2, -0.3, -0.3), (0.3, -0.2, -0.3),
    (-0.3, 0.3, 0.3), (-0.2, 0.3, 0.3), (-0.3, 0.2, 0.3),
]
# Each step as (base point, stepped point): every one-input step against VREF, then the steps of Y1 and Y2 about
# case 1 of the design review and about its mirror.
STEPS = [(0, point) for point in range(1, 19)] + [(19, 20), (19, 21), (22, 23), (22, 24)]
SIGN = {"y1": 1, "y2": -1, "y3": 1}
# The deck prints X and the inputs in mV from VREF, six significant digits of at most 300 mV.
TOLERANCE = 1e-3


class GainError(ValueError):
    pass


def read_log(path):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise GainError(f"cannot read {path}: {error.strerror or error}") from None
    if b"\0" in data:
        raise GainError(f"{path} is not text")
    try:
        return data.decode()
    except UnicodeDecodeError:
        raise GainError(f"{path} is not text") from None


def points(log):
    """The printed points in mV from VREF, each with its inputs checked against the plan."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("point "):
            continue
        match = POINT.fullmatch(line) or VOID.fullmatch(line)
        if not match:
            raise GainError(f"unreadable point line '{line}'")
        index = int(match[1])
        if index >= len(PLAN):
            raise GainError(f"the run printed point {index}, beyond the {len(PLAN)} points of the plan")
        if match.re is VOID:
            raise GainError(f"point {index} is void: its operating point left the supply rails")
        if index in found:
            raise GainError(f"the run printed point {index} twice")
        values = [float(text) for text in match.groups()[1:]]
        if not all(math.isfinite(value) for value in values):
            raise GainError(f"unreadable point line '{line}'")
        found[index] = dict(zip(("x", *INPUTS), values))
    missing = sorted(set(range(len(PLAN))) - set(found))
    if missing:
        raise GainError(f"the run printed no point {missing[0]}")
    for index, offsets in enumerate(PLAN):
        for name, offset in zip(INPUTS, offsets):
            if abs(found[index][name] - 1000 * offset) > TOLERANCE:
                raise GainError(f"point {index} has {name} {found[index][name]:.7g} mV from VREF, not the planned "
                                f"{1000 * offset:.7g} mV")
    return found


def errors(found):
    """Largest gain error of each input over its steps, in percent."""
    worst = {name: None for name in INPUTS}
    for base, stepped in STEPS:
        column = next(column for column in range(len(INPUTS)) if PLAN[stepped][column] != PLAN[base][column])
        name = INPUTS[column]
        step = SIGN[name] * 1000 * (PLAN[stepped][column] - PLAN[base][column])
        error = abs((found[stepped]["x"] - found[base]["x"]) / step - 1) * 100
        worst[name] = error if worst[name] is None else max(worst[name], error)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        worst = errors(points(read_log(folder / "run.log")))
    except GainError as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 2
    for name, value in worst.items():
        print(f"error_{name}_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
