import math
import re
from dataclasses import dataclass

import numpy as np

from . import lut


NUMBER = r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?"


class LoopError(ValueError):
    pass


# DEVICES
@dataclass
class Small:
    """Small-signal values of one device, for all its fingers: conductances in S, capacitances in F.

    cgd is the drain's capacitance to the gate at the drain end, and cgg the whole gate's, all levels of a stack.
    levels holds each level's gm, gds, gmb, cgs and cgd, drain end first."""
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    cgs: float
    levels: list

    def response(self, s):
        """Currents into the drain end per volt on the gate and per volt on the drain, with the source end and
        the other terminal at AC ground: (drain current per gate volt, drain current per drain volt, gate current
        per gate volt). Each level's channel and its gate capacitances to its own drain and source count, so a
        long stack's inner nodes carry the gate's signal to the drain at high frequency."""
        count = len(self.levels)
        results = []
        for gate, drain in ((1.0, 0.0), (0.0, 1.0)):
            # Unknowns: the inner nodes 1 .. count - 1, from the drain end; node 0 is the drain, node count the source.
            size = count - 1
            matrix = np.zeros((size, size), dtype=complex)
            right = np.zeros(size, dtype=complex)

            def node(index):
                return drain if index == 0 else 0.0 if index == count else None

            for level in range(1, count + 1):
                values = self.levels[level - 1]
                top, bottom = level - 1, level
                # Channel current from top to bottom: gm (vg - vb) - gmb vb + gds (vt - vb).
                terms = {top: values["gds"], bottom: -(values["gm"] + values["gmb"] + values["gds"])}
                constant = values["gm"] * gate
                for place, sign in ((top, -1.0), (bottom, 1.0)):
                    if node(place) is not None:
                        continue
                    row = place - 1
                    right[row] -= sign * constant
                    for other, weight in terms.items():
                        if node(other) is None:
                            matrix[row, other - 1] += sign * weight
                        else:
                            right[row] -= sign * weight * node(other)
                # Gate capacitance to the level's drain and source.
                for place, capacitance in ((top, values["cgd"]), (bottom, values["cgs"])):
                    if node(place) is None:
                        matrix[place - 1, place - 1] -= s * capacitance
                        right[place - 1] -= s * capacitance * gate
            inner = np.linalg.solve(matrix, right) if size else np.zeros(0, dtype=complex)

            def voltage(index):
                return node(index) if node(index) is not None else inner[index - 1]

            first = self.levels[0]
            channel = first["gm"] * (gate - voltage(1)) - first["gmb"] * voltage(1) + \
                first["gds"] * (voltage(0) - voltage(1))
            into_drain = channel + s * first["cgd"] * (voltage(0) - gate)
            into_gate = sum(s * values["cgd"] * (gate - voltage(level - 1)) + s * values["cgs"] * (gate - voltage(level))
                            for level, values in enumerate(self.levels, 1))
            results.append((into_drain, into_gate))
        return results[0][0], results[1][0], results[0][1]


def _current(table, l, vgs, vds, vsb):
    return table.at("id", l, vgs, vds, vsb)


def _drain_voltage(table, l, vgs, vsb, current):
    """VDS at which one um of width carries current, or None where the device cannot carry it."""
    low, high = float(table.axes["vds"][0]), float(table.axes["vds"][-1])
    if vgs < table.axes["vgs"][0] or vgs > table.axes["vgs"][-1] or vsb > table.axes["vsb"][-1]:
        return None
    if _current(table, l, vgs, high, vsb) < current:
        return None
    if _current(table, l, vgs, low, vsb) >= current:
        return low
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _current(table, l, vgs, middle, vsb) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gate_voltage(table, l, current, vds, vsb):
    """VGS at which one um of width carries current."""
    curve = table.curve("id", l, vds, vsb)
    if not curve[0] < current < curve[-1]:
        raise LoopError(f"{table.path}: {current * 1e6:.4g} uA/um is outside what L = {l:g} um carries at "
                        f"VDS = {vds:g} V")
    return float(np.interp(np.log(current), np.log(curve), table.axes["vgs"]))


def levels(table, l, stack, current, vds, vsb=0.0):
    """The bias of each level of a stack of equal devices on one gate, source end first, as (vgs, vds, vsb).

    Every level carries current per um of width, and their drain voltages add up to vds."""
    if stack == 1:
        return [(gate_voltage(table, l, current, vds, vsb), vds, vsb)]

    def walk(vgs):
        found, below = [], 0.0
        for _ in range(stack):
            level = _drain_voltage(table, l, vgs - below, below, current)
            if level is None:
                return None
            found.append((vgs - below, level, below))
            below += level
        return found

    low, high = float(table.axes["vgs"][0]), float(table.axes["vgs"][-1])
    if walk(high) is None or sum(level[1] for level in walk(high)) > vds:
        raise LoopError(f"{table.path}: a stack of {stack} at L = {l:g} um cannot carry "
                        f"{current * 1e6:.4g} uA/um within {vds:g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        trial = walk(middle)
        if trial is None or sum(level[1] for level in trial) > vds:
            low = middle
        else:
            high = middle
    return walk(high)


def small_signal(table, part, current=None, vds=None):
    """A device's small-signal values at its own current and drain voltage, or at those given."""
    current = part.current if current is None else current
    vds = part.vds if vds is None else vds
    width = part.w * part.fingers
    biases = levels(table, part.l, part.stack, current / width, vds, part.vsb if part.stack == 1 else 0.0)
    values = [{quantity: table.at(quantity, part.l, vgs, level, vsb) * width
               for quantity in ("gm", "gds", "gmb", "cgg", "cgd", "cgs")} for vgs, level, vsb in biases]
    # Drain end first, as stack_gm takes them.
    drain_first = list(reversed(values))
    gm = stack_gm([{"gm": level["gm"], "gds": level["gds"], "gmbs": level["gmb"]} for level in drain_first])
    return Small(gm=gm, gds=drain_first[0]["gds"] if part.stack == 1 else 0.0, gmb=drain_first[0]["gmb"],
                 cgg=sum(level["cgg"] for level in values), cgd=drain_first[0]["cgd"], cgs=values[0]["cgs"],
                 levels=drain_first)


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


def diode_meets_sink(diode_table, diode, sink_table, sink, gate, supply):
    """The node between a diode-connected device from the supply and a sink below it, where their currents meet.

    The sink's gate sits at gate; its drain is the node. Returns the node voltage."""
    def excess(node):
        pulled = sink_table.at("id", sink.l, gate, node) * sink.w * sink.fingers
        drop = supply - node
        per_width = diode_table.at("id", diode.l, drop, drop) if drop > diode_table.axes["vds"][0] else 0.0
        return per_width * diode.w * diode.fingers / diode.stack - pulled

    low = float(sink_table.axes["vds"][0])
    high = supply - float(diode_table.axes["vds"][0])
    if excess(low) < 0 or excess(high) > 0:
        raise LoopError(f"the diode {diode.name} and the sink {sink.name} meet nowhere between the rails")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def cascode_source(table, cascode, gate, supply, pmos):
    """The source voltage of a cascode at its current with its gate at gate, its body at its own rail or on its
    source."""
    node = gate
    for _ in range(40):
        vsb = 0.0 if cascode.body == cascode.source else supply - node if pmos else node
        vgs = gate_voltage(table, cascode.l, cascode.current / (cascode.w * cascode.fingers), cascode.vds,
                           min(max(vsb, 0.0), float(table.axes["vsb"][-1])))
        node = gate + vgs if pmos else gate - vgs
    return node


# PASSIVES
def _continuous(kit, name):
    """The path and text of one file of the kit's continuous models."""
    path = lut.library(kit)[0].parent / "continuous" / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None


def passive_ratio(kit, parameter, corner):
    """A passive's value at the corner's passive section over its nominal one, from the kit's parameter files:
    sw_<parameter> = {nominal+corner_factor*shift}."""
    if corner is None:
        return 1.0
    kind = "res" if parameter.startswith("sky130_fd_pr__res") else "cap"
    path, text = _continuous(kit, f"parameters_{kind}_{corner}.spice")
    match = re.search(rf"(?m)^\.param sw_{re.escape(parameter)} = \{{({NUMBER})\+corner_factor\*({NUMBER})\}}", text)
    if not match:
        raise LoopError(f"{path} does not give sw_{parameter} as nominal+corner_factor*shift")
    return (float(match[1]) + float(match[2])) / float(match[1])


def body_temperature_ratio(kit, family, temp, reference):
    """A resistor body's value at temp over its value at reference, from the tc1, tc2 and tnom of the plain model
    that the kit's subcircuit sky130_fd_pr__<family> gives its body in continuous/models_resistors.spice. A body
    written as an expression has no such model, and ngspice then leaves its coefficients out."""
    path, text = _continuous(kit, "models_resistors.spice")
    body = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{re.escape(family)}\s.*?^\.ends", text)
    if not body:
        raise LoopError(f"{path} has no subcircuit sky130_fd_pr__{family}")
    model = re.search(rf"(?m)^\+\s*tc1 = \{{?(\w+)\}}? tc2 = \{{?(\w+)\}}? tnom = ({NUMBER})\s*$", body[0])
    if not model:
        raise LoopError(f"sky130_fd_pr__{family} in {path} gives its body no plain tc1, tc2 and tnom")

    def value(word):
        if re.fullmatch(NUMBER, word):
            return float(word)
        found = re.search(rf"(?m)^\.param\s+{re.escape(word)}\s*=\s*({NUMBER})\s*$", text)
        if not found:
            raise LoopError(f"{path} does not give {word} as a number")
        return float(found[1])

    tc1, tc2, nominal = value(model[1]), value(model[2]), float(model[3])
    return (1 + tc1 * (temp - nominal) + tc2 * (temp - nominal) ** 2) / \
        (1 + tc1 * (reference - nominal) + tc2 * (reference - nominal) ** 2)


# THE LOOP
@dataclass
class Network:
    """The loop's small-signal network at one corner and one X current."""
    pair: float  # the degenerated pair's transconductance from X to each of its drains
    source: Small  # a fold source, MF1 or MF2
    cascode: Small  # a fold cascode, MC1 or MC2, with its body on its source
    quad: Small  # a quad device, whose drain sits on P or N
    mirror: Small  # a mirror device, MN1 or MN2
    mirror_cascode: Small  # MN4, from O down to OS
    sink: Small  # MXN at the X current
    copy: Small  # MZN, whose gate shares O
    output_source: Small  # MXP
    output_cascode: Small  # MXPC
    compensation: float  # Cc, from X to the damping resistor
    damping: float  # R_C, from Cc to OS, in ohm
    output_miller: float  # Cm, from O to X
    load: float

    NODES = ("P", "N", "DN", "OS", "O", "X", "C")

    def matrix(self, frequency):
        """Nodal admittances and the drive of X, for the nodes of NODES; currents leave each node. C is the joint of
        Cc and R_C."""
        s = 2j * math.pi * frequency
        c, m = self.cascode, self.mirror_cascode
        # The fold cascode's body follows its source, so only gm and gds carry the source's signal to the drain.
        through = c.gm + c.gds
        below = m.gm + m.gmb + m.gds
        # The fold source's drain admittance, and the mirror stacks' transfer, drain and gate admittances.
        _, source_drain, _ = self.source.response(s)
        mirror_transfer, mirror_drain, mirror_gate = self.mirror.response(s)
        cp = c.cgs + 2 * self.quad.cgd
        co = self.sink.cgg + self.copy.cgg + c.cgd + m.cgd
        cos = m.cgs
        out = self.output_cascode.gds * self.output_source.gds / (self.output_cascode.gm + self.output_cascode.gmb)
        damping = 1 / self.damping
        y = np.zeros((7, 7), dtype=complex)
        P, N, DN, OS, O, X, C = range(7)
        y[P, P] = through + source_drain + s * cp
        y[P, O] = -c.gds
        y[N, N] = through + source_drain + s * cp
        y[N, DN] = -c.gds
        y[DN, N] = -through
        # MN1 passes its drain current up through its cascode from DN; MN2 draws its own from OS, under MN4.
        y[DN, DN] = c.gds + mirror_transfer + 2 * mirror_gate + s * c.cgd
        y[OS, DN] = mirror_transfer
        y[OS, OS] = below + mirror_drain + damping + s * cos
        y[OS, O] = -m.gds
        y[OS, C] = -damping
        y[O, P] = -through
        y[O, O] = c.gds + m.gds + s * (co + self.output_miller)
        y[O, OS] = -below
        y[O, X] = -s * self.output_miller
        y[C, C] = damping + s * self.compensation
        y[C, OS] = -damping
        y[C, X] = -s * self.compensation
        y[X, O] = self.sink.gm - s * self.output_miller
        y[X, X] = out + s * (self.load + self.compensation + self.output_miller)
        y[X, C] = -s * self.compensation
        # A rise of X draws the pair's current from N and gives it back to P, through the pole of the quad's
        # sources, which its gate-source capacitance sets against its gm.
        pair = self.pair / (1 + s * self.quad.cgs / self.quad.gm)
        drive = np.zeros(7, dtype=complex)
        drive[P] = pair
        drive[N] = -pair
        return y, drive

    def loop_gain(self, frequency):
        """-V(X)/V(XF) with the gate of M4 driven apart from X."""
        y, drive = self.matrix(frequency)
        return -np.linalg.solve(y, drive)[self.NODES.index("X")]

    def resistance(self, frequency):
        """|V(X)/I(X)| with the loop closed."""
        x = self.NODES.index("X")
        y, drive = self.matrix(frequency)
        y[:, x] -= drive
        current = np.zeros(len(self.NODES), dtype=complex)
        current[x] = 1.0
        return abs(np.linalg.solve(y, current)[x])


def unity(network, low=1e3, high=1e9):
    """The unity-gain frequency and the phase margin there. The phase is followed up from low to stay unwrapped."""
    frequencies = np.logspace(math.log10(low), math.log10(high), 601)
    gains = np.array([network.loop_gain(frequency) for frequency in frequencies])
    if abs(gains[0]) <= 1 or abs(gains[-1]) >= 1:
        raise LoopError("the loop gain does not cross unity between "
                        f"{low:g} and {high:g} Hz")
    crossing = int(np.flatnonzero(np.abs(gains) < 1)[0])
    below, above = frequencies[crossing - 1], frequencies[crossing]
    for _ in range(60):
        middle = math.sqrt(below * above)
        if abs(network.loop_gain(middle)) >= 1:
            below = middle
        else:
            above = middle
    frequency = math.sqrt(below * above)
    phases = np.unwrap(np.angle(np.append(gains[:crossing], network.loop_gain(frequency))))
    return frequency, 180 + math.degrees(phases[-1])
