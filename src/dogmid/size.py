import json
import math
import re
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

from . import inputs, lut, netlist, sizes
from . import loop as loop_model
from .cells import ddcc_gm
from .layout import rules, tech

MICRO = 1e-6
FEMTO = 1e-15
# Threshold mismatch of one device, in V um, from the kit's models_global.spice (sw_mm_vth0_*).
PELGROM = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}
# cap_mim_m3_1 gives 2 fF/um2 with its edges grown by 0.15 um.
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
# capm.1 of the kit's deck.
MIM_WIDTH = 1.0
# The tables stop at VSB = 0.6 V. The regulated cascodes sit a little higher, and are looked up there.
VSB_TOP = lut.VSB[-1]
WIDTH_STEP = 0.5


class SpecError(ValueError):
    pass


# SPECIFICATION
SCHEMA = {
    "": {"cell": str, "ports": list, "limits": str, "gm_cell": str, "tables": str, "vref": float, "ibias": float,
         "load": float, "offset_limit": float, "offset_sigma": float, "supply_limit": float,
         "sheet_resistance": float},
    "devices": {"nmos": str, "pmos": str},
    "headroom": {"process": str, "temp": float, "vdd": float},
    "offset": {"name": str, "process": str, "temp": float, "sheet_resistance": float},
    "bias": {"finger_w": float, "finger_l": float, "diode_fingers": int},
    "fold": {"branch": float, "finger_w": float, "source_l": float, "source_sink_vds": float, "source_vsd": float,
             "source_diode": float, "cascode_l": float, "cascode_gm_id": float, "cascode_vds": float,
             "cascode_diode": float, "mirror_l": float, "mirror_gm_id": float, "mirror_vds": float,
             "mirror_cascode_l": float, "mirror_cascode_gm_id": float, "mirror_cascode_diode": float,
             "mirror_cascode_drop": float, "stack_limit": int},
    "output": {"quiescent": float, "finger_w": float, "sink_l": float, "sink_gm_id": float, "sink_vds": float,
               "sink_cascode_l": float, "regulator": float, "regulator_l": float, "regulator_gm_id": float,
               "source_l": float, "source_gm_id": float, "source_vsd": float, "source_diode": float,
               "cascode_l": float, "cascode_gm_id": float, "cascode_vds": float, "cascode_diode": float,
               "follower": float, "follower_stack_limit": int},
    "loop": {"unity_gain": float, "damping_squares": float, "output_miller": float, "resistance_frequency": float,
             "resistance_current": float},
}
# PLAUSIBLE RANGES
# Each numeric key's bounds in its own unit, wide enough for any design of this block and narrow enough to refuse a
# value given in another unit. Widths and lengths meet the drawing limits after this.
CURRENT = (0.05, 500.0, "uA")
VOLTAGE = (0.01, 2.0, "V")
LENGTH = (0.1, 100.0, "um")
GM_ID = (1.0, 40.0, "1/V")
RANGES = {
    "": {"vref": (0.1, 1.8, "V"), "ibias": CURRENT, "load": (0.01, 100.0, "pF"), "offset_limit": (0.1, 100.0, "mV"),
         "offset_sigma": (0.01, 30.0, "mV"), "supply_limit": (1.0, 10000.0, "uA"),
         "sheet_resistance": (100.0, 5000.0, "ohm per square")},
    "headroom": {"temp": (-55.0, 150.0, "C"), "vdd": (1.2, 2.0, "V")},
    "offset": {"temp": (-55.0, 150.0, "C"), "sheet_resistance": (100.0, 5000.0, "ohm per square")},
    "bias": {"finger_w": LENGTH, "finger_l": LENGTH, "diode_fingers": (1, 64, "fingers")},
    # The stack search tries every pair of counts up to stack_limit, so its run time grows as the square of it.
    "fold": {"branch": CURRENT, "finger_w": LENGTH, "source_l": LENGTH, "source_sink_vds": VOLTAGE,
             "source_vsd": VOLTAGE, "source_diode": CURRENT, "cascode_l": LENGTH, "cascode_gm_id": GM_ID,
             "cascode_vds": VOLTAGE, "cascode_diode": CURRENT, "mirror_l": LENGTH, "mirror_gm_id": GM_ID,
             "mirror_vds": VOLTAGE, "mirror_cascode_l": LENGTH, "mirror_cascode_gm_id": GM_ID,
             "mirror_cascode_diode": CURRENT, "mirror_cascode_drop": VOLTAGE, "stack_limit": (1, 16, "devices")},
    "output": {"quiescent": CURRENT, "finger_w": LENGTH, "sink_l": LENGTH, "sink_gm_id": GM_ID, "sink_vds": VOLTAGE,
               "sink_cascode_l": LENGTH, "regulator": CURRENT, "regulator_l": LENGTH, "regulator_gm_id": GM_ID,
               "source_l": LENGTH, "source_gm_id": GM_ID, "source_vsd": VOLTAGE, "source_diode": CURRENT,
               "cascode_l": LENGTH, "cascode_gm_id": GM_ID, "cascode_vds": VOLTAGE, "cascode_diode": CURRENT,
               "follower": CURRENT, "follower_stack_limit": (1, 16, "devices")},
    "loop": {"unity_gain": (0.1, 100.0, "MHz"), "damping_squares": (1.0, 1000.0, "squares"),
             "output_miller": (0.001, 10.0, "pF"),
             "resistance_frequency": (0.001, 100.0, "MHz"), "resistance_current": CURRENT},
}
PORTS = ["Y1", "Y2", "Y3", "X", "Z", "IBIAS", "VDD", "VSS"]


def _section(table, name, path):
    if not name:
        return table
    section = table.get(name)
    if not isinstance(section, dict):
        raise SpecError(f"{path}: no [{name}] section")
    return section


def load_spec(path):
    path = Path(path)
    try:
        table = sizes.read_table(path, "specification")
    except sizes.SizeError as error:
        raise SpecError(str(error)) from None
    spec = {}
    for name, keys in SCHEMA.items():
        section = _section(table, name, path)
        where = f"[{name}]" if name else "the top level"
        unknown = sorted(set(section) - set(keys) - set(SCHEMA))
        if unknown:
            raise SpecError(f"{path}: unknown key '{unknown[0]}' in {where}")
        try:
            values = {key: sizes.typed(section, key, kind, f"{path} {where}", positive=key != "temp")
                      for key, kind in keys.items()}
        except sizes.SizeError as error:
            raise SpecError(str(error)) from None
        for key, (low, high, unit) in RANGES.get(name, {}).items():
            if not low <= values[key] <= high:
                raise SpecError(f"{path} {where}: '{key}' = {values[key]!r} is outside its plausible range "
                                f"{low:g} to {high:g} {unit}")
        spec[name or "top"] = values
    _contradictions(spec, path)
    return spec


def locked(limits):
    try:
        return inputs.locked_limits(limits)
    except inputs.InputError as error:
        raise SpecError(str(error)) from None


def _contradictions(spec, path):
    top = spec["top"]
    if top["cell"] != "ddcc":
        raise SpecError(f"{path} sizes cell '{top['cell']}', not ddcc")
    if top["ports"] != PORTS:
        raise SpecError(f"{path}: ports must be {' '.join(PORTS)} in that order, not {' '.join(map(str, top['ports']))}")
    corners, rows = locked(top["limits"])
    for name in ("headroom", "offset"):
        if name in corners:
            raise SpecError(f"{top['limits']} locks a corner named {name}, a name that dogmid size keeps for the "
                            f"[{name}] corner of {path}")
    if spec["offset"]["name"] in corners:
        raise SpecError(f"{path}: the [offset] crossing is named {spec['offset']['name']}, like a locked corner")
    for name, corner in corners.items():
        params = corner.get("params")
        vref = params.get("vref") if isinstance(params, dict) else None
        if not inputs.number(vref):
            raise SpecError(f"{top['limits']}: the locked corner {name}'s vref {vref!r} is not a number")
        if not math.isclose(vref, top["vref"], abs_tol=1e-9):
            raise SpecError(f"{path}: vref {top['vref']:g} V contradicts the locked corner {name} ({vref:g} V)")
    offset = rows.get("offset", {})
    if offset.get("max") != top["offset_limit"] or offset.get("min") != -top["offset_limit"]:
        raise SpecError(f"{path}: offset_limit {top['offset_limit']:g} mV contradicts the locked offset row")
    if rows.get("supply_current", {}).get("max") != top["supply_limit"]:
        raise SpecError(f"{path}: supply_limit {top['supply_limit']:g} uA contradicts the locked supply_current row")
    if 3 * top["offset_sigma"] >= top["offset_limit"]:
        raise SpecError(f"{path}: offset_sigma {top['offset_sigma']:g} mV leaves no room inside "
                        f"{top['offset_limit']:g} mV at 3 sigma")
    lowest = min(float(corner["vdd"]) for corner in corners.values())
    if not math.isclose(spec["headroom"]["vdd"], lowest, abs_tol=1e-9):
        raise SpecError(f"{path}: the headroom corner's vdd {spec['headroom']['vdd']:g} V is not the lowest "
                        f"locked supply {lowest:g} V")
    for name in ("headroom", "offset"):
        if spec[name]["process"] not in {corner["process"] for corner in corners.values()}:
            raise SpecError(f"{path}: the {name} corner's process '{spec[name]['process']}' is not a locked one")
    for name in ("bias", "fold", "output"):
        step = spec[name]["finger_w"] / WIDTH_STEP
        if abs(step - round(step)) > 1e-9:
            raise SpecError(f"{path}: finger_w in [{name}] is not a whole number of {WIDTH_STEP} um steps")
        problems = [rules.finger_width_error(spec[name]["finger_w"])]
        problems += [rules.length_error(value) for key, value in spec[name].items() if key.endswith("_l")]
        problem = next((problem for problem in problems if problem), None)
        if problem:
            raise SpecError(f"{path}: [{name}] {problem}")
    for role, model in spec["devices"].items():
        if model not in lut.DEVICES:
            raise SpecError(f"{path}: unknown device {model} as {role}; devices: {', '.join(lut.DEVICES)}")
    if (lut.DEVICES[spec["devices"]["nmos"]].polarity, lut.DEVICES[spec["devices"]["pmos"]].polarity) != (1, -1):
        raise SpecError(f"{path}: nmos must name an n-channel device and pmos a p-channel one")
    if spec["fold"]["source_sink_vds"] >= spec["headroom"]["vdd"]:
        raise SpecError(f"{path}: source_sink_vds is not below the headroom supply")
    if spec["loop"]["resistance_current"] >= spec["output"]["quiescent"]:
        raise SpecError(f"{path}: resistance_current {spec['loop']['resistance_current']:g} uA would cut off the X "
                        f"sink, which carries {spec['output']['quiescent']:g} uA")


# TABLES
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float = None

    def table_name(self, model, locked_temp):
        suffix = "" if math.isclose(self.temp, locked_temp) else lut.temp_suffix(self.temp)
        return f"{model}_{self.process}{suffix}.npz"


def corners(spec):
    locked_corners, _ = locked(spec["top"]["limits"])
    chosen = {name: Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]))
              for name, entry in locked_corners.items()}
    room = spec["headroom"]
    chosen["headroom"] = Corner("headroom", room["process"], room["temp"], room["vdd"])
    chosen["offset"] = Corner("offset", spec["offset"]["process"], spec["offset"]["temp"])
    own = {entry["process"]: float(entry["temp"]) for entry in locked_corners.values()}
    return chosen, own


def load_tables(spec, report=print):
    """One load of each corner's table of each device."""
    chosen, own = corners(spec)
    folder = Path(spec["top"]["tables"])
    tables = {}
    for name in ("tt", "ss", "ff", "headroom", "offset"):
        if name not in chosen:
            raise SpecError(f"the locked limits have no corner {name}")
        corner = chosen[name]
        for model in spec["devices"].values():
            path = folder / corner.table_name(model, own[corner.process])
            report(f"dogmid size: loading {path}")
            tables[name, model] = lut.Table.load(path)
    return tables, chosen


# DEVICE LOOKUPS
def density(table, l, vgs, vds, vsb=0.0):
    """Drain current per um of width of one device, in A/um."""
    return table.at("id", l, vgs, vds, vsb)


def gate_for_density(table, l, current, vds, vsb=0.0):
    """VGS at which one device of length l carries current per um of width."""
    try:
        return loop_model.gate_voltage(table, l, current, vds, vsb)
    except loop_model.LoopError as error:
        raise SpecError(str(error)) from None


def size_factor(model, w, l):
    """The kit's multiplier on the threshold shift of nfet_01v8, which the pfet card does not apply to mismatch."""
    if model != "nfet_01v8":
        return 1.0
    return (0.992 + 0.064 / l) * (0.965 + 0.245 / w) * (0.999 + 0.056 / (w * l))


# DEVICES
@dataclass
class Device:
    name: str
    model: str
    w: float  # of one finger
    l: float
    fingers: int
    stack: int
    drain: str
    gate: str
    source: str
    body: str
    current: float = 0.0  # A, at tt
    role: str = ""
    vds: float = 0.5
    vsb: float = 0.0
    prediction: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.w * self.fingers

    @property
    def area(self):
        return self.w * self.fingers * self.l * self.stack


def fingers(width, finger_w, stack):
    """Fingers no wider than finger_w, each a whole number of half microns. Some other widths fall where a model
    bin's parameters fail ngspice's checks at a corner (3.43 um at L = 20 um at ss), while every half micron from
    0.5 to 5 um passes at every length of the tables and every corner of the study (benches/study/finger_widths.py).
    A device narrower than the least finger gets a longer stack instead."""
    if width < WIDTH_STEP:
        return WIDTH_STEP, 1, stack * max(1, round(WIDTH_STEP / width))
    finger_w = max(WIDTH_STEP, math.floor(finger_w / WIDTH_STEP + 1e-9) * WIDTH_STEP)
    count = max(1, math.ceil(width / finger_w - 1e-9))
    w = max(WIDTH_STEP, round(width / count / WIDTH_STEP) * WIDTH_STEP)
    return min(w, finger_w), count, stack


def copy_of(diode, name, nets, current, **extra):
    """A copy of a diode-connected device in its own finger, so that narrow-width effects do not skew the ratio:
    more fingers for a larger current, a longer stack for a smaller one."""
    ratio = current / diode.current * diode.fingers
    if ratio >= 1:
        count, stack = round(ratio), diode.stack
    else:
        count, stack = 1, diode.stack * round(1 / ratio)
    return Device(name, diode.model, diode.w, diode.l, count, stack, *nets, current=current, **extra)


def replica(part, name, nets, current, stack_limit, **extra):
    """Fingers of part in series and parallel, as many of each as make current flow at part's current density:
    fingers over stack nearest current over the current of one finger of part."""
    ratio = current / (part.current / part.fingers * part.stack)
    count, stack = min(((max(1, round(ratio * stack)), stack) for stack in range(1, stack_limit + 1)),
                       key=lambda pair: (abs(pair[0] / pair[1] - ratio), pair[1]))
    return Device(name, part.model, part.w, part.l, count, part.stack * stack, *nets, current=current, **extra)


def device(name, model, width, l, finger_w, nets, stack=1, **extra):
    w, count, stack = fingers(width, finger_w, stack)
    return Device(name, model, w, l, count, stack, *nets, **extra)


# SIZING
@dataclass
class Design:
    devices: list
    values: dict
    offset: dict  # contributor terms keyed by corner
    damping: sizes.Resistor = None


def damping_resistor(cell, squares):
    """R_C, drawn in segments of R_D's model and length, so that it moves with R_D over the corners."""
    degeneration = cell["degeneration"].devices[0]
    per_segment = degeneration.squares / degeneration.segments
    segments = round(squares / per_segment)
    if segments < 1 or abs(segments * per_segment - squares) > 1e-6:
        raise SpecError(f"damping_squares {squares:g} is not a whole number of R_D's segments of {per_segment:g} "
                        f"squares")
    return sizes.Resistor("RC", degeneration.model, squares, segments, ("OS", "CC"), degeneration.body)


def gm_cell_slope(cell, table, spec, sheet_resistance=None):
    """Transconductance of the gm cell from X to I(P) - I(N), with the degeneration resistance R_D and the gm of one
    quad device at IBIAS. X drives one degenerated pair alone. A volt on X moves 1/(R_D + 2/gm) of current from one
    of that pair's drains to the other, so I(P) - I(N) moves by 2/(R_D + 2/gm)."""
    quad = cell["quad"]
    sheet_resistance = sheet_resistance or spec["top"]["sheet_resistance"]
    resistance = cell["degeneration"].devices[0].squares * sheet_resistance
    per_width = spec["top"]["ibias"] * MICRO / (quad.devices[0].w * quad.devices[0].fingers)
    gm = gm_over_id(table, quad.devices[0].l, per_width, 0.5)[0] * spec["top"]["ibias"] * MICRO
    return 2 / (resistance + 2 / gm), resistance, gm


def stack_density(table, l, stack, vgs, vds):
    """A stack of equal devices carries, in strong inversion, what one device of stack times the length would."""
    return density(table, l, vgs, vds) / stack


def gm_over_id(table, l, current_per_width, vds, vsb=0.0):
    vgs = gate_for_density(table, l, current_per_width, vds, vsb)
    return table.at("gm", l, vgs, vds, vsb) / table.at("id", l, vgs, vds, vsb), vgs


def width_for(table, l, gm_id, current, vds, vsb=0.0):
    point = table.bias(gm_id, l, vds, vsb)
    return current / point["id"], point["vgs"]


def offset_terms(cell, spec, slope, resistance, fold_source, mirror, tables):
    """Each random source referred to X at one corner, whose device tables are given, as (name, devices, gate area
    of one device, one sigma in V). Every device keeps its tt current, which the bias tree mirrors at each corner."""
    terms = []
    quad = cell["quad"].devices[0]
    area = quad.w * quad.l * quad.fingers
    sigma = PELGROM[quad.model] * size_factor(quad.model, quad.w, quad.l) / math.sqrt(area)
    terms.append(("input quad M1 to M4", 4, area, 2 * sigma))
    sink = cell["sinks"].devices[0]
    area = sink.w * sink.l * sink.fingers
    ratio, _ = gm_over_id(tables[sink.model], sink.l, spec["top"]["ibias"] * MICRO / (sink.w * sink.fingers), 0.3)
    relative = ratio * PELGROM[sink.model] * size_factor(sink.model, sink.w, sink.l) / math.sqrt(area)
    # A sink's error splits between its pair's two devices and reaches P - N as R_D / (R_D + 2/gm) of itself.
    terms.append(("input sinks MB1 to MB4", 4, area, 2 * relative * spec["top"]["ibias"] * MICRO * resistance / 2))
    for name, part in (("fold sources MF1, MF2", fold_source), ("fold mirror MN1, MN2", mirror)):
        ratio, _ = gm_over_id(tables[part.model], part.l, part.stack * part.current / part.width, part.vds, part.vsb)
        relative = ratio * PELGROM[part.model] * size_factor(part.model, part.w, part.l) / math.sqrt(part.area)
        terms.append((name, 2, part.area, math.sqrt(2) * relative * part.current / slope))
    return terms


def total(terms):
    return math.sqrt(sum(term[3] ** 2 for term in terms))


def worst(tables):
    """The corner whose contributor table has the largest total, of tables keyed by corner."""
    return max(tables, key=lambda name: total(tables[name]))


def size(spec, tables, chosen):
    fold, out, bias, top = spec["fold"], spec["output"], spec["bias"], spec["top"]
    n, p = spec["devices"]["nmos"], spec["devices"]["pmos"]
    tt = {model: tables["tt", model] for model in spec["devices"].values()}
    ss = {model: tables["ss", model] for model in spec["devices"].values()}
    room = {model: tables["headroom", model] for model in spec["devices"].values()}
    crossing = {model: tables["offset", model] for model in spec["devices"].values()}
    vdd = chosen["tt"].vdd
    cell = ddcc_gm.load(top["gm_cell"])
    if {part.model for part in (cell["quad"].devices[0], cell["sinks"].devices[0])} != {n}:
        raise SpecError(f"{top['gm_cell']} draws its quad or sinks in another device than {n}")
    sink = cell["sinks"].devices[0]
    if (sink.w, sink.l, sink.fingers) != (bias["finger_w"], bias["finger_l"], bias["diode_fingers"]):
        raise SpecError(f"the IBIAS diode of [bias] is not built like the input sinks of {top['gm_cell']} "
                        f"({sink.fingers} fingers of {sink.w:g}/{sink.l:g} um), so they would not carry IBIAS")
    slope, resistance, gm_input = gm_cell_slope(cell, tt[n], spec)
    slope_crossing, resistance_crossing, _ = gm_cell_slope(cell, crossing[n], spec,
                                                           spec["offset"]["sheet_resistance"])
    ibias = top["ibias"] * MICRO
    leg = ibias / bias["diode_fingers"]
    branch = fold["branch"] * MICRO
    source_current = 2 * ibias + branch

    def legs(current, what):
        count = current / leg
        if abs(count - round(count)) > 1e-6 or round(count) < 1:
            raise SpecError(f"{what} of {current / MICRO:g} uA is not a whole number of {leg / MICRO:g} uA bias fingers")
        return round(count)

    # FOLD SOURCES
    # Their gate sits source_sink_vds above VSS at the headroom corner, which fixes the current per width there.
    vsg_room = chosen["headroom"].vdd - fold["source_sink_vds"]
    vsd = fold["source_vsd"]

    def fold_source(stack):
        per_width = stack_density(room[p], fold["source_l"], stack, vsg_room, vsd)
        return source_current / per_width

    # The diode MBP is a whole number of the sources' fingers and sits under a cascode like theirs, so that it sees
    # their VSD. The sources sit near the edge of saturation, and a diode at VSD = VSG would set their current only
    # as well as the tables hold that edge, which the branch then takes five times over.
    diode = fold["source_diode"] * MICRO
    ratio = source_current / diode
    if abs(ratio - round(ratio)) > 1e-6:
        raise SpecError(f"the fold sources' {source_current / MICRO:g} uA is not a whole number of the "
                        f"{diode / MICRO:g} uA of their diode")

    def fold_diode(stack):
        """MBP for a stack count. The sources copy its finger, since a narrower finger falls in another bin of the
        models."""
        share = fold_source(stack) / round(ratio)
        finger = min(fold["finger_w"], max(WIDTH_STEP, round(share / WIDTH_STEP) * WIDTH_STEP))
        return Device("MBP", p, finger, fold["source_l"], max(1, round(share / finger)), stack, "BP", "VBP", "VDD",
                      "VDD", current=diode, role="bias of the fold sources", vds=vsd)

    def fold_sources(fold_bias):
        return [copy_of(fold_bias, name, (drain, "VBP", "VDD", "VDD"), source_current, role="fold source", vds=vsd)
                for name, drain in (("MF1", "P"), ("MF2", "N"))]

    # FOLD MIRROR
    mirror_point = tt[n].bias(fold["mirror_gm_id"], fold["mirror_l"], fold["mirror_vds"])

    def mirror_width(stack):
        return stack * branch / mirror_point["id"]

    # STACKS FROM THE OFFSET
    # The least gate area whose contributor table meets offset_sigma at tt and at the [offset] crossing, over every
    # pair of stack counts.
    def offset_tables(source, mirror):
        return {"tt": offset_terms(cell, spec, slope, resistance, source, mirror, tt),
                spec["offset"]["name"]: offset_terms(cell, spec, slope_crossing, resistance_crossing, source, mirror,
                                                     crossing)}

    def fold_parts(source_stack, mirror_stack):
        source = fold_sources(fold_diode(source_stack))[0]
        mirror = device("MN1", n, mirror_width(mirror_stack), fold["mirror_l"], fold["finger_w"],
                        ("DS", "DN", "VSS", "VSS"), mirror_stack, current=branch, role="fold mirror",
                        vds=fold["mirror_vds"])
        return source, mirror

    best = None
    for source_stack in range(1, fold["stack_limit"] + 1):
        for mirror_stack in range(1, fold["stack_limit"] + 1):
            source, mirror = fold_parts(source_stack, mirror_stack)
            area = 2 * source.area + 2 * mirror.area
            terms = offset_tables(source, mirror)
            if total(terms[worst(terms)]) <= top["offset_sigma"] * 1e-3 \
                    and (best is None or area < best[0]):
                best = (area, source_stack, mirror_stack)
    if best is None:
        raise SpecError(f"no stack of up to {fold['stack_limit']} fold sources and mirror devices gives "
                        f"{top['offset_sigma']:g} mV one sigma")
    _, source_stack, mirror_stack = best

    devices = []
    add = devices.append
    fold_bias = fold_diode(source_stack)
    for source in fold_sources(fold_bias):
        add(source)
    add(fold_bias)

    # FOLD CASCODES
    # Each cascode sits in its own n-well tied to its source, which takes the body effect out of its VSG and so leaves
    # the fold sources above the edge of saturation at the headroom corner.
    cascode_width, cascode_vsg = width_for(tt[p], fold["cascode_l"], fold["cascode_gm_id"], branch,
                                           fold["cascode_vds"])
    add(device("MC1", p, cascode_width, fold["cascode_l"], fold["finger_w"], ("O", "VCP", "P", "P"),
               current=branch, role="fold cascode", vds=fold["cascode_vds"]))
    add(device("MC2", p, cascode_width, fold["cascode_l"], fold["finger_w"], ("DN", "VCP", "N", "N"),
               current=branch, role="fold cascode", vds=fold["cascode_vds"]))
    fold_cascode = devices[-1]
    _predict(devices[0], tables)
    source_vsg = devices[0].prediction["vgs"]
    add(copy_of(fold_cascode, "MBPC", ("VBP", "VCP", "BP", "BP"), diode, role="cascode of the fold sources' diode",
                vds=source_vsg - vsd))
    # VCP sits source_vsd plus the cascode's VSG below VDD at tt.
    cascode_diode = fold["cascode_diode"] * MICRO
    diode_vsg = vsd + cascode_vsg
    add(device("MBC", p, cascode_diode / density(tt[p], bias["finger_l"], diode_vsg, diode_vsg), bias["finger_l"],
               fold["finger_w"], ("VCP", "VCP", "VDD", "VDD"), current=cascode_diode,
               role="bias of the fold cascodes", vds=diode_vsg))

    # FOLD MIRROR AND ITS CASCODES
    # A low-voltage cascode mirror: the diode side's gate is the top of its cascode.
    width = mirror_width(mirror_stack)
    add(device("MN1", n, width, fold["mirror_l"], fold["finger_w"], ("DS", "DN", "VSS", "VSS"), mirror_stack,
               current=branch, role="fold mirror", vds=fold["mirror_vds"]))
    add(device("MN2", n, width, fold["mirror_l"], fold["finger_w"], ("OS", "DN", "VSS", "VSS"), mirror_stack,
               current=branch, role="fold mirror", vds=fold["mirror_vds"]))
    mirror_cascode_width, mirror_cascode_vgs = width_for(tt[n], fold["mirror_cascode_l"],
                                                         fold["mirror_cascode_gm_id"], branch, 0.4, fold["mirror_vds"])
    add(device("MN3", n, mirror_cascode_width, fold["mirror_cascode_l"], fold["finger_w"], ("DN", "VCN", "DS", "VSS"),
               current=branch, role="fold mirror cascode", vds=0.4, vsb=fold["mirror_vds"]))
    add(device("MN4", n, mirror_cascode_width, fold["mirror_cascode_l"], fold["finger_w"], ("O", "VCN", "OS", "VSS"),
               current=branch, role="fold mirror cascode", vds=0.4, vsb=fold["mirror_vds"]))
    # VCN sits mirror_cascode_drop under the level that gives MN1 and MN2 mirror_vds, so that MN4 stays in
    # saturation when O falls with MXN's gate at 125 C and I(X) = -20 uA, which also lifts the phase margin at ff.
    # Any lower, and MN1 and MN2 approach triode, which grows the offset (doc/studies/x_follower_loop.md).
    vcn = mirror_cascode_vgs + fold["mirror_vds"] - fold["mirror_cascode_drop"]
    vcn_current = fold["mirror_cascode_diode"] * MICRO
    add(device("MBN", n, vcn_current / density(tt[n], bias["finger_l"], vcn, vcn), bias["finger_l"], fold["finger_w"],
               ("VCN", "VCN", "VSS", "VSS"), current=vcn_current, role="bias of the mirror cascodes", vds=vcn))
    add(copy_of(fold_bias, "MBNP", ("BNP", "VBP", "VDD", "VDD"), vcn_current, role="feed of the VCN diode",
                vds=vsd))
    add(copy_of(fold_cascode, "MBNPC", ("VCN", "VCP", "BNP", "BNP"), vcn_current, role="cascode of the VCN feed",
                vds=vdd - vsd - vcn))

    # X FOLLOWER AND Z COPIES
    quiescent = out["quiescent"] * MICRO
    sink_width, _ = width_for(tt[n], out["sink_l"], out["sink_gm_id"], quiescent, out["sink_vds"])
    regulator = out["regulator"] * MICRO
    regulator_vds = vdd / 2
    regulator_width, regulator_vgs = width_for(tt[n], out["regulator_l"], out["regulator_gm_id"], regulator,
                                               regulator_vds)
    source_width, source_vsg = width_for(tt[p], out["source_l"], out["source_gm_id"], quiescent, out["source_vsd"])
    cascode_width, cascode_vsg = width_for(tt[p], out["cascode_l"], out["cascode_gm_id"], quiescent,
                                           out["cascode_vds"], out["source_vsd"])
    follower = out["follower"] * MICRO
    x_diode = out["source_diode"] * MICRO
    clm = density(tt[p], out["source_l"], source_vsg, out["source_vsd"]) / \
        density(tt[p], out["source_l"], source_vsg, source_vsg)
    x_bias = device("MBX", p, source_width * x_diode / quiescent * clm, out["source_l"], out["finger_w"],
                    ("VBX", "VBX", "VDD", "VDD"), current=x_diode, role="bias of the X and Z sources", vds=source_vsg)
    for side, drain in (("X", "X"), ("Z", "Z")):
        add(device(f"M{side}N", n, sink_width, out["sink_l"], out["finger_w"], (f"{side}D", "O", "VSS", "VSS"),
                   current=quiescent, role=f"{side} sink", vds=regulator_vgs))
        add(device(f"M{side}C", n, sink_width * out["sink_cascode_l"] / out["sink_l"], out["sink_cascode_l"],
                   out["finger_w"], (drain, f"{side}G", f"{side}D", "VSS"), current=quiescent,
                   role=f"{side} regulated cascode", vds=0.5, vsb=min(regulator_vgs, VSB_TOP)))
        add(device(f"M{side}A", n, regulator_width, out["regulator_l"], out["finger_w"],
                   (f"{side}G", f"{side}D", "VSS", "VSS"), current=regulator, role=f"{side} cascode amplifier",
                   vds=regulator_vds))
        add(copy_of(x_bias, f"M{side}L", (f"{side}G", "VBX", "VDD", "VDD"), regulator,
                    role=f"{side} amplifier load", vds=vdd - regulator_vds))
        add(device(f"M{side}P", p, source_width, out["source_l"], out["finger_w"], (f"{side}P", "VBX", "VDD", "VDD"),
                   current=quiescent, role=f"{side} source", vds=out["source_vsd"]))
        gate = "VCX" if side == "X" else "ZH"
        add(device(f"M{side}PC", p, cascode_width, out["cascode_l"], out["finger_w"], (drain, gate, f"{side}P", "VDD"),
                   current=quiescent - follower, role=f"{side} source cascode",
                   vds=out["cascode_vds"], vsb=out["source_vsd"]))
    # MZD copies ZP into ZM, and MZE compares it with XP and drives MZPC's gate, so that ZP follows XP (review S2).
    # Both are drawn from MZPC's finger at its current density, so that ZM sits where ZH must and the two sinks
    # under them see one drain voltage. They then balance with ZP equal to XP even where the sinks leave saturation,
    # as at ss, -40 C and 1.62 V, where ZH falls to about 0.16 V.
    cascode = next(part for part in devices if part.name == "MZPC")
    add(replica(cascode, "MZD", ("ZM", "ZM", "ZP", "VDD"), follower, out["follower_stack_limit"],
                role="Z drain follower", vsb=out["source_vsd"]))
    add(replica(cascode, "MZE", ("ZH", "ZM", "XP", "VDD"), follower, out["follower_stack_limit"],
                role="Z drain follower", vsb=out["source_vsd"]))
    add(x_bias)
    cascode_diode = out["cascode_diode"] * MICRO
    diode_vsg = out["source_vsd"] + cascode_vsg
    add(device("MBXC", p, cascode_diode / density(tt[p], bias["finger_l"], diode_vsg, diode_vsg), bias["finger_l"],
               out["finger_w"], ("VCX", "VCX", "VDD", "VDD"), current=cascode_diode,
               role="bias of the X and Z cascodes", vds=diode_vsg))

    # BIAS SINKS
    unit = (bias["finger_w"], bias["finger_l"])
    sinks = [("MSIN", "IBIAS", ibias, "IBIAS diode"), ("MSBP", "VBP", diode, "VBP sink"),
             ("MSBC", "VCP", fold["cascode_diode"] * MICRO, "VCP sink"),
             ("MSBX", "VBX", x_diode, "VBX sink"), ("MSBXC", "VCX", cascode_diode, "VCX sink"),
             ("MSZD", "ZM", follower, "follower sink"), ("MSZE", "ZH", follower, "follower sink")]
    for name, drain, current, role in sinks:
        add(Device(name, n, unit[0], unit[1], legs(current, role), 1, drain, "IBIAS", "VSS", "VSS", current=current,
                   role=role, vds=0.3))
    # COMPENSATION
    # Cc runs from X through the damping resistor R_C into OS, the source of the mirror's output cascode, so that O
    # carries only the gates of MXN and MZN. Above the mirror's doublet one side of the gm cell reaches O, so the
    # loop's transconductance there is half the slope.
    loop = spec["loop"]
    slope_ss, _, _ = gm_cell_slope(cell, ss[n], spec)
    load = top["load"] * 1e-12
    gate_load = 0.0
    for name in ("MXN", "MZN"):
        part = next(item for item in devices if item.name == name)
        vgs = gate_for_density(ss[n], part.l, part.current / part.width, part.vds)
        gate_load += ss[n].at("cgg", part.l, vgs, part.vds) * part.width
    unity = loop["unity_gain"] * 1e6
    compensation = slope_ss / 2 / (2 * math.pi * unity)
    side = round(math.sqrt(compensation / MIM_DENSITY) - MIM_GROWTH, 2)
    damping = damping_resistor(cell, loop["damping_squares"])
    output_miller = loop["output_miller"] * 1e-12
    output_side = round(math.sqrt(output_miller / MIM_DENSITY) - MIM_GROWTH, 2)
    for what, value, drawn in (("Cc", compensation, side), ("Cm", output_miller, output_side)):
        if drawn < MIM_WIDTH:
            raise SpecError(f"{what} of {value / FEMTO:.1f} fF is narrower than the {MIM_WIDTH:g} um that capm.1 "
                            f"allows a MIM capacitor")

    gm_cell_area = sum(part.w * part.l * part.fingers for part in cell.devices() if hasattr(part, "fingers"))
    values = {"gm_cell_area": gm_cell_area, "slope": slope, "slope_ss": slope_ss, "resistance": resistance, "gm_input": gm_input,
              "source_stack": source_stack, "mirror_stack": mirror_stack, "compensation": compensation,
              "compensation_side": side, "damping": damping.squares * top["sheet_resistance"],
              "output_miller": output_miller, "output_miller_side": output_side,
              "gate_load": gate_load, "load": load, "vcn": vcn, "vdd": vdd, "temp": chosen["tt"].temp,
              "resistance_current": loop["resistance_current"] * MICRO,
              "resistance_frequency": loop["resistance_frequency"] * 1e6}
    for part in devices:
        _predict(part, tables)
    terms = offset_tables(devices[0], next(part for part in devices if part.name == "MN1"))
    return Design(devices, values, terms, damping)


def _predict(part, tables):
    """Gate voltage and gm of one device at tt, from its current per width."""
    ratio, vgs = gm_over_id(tables["tt", part.model], part.l, part.stack * part.current / part.width, part.vds,
                            part.vsb)
    part.prediction.update(vgs=vgs, gm_id=ratio, gm=ratio * part.current)


# PREDICTIONS
def supply(design, scale=1.0):
    """I(VDD) plus IBIAS: every branch that leaves VDD, with IBIAS counted once."""
    from_vdd = sum(part.current for part in design.devices if part.source == "VDD")
    ibias = next(part.current for part in design.devices if part.name == "MSIN")
    return scale * (from_vdd + ibias)


def network(design, spec, tables, corner, entry, kit, current=None):
    """The loop's small-signal network at one corner, whose locked entry gives its supply and passives, with MXN at
    current (its quiescent current by default)."""
    values = design.values
    parts = {part.name: part for part in design.devices}
    n, p = spec["devices"]["nmos"], spec["devices"]["pmos"]
    cell = ddcc_gm.load(spec["top"]["gm_cell"])
    resistor = cell["degeneration"].devices[0]
    res, cap = entry.get("res"), entry.get("cap")
    family = re.sub(r"_[0-9]+p[0-9]+$", "", resistor.model)
    # The spec's sheet resistance is the typical one at tt, so the body's coefficients count from tt's temperature.
    sheet = loop_model.passive_ratio(kit, f"sky130_fd_pr__{family}_rs", res) * \
        loop_model.body_temperature_ratio(kit, family, float(entry["temp"]), values["temp"])
    quad = cell["quad"].devices[0]
    ibias = spec["top"]["ibias"] * MICRO
    quad_part = Device("M3", n, quad.w, quad.l, quad.fingers, 1, "P", "Y3", "S3", "S3", current=ibias,
                       vds=spec["fold"]["source_vsd"] + spec["fold"]["cascode_vds"], vsb=0.0)
    quad_values = loop_model.small_signal(tables[corner, n], quad_part)
    pair = 1 / (values["resistance"] * sheet + 2 / quad_values.gm)
    sink = parts["MXN"]
    def mim(side):
        return MIM_DENSITY * loop_model.passive_ratio(kit, "cap_mim_ca", cap) * \
            (side + MIM_GROWTH * loop_model.passive_ratio(kit, "cap_mim_dw", cap)) ** 2

    # FOLD AND MIRROR AT THIS CORNER
    # The fold sources' drain sits a cascode VSG above VCP, which the MBC diode and its sink set, and the mirror's
    # stacks end a cascode VGS below VCN, the MBN diode's gate. Both move from the design's values over corners.
    supply = float(entry["vdd"])
    try:
        gate = loop_model.gate_voltage(tables[corner, n], parts["MSIN"].l,
                                       parts["MSIN"].current / parts["MSIN"].width, 0.5, 0.0)
        vcp = loop_model.diode_meets_sink(tables[corner, p], parts["MBC"], tables[corner, n], parts["MSBC"], gate,
                                          supply)
        fold_drain = loop_model.cascode_source(tables[corner, p], parts["MC1"], vcp, supply, pmos=True)
        mbn = parts["MBN"]
        vcn = mbn.vds
        for _ in range(40):
            vcn = loop_model.gate_voltage(tables[corner, n], mbn.l, mbn.current / mbn.width, vcn, 0.0)
        mirror_top = loop_model.cascode_source(tables[corner, n], parts["MN3"], vcn, supply, pmos=False)
    except (loop_model.LoopError, lut.LutError) as error:
        raise SpecError(f"the loop model at {corner}: {error}") from None
    parts["MF1"] = replace(parts["MF1"], vds=supply - fold_drain)
    parts["MN1"] = replace(parts["MN1"], vds=mirror_top)

    def small(name, **bias):
        part = parts[name]
        return loop_model.small_signal(tables[corner, part.model], part, **bias)

    try:
        return loop_model.Network(
            pair=pair, source=small("MF1"), cascode=small("MC1"), quad=quad_values, mirror=small("MN1"),
            mirror_cascode=small("MN4"), sink=small("MXN", current=sink.current if current is None else current),
            copy=small("MZN"), output_source=small("MXP"), output_cascode=small("MXPC"),
            compensation=mim(values["compensation_side"]), damping=values["damping"] * sheet,
            output_miller=mim(values["output_miller_side"]),
            load=values["load"])
    except (loop_model.LoopError, lut.LutError) as error:
        raise SpecError(f"the loop model at {corner}: {error}") from None


def loop(design, spec, tables, kit="sky130A"):
    """Unity-gain frequency and phase margin into the load, and the X resistance at the forced currents, at tt and
    at ss, from the loop's small-signal network."""
    locked_corners, _ = locked(spec["top"]["limits"])
    frequency = spec["loop"]["resistance_frequency"] * 1e6
    forced = spec["loop"]["resistance_current"] * MICRO
    sink = next(part for part in design.devices if part.name == "MXN")
    figures = {}
    for corner in ("tt", "ss"):
        entry = locked_corners[corner]
        quiescent = network(design, spec, tables, corner, entry, kit)
        try:
            unity, margin = loop_model.unity(quiescent)
        except loop_model.LoopError as error:
            raise SpecError(f"the loop model at {corner}: {error}") from None
        resistance = {str(sign): network(design, spec, tables, corner, entry, kit,
                                         sink.current + sign * forced).resistance(frequency) for sign in (-1, 1)}
        figures[corner] = {"unity_gain": unity, "phase_margin": margin, "resistance": resistance,
                           "compensation": quiescent.compensation, "pair": quiescent.pair}
    return figures


# OUTPUTS
def schematic(design, source):
    lines = ["Xgm Y1 Y2 Y3 X P N IBIAS VDD VSS ddcc_gm"]
    for part in design.devices:
        nodes = [part.drain, *(f"{part.name}_{level}" for level in range(1, part.stack)), part.source]
        for level in range(part.stack):
            for finger in range(1, part.fingers + 1):
                suffix = f"{level + 1}_{finger}" if part.stack > 1 else f"{finger}"
                lines.append(f"X{part.name}_{suffix} {nodes[level]} {part.gate} {nodes[level + 1]} {part.body} "
                             f"{netlist.KIT}{part.model} w={netlist.number(part.w)} l={netlist.number(part.l)} "
                             f"{netlist.junctions(part.w)}")
    lines += netlist.resistor(design.damping)
    side = netlist.number(design.values["compensation_side"])
    # The MIM's top plate (c0) goes on CC, so that the bottom plate's substrate capacitance loads the low-impedance X.
    lines.append(f"XCC CC X {netlist.KIT}cap_mim_m3_1 w={side} l={side}")
    side = netlist.number(design.values["output_miller_side"])
    lines.append(f"XCM O X {netlist.KIT}cap_mim_m3_1 w={side} l={side}")
    header = [f"Generated by dogmid size ddcc from {source}. Edit that file, not this one.",
              "DDCC+: gm cell, folded gain stage with cascode compensation, class A X follower with regulated cascode, "
              "Z copies and bias tree."]
    return netlist.subckt("ddcc", PORTS, lines, header)


def record(design, spec, tables, kit="sky130A"):
    figures = loop(design, spec, tables, kit)
    return {
        "cell": "ddcc",
        "devices": [asdict(part) for part in design.devices],
        "values": design.values,
        "loop": figures,
        "supply": {"1.0": supply(design), "1.2": supply(design, 1.2)},
        "offset": [{"contributor": name, "devices": count, "area_um2": area,
                    "sigma_mv": {corner: terms[index][3] * 1e3 for corner, terms in design.offset.items()}}
                   for index, (name, count, area, _) in enumerate(design.offset["tt"])],
        "offset_total_mv": {corner: total(terms) * 1e3 for corner, terms in design.offset.items()},
        "offset_worst": worst(design.offset),
        "gate_area_um2": sum(part.area for part in design.devices) + design.values["gm_cell_area"],
        "compensation_area_um2": (design.values["compensation_side"] + MIM_GROWTH) ** 2
        + (design.values["output_miller_side"] + MIM_GROWTH) ** 2,
    }


def table(data):
    lines = ["# Predictions of dogmid size ddcc", "", "## Devices at tt", "",
             "| device | model | fingers x W/L | stack | current (uA) | gm (uS) | gm/ID (1/V) | VGS (V) |",
             "|---|---|---|---|---|---|---|---|"]
    for part in data["devices"]:
        prediction = part["prediction"]
        lines.append(f"| {part['name']} | {part['model']} | {part['fingers']} x {part['w']:g}/{part['l']:g} | "
                     f"{part['stack']} | {part['current'] * 1e6:.3f} | {prediction['gm'] * 1e6:.2f} | "
                     f"{prediction['gm_id']:.2f} | {prediction['vgs']:.3f} |")
    values, figures = data["values"], data["loop"]
    lines += ["", "## Loop", "", "| figure | value |", "|---|---|",
              f"| gm cell slope at tt | {values['slope'] * 1e6:.2f} uS |",
              f"| gm cell slope at ss | {values['slope_ss'] * 1e6:.2f} uS |",
              f"| compensation capacitor Cc | {values['compensation'] / FEMTO:.0f} fF drawn as {values['compensation_side']:g} um square |",
              f"| damping resistor R_C | {values['damping'] / 1e3:.1f} kohm at tt |",
              f"| Miller capacitor Cm from O to X | {values['output_miller'] / FEMTO:.0f} fF drawn as {values['output_miller_side']:g} um square |",
              f"| gates on O at ss | {values['gate_load'] / FEMTO:.0f} fF |"]
    lines += ["", f"Into {values['load'] * 1e12:g} pF, with the X resistance at {values['resistance_frequency'] / 1e3:g} kHz "
              f"and I(X) forced to -{values['resistance_current'] * 1e6:g} and +{values['resistance_current'] * 1e6:g} uA:",
              "", "| figure | tt | ss |", "|---|---|---|"]
    rows = [("unity-gain frequency (MHz)", lambda corner: f"{corner['unity_gain'] / 1e6:.2f}"),
            ("phase margin (degrees)", lambda corner: f"{corner['phase_margin']:.1f}"),
            (f"X resistance at I(X) = -{values['resistance_current'] * 1e6:g} uA (ohm)",
             lambda corner: f"{corner['resistance']['-1']:.1f}"),
            (f"X resistance at I(X) = +{values['resistance_current'] * 1e6:g} uA (ohm)",
             lambda corner: f"{corner['resistance']['1']:.1f}"),
            ("compensation capacitor (fF)", lambda corner: f"{corner['compensation'] / FEMTO:.0f}"),
            ("pair transconductance from X (uS)", lambda corner: f"{corner['pair'] * 1e6:.2f}")]
    lines += [f"| {name} | {show(figures['tt'])} | {show(figures['ss'])} |" for name, show in rows]
    lines += ["", "## Supply", "", "| IBIAS | I(VDD) + IBIAS |", "|---|---|",
              f"| 1.0 times | {data['supply']['1.0'] * 1e6:.1f} uA |",
              f"| 1.2 times | {data['supply']['1.2'] * 1e6:.1f} uA |",
              "", "## Offset at X, one sigma", "",
              f"In mV at each corner. The sizing holds the worst, {data['offset_worst']}, to offset_sigma.", "",
              "| contributor | devices | gate area each (um2) | " + " | ".join(data["offset_total_mv"]) + " |",
              "|---|---|---|" + "---|" * len(data["offset_total_mv"])]
    for row in data["offset"]:
        lines.append(f"| {row['contributor']} | {row['devices']} | {row['area_um2']:.0f} | "
                     + " | ".join(f"{sigma:.3f}" for sigma in row["sigma_mv"].values()) + " |")
    lines.append("| total, root sum of squares | | | "
                 + " | ".join(f"{sigma:.3f}" for sigma in data["offset_total_mv"].values()) + " |")
    lines += ["", "## Area", "", "| part | area (um2) |", "|---|---|",
              f"| gate area of every device, the gm cell's included | {data['gate_area_um2']:.0f} |",
              f"| capacitors Cc and Cm | {data['compensation_area_um2']:.0f} |"]
    return "\n".join(lines) + "\n"


def not_finite(data, place="record"):
    """The place of the first number in a record that is not finite, or None."""
    if isinstance(data, dict):
        items = data.items()
    elif isinstance(data, list):
        items = enumerate(data)
    else:
        return place if isinstance(data, float) and not math.isfinite(data) else None
    return next((found for key, value in items if (found := not_finite(value, f"{place}.{key}"))), None)


def run(spec_path, kit="sky130A", output="build", report=print):
    """Size the block and return the files to write, keyed by path; nothing is written here."""
    try:
        tech.kit_path(kit)
    except RuntimeError as error:
        raise SpecError(str(error)) from None
    spec = load_spec(spec_path)
    tables, chosen = load_tables(spec, report)
    design = size(spec, tables, chosen)
    data = record(design, spec, tables, kit)
    if place := not_finite(data):
        raise SpecError(f"{place} of the sizing is not a finite number")
    output = Path(output)
    return {
        output / "ddcc" / "sizes.json": json.dumps(data, indent=1, allow_nan=False) + "\n",
        output / "netlist" / "ddcc.spice": schematic(design, Path(spec_path).as_posix()),
        output / "ddcc" / "predictions.md": table(data),
    }
