from dataclasses import dataclass, field

import gdstk

from dogmid.layout import centroid, mos, route, well
from dogmid.layout.route import union
from dogmid.layout.tech import snap

# RULES
LINE = 0.4  # met3 line width
LINE_PITCH = 1.2  # met3 lines over a column: a 0.73 pad beside a 0.4 line keeps m3.2


@dataclass
class Quad:
    well: well.DeepWell
    box: tuple
    lines: dict = field(default_factory=dict)  # (device name, terminal): met3 line boxes


def _footprint(device, count, dummies):
    """Size of one island's devices, drawn once in a scratch cell."""
    main, parts, bar = mos.row(gdstk.Cell("footprint"), device.w, device.l, count, dummies)
    return union(main.box, bar, *(part.box for part in parts))


def _line_slots(main):
    """x of the six met3 lines over an island's device, gate, drain and source of each row in turn."""
    first = route.center(main.diff)[0] - 2.5 * LINE_PITCH
    return [snap(first + slot * LINE_PITCH) for slot in range(6)]


def island_clear(box):
    """Room inside an island's ring: the devices' box, widened where the six lines need more."""
    return (snap(max(route.width(box), 6 * LINE_PITCH)), snap(route.height(box)))


def line_error(device, count, dummies):
    """Why the gate lines of both rows cannot land on the gate bar of an island of count fingers, or None."""
    main, _, _ = mos.row(gdstk.Cell("footprint"), device.w, device.l, count, dummies)
    slots = _line_slots(main)
    gates = (slots[0], slots[3])
    if not all(main.gate[0] + LINE / 2 < x < main.gate[2] - LINE / 2 for x in gates):
        span = snap(main.gate[2] - main.gate[0])
        return f"an island of {count} fingers has a {span} um gate bar, too short for both rows' gate lines"
    return None


def quad(cell, devices, dummies, origin=(0.0, 0.0), well_net="VDD", reach=1.0):
    """Four matched devices, two islands each, in one deep n-well, in common centroid.

    Each island is an isolated p-well whose ring is the device's source, so the body follows the source.
    Each device is drawn at its own width in the middle of its islands, which all take the room of the largest.
    Over every column run six met3 lines, gate, drain and source of the column's two devices. Gate and
    drain lines end reach above the nwell, source lines reach below it.
    """
    names = [device.name for device in devices]
    by_name = {device.name: device for device in devices}
    rows = centroid.islands(names)
    count = devices[0].fingers // 2
    for device in devices:
        if error := line_error(device, count, dummies):
            raise ValueError(error)
    boxes = {device.name: _footprint(device, count, dummies) for device in devices}
    rooms = [island_clear(box) for box in boxes.values()]
    clear = (max(width for width, _ in rooms), max(height for _, height in rooms))
    nets = [by_name[name].source for row in rows for name in row]
    deep = well.deep_well(cell, clear, nets, len(names), net=well_net, origin=origin)
    result = Quad(deep, deep.nwell)
    reach = (snap(deep.nwell[1] - reach), snap(deep.nwell[3] + reach))

    for index, island in enumerate(deep.islands):
        row, column = divmod(index, len(names))
        device = by_name[rows[row][column]]
        box = boxes[device.name]
        offset = (snap(island.clear[0] - box[0] + (route.width(island.clear) - route.width(box)) / 2),
                  snap(island.clear[1] - box[1] + (route.height(island.clear) - route.height(box)) / 2))
        main, parts, bar = mos.row(cell, device.w, device.l, count, dummies, at=offset)

        # SOURCE TO THE RING
        ring = island.ring
        route.rect(cell, "met1", (ring.tap[0], bar[1], ring.tap[2], bar[3]))

        # DRAIN TRACK
        level = route.center(main.diff)[1]
        pads = [route.via(cell, "met1", "met2", at=(route.center(stripe)[0], level), long="x")["met2"] for stripe in main.drain]
        track = route.rect(cell, "met2", union(*pads))

        # MET3 LINES
        slots = _line_slots(main)
        for slot, terminal in enumerate(("gate", "drain", "source")):
            x = slots[3 * row + slot]
            if terminal == "gate":
                y = route.center(main.gate)[1]
                route.via(cell, "met1", "met3", at=(x, y), long="x")
                line = (x - LINE / 2, y - LINE / 2, x + LINE / 2, reach[1])
            elif terminal == "drain":
                y = route.center(track)[1]
                route.rect(cell, "met2", union(track, (x - 0.2, track[1], x + 0.2, track[3])))
                route.via(cell, "met2", "met3", at=(x, y), long="x")
                line = (x - LINE / 2, y - LINE / 2, x + LINE / 2, reach[1])
            else:
                y = route.center(bar)[1]
                route.via(cell, "met1", "met3", at=(x, y), long="x")
                line = (x - LINE / 2, reach[0], x + LINE / 2, y + LINE / 2)
            result.lines.setdefault((device.name, terminal), []).append(route.rect(cell, "met3", line))
    result.box = union(deep.nwell, *(line for lines in result.lines.values() for line in lines))
    return result
