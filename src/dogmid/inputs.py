import math
import tomllib
from pathlib import Path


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


def locked_limits(path):
    """The corners and the rows of a locked limits file, each by name."""
    table = read_toml(path, "locked limits file")
    corners, rows = _named(table, "corner", path), _named(table, "spec", path)
    for name, corner in corners.items():
        if not (isinstance(corner.get("process"), str) and number(corner.get("vdd")) and number(corner.get("temp"))):
            raise InputError(f"{path}: corner {name} lacks a process, a numeric vdd or a numeric temp")
    if not corners:
        raise InputError(f"{path} locks no corners")
    if not rows:
        raise InputError(f"{path} locks no rows")
    return corners, rows
