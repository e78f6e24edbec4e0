KIT = "sky130_fd_pr__"
# Diffusion beyond the gate on each side of a finger, from poly to the far edge of a contacted source or drain.
DIFFUSION = 0.29


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def junctions(w):
    """Drain and source areas and perimeters of one finger with its own diffusion on each side.

    Without them the models give the junctions no area and nothing clamps a node outside the rails. The kit's
    xhigh_po resistance is an expression of its voltage that turns negative far outside them, and ngspice's
    operating point can then land on states with nodes a volt beyond VDD or VSS."""
    area = number(w * DIFFUSION)
    perimeter = number(2 * (w + DIFFUSION))
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def mos(device):
    """One instance a finger, so that mismatch is drawn finger by finger as in the layout."""
    return [f"X{device.name}_{finger} {device.drain} {device.gate} {device.source} {device.body} {KIT}{device.model} "
            f"w={number(device.w)} l={number(device.l)} {junctions(device.w)}" for finger in range(1, device.fingers + 1)]


def resistor(part):
    ends = [part.ends[0], *(f"{part.name}_{index}" for index in range(1, part.segments)), part.ends[1]]
    return [f"X{part.name}_{index + 1} {ends[index]} {ends[index + 1]} {part.body} {KIT}{part.model} l={number(part.segment_length)}"
            for index in range(part.segments)]


def subckt(name, ports, lines, header):
    return "\n".join([*(f"* {line}" for line in header), f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


# LOOP CUT
class CutError(ValueError):
    pass


def _cards(text):
    """The lines of a netlist with continuation lines joined, comments and blank lines dropped."""
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def _parse(cards, source):
    """Each subcircuit as its name, ports and body cards by lower-case name, and the netlist's order of cards
    outside subcircuits and of subcircuits."""
    subckts, order, current = {}, [], None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CutError(f"{source}: a .subckt line inside another or without a name: '{card}'")
            current = {"name": words[1], "ports": [word for word in words[2:] if "=" not in word],
                       "parameters": [word for word in words[2:] if "=" in word], "body": []}
        elif keyword == ".ends":
            if current is None:
                raise CutError(f"{source}: an .ends line outside a subcircuit")
            key = current["name"].lower()
            if key in subckts:
                raise CutError(f"{source} defines the subcircuit {current['name']} twice")
            subckts[key] = current
            order.append(("subckt", key))
            current = None
        elif current is not None:
            current["body"].append(card)
        else:
            order.append(("card", card))
    if current is not None:
        raise CutError(f"{source}: the subcircuit {current['name']} has no .ends line")
    return subckts, order


def _instance(card):
    """Nodes, model and parameters of an X card."""
    words = card.split()
    names = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return names[:-1], names[-1], parameters


def _width(parameters, card):
    try:
        return float(parameters["w"]) * float(parameters.get("nf", 1)) * float(parameters.get("m", 1))
    except (KeyError, ValueError):
        raise CutError(f"no readable width on '{card}'") from None


def _definition(part, name, ports, body):
    return [" ".join([".subckt", name, *ports, *part["parameters"]]), *body, f".ends {name}"]


def cut(text, source, top, net, port, width, tolerance=1e-6):
    """The netlist with the gates on one net of the top cell moved to a new last port of that cell.

    The gates are found through every level of subcircuits that the netlist defines, and each subcircuit on the way
    is copied as NAME_cut with the new port, so that other instances keep the original. Their widths, w times nf
    times m in um, must add up to width, so that a netlist that names the net otherwise, or that holds other gates
    on it, stops here instead of cutting another loop."""
    subckts, order = _parse(_cards(text), source)
    if top.lower() not in subckts:
        raise CutError(f"{source} defines no subcircuit {top}")
    gates, routes, reached = [], [], {}

    def walk(name, inner):
        if reached.setdefault(name, inner.lower()) != inner.lower():
            raise CutError(f"{source}: the subcircuit {subckts[name]['name']} is reached on two nets")
        for index, card in enumerate(subckts[name]["body"]):
            if card[0].lower() != "x":
                continue
            nodes, model, parameters = _instance(card)
            if model.lower() in subckts:
                child = subckts[model.lower()]
                for position, node in enumerate(nodes):
                    if node.lower() == inner.lower() and position < len(child["ports"]):
                        routes.append((name, index, model.lower()))
                        walk(model.lower(), child["ports"][position])
            elif "fet" in model.lower() and len(nodes) == 4 and nodes[1].lower() == inner.lower():
                gates.append((name, index, _width(parameters, card)))

    walk(top.lower(), net)
    if not gates:
        raise CutError(f"{source} holds no gate on net {net} of {top}")
    total = sum(found for _, _, found in gates)
    if abs(total - width) > tolerance * width:
        raise CutError(f"the gates on net {net} of {top} in {source} are {total:g} um wide, not the {width:g} um "
                       "of the transconductor")
    # A subcircuit leads to the cut if it holds a gate or an instance of one that does.
    leading = {name for name, _, _ in gates}
    while True:
        more = {name for name, _, child in routes if child in leading} - leading
        if not more:
            break
        leading |= more
    bodies = {name: list(subckts[name]["body"]) for name in leading | {top.lower()}}
    for name, index, _ in gates:
        words = bodies[name][index].split()
        words[2] = port
        bodies[name][index] = " ".join(words)
    for name, index, child in routes:
        if child in leading:
            words = bodies[name][index].split()
            position = len(words) - 1 - [word.lower() for word in reversed(words)].index(child)
            words[position:position + 1] = [port, f"{subckts[child]['name']}_cut"]
            bodies[name][index] = " ".join(words)
    lines = []
    for kind, item in order:
        if kind == "card":
            lines.append(item)
            continue
        part = subckts[item]
        if item == top.lower():
            lines += _definition(part, part["name"], part["ports"] + [port], bodies[item])
            continue
        lines += _definition(part, part["name"], part["ports"], part["body"])
        if item in leading:
            lines += _definition(part, f"{part['name']}_cut", part["ports"] + [port], bodies[item])
    return "\n".join(lines) + "\n"
