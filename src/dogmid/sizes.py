import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from dogmid import inputs
from dogmid.layout.rules import RESISTORS, finger_width_error, length_error, segment_length_error

MOS_MODELS = {"nfet_01v8", "pfet_01v8"}
RESISTOR_MODELS = {name: width for name, (width, _) in RESISTORS.items()}
MOS_NETS = ("drain", "gate", "source", "body")
RESISTOR_NETS = ("ends", "body")


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    drain: str
    gate: str
    source: str
    body: str

    def nets(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source, "body": self.body}


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    squares: float
    segments: int
    ends: tuple
    body: str

    @property
    def width(self):
        return RESISTOR_MODELS[self.model]

    @property
    def segment_length(self):
        return round(self.squares * self.width / self.segments, 4)

    def nets(self):
        return {"end 1": self.ends[0], "end 2": self.ends[1], "body": self.body}


@dataclass(frozen=True)
class Group:
    name: str
    model: str
    devices: tuple
    options: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Sizes:
    cell: str
    ports: tuple
    groups: dict
    path: str

    def devices(self):
        return [device for group in self.groups.values() for device in group.devices]

    def __getitem__(self, name):
        return self.groups[name]


# FIELDS


def read_table(path, what):
    """The table of a sizes file or a specification, with every fault of the file as a SizeError."""
    try:
        return inputs.read_toml(path, what)
    except inputs.InputError as error:
        raise SizeError(str(error)) from None


def typed(table, key, kind, where, positive=True):
    """One typed entry of a TOML table, with integers taken as floats where a float is asked for."""
    if key not in table:
        raise SizeError(f"{where}: '{key}' is missing")
    found = table[key]
    if kind is float and isinstance(found, int) and not isinstance(found, bool):
        found = float(found)
    if not isinstance(found, kind) or isinstance(found, bool):
        raise SizeError(f"{where}: '{key}' must be {kind.__name__}, not {found!r}")
    if kind is float and not math.isfinite(found):
        raise SizeError(f"{where}: '{key}' must be a finite number, not {found!r}")
    if positive and kind in (int, float) and found <= 0:
        raise SizeError(f"{where}: '{key}' must be positive, not {found!r}")
    return found


def _net(value, key, where):
    if not isinstance(value, str) or not value.strip() or value != value.strip():
        raise SizeError(f"{where}: '{key}' must name a net, not {value!r}")
    return value


def _model(table, where, allowed):
    model = typed(table, "model", str, where)
    known = MOS_MODELS | set(RESISTOR_MODELS)
    if model not in known:
        raise SizeError(f"{where}: unknown device '{model}'; known: {', '.join(sorted(known))}")
    if model not in allowed:
        raise SizeError(f"{where}: '{model}' cannot be drawn in this group; it takes {', '.join(sorted(allowed))}")
    return model


def _options(table, where, schema, generic):
    unknown = sorted(set(table) - set(generic) - set(schema) - {"model", "devices"})
    if unknown:
        raise SizeError(f"{where}: unknown keys {unknown}")
    options = {key: typed(table, key, kind, where) for key, kind in schema.items()}
    return {key: _net(value, key, where) if isinstance(value, str) else value for key, value in options.items()}


# GROUPS


def _mos_group(name, table, where, schema):
    model = table["model"]
    w, l = typed(table, "w", float, where), typed(table, "l", float, where)
    for error in (finger_width_error(w), length_error(l)):
        if error:
            raise SizeError(f"{where}: {error}")
    fingers = typed(table, "fingers", int, where)
    options = _options(table, where, schema, ("w", "l", "fingers", *MOS_NETS))
    devices = []
    for index, entry in enumerate(typed(table, "devices", list, where)):
        here = f"{where}.devices[{index}]"
        if not isinstance(entry, dict):
            raise SizeError(f"{here}: must be a table")
        if unknown := sorted(set(entry) - {"name", "w", *MOS_NETS}):
            raise SizeError(f"{here}: unknown keys {unknown}")
        width = typed(entry, "w", float, here) if "w" in entry else w
        if error := finger_width_error(width):
            raise SizeError(f"{here}: {error}")
        nets = {}
        for key in MOS_NETS:
            value = entry.get(key, table.get(key))
            if value is None and key == "body":
                value = nets["source"]
            if value is None:
                raise SizeError(f"{here}: '{key}' net is missing")
            nets[key] = _net(value, key, here)
        devices.append(Mos(typed(entry, "name", str, here), model, width, l, fingers, **nets))
    return Group(name, model, tuple(devices), options)


def _resistor_group(name, table, where, schema):
    model = table["model"]
    squares = typed(table, "squares", float, where)
    segments = typed(table, "segments", int, where)
    if error := segment_length_error(squares, segments, RESISTOR_MODELS[model]):
        raise SizeError(f"{where}: {error}")
    options = _options(table, where, schema, ("squares", "segments", *RESISTOR_NETS))
    body = _net(typed(table, "body", str, where), "body", where)
    devices = []
    for index, entry in enumerate(typed(table, "devices", list, where)):
        here = f"{where}.devices[{index}]"
        if not isinstance(entry, dict):
            raise SizeError(f"{here}: must be a table")
        if unknown := sorted(set(entry) - {"name", "ends"}):
            raise SizeError(f"{here}: unknown keys {unknown}")
        ends = entry.get("ends")
        if not (isinstance(ends, list) and len(ends) == 2):
            raise SizeError(f"{here}: 'ends' must name two nets")
        ends = tuple(_net(end, "ends", here) for end in ends)
        if ends[0] == ends[1]:
            raise SizeError(f"{here}: both ends are on {ends[0]}")
        devices.append(Resistor(typed(entry, "name", str, here), model, squares, segments, ends, body))
    return Group(name, model, tuple(devices), options)


# FILE


def load(path, groups):
    """Read a sizes file whose groups are given as {name: (models, {option: type})}.

    A device's body is its source unless the device or its group names one, a MOS device takes its
    group's w unless it gives its own, and an option of type str names a net. Every fault stops here
    with one message that names the file and the key.
    """
    path = Path(path)
    data = read_table(path, "sizes file")
    where = str(path)
    cell = typed(data, "cell", str, where)
    if cell != path.stem:
        raise SizeError(f"{where}: cell '{cell}' differs from the file's name '{path.stem}'")
    ports = typed(data, "ports", list, where)
    if not ports:
        raise SizeError(f"{where}: 'ports' is empty")
    ports = tuple(_net(port, "ports", where) for port in ports)
    if unknown := sorted(set(data) - {"cell", "ports"} - set(groups)):
        raise SizeError(f"{where}: unknown groups {unknown}; this cell has {', '.join(groups)}")
    read = {}
    for name, (models, schema) in groups.items():
        here = f"{where} [{name}]"
        table = typed(data, name, dict, here)
        model = _model(table, here, models)
        if model in MOS_MODELS:
            group = _mos_group(name, table, here, schema)
        else:
            group = _resistor_group(name, table, here, schema)
        if not group.devices:
            raise SizeError(f"{here}: no devices")
        read[name] = group
    sizes = Sizes(cell, ports, read, where)
    _check(sizes)
    return sizes


def _check(sizes):
    where = sizes.path
    names = [device.name for device in sizes.devices()]
    if repeated := sorted(name for name, count in Counter(names).items() if count > 1):
        raise SizeError(f"{where}: device names repeat: {repeated}")
    if repeated := sorted(port for port, count in Counter(sizes.ports).items() if count > 1):
        raise SizeError(f"{where}: ports repeat: {repeated}")
    terminals = {}
    for device in sizes.devices():
        for terminal, net in device.nets().items():
            terminals.setdefault(net, []).append(f"{device.name} {terminal}")
    # A group's text option names a net that the cell ties itself, as a well.
    for group in sizes.groups.values():
        for key, value in group.options.items():
            if isinstance(value, str):
                terminals.setdefault(value, []).append(f"[{group.name}] {key}")
    for net, where_used in sorted(terminals.items()):
        if len({used.split()[0] for used in where_used}) == 1 and net not in sizes.ports:
            raise SizeError(f"{where}: net '{net}' reaches only {', '.join(where_used)} and is no port")
    if missing := [port for port in sizes.ports if port not in terminals]:
        raise SizeError(f"{where}: ports {missing} reach no device")
