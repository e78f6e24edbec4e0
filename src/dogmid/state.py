import math
from pathlib import Path

from . import lut, spice

# The benches instantiate the block as xdut with these nets on its ports.
INSTANCE = "xdut y y y x z ibias vdd 0 ddcc"
PORT_NODES = ["x", "ibias"]
RAMP = 10e-6
SETTLE = 500e-6
ROUNDING = 1e-3


class StateError(RuntimeError):
    pass


def deck(netlist, gm_cell, library, vref=1.1):
    """A power-up run of the block at tt, 27 C and 1.8 V that writes every node at its end to state.raw."""
    return "\n".join([
        "dogmid state: power-up of the DDCC+ at tt",
        f'.lib "{library}" tt',
        ".temp 27",
        f".include {Path(gm_cell).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vsupply vdd 0 dc 1.8 pwl(0 0 {RAMP:g} 1.8)",
        f"ibias vdd ibias dc 5u pwl(0 0 {RAMP:g} 5u)",
        f"vy y 0 {vref}",
        f"vz z 0 {vref}",
        INSTANCE,
        ".control",
        f"tran 1u {SETTLE:g} uic",
        "write state.raw",
        ".endc",
        ".end",
        "",
    ])


def settle(netlist, gm_cell, folder, kit="sky130A"):
    """Each node of the block at the end of the power-up run, in V, by name."""
    for path in (netlist, gm_cell):
        if not Path(path).is_file():
            raise StateError(f"no netlist at {path}")
    try:
        library, sections = lut.library(kit)
    except lut.LutError as error:
        raise StateError(str(error)) from None
    if "tt" not in sections:
        raise StateError(f"the kit's model library {library} has no section tt")
    spice.ngspice()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.raw").unlink(missing_ok=True)
    (folder / "state.sp").write_text(deck(netlist, gm_cell, library))
    status = spice.run(folder / "state.sp", folder)
    if status != 0:
        raise StateError(f"ngspice failed on {folder / 'state.sp'} (exit {status}); see {folder / 'ngspice.log'}")
    vectors = spice.read_raw(folder / "state.raw")
    finished(vectors)
    nodes = {}
    for name, values in vectors.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node.startswith("xdut.") or node in PORT_NODES:
            nodes[node] = float(values[-1])
    return nodes


def finished(vectors, supply=1.8):
    """Stop unless the power-up run reached its end with the supply up, since ngspice writes what it has when a
    transient stops early."""
    time, level = vectors.get("time"), vectors.get("v(vdd)", vectors.get("vdd"))
    if time is None or level is None or len(time) == 0 or len(time) != len(level):
        raise StateError("the power-up run gave no time or no supply node vdd")
    if not time[-1] >= SETTLE * (1 - 1e-6):
        raise StateError(f"the power-up run stopped at {time[-1] * 1e6:.4g} us, short of {SETTLE * 1e6:g} us")
    if not abs(level[-1] - supply) <= 1e-3:
        raise StateError(f"the power-up run ends with vdd at {level[-1]:.4g} V, not {supply:g} V")


def check(nodes, supply=1.8, margin=0.1):
    if not nodes:
        raise StateError("the power-up run gave no node of the block")
    missing = [name for name in PORT_NODES if name not in nodes]
    if missing:
        raise StateError(f"the power-up run gave no port node {missing[0]}")
    for name, value in nodes.items():
        if not math.isfinite(value) or not -margin <= value <= supply + margin:
            raise StateError(f"node {name} ends the power-up run at {value:.4g} V, outside the rails")


def joints(netlist_text, cell="ddcc"):
    """The inner nets of one subcircuit that only join resistor segments. LVS merges series segments, so an
    extracted netlist names these nets by their position."""
    body, ports, inside = [], set(), False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
            ports = set(words[2:])
        elif words[:1] == [".ends"] and inside:
            break
        elif inside and words and words[0][0] in "Xx":
            body.append(words)
    if not body:
        raise StateError(f"the netlist has no subcircuit {cell} with devices")
    resistor, other = set(), set()
    for words in body:
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        model = next(word for word in reversed(words) if "=" not in word)
        if "__res_" in model:
            resistor.update(nodes[:2])
            other.update(nodes[2:])
        else:
            other.update(nodes)
    return {net.lower() for net in resistor - other - ports}


def kept(nodes, netlist_text):
    """The nodes that every netlist of the block keeps by name: the ports that it drives and the nets of the DDCC+
    itself, without those inside its gm cell or a kit device and without resistor joints."""
    dropped = joints(netlist_text)
    return {name: value for name, value in nodes.items()
            if name in PORT_NODES or (name.count(".") == 1 and name.split(".")[1] not in dropped)}


def include(nodes, source):
    """Nodesets at the power-up state, each through a parameter that operating_point.ctl sets anew on a restart.

    state_scale takes every nodeset to zero for the restart's own power-up run, since ngspice starts a transient
    under uic from the nodesets."""
    header = [f"* Generated by dogmid state ddcc from {source}. Run it again, do not edit.",
              "* Each node that every netlist of the block keeps starts at its value after power-up at tt, 27 C and 1.8 V."]
    names = sorted(nodes)
    params = [".param state_scale=1"]
    params += [f".param state{index}={round(nodes[name] / ROUNDING) * ROUNDING + 0.0:.3f}" for index, name in enumerate(names)]
    nodesets = [f".nodeset v({name})={{state_scale*state{index}}}" for index, name in enumerate(names)]
    return "\n".join(header + params + nodesets) + "\n"


def node_list(nodes, source):
    lines = [f"* Generated by dogmid state ddcc from {source}. Run it again, do not edit.",
             "* The nodes of the block, in the order of the parameters state0, state1 and on of ddcc_state.inc.",
             "set blocknodes = ( " + " ".join(sorted(nodes)) + " )"]
    return "\n".join(lines) + "\n"
