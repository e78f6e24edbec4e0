import json
import math
import re
from pathlib import Path

from . import inputs, lut, spice, state
from . import netlist as netlists
from .cells import ddcc_gm
from .loop import stack_gm
from .sizes import SizeError

# Largest ratio between measured and predicted, either way, that still agrees. Each catches a factor of 2, and a
# device wired into another branch, since the branch currents differ by 4 or more. The loop figures hold to 30%.
TOLERANCE = {"current": 1.25, "gm": 1.3, "unity_gain": 1.3, "phase_margin": 1.3, "resistance": 1.3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
QUANTITIES = ("id", "gm", "gds", "gmbs")
CORNERS = ("tt", "ss")
# I(X) of the X resistance points, in uA into X, as sign times the spec's resistance_current.
SIGNS = (-1, 1)
ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
GM_SPEC = ROOT / "specs" / "ddcc_gm.toml"


class PredictionError(ValueError):
    pass


# PREDICTIONS
def _field(part, key, kind, where, low=None):
    value = part.get(key) if isinstance(part, dict) else None
    if kind is int:
        good = isinstance(value, int) and not isinstance(value, bool) and value >= low
    elif kind is float:
        good = inputs.number(value) and value > 0
    else:
        good = isinstance(value, str) and value != ""
    if not good:
        wanted = {int: f"a whole number of at least {low}", float: "a positive finite number", str: "a name"}[kind]
        raise PredictionError(f"{where}: '{key}' must be {wanted}, not {value!r}")
    return value


def load(path):
    """The prediction record that dogmid size wrote, with every field that the comparison reads checked."""
    path = Path(path)
    if not path.exists():
        raise PredictionError(f"no prediction record at {path}; run dogmid size first")
    try:
        data = json.loads(inputs.read_text(path, "prediction record"))
    except inputs.InputError as error:
        raise PredictionError(str(error)) from None
    except ValueError as error:
        raise PredictionError(f"{path} is not a readable prediction record: {error}") from None
    if not isinstance(data, dict):
        raise PredictionError(f"{path} is not a readable prediction record: it is not a JSON object")
    parts = data.get("devices")
    if not isinstance(parts, list) or not parts:
        raise PredictionError(f"{path} lists no devices")
    devices = {}
    for index, part in enumerate(parts, 1):
        name = _field(part, "name", str, f"{path} device {index}")
        where = f"{path} device {name}"
        if name in devices:
            raise PredictionError(f"{path} lists the device {name} twice")
        model = _field(part, "model", str, where)
        if model not in lut.DEVICES:
            raise PredictionError(f"{where}: unknown model {model}")
        _field(part, "fingers", int, where, 1)
        _field(part, "stack", int, where, 1)
        _field(part, "current", float, where)
        _field(part.get("prediction"), "gm", float, f"{where} prediction")
        devices[name] = part
    loop = data.get("loop")
    for corner in CORNERS:
        where = f"{path} loop at {corner}"
        figures = loop.get(corner) if isinstance(loop, dict) else None
        _field(figures, "unity_gain", float, where)
        _field(figures, "phase_margin", float, where)
        resistance = figures.get("resistance")
        for sign in SIGNS:
            _field(resistance, str(sign), float, f"{where} resistance")
    values = data.get("values")
    _field(values, "load", float, f"{path} values")
    _field(values, "resistance_current", float, f"{path} values")
    _field(values, "resistance_frequency", float, f"{path} values")
    data["devices"] = devices
    return data


# MEASUREMENT
def device_name(part, level, finger=1):
    """ngspice's name of one finger of one level of a device."""
    suffix = f"{level}_{finger}" if part["stack"] > 1 else f"{finger}"
    return f"m.xdut.x{part['name'].lower()}_{suffix}.msky130_fd_pr__{part['model']}"


def netlist_fingers(netlist_text, part):
    """The finger numbers of each level of a device in the netlist, by level. A single device names its finger 2
    XMZN_2, and a stack names finger 2 of its level 3 XMZD_3_2."""
    name = re.escape(part["name"])
    pattern = rf"^X{name}_(\d+)_(\d+)\s" if part["stack"] > 1 else rf"^X{name}_()(\d+)\s"
    found = {}
    for match in re.finditer(pattern, netlist_text, re.IGNORECASE | re.MULTILINE):
        found.setdefault(int(match[1] or 1), []).append(int(match[2]))
    return found


def check_fingers(netlist_text, data, netlist):
    """Stop unless the netlist holds each device of the record with the record's fingers, numbered from 1, at each
    level of its stack. The deck names every finger from the record, so this keeps it to the fingers that exist."""
    for name, part in data["devices"].items():
        found = netlist_fingers(netlist_text, part)
        levels = range(1, part["stack"] + 1)
        extra = set(found) - set(levels)
        if extra:
            raise PredictionError(f"{netlist}: the stack of {name} is {max(extra)} high in the netlist and "
                                  f"{part['stack']} in the prediction record")
        for level in levels:
            where = name if part["stack"] == 1 else f"{name} at level {level}"
            numbers = sorted(found.get(level, []))
            if len(numbers) != part["fingers"]:
                raise PredictionError(f"{netlist}: the finger count of {where} is {len(numbers)} in the netlist and "
                                      f"{part['fingers']} in the prediction record")
            if numbers != list(range(1, part["fingers"] + 1)):
                raise PredictionError(f"{netlist}: the fingers of {where} are numbered "
                                      f"{' '.join(map(str, numbers))}, not 1 to {part['fingers']}")


def operating_point(root=ROOT):
    """benches/operating_point.ctl of the tree at root, with root written for $ROOT as signoff writes it in a deck."""
    return (root / "benches" / "operating_point.ctl").read_text().replace("$ROOT", str(root))


def corner_header(kit, corner):
    """The kit's models at one locked corner, as the sign-off benches load them: the continuous models with the
    corner's process and passives."""
    root = lut.library(kit)[0].parent
    process, res, cap = corner["process"], corner.get("res"), corner.get("cap")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res or 'nom'}.spice",
             f"continuous/parameters_cap_{cap or 'nom'}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}.spice",
              f"rescap/res_{res or 'typical'}__cap_{cap or 'typical'}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise PredictionError(f"the kit has no {root / name} for corner {corner['name']}")
    return lines + [f".include {root / name}" for name in files] + [f".temp {corner['temp']}",
                                                                    f".param vdd={corner['vdd']}"]


def transconductor_width(spec=GM_SPEC):
    """The gate width in um that the gm cell puts on X, the gate of M4."""
    try:
        quad = ddcc_gm.load(spec)["quad"]
    except SizeError as error:
        raise PredictionError(str(error)) from None
    return sum(device.w * device.fingers for device in quad.devices if device.gate == "X")


def cut(netlist_text, netlist, width=None):
    """The block and its gm cell with the gates of the transconductor on X brought out as the port XF of the block,
    where the loop is broken for its gain. The same rule finds them on the schematic and on an extracted netlist."""
    try:
        return netlists.cut(netlist_text, netlist, "ddcc", "X", "XF", width or transconductor_width())
    except netlists.CutError as error:
        raise PredictionError(str(error)) from None


def deck(corner, header, data, vref=1.1):
    """Operating points and AC runs of the sized block at one corner, from the files that measure writes.

    A voltage source between X and the gate of M4 keeps the loop's DC point and injects the test signal, so the
    loop gain is -V(X)/V(XF). The M4 gate draws no current, so the injection sees no loading."""
    values = data["values"]
    current = values["resistance_current"]
    frequency = values["resistance_frequency"]
    lines = [f"dogmid predict at {corner}", *header, ".include ddcc_cut.spice",
             ".include ddcc_state.inc", ".option reltol=1e-6 rshunt=1e12", "",
             "vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})", "ibias vdd ibias dc 5u pwl(0 0 10u 5u)",
             f"vy y 0 {vref}", f"vz z 0 {vref}", f"cl x 0 {values['load']:g}", "ix 0 x dc 0 ac 0",
             "vinj xf x dc 0 ac 0", "xdut y y y x z ibias vdd 0 xf ddcc", "", ".control",
             ".include ddcc_nodes.ctl", "set restarts = 0",
             "* QUIESCENT POINT", "set hold = ( ix=0 )", ".include operating_point.ctl", 'echo "vx = $&v(x)"']
    for part in data["devices"].values():
        for level in range(1, part["stack"] + 1):
            for finger in range(1, part["fingers"] + 1):
                name = device_name(part, level, finger)
                for quantity in QUANTITIES:
                    lines.append(f'echo "{part["name"]} {level} {finger} {quantity} = $&@{name}[{quantity}]"')
    lines += ["alter @vinj[acmag]=1", "ac dec 100 1k 1g", "let loop = -v(x)/v(xf)", "let gain = db(loop)",
              "let phase = 180/pi*cph(loop)", "meas ac unity when gain=0 fall=1",
              "meas ac lag find phase when gain=0 fall=1", 'echo "unity = $&unity"', 'echo "lag = $&lag"']
    lines += ["* X RESISTANCE", f"foreach sign {' '.join(map(str, SIGNS))}",
              f"  let forced = $sign*{current:g}", '  set forced = "$&forced"', "  set hold = ( ix=$forced )",
              "  .include operating_point.ctl", "  alter @vinj[acmag]=0", "  alter @ix[acmag]=1",
              f"  ac lin 1 {frequency:g} {frequency:g}", "  let resistance = abs(v(x))",
              '  echo "resistance $sign = $&resistance"', "end",
              'echo "restarts = $restarts"', ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, data):
    """Measured current and gm of every device, each level summed over its fingers, and the loop's figures."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*(\w+) (\d+) (\d+) (id|gm|gds|gmbs) = ({NUMBER})\s*", line)
        if match:
            values[match[1], int(match[2]), int(match[3]), match[4]] = float(match[5])
            continue
        match = re.fullmatch(rf"\s*resistance (-?1) = ({NUMBER})\s*", line)
        if match:
            values["resistance", match[1]] = float(match[2])
            continue
        match = re.fullmatch(rf"\s*(vx|unity|lag|restarts) = ({NUMBER})\s*", line)
        if match:
            values[match[1]] = float(match[2])
    measured = {}
    for name, part in data["devices"].items():
        levels = []
        for level in range(1, part["stack"] + 1):
            total = dict.fromkeys(QUANTITIES, 0.0)
            for finger in range(1, part["fingers"] + 1):
                for quantity in QUANTITIES:
                    if (name, level, finger, quantity) not in values:
                        raise PredictionError(f"the run printed no operating point of {name}, level {level}, "
                                              f"finger {finger}")
                    total[quantity] += values[name, level, finger, quantity]
            levels.append({quantity: abs(value) for quantity, value in total.items()})
        measured[name] = {"current": levels[0]["id"], "gm": stack_gm(levels)}
    for key in ("vx", "unity", "lag", "restarts", *(("resistance", str(sign)) for sign in SIGNS)):
        if key not in values:
            raise PredictionError(f"the run printed no {' '.join(key) if isinstance(key, tuple) else key}")
    measured["loop"] = {"vx": values["vx"], "unity_gain": values["unity"], "phase_margin": 180 + values["lag"],
                        "resistance": {str(sign): values["resistance", str(sign)] for sign in SIGNS},
                        "restarts": values["restarts"]}
    return measured


def check_inputs(netlist, gm_cell, data, limits="signoff/ddcc.limits.toml", kit="sky130A"):
    """Everything that the runs read, before anything is written: the netlists as text, the corners, ngspice and the
    fingers of each device of the record."""
    texts = {}
    for path in (netlist, gm_cell):
        try:
            texts[Path(path)] = inputs.read_text(path, "netlist")
        except inputs.InputError as error:
            raise PredictionError(str(error)) from None
    cut(texts[Path(gm_cell)] + texts[Path(netlist)], netlist)
    try:
        corners, _ = inputs.locked_limits(limits)
    except inputs.InputError as error:
        raise PredictionError(str(error)) from None
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PredictionError(f"{limits} locks no corner {missing[0]}")
    if not (BENCHES / "operating_point.ctl").is_file():
        raise PredictionError(f"no operating point script at {BENCHES / 'operating_point.ctl'}")
    try:
        lut.library(kit)
        spice.ngspice()
    except (lut.LutError, spice.SpiceError) as error:
        raise PredictionError(str(error)) from None
    check_fingers(texts[Path(netlist)], data, netlist)
    return texts, corners


def measure(netlist, gm_cell, data, folder, limits="signoff/ddcc.limits.toml", kit="sky130A"):
    """Run the deck at tt and ss, each in its own folder, from the power-up state of this netlist."""
    texts, corners = check_inputs(netlist, gm_cell, data, limits, kit)
    folder = Path(folder)
    try:
        nodes = state.settle(netlist, gm_cell, folder / "state", kit=kit)
        state.check(nodes)
        nodes = state.kept(nodes, texts[Path(netlist)])
    except state.StateError as error:
        raise PredictionError(str(error)) from None
    measured = {}
    for name in CORNERS:
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "ddcc_cut.spice").write_text(cut(texts[Path(gm_cell)] + texts[Path(netlist)], netlist))
        (run / "ddcc_state.inc").write_text(state.include(nodes, netlist))
        (run / "ddcc_nodes.ctl").write_text(state.node_list(nodes, netlist))
        (run / "operating_point.ctl").write_text(operating_point())
        vref = corners[name].get("params", {}).get("vref", 1.1)
        (run / "predict.sp").write_text(deck(name, corner_header(kit, {"name": name, **corners[name]}), data, vref))
        status = spice.run(run / "predict.sp", run, separate=True)
        log = (run / "ngspice.log").read_text()
        errors = (run / "ngspice.err").read_text()
        if status != 0 or re.search(r"^\s*(error|fatal)", log + errors, re.IGNORECASE | re.MULTILINE):
            raise PredictionError(f"ngspice failed on {run / 'predict.sp'} (exit {status}); see {run / 'ngspice.log'}")
        measured[name] = parse(log, data)
    return measured


# COMPARISON
def ratio(measured, predicted):
    if not (measured > 0 and predicted > 0 and math.isfinite(measured) and math.isfinite(predicted)):
        return math.inf
    return max(measured / predicted, predicted / measured)


def compare(data, measured):
    """Every figure beside its prediction, as (figure, predicted, measured, ratio, agrees), worst ratio first.

    Devices are compared at tt, the loop at every corner of CORNERS."""
    rows = []
    typical = measured["tt"]
    for name, part in data["devices"].items():
        if name not in typical:
            raise PredictionError(f"no measurement of {name}")
        for key, predicted in (("current", part["current"]), ("gm", part["prediction"]["gm"])):
            value = typical[name][key]
            worst = ratio(value, predicted)
            rows.append((f"{name} {key}", predicted, value, worst, worst <= TOLERANCE[key]))
    current = data["values"]["resistance_current"] * 1e6
    for corner in CORNERS:
        predicted, value = data["loop"][corner], measured[corner]["loop"]
        pairs = [("unity_gain", f"unity-gain frequency at {corner}", predicted["unity_gain"], value["unity_gain"]),
                 ("phase_margin", f"phase margin at {corner}", predicted["phase_margin"], value["phase_margin"])]
        pairs += [("resistance", f"X resistance at {corner}, I(X) = {sign * current:+g} uA",
                   predicted["resistance"][str(sign)], value["resistance"][str(sign)]) for sign in SIGNS]
        for key, figure, expected, found in pairs:
            worst = ratio(found, expected)
            rows.append((figure, expected, found, worst, worst <= TOLERANCE[key]))
    return sorted(rows, key=lambda row: -row[3])


def report(rows):
    lines = [f"{'figure':40s} {'predicted':>12s} {'measured':>12s} {'ratio':>7s}"]
    for figure, predicted, value, worst, agrees in rows:
        lines.append(f"{figure:40s} {predicted:12.4g} {value:12.4g} {worst:7.3f}{'' if agrees else '  disagrees'}")
    return "\n".join(lines)
