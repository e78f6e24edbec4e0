import gdstk

from dogmid.layout import guard, mirror, quad, resistor, route
from dogmid.layout.route import union
from dogmid.layout.tech import snap

# FLOORPLAN
# The sinks lie at the bottom. Above them the degeneration resistors stand at the left and the input
# quad in its deep n-well at the right. The source nets S1 to S4 rise on met3 trunks at the left, and
# the gate and drain buses lie above both upper blocks.
TRUNK_PITCH = 1.2
TRUNK = 0.4
LEVEL_PITCH = 0.8  # met2 levels in a routing channel
LEVEL = 0.3
CHANNEL_MARGIN = 1.0
BLOCK_GAP = 1.5


def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def place(top, block, dx, dy):
    top.add(gdstk.Reference(block, (dx, dy)))


def _level(y):
    return (y - LEVEL / 2, y + LEVEL / 2)


def draw(sizes):
    """The cell ddcc_gm as a gdstk library, from a sizes.GmCell."""
    library = gdstk.Library()
    top = library.new_cell(sizes.name)
    nets = [device.source for device in sizes.quad]

    # BLOCKS
    sink_cell = library.new_cell(f"{sizes.name}_sinks")
    sinks = mirror.sink_array(sink_cell, sizes.sinks, sizes.sink_rows, sizes.sink_dummies)
    resistor_cell = library.new_cell(f"{sizes.name}_resistors")
    names = [part.name for part in sizes.resistors]
    pair = resistor.interleaved(resistor_cell, sizes.resistors[0].squares, sizes.resistors[0].segments, names=names)
    pair_ring = guard.ring(resistor_cell, "p", pair.guard)
    for box in pair.dummies:
        left = box[0] - pair.guard[0] < pair.guard[2] - box[2]
        middle = route.center(box)[1]
        span = (pair_ring.tap[0], middle - 0.25, box[0] + 0.1, middle + 0.25) if left else (box[2] - 0.1, middle - 0.25, pair_ring.tap[2], middle + 0.25)
        route.rect(resistor_cell, "met1", span)
    quad_cell = library.new_cell(f"{sizes.name}_quad")
    inputs = quad.quad(quad_cell, sizes.quad, sizes.quad_dummies)

    # STACKING
    # The resistors stand at the left and the quad at the right, over one channel above the sinks. The
    # resistor end levels lie in the upper half of the channel and the quad source buses in the lower
    # half, because the buses run under the resistors to the trunks at the left.
    sink_box = sinks.box
    left_edge = sink_box[0]
    terminals = [(part.name, index, box) for part in sizes.resistors
                 for index, (_, box) in enumerate(pair.resistors[part.name].terminals)]
    channel = snap((len(terminals) + len(nets)) * LEVEL_PITCH + 2 * CHANNEL_MARGIN)
    resistor_dx = snap(left_edge - pair_ring.outer[0])
    resistor_dy = snap(sink_box[3] + channel - pair_ring.outer[1])
    resistor_box = shift(pair_ring.outer, resistor_dx, resistor_dy)
    source_top = snap(resistor_box[1] - CHANNEL_MARGIN - len(terminals) * LEVEL_PITCH + CHANNEL_MARGIN / 2)
    source_low = min(line[1] for device in sizes.quad for line in inputs.lines[(device.name, "source")])
    quad_dx = snap(resistor_box[2] + BLOCK_GAP - inputs.well.guard[0])
    quad_dy = snap(source_top - source_low)
    place(top, sink_cell, 0, 0)
    place(top, resistor_cell, resistor_dx, resistor_dy)
    place(top, quad_cell, quad_dx, quad_dy)

    # SOURCE TRUNKS
    trunk_x = {net: snap(left_edge - CHANNEL_MARGIN - index * TRUNK_PITCH) for index, net in enumerate(nets)}
    quad_lines = {key: [shift(line, quad_dx, quad_dy) for line in lines] for key, lines in inputs.lines.items()}
    source_bottom = min(line[1] for device in sizes.quad for line in quad_lines[(device.name, "source")])
    bus_y = {net: snap(source_bottom - CHANNEL_MARGIN / 2 - index * LEVEL_PITCH) for index, net in enumerate(nets)}
    trunk_top = max(*bus_y.values(), resistor_box[1] - CHANNEL_MARGIN) + LEVEL
    trunk_bottom = min(box[1] for boxes in sinks.tracks.values() for box in boxes)

    def trunk_tap(net, y, reach):
        """A met2 level from x reach to the trunk of net at y, with its via2."""
        low, high = _level(y)
        route.rect(top, "met2", (trunk_x[net] - TRUNK / 2, low, reach, high))
        route.via(top, "met2", "met3", at=(trunk_x[net], y), long="x")

    for net in nets:
        route.rect(top, "met3", (trunk_x[net] - TRUNK / 2, trunk_bottom, trunk_x[net] + TRUNK / 2, trunk_top))
    for net, boxes in sinks.tracks.items():
        for box in boxes:
            trunk_tap(net, route.center(box)[1], box[0] + 0.3)

    # RESISTOR ENDS
    ends = {(part.name, index): part.ends[index] for part in sizes.resistors for index in range(2)}
    for order, (name, index, box) in enumerate(sorted(terminals, key=lambda item: item[2][0])):
        box = shift(box, resistor_dx, resistor_dy)
        x, y = route.center(box)
        level = snap(resistor_box[1] - CHANNEL_MARGIN - order * LEVEL_PITCH)
        route.via(top, "met2", "met3", at=(x, y))
        route.rect(top, "met3", (x - TRUNK / 2, level - LEVEL / 2, x + TRUNK / 2, y))
        route.via(top, "met2", "met3", at=(x, level), long="x")
        trunk_tap(ends[(name, index)], level, x)

    # QUAD SOURCES
    for net, device in zip(nets, sizes.quad):
        y = bus_y[net]
        lines = quad_lines[(device.name, "source")]
        for line in lines:
            route.rect(top, "met3", (line[0], y - LEVEL / 2, line[2], line[3]))
            route.via(top, "met2", "met3", at=(route.center(line)[0], y), long="x")
        trunk_tap(net, y, max(line[2] for line in lines))

    # GATE AND DRAIN BUSES
    above = {}
    for device in sizes.quad:
        above.setdefault(device.gate, []).extend(quad_lines[(device.name, "gate")])
        above.setdefault(device.drain, []).extend(quad_lines[(device.name, "drain")])
    # The buses cross over the resistors to the ports at the left, so they start above both blocks.
    base = max(resistor_box[3], *(line[3] for lines in quad_lines.values() for line in lines))
    port_x = min(trunk_x.values()) - TRUNK
    buses = {}
    for index, (net, lines) in enumerate(above.items()):
        y = snap(base + CHANNEL_MARGIN + index * LEVEL_PITCH)
        low, high = _level(y)
        for line in lines:
            route.rect(top, "met3", (line[0], line[1], line[2], y + LEVEL / 2))
            route.via(top, "met2", "met3", at=(route.center(line)[0], y), long="x")
        buses[net] = route.rect(top, "met2", (port_x, low, max(line[2] for line in lines), high))

    # BIAS
    gates = sinks.gates
    vbn_x = max(gate[2] for gate in gates) + TRUNK
    for gate in gates:
        route.rect(top, "met2", (gate[0], gate[1], vbn_x + TRUNK / 2, gate[3]))
        route.via(top, "met2", "met3", at=(vbn_x, route.center(gate)[1]), long="x")
    vbn = (vbn_x - TRUNK / 2, min(gate[1] for gate in gates), vbn_x + TRUNK / 2, max(gate[3] for gate in gates))

    # OUTER RING
    inside = union(sinks.box, resistor_box, shift(inputs.well.guard, quad_dx, quad_dy), *buses.values(), vbn,
                   (port_x, trunk_bottom, port_x + TRUNK, trunk_top))
    ring = guard.ring(top, "p", inside)
    # The sink ring's implant ends closer to the outer ring's than psdm.1 allows, so fill the gap.
    inner = sinks.ring.outer
    route.rect(top, "psdm", (inner[0], ring.tap[1], inner[2], inner[1]))
    box = sinks.ring.tap
    route.rect(top, "met1", (box[2] - sinks.ring.width, box[1], ring.tap[2], box[1] + sinks.ring.width))
    # The quad stands right of the resistors, so their ring joins the outer ring at the left.
    box = shift(pair_ring.tap, resistor_dx, resistor_dy)
    route.rect(top, "met1", (ring.tap[0], box[1], box[0] + pair_ring.width, box[1] + pair_ring.width))

    # PORTS
    for net in sizes.ports:
        if net in buses:
            bus = buses[net]
            route.port(top, "met2", (bus[0], bus[1], bus[0] + 1.0, bus[3]), net)
    route.port(top, "met3", vbn, "VBN")
    well_tap = shift(inputs.well.tap.tap, quad_dx, quad_dy)
    route.port(top, "met1", (well_tap[0] + 1.0, well_tap[3] - inputs.well.tap.width, well_tap[0] + 3.0, well_tap[3]), "VDD")
    route.port(top, "met1", (ring.tap[0] + 1.0, ring.tap[1], ring.tap[0] + 3.0, ring.tap[1] + ring.width), "VSS")
    return library
