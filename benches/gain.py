import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"point (\d+) x ({NUMBER}) y1 ({NUMBER}) y2 ({NUMBER}) y3 ({NUMBER})")
COUNT = 25
# Each step as (base point, stepped point): every one-input step against VREF, then the steps of Y1 and Y2 about
# case 1 of the design review and about its mirror.
STEPS = [(0, point) for point in range(1, 19)] + [(19, 20), (19, 21), (22, 23), (22, 24)]
SIGN = {"y1": 1, "y2": -1, "y3": 1}
MOVED = 1e-3


class GainError(ValueError):
    pass


def points(log):
    found = {}
    for line in log.splitlines():
        match = POINT.fullmatch(line.strip())
        if match:
            found[int(match[1])] = {"x": float(match[2]), "y1": float(match[3]), "y2": float(match[4]),
                                    "y3": float(match[5])}
        elif line.lstrip().startswith("point "):
            raise GainError(f"unreadable point line '{line.strip()}'")
    missing = sorted(set(range(COUNT)) - set(found))
    if missing:
        raise GainError(f"the run printed no point {missing[0]}")
    return found


def errors(found):
    """Largest gain error of each input over its steps, in percent."""
    worst = {name: None for name in SIGN}
    for base, stepped in STEPS:
        moved = [name for name in SIGN if abs(found[stepped][name] - found[base][name]) > MOVED]
        if len(moved) != 1:
            raise GainError(f"points {base} and {stepped} differ in {len(moved)} inputs, not one")
        name = moved[0]
        step = SIGN[name] * (found[stepped][name] - found[base][name])
        error = abs((found[stepped]["x"] - found[base]["x"]) / step - 1) * 100
        worst[name] = error if worst[name] is None else max(worst[name], error)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = points((folder / "run.log").read_text())
        worst = errors(found)
    except (OSError, GainError) as error:
        print(f"gain.py: {error}", file=sys.stderr)
        return 1
    for name, value in worst.items():
        print(f"error_{name}_pct = {value:.6g}")
    print(f"x_case1 = {found[19]['x']:.6g}")
    print(f"x_mirror = {found[22]['x']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
