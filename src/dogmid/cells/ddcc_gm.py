from dataclasses import dataclass, field
from itertools import permutations

import gdstk

from dogmid import netlist, sizes
from dogmid.layout import guard, mirror, quad, resistor, route
from dogmid.layout.route import union
from dogmid.layout.rules import RESISTORS, length_error
from dogmid.layout.tech import snap
from dogmid.sizes import SizeError

GROUPS = {
    "quad": ({"nfet_01v8"}, {"islands": int, "dummies": int, "well": str}),
    "sinks": ({"nfet_01v8"}, {"rows": int, "dummy_l": float}),
    "degeneration": (set(RESISTORS), {}),
}
HEADER = ["Linearised transconductor of the DDCC+: input quad, its sinks and the two degeneration resistors."]

# FLOORPLAN
# The sinks stand at the left. Right of them a channel holds the met3 trunks of the sinks' gate and of
# the source nets, and right of the channel a column holds the resistors at the bottom and the quad in
# its deep n-well above them. The source buses run between the two, and the gate and drain buses above
# the quad, under the pins on the top edge.
TRUNK_PITCH = 1.2
TRUNK = 0.4
LEVEL_PITCH = 0.8  # met2 levels in a routing channel
LEVEL = 0.3
MARGIN = 0.6  # a channel's edge to its first level or trunk
PIN_PITCH = 1.6
PIN = 0.4
PIN_LENGTH = 1.0
LINE_CLEAR = 0.75  # met3 line centre to a pin centre: half of both widths and m3.2
STRAP = 2.0  # VSS straps joining the rings, under the 3 um at which met1 counts as wide
SHIFT_LIMIT = 200  # grid steps the resistors may move sideways to clear the quad's source lines


# SIZES


def load(path):
    cell = sizes.load(path, GROUPS)
    check(cell)
    return cell


def _nets(cell):
    """Nets that the layout brings to pins, by role."""
    quad_devices = cell["quad"].devices
    return {
        "inputs": list(dict.fromkeys(device.gate for device in quad_devices)),
        "outputs": list(dict.fromkeys(device.drain for device in quad_devices)),
        "bias": cell["sinks"].devices[0].gate,
        "well": cell["quad"].options["well"],
        "ground": cell["sinks"].devices[0].source,
    }


def check(cell):
    """The cell's own limits: what the netlist would take but the layout cannot draw."""
    where = cell.path
    quad_group, sinks, degeneration = cell["quad"], cell["sinks"], cell["degeneration"]
    sources = [device.source for device in quad_group.devices]
    if len(set(sources)) != len(sources):
        raise SizeError(f"{where} [quad]: each device needs a source of its own for its island")
    if any(device.body != device.source for device in quad_group.devices):
        raise SizeError(f"{where} [quad]: each device's body is its island, so it must be its source")
    if quad_group.options["islands"] != 2:
        raise SizeError(f"{where} [quad]: 'islands' must be 2, one island a device in each of two mirrored rows")
    fingers = quad_group.devices[0].fingers
    if fingers % 2:
        raise SizeError(f"{where} [quad]: {fingers} fingers do not split into 2 islands")
    for device in quad_group.devices:
        if error := quad.line_error(device, fingers // 2, quad_group.options["dummies"]):
            raise SizeError(f"{where} [quad]: {error}")

    first = sinks.devices[0]
    if any((device.gate, device.source, device.body) != (first.gate, first.source, first.source) for device in sinks.devices):
        raise SizeError(f"{where} [sinks]: the sinks must share one gate and one source, with the body on the source")
    if error := length_error(sinks.options["dummy_l"]):
        raise SizeError(f"{where} [sinks]: dummy_{error}")
    if error := mirror.array_error(sinks.devices, sinks.options["rows"]):
        raise SizeError(f"{where} [sinks]: {error}")
    if stray := [device.name for device in sinks.devices if device.drain not in sources]:
        raise SizeError(f"{where} [sinks]: drains of {stray} are no quad source")

    if len(degeneration.devices) != 2:
        raise SizeError(f"{where} [degeneration]: the layout interleaves two resistors, not {len(degeneration.devices)}")
    for device in degeneration.devices:
        if stray := [end for end in device.ends if end not in sources]:
            raise SizeError(f"{where} [degeneration]: ends {stray} of {device.name} are no quad source")
        if device.body != first.source:
            raise SizeError(f"{where} [degeneration]: the body of {device.name} is the substrate, {first.source}")

    roles = _nets(cell)
    pinned = {*roles["inputs"], *roles["outputs"], roles["bias"], roles["well"], roles["ground"]}
    if stray := [port for port in cell.ports if port not in pinned]:
        raise SizeError(f"{where}: the layout cannot label ports {stray}; it brings out {sorted(pinned)}")
    if missing := sorted(pinned - set(cell.ports)):
        raise SizeError(f"{where}: nets {missing} reach the cell's edge but are no ports")


# SCHEMATIC


def schematic(cell, source):
    lines = []
    for device in cell.devices():
        lines += netlist.mos(device) if isinstance(device, sizes.Mos) else netlist.resistor(device)
    header = [f"Generated by dogmid netlist {cell.cell} from {source}. Edit that file, not this one.", *HEADER]
    return netlist.subckt(cell.cell, cell.ports, lines, header)


# LAYOUT


@dataclass
class Blocks:
    sinks: mirror.SinkArray
    resistors: resistor.Array
    resistor_ring: guard.Ring
    quad: quad.Quad
    quad_ring: guard.Ring
    offsets: dict = field(default_factory=dict)  # block name: (dx, dy) in the top cell


def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def _level(y):
    return (snap(y - LEVEL / 2), snap(y + LEVEL / 2))


def _blocks(library, cell):
    name = cell.cell
    roles = _nets(cell)
    sink_cell = library.new_cell(f"{name}_sinks")
    sinks = mirror.sink_array(sink_cell, cell["sinks"].devices, cell["sinks"].options["rows"],
                              cell["sinks"].options["dummy_l"], ring_net=roles["ground"])

    resistor_cell = library.new_cell(f"{name}_resistors")
    parts = cell["degeneration"].devices
    pair = resistor.interleaved(resistor_cell, parts[0].model, parts[0].squares, parts[0].segments,
                                names=[part.name for part in parts], start=1)
    pair_ring = guard.ring(resistor_cell, "p", pair.guard)
    for box in pair.dummies:
        left = box[0] - pair.guard[0] < pair.guard[2] - box[2]
        middle = route.center(box)[1]
        span = (pair_ring.tap[0], middle - 0.25, box[0] + 0.1, middle + 0.25) if left else (box[2] - 0.1, middle - 0.25, pair_ring.tap[2], middle + 0.25)
        route.rect(resistor_cell, "met1", span)

    quad_cell = library.new_cell(f"{name}_quad")
    inputs = quad.quad(quad_cell, cell["quad"].devices, cell["quad"].options["dummies"], well_net=roles["well"])
    quad_ring = guard.ring(quad_cell, "p", inputs.well.guard)
    return Blocks(sinks, pair, pair_ring, inputs, quad_ring), {"sinks": sink_cell, "resistors": resistor_cell, "quad": quad_cell}


def _source_lines(cell, blocks):
    """met3 source lines of the quad by net, in the quad's own frame."""
    lines = {}
    for device in cell["quad"].devices:
        lines.setdefault(device.source, []).extend(blocks.quad.lines[(device.name, "source")])
    return lines


def _terminals(cell, blocks):
    """(net, met2 pad) of each resistor end, in the resistor block's own frame."""
    found = []
    for part in cell["degeneration"].devices:
        for net, (_, box) in zip(part.ends, blocks.resistors.resistors[part.name].terminals):
            found.append((net, box))
    return found


def _clash(lines, stubs, bus_y):
    """True when a resistor stub rising to its bus meets a quad source line falling to its own."""
    for line_net, line in lines:
        for stub_net, stub in stubs:
            near = abs(route.center(line)[0] - route.center(stub)[0]) < TRUNK + route.METALS["met3"].space
            if near and bus_y[stub_net] > bus_y[line_net] - LEVEL_PITCH / 2:
                return True
    return False


def place(cell, blocks):
    """Offsets of the sinks, the resistors and the quad, and the levels of the source channel."""
    sinks = blocks.sinks.box
    nets = [device.source for device in cell["quad"].devices]
    trunks = 1 + len(nets)
    column = snap(sinks[2] + 2 * MARGIN + (trunks - 1) * TRUNK_PITCH + TRUNK)
    quad_box = union(blocks.quad_ring.outer, blocks.quad.box)
    resistor_box = blocks.resistor_ring.outer
    width = max(route.width(quad_box), route.width(resistor_box))

    # RESISTORS
    # The ring's tap starts level with the sinks' tap. Once the sinks have risen, the strap that joins
    # the two rings lies at the higher of them.
    resistor_dy = snap(blocks.sinks.ring.tap[1] - blocks.resistor_ring.tap[1])
    resistor_dx = snap(column + (width - route.width(resistor_box)) / 2 - resistor_box[0])

    # SOURCE CHANNEL
    top = snap(resistor_box[3] + resistor_dy)
    channel_top = snap(top + 2 * MARGIN + (len(nets) - 1) * LEVEL_PITCH + LEVEL)
    quad_dy = snap(channel_top - quad_box[1])
    quad_dx = snap(column + (width - route.width(quad_box)) / 2 - quad_box[0])

    # The levels take the first order, and the resistors the first sideways step of a grid, in which no
    # stub rising from a resistor end meets a source line falling from the quad.
    lines = [(net, shift(line, quad_dx, quad_dy)) for net, boxes in _source_lines(cell, blocks).items() for line in boxes]
    for step in range(SHIFT_LIMIT):
        dx = snap(resistor_dx + (step // 2 + step % 2) * (1 if step % 2 else -1) * 0.005)
        stubs = [(net, shift(box, dx, resistor_dy)) for net, box in _terminals(cell, blocks)]
        for order in permutations(nets):
            bus_y = {net: snap(top + MARGIN + LEVEL / 2 + index * LEVEL_PITCH) for index, net in enumerate(order)}
            if not _clash(lines, stubs, bus_y):
                break
        else:
            continue
        break
    else:
        raise ValueError(f"the resistor terminals meet the quad's source lines in every one of {SHIFT_LIMIT} places")

    # The sinks rise, one grid step at a time, until no drain track on its way to a trunk crosses the
    # source channel, where it would meet the buses of the nets whose trunks lie nearer the column.
    low = snap(min(bus_y.values()) - LEVEL_PITCH)
    high = snap(max(bus_y.values()) + LEVEL_PITCH)
    tracks = [route.center(box)[1] for boxes in blocks.sinks.tracks.values() for box in boxes]
    for step in range(SHIFT_LIMIT * 10):
        sinks_dy = snap(step * 0.005)
        if all(y + sinks_dy <= low or y + sinks_dy >= high for y in tracks):
            break
    else:
        raise ValueError(f"the sinks' drain tracks cross the source channel in every one of {SHIFT_LIMIT * 10} places")
    blocks.offsets = {"sinks": (0.0, sinks_dy), "resistors": (dx, resistor_dy), "quad": (quad_dx, quad_dy)}
    return bus_y


def _trunks(cell, blocks):
    roles = _nets(cell)
    nets = [roles["bias"], *(device.source for device in cell["quad"].devices)]
    start = snap(blocks.sinks.box[2] + MARGIN + TRUNK / 2)
    return {net: snap(start + index * TRUNK_PITCH) for index, net in enumerate(nets)}


def route_sources(top, cell, blocks, bus_y, trunk_x):
    """Sink drains, quad sources and resistor ends onto the met3 trunks of the source nets."""
    sinks = blocks.sinks
    quad_dx, quad_dy = blocks.offsets["quad"]
    resistor_dx, resistor_dy = blocks.offsets["resistors"]
    reach = {}

    def tap(net, y, x):
        low, high = _level(y)
        route.rect(top, "met2", (min(x, trunk_x[net]) - TRUNK / 2, low, max(x, trunk_x[net]) + TRUNK / 2, high))
        route.via(top, "met2", "met3", at=(trunk_x[net], y), long="x")
        reach.setdefault(net, []).append(y)

    # SINK DRAINS
    for net, boxes in sinks.tracks.items():
        for box in boxes:
            box = shift(box, *blocks.offsets["sinks"])
            tap(net, route.center(box)[1], box[2] - 0.3)

    # QUAD SOURCES
    buses = {}
    for net, lines in _source_lines(cell, blocks).items():
        y = bus_y[net]
        for line in lines:
            line = shift(line, quad_dx, quad_dy)
            x = route.center(line)[0]
            route.rect(top, "met3", (line[0], snap(y - LEVEL / 2), line[2], line[3]))
            route.via(top, "met2", "met3", at=(x, y), long="x")
            buses.setdefault(net, []).append(x)

    # RESISTOR ENDS
    for net, box in _terminals(cell, blocks):
        box = shift(box, resistor_dx, resistor_dy)
        x, y = route.center(box)
        route.via(top, "met2", "met3", at=(x, y))
        route.rect(top, "met3", (x - TRUNK / 2, y, x + TRUNK / 2, bus_y[net] + LEVEL / 2))
        route.via(top, "met2", "met3", at=(x, bus_y[net]), long="x")
        buses.setdefault(net, []).append(x)
    for net, xs in buses.items():
        tap(net, bus_y[net], max(xs))

    # TRUNKS
    for net, levels in reach.items():
        route.rect(top, "met3", (trunk_x[net] - TRUNK / 2, min(levels) - LEVEL, trunk_x[net] + TRUNK / 2, max(levels) + LEVEL))


def _free_slots(count, start, end, lines):
    """count pin centres from start rightwards, PIN_PITCH apart, each clear of every met3 line."""
    slots, x = [], snap(start)
    while len(slots) < count:
        if x > end:
            raise ValueError(f"{count} pins do not fit between {start} and {end} um clear of the quad's lines")
        if all(abs(x - route.center(line)[0]) >= LINE_CLEAR for line in lines):
            slots.append(x)
            x = snap(x + PIN_PITCH)
        else:
            x = snap(x + 0.05)
    return slots


def route_pins(top, cell, blocks, trunk_x):
    """Gate and drain buses over the quad, and every pin on the top edge."""
    roles = _nets(cell)
    quad_dx, quad_dy = blocks.offsets["quad"]
    lines = {key: [shift(line, quad_dx, quad_dy) for line in boxes] for key, boxes in blocks.quad.lines.items()}
    by_net = {}
    for device in cell["quad"].devices:
        by_net.setdefault(device.gate, []).extend(lines[(device.name, "gate")])
        by_net.setdefault(device.drain, []).extend(lines[(device.name, "drain")])
    every_line = [line for boxes in lines.values() for line in boxes]

    # BUS LEVELS
    # The outputs lie nearest the quad, a VSS shield above them, then the inputs.
    order = [*roles["outputs"], roles["ground"], *roles["inputs"]]
    base = max(line[3] for line in every_line)
    bus_y = {net: snap(base + MARGIN + LEVEL / 2 + index * LEVEL_PITCH) for index, net in enumerate(order)}
    # The pins stand above the sinks where those are the taller block, so that the VBN trunk reaches every row.
    sinks_top = shift(blocks.sinks.box, *blocks.offsets["sinks"])[3]
    edge = snap(max(max(bus_y.values()) + LEVEL / 2, sinks_top) + MARGIN + PIN_LENGTH)

    # PIN PLACES
    quad_ring = shift(blocks.quad_ring.tap, quad_dx, quad_dy)
    well_tap = shift(blocks.quad.well.tap.tap, quad_dx, quad_dy)
    pinned = [*roles["inputs"], roles["ground"], *roles["outputs"], roles["well"]]
    slots = _free_slots(len(pinned), well_tap[0] + 1.0, well_tap[2] - 1.0, every_line)
    pin_x = dict(zip(pinned, slots))

    # BUSES AND RISERS
    for net, y in bus_y.items():
        xs = [route.center(line)[0] for line in by_net.get(net, [])] + [pin_x[net]]
        low, high = _level(y)
        route.rect(top, "met2", (min(xs) - TRUNK / 2, low, max(xs) + TRUNK / 2, high))
        for line in by_net.get(net, []):
            route.rect(top, "met3", (line[0], line[1], line[2], high))
            route.via(top, "met2", "met3", at=(route.center(line)[0], y), long="x")
        route.via(top, "met2", "met3", at=(pin_x[net], y), long="x")

    # PINS
    for net in pinned:
        x = pin_x[net]
        if net == roles["ground"]:
            ring_y = snap(quad_ring[3] - blocks.quad_ring.width / 2)
            route.via(top, "met1", "met3", at=(x, ring_y), long="x")
            bottom = ring_y
        elif net == roles["well"]:
            tap_y = snap(well_tap[3] - blocks.quad.well.tap.width / 2)
            route.via(top, "met1", "met3", at=(x, tap_y), long="x")
            bottom = tap_y
        else:
            bottom = bus_y[net]
        route.rect(top, "met3", (x - PIN / 2, bottom - LEVEL / 2, x + PIN / 2, edge))
        route.port(top, "met3", (x - PIN / 2, edge - PIN_LENGTH, x + PIN / 2, edge), net)

    # BIAS
    bias = roles["bias"]
    x = trunk_x[bias]
    gates = [shift(gate, *blocks.offsets["sinks"]) for gate in blocks.sinks.gates]
    for gate in gates:
        route.rect(top, "met2", (gate[0], gate[1], x + TRUNK / 2, gate[3]))
        route.via(top, "met2", "met3", at=(x, route.center(gate)[1]), long="x")
    route.rect(top, "met3", (x - TRUNK / 2, min(gate[1] for gate in gates), x + TRUNK / 2, edge))
    route.port(top, "met3", (x - TRUNK / 2, edge - PIN_LENGTH, x + TRUNK / 2, edge), bias)


def rings(top, blocks):
    """VSS straps that join the sinks', the resistors' and the quad's rings."""
    sink_tap = shift(blocks.sinks.ring.tap, *blocks.offsets["sinks"])
    resistor_tap = shift(blocks.resistor_ring.tap, *blocks.offsets["resistors"])
    quad_tap = shift(blocks.quad_ring.tap, *blocks.offsets["quad"])
    width = blocks.resistor_ring.width
    bottom = max(sink_tap[1], resistor_tap[1])
    route.rect(top, "met1", (sink_tap[2] - width, bottom, resistor_tap[0] + width, snap(bottom + STRAP)))
    right = snap(min(resistor_tap[2], quad_tap[2]))
    route.rect(top, "met1", (snap(right - STRAP), snap(resistor_tap[3] - width), right, snap(quad_tap[1] + width)))


def layout(cell):
    """The cell as a gdstk library, from sizes read by load."""
    library = gdstk.Library()
    top = library.new_cell(cell.cell)
    blocks, cells = _blocks(library, cell)
    bus_y = place(cell, blocks)
    for name, block in cells.items():
        top.add(gdstk.Reference(block, blocks.offsets[name]))
    trunk_x = _trunks(cell, blocks)
    route_sources(top, cell, blocks, bus_y, trunk_x)
    route_pins(top, cell, blocks, trunk_x)
    rings(top, blocks)
    (x0, y0), (x1, y1) = top.bounding_box()
    route.rect(top, "boundary", (x0, y0, x1, y1))
    return library
