import json
import math
import re
from pathlib import Path

import numpy as np

from . import lut, spice

# Largest ratio between measured and predicted, either way, that still agrees. Each catches a factor of 2, and a
# device wired into another branch, since the branch currents differ by 4 or more.
TOLERANCE = {"current": 1.25, "gm": 1.3, "unity_gain": 1.35}
GM_CELL_LINE = "Xgm Y1 Y2 Y3 X P N IBIAS VDD VSS ddcc_gm"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PredictionError(ValueError):
    pass


# PREDICTIONS
def load(path):
    """The prediction record that dogmid size wrote, checked for what the comparison reads."""
    try:
        data = json.loads(Path(path).read_text())
        if not isinstance(data, dict):
            raise ValueError("it is not a JSON object")
    except FileNotFoundError:
        raise PredictionError(f"no prediction record at {path}; run dogmid size first") from None
    except (OSError, ValueError) as error:
        raise PredictionError(f"{path} is not a readable prediction record: {error}") from None
    try:
        devices = {part["name"]: part for part in data["devices"]}
        for part in devices.values():
            for key in ("model", "fingers", "stack", "current"):
                part[key]
            part["prediction"]["gm"]
        float(data["loop"]["unity_tt"])
    except (KeyError, TypeError, ValueError) as error:
        raise PredictionError(f"{path} lacks {error} in a device or the loop") from None
    data["devices"] = devices
    return data


# MEASUREMENT
def device_name(part, level):
    """ngspice's name of the first finger of one level of a device."""
    suffix = f"{level}_1" if part["stack"] > 1 else "1"
    return f"m.xdut.x{part['name'].lower()}_{suffix}.msky130_fd_pr__{part['model']}"


def deck(netlist, gm_cell, data, vref=1.1, load=1e-12):
    """An operating point and a loop-gain run of the sized netlist, after the caller's corner lines.

    The loop is cut at the gate of M4 in a copy of the netlist: a large inductor carries the DC level of X to the
    gate and a large capacitor the test signal, so the loop gain is -V(X)/V(XF)."""
    text = Path(netlist).read_text()
    if text.count(GM_CELL_LINE) != 1:
        raise PredictionError(f"{netlist} does not hold the line '{GM_CELL_LINE}' once")
    cut = text.replace(GM_CELL_LINE, GM_CELL_LINE.replace(" X P ", " XF P ") +
                       "\nLCUT X XF 1e9\nCCUT XF XTEST 1\nVTEST XTEST 0 dc 0 ac 1")
    lines = [f".include {Path(gm_cell).resolve()}", cut,
             "vdd vdd 0 {supply}", "ib vdd ibias 5u", f"vy y 0 {vref}", f"vz z 0 {vref}", f"cl x 0 {load}",
             "xdut y y y x z ibias vdd 0 ddcc",
             f".nodeset v(x)={vref} v(xdut.xf)={vref} v(xdut.o)=0.75", ".control", "op",
             'echo "vx = $&v(x)"']
    for part in data["devices"].values():
        for level in range(1, part["stack"] + 1):
            name = device_name(part, level)
            for quantity in ("id", "gm", "gds", "gmbs"):
                lines.append(f'echo "{part["name"]} {level} {quantity} = $&@{name}[{quantity}]"')
    lines += ["ac dec 100 1k 1g", "let loop = -v(x)/v(xdut.xf)", "let gain = db(loop)", "let phase = 180/pi*cph(loop)",
              "meas ac unity when gain=0 fall=1", "meas ac lag find phase when gain=0 fall=1",
              'echo "unity = $&unity"', 'echo "lag = $&lag"', ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, data):
    """Measured current and gm of every device, and the loop's unity-gain frequency and phase."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+) (\d+) (id|gm|gds|gmbs) = ({NUMBER})\s*", line)
        if match:
            values[match[1], int(match[2]), match[3]] = float(match[4])
            continue
        match = re.fullmatch(rf"\s*(vx|unity|lag) = ({NUMBER})\s*", line)
        if match:
            values[match[1]] = float(match[2])
    measured = {}
    for name, part in data["devices"].items():
        levels = []
        for level in range(1, part["stack"] + 1):
            try:
                levels.append({quantity: abs(values[name, level, quantity]) * part["fingers"]
                               for quantity in ("id", "gm", "gds", "gmbs")})
            except KeyError:
                raise PredictionError(f"the run printed no operating point of {name}, level {level}") from None
        measured[name] = {"current": levels[0]["id"], "gm": stack_gm(levels)}
    for key in ("vx", "unity", "lag"):
        if key not in values:
            raise PredictionError(f"the run printed no {key}")
    measured["loop"] = {"vx": values["vx"], "unity_gain": values["unity"], "phase_margin": 180 + values["lag"]}
    return measured


def stack_gm(levels):
    """Transconductance of series devices on one gate, with both ends of the stack held at AC ground.

    Level 1 is at the drain end. Each level passes i = gm vg + gds vd - (gm + gds + gmbs) vs, with its body at AC
    ground, and every level passes the same i."""
    count = len(levels)
    if count == 1:
        return levels[0]["gm"]
    # Unknowns: the inner nodes v1 .. v(count - 1), from the drain end, and the current i.
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    for index, level in enumerate(levels):
        drain, source = index - 1, index  # inner node numbers; -1 and count - 1 are the held ends
        if drain >= 0:
            matrix[index, drain] += level["gds"]
        if source < count - 1:
            matrix[index, source] -= level["gm"] + level["gds"] + level["gmbs"]
        matrix[index, count - 1] = -1.0
        right[index] = -level["gm"]
    return float(np.linalg.solve(matrix, right)[count - 1])


def measure(netlist, gm_cell, data, folder, kit="sky130A"):
    """Run the deck at tt, where the prediction record gives its devices, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        library, sections = lut.library(kit)
    except lut.LutError as error:
        raise PredictionError(str(error)) from None
    if "tt" not in sections:
        raise PredictionError(f"the kit's model library {library} has no section tt")
    header = ["dogmid predict at tt, 27 C, 1.8 V", f'.lib "{library}" tt', ".temp 27", ".param supply=1.8"]
    (folder / "predict.sp").write_text("\n".join(header) + "\n" + deck(netlist, gm_cell, data))
    status = spice.run(folder / "predict.sp", folder, separate=True)
    log = (folder / "ngspice.log").read_text()
    errors = (folder / "ngspice.err").read_text()
    if status != 0 or re.search(r"^\s*(error|fatal)", log + errors, re.IGNORECASE | re.MULTILINE):
        raise PredictionError(f"ngspice failed on {folder / 'predict.sp'} (exit {status}); see {folder / 'ngspice.log'}")
    return parse(log, data)


# COMPARISON
def ratio(measured, predicted):
    if not (measured > 0 and predicted > 0 and math.isfinite(measured) and math.isfinite(predicted)):
        return math.inf
    return max(measured / predicted, predicted / measured)


def compare(data, measured):
    """Every figure beside its prediction, as (figure, predicted, measured, ratio, agrees), worst ratio first."""
    rows = []
    for name, part in data["devices"].items():
        if name not in measured:
            raise PredictionError(f"no measurement of {name}")
        for key, predicted in (("current", part["current"]), ("gm", part["prediction"]["gm"])):
            value = measured[name][key]
            worst = ratio(value, predicted)
            rows.append((f"{name} {key}", predicted, value, worst, worst <= TOLERANCE[key]))
    predicted = data["loop"]["unity_tt"]
    value = measured["loop"]["unity_gain"]
    worst = ratio(value, predicted)
    rows.append(("unity-gain frequency", predicted, value, worst, worst <= TOLERANCE["unity_gain"]))
    return sorted(rows, key=lambda row: -row[3])


def report(rows):
    lines = [f"{'figure':28s} {'predicted':>12s} {'measured':>12s} {'ratio':>7s}"]
    for figure, predicted, value, worst, agrees in rows:
        lines.append(f"{figure:28s} {predicted:12.4g} {value:12.4g} {worst:7.3f}{'' if agrees else '  disagrees'}")
    return "\n".join(lines)
