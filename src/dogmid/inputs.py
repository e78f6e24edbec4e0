import math
import tomllib
from pathlib import Path


# LOCKED CORNERS
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")
# The supply and temperature bounds are those that dogmid size holds its headroom corner to.
# Below 1.2 V two stacked thresholds of the 1.8 V devices leave no headroom.
VDD_LOWEST = 1.2
# Just above 1.98 V, the 1.8 V devices' highest supply of 1.8 V plus 10%.
VDD_HIGHEST = 2.0
# The cold end of the military range, far above absolute zero.
TEMP_LOWEST = -55.0
# The usual junction limit of a silicon die, past the 125 C of the ss corner.
TEMP_HIGHEST = 150.0


class InputError(ValueError):
    pass


def read_text(path, what):
    """The text of one file. A missing, unreadable or binary file, or a folder, stops with one error."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise InputError(f"{path}: no such {what}") from None
    except IsADirectoryError:
        raise InputError(f"{path}: a folder, not a {what}") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the {what}: {error.strerror}") from None
    try:
        text = data.decode()
    except UnicodeDecodeError:
        text = "\0"
    if "\0" in text:
        raise InputError(f"{path}: not a text file, so not a {what}")
    return text


def read_toml(path, what):
    """The table of one TOML file. A missing, unreadable, binary or garbled file, or a folder, stops with one error."""
    text = read_text(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not readable TOML: {error}") from None


def number(value):
    """True for a finite int or float, and false for a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _named(table, key, path):
    entries = table.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(f"{path}: '{key}' must be an array of tables")
    named = {}
    for index, entry in enumerate(entries, 1):
        name = entry.get("name")
        if not isinstance(name, str):
            raise InputError(f"{path}: {key} {index} has no name")
        if name in named:
            raise InputError(f"{path}: {key} {name} is locked twice")
        named[name] = entry
    return named


def _corner(corner, name, path):
    where = f"{path}: the locked corner {name}"
    for key in ("process", "vdd", "temp"):
        value = corner.get(key)
        if not (isinstance(value, str) if key == "process" else number(value)):
            found = f"no {key}" if value is None else f"{key} = {value!r}"
            raise InputError(f"{where} lacks a process, a numeric vdd or a numeric temp ({found})")
    process, vdd, temp = corner["process"], corner["vdd"], corner["temp"]
    if process not in PROCESSES:
        raise InputError(f"{where}'s process {process!r} is none of {', '.join(PROCESSES)}")
    if not VDD_LOWEST <= vdd <= VDD_HIGHEST:
        raise InputError(f"{where}'s vdd {vdd:g} V is outside {VDD_LOWEST:g} to {VDD_HIGHEST:g} V, the supplies "
                         f"of the kit's 1.8 V devices")
    if not TEMP_LOWEST <= temp <= TEMP_HIGHEST:
        raise InputError(f"{where}'s temp {temp:g} C is outside {TEMP_LOWEST:g} to {TEMP_HIGHEST:g} C")
    for key in ("res", "cap"):
        if key in corner and corner[key] not in PASSIVES:
            raise InputError(f"{where}'s {key} {corner[key]!r} is neither 'low' nor 'high'")
    params = corner.get("params", {})
    if not isinstance(params, dict):
        raise InputError(f"{where}'s params {params!r} is not a table")
    for key, value in params.items():
        if not number(value):
            kind = "finite" if isinstance(value, float) else "a number"
            raise InputError(f"{where}'s {key} {value!r} is not {kind}")
    vref = params.get("vref")
    if vref is not None and not 0 < vref < vdd:
        raise InputError(f"{where}'s vref {vref:g} V is not between 0 V and its vdd {vdd:g} V")


def locked_limits(path):
    """The corners and the rows of a locked limits file, each by name. A corner that no kit run could hold stops with
    one error that names the file, the corner and the key."""
    table = read_toml(path, "locked limits file")
    corners, rows = _named(table, "corner", path), _named(table, "spec", path)
    for name, corner in corners.items():
        _corner(corner, name, path)
    if not corners:
        raise InputError(f"{path} locks no corners")
    if not rows:
        raise InputError(f"{path} locks no rows")
    return corners, rows
