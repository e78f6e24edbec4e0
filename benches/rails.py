import sys
from pathlib import Path

# The project's own reader of raw files, from the tree that this script stands in.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from dogmid.spice import SpiceError, read_raw  # noqa: E402

MARGIN = 0.1
SUPPLY = "vdd"
# The nets of the bench that the block drives. Every node inside the instance xdut is checked too, whatever its name.
PORTS = ("x", "ibias")


class RailError(RuntimeError):
    pass


def read(path):
    """The node voltages of a raw file of one operating point, by name. Branch currents are left out."""
    try:
        vectors = read_raw(path)
    except SpiceError as error:
        raise RailError(str(error)) from None
    if any(len(values) != 1 for values in vectors.values()):
        raise RailError(f"{path} is not one operating point")
    return {name[2:-1] if name.startswith("v(") else name: float(values[0]) for name, values in vectors.items()
            if not name.startswith("i(") and "#branch" not in name}


def block(nodes):
    """The nodes of the instance xdut, its device-internal nodes among them, and the ports that it drives."""
    found = {name: value for name, value in nodes.items() if "xdut" in name.split(".")[:2] or name in PORTS}
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise RailError(f"the operating point has no node {missing[0]}")
    if len(found) == len(PORTS):
        raise RailError("the operating point holds no node inside the instance xdut")
    return found


def outside(nodes):
    """The nodes of the block that lie more than 0.1 V past VSS or the supply node."""
    if SUPPLY not in nodes:
        raise RailError(f"the operating point has no node {SUPPLY}")
    high = nodes[SUPPLY] + MARGIN
    return sorted(name for name, value in block(nodes).items() if not -MARGIN <= value <= high)


def main(arguments):
    if len(arguments) != 1:
        raise RailError("usage: rails.py RAW")
    found = outside(read(arguments[0]))
    if found:
        print(f"rails: {len(found)} nodes past the rails, the first {found[0]}", file=sys.stderr)
    # operating_point.ctl reads two words, so that an empty answer cannot pass for a count.
    print(f"outside {len(found)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RailError as error:
        print(f"rails: {error}", file=sys.stderr)
        sys.exit(1)
