import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = {"nfet_01v8", "pfet_01v8", "res_xhigh_po_2p85"}
RESISTOR_WIDTH = {"res_xhigh_po_2p85": 2.85}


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
        return RESISTOR_WIDTH[self.model]

    @property
    def segment_length(self):
        return round(self.squares * self.width / self.segments, 4)


@dataclass(frozen=True)
class GmCell:
    name: str
    ports: tuple
    quad: tuple
    quad_islands: int
    quad_dummies: int
    sinks: tuple
    sink_rows: int
    sink_dummies: int
    resistors: tuple

    def devices(self):
        return self.quad + self.sinks


def _field(table, key, kind, where):
    if key not in table:
        raise SizeError(f"{where}: '{key}' is missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SizeError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    if kind in (int, float) and value <= 0:
        raise SizeError(f"{where}: '{key}' must be positive, not {value!r}")
    return value


def _model(table, where):
    model = _field(table, "model", str, where)
    if model not in MODELS:
        raise SizeError(f"{where}: unknown device '{model}'; known: {', '.join(sorted(MODELS))}")
    return model


def _mos_group(table, where, shared):
    model = _model(table, where)
    w, l = _field(table, "w", float, where), _field(table, "l", float, where)
    fingers = _field(table, "fingers", int, where)
    devices = []
    for index, entry in enumerate(_field(table, "devices", list, where)):
        here = f"{where}.devices[{index}]"
        if not isinstance(entry, dict):
            raise SizeError(f"{here}: must be a table")
        nets = {key: entry.get(key, shared.get(key)) for key in ("drain", "gate", "source")}
        for key, net in nets.items():
            if not isinstance(net, str) or not net:
                raise SizeError(f"{here}: '{key}' net is missing")
        body = shared.get("body") or nets["source"]
        devices.append(Mos(_field(entry, "name", str, here), model, w, l, fingers, nets["drain"], nets["gate"], nets["source"], body))
    if not devices:
        raise SizeError(f"{where}: no devices")
    return tuple(devices)


def load(path):
    """Read a cell's sizes. Every fault stops here with one message that names the file and the key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no such sizes file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not readable TOML: {error}") from None
    where = str(path)
    name = _field(data, "cell", str, where)
    ports = tuple(_field(data, "ports", list, where))
    quad_table = _field(data, "quad", dict, f"{where} [quad]")
    sink_table = _field(data, "sinks", dict, f"{where} [sinks]")
    resistor_table = _field(data, "degeneration", dict, f"{where} [degeneration]")
    quad = _mos_group(quad_table, f"{where} [quad]", {})
    sinks = _mos_group(sink_table, f"{where} [sinks]", {
        "gate": _field(sink_table, "gate", str, f"{where} [sinks]"),
        "source": _field(sink_table, "source", str, f"{where} [sinks]"),
        "body": _field(sink_table, "source", str, f"{where} [sinks]"),
    })
    here = f"{where} [degeneration]"
    model = _model(resistor_table, here)
    squares = _field(resistor_table, "squares", float, here)
    segments = _field(resistor_table, "segments", int, here)
    resistors = []
    for index, entry in enumerate(_field(resistor_table, "resistors", list, here)):
        ends = entry.get("ends") if isinstance(entry, dict) else None
        if not (isinstance(ends, list) and len(ends) == 2 and all(isinstance(end, str) and end for end in ends)):
            raise SizeError(f"{here}.resistors[{index}]: 'ends' must name two nets")
        resistors.append(Resistor(_field(entry, "name", str, f"{here}.resistors[{index}]"), model, squares, segments, tuple(ends), "VSS"))
    cell = GmCell(name, ports, quad, _field(quad_table, "islands", int, f"{where} [quad]"),
                  _field(quad_table, "dummies", int, f"{where} [quad]"), sinks,
                  _field(sink_table, "rows", int, f"{where} [sinks]"), _field(sink_table, "dummies", int, f"{where} [sinks]"),
                  tuple(resistors))
    _check(cell, where)
    return cell


def _check(cell, where):
    names = [device.name for device in cell.devices()] + [resistor.name for resistor in cell.resistors]
    if len(set(names)) != len(names):
        raise SizeError(f"{where}: device names repeat: {names}")
    if len(set(cell.ports)) != len(cell.ports):
        raise SizeError(f"{where}: ports repeat: {list(cell.ports)}")
    if cell.quad_islands != 2:
        raise SizeError(f"{where} [quad]: 'islands' must be 2, one island a device in each of two mirrored rows")
    if cell.quad[0].fingers % cell.quad_islands:
        raise SizeError(f"{where} [quad]: {cell.quad[0].fingers} fingers do not split into {cell.quad_islands} islands")
    if cell.sinks[0].fingers % (2 * cell.sink_rows):
        raise SizeError(f"{where} [sinks]: {cell.sinks[0].fingers} fingers do not split evenly over {cell.sink_rows} rows")
    if (cell.sinks[0].fingers // (2 * cell.sink_rows)) % 2 and cell.sink_rows % 2:
        raise SizeError(f"{where} [sinks]: an odd count of units a row needs an even number of rows to mirror")
    nets = {net for device in cell.devices() for net in (device.drain, device.gate, device.source)}
    nets |= {end for resistor in cell.resistors for end in resistor.ends}
    if missing := [port for port in cell.ports if port not in nets | {"VDD", "VSS"}]:
        raise SizeError(f"{where}: ports {missing} reach no device")
