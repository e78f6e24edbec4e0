from dataclasses import dataclass, field

from dogmid.layout import centroid, guard, mos, route
from dogmid.layout.route import union
from dogmid.layout.tech import snap

# RULES
TRACK_PITCH = 0.5  # met2 drain tracks over the diffusion: 0.26 pad and more than m2.2
TRACK_MARGIN = 0.3  # first track above the diffusion's lower edge
ROW_GAP = 0.6  # gate bar of one row to the source bar of the next
EXIT = 1.2  # drain tracks and gate exits reach this far past the ring's met1


@dataclass
class SinkArray:
    ring: guard.Ring
    box: tuple  # every shape of the array
    tracks: dict = field(default_factory=dict)  # net: met2 boxes that leave the ring on the right
    gates: list = field(default_factory=list)  # met2 exits of the gate bars on the right


def _unit_pattern(names):
    """Stripe roles of a row of two-finger units sharing their sources: S D S D S ..."""
    return "S" + "DS" * len(names)


def array_error(devices, rows):
    """Why sinks of these sizes cannot be drawn in rows, or None."""
    first = devices[0]
    if len({(device.w, device.l, device.fingers) for device in devices}) != 1:
        return "sinks of one array must have one size"
    if first.fingers % 2:
        return f"{first.fingers} fingers do not pair into units of two"
    nets = list(dict.fromkeys(device.drain for device in devices))
    if TRACK_MARGIN + len(nets) * TRACK_PITCH > first.w:
        return f"{len(nets)} drain tracks need w of {TRACK_MARGIN + len(nets) * TRACK_PITCH} um or more"
    try:
        centroid.pattern([device.name for device in devices], first.fingers // 2, rows)
    except centroid.PatternError as error:
        return str(error)
    return None


def sink_array(cell, devices, rows, dummy_l, at=(0.0, 0.0), ring_net="VSS"):
    """Sinks that share gate and source, with one drain a device, in common centroid rows inside a p ring.

    Each unit is two fingers around one drain stripe, and each row holds its units between two dummy
    fingers on one diffusion. Every drain net gets a met2 track over the whole of each row, so that
    each drain sees the same metal over it, and the tracks and the gate bars leave the ring on the right.
    """
    if error := array_error(devices, rows):
        raise ValueError(error)
    first = devices[0]
    names = [device.name for device in devices]
    drains = {device.name: device.drain for device in devices}
    placed = centroid.pattern(names, first.fingers // 2, rows)
    nets = list(dict.fromkeys(drains[name] for name in names))

    x0, y = at
    built = []
    for units in placed:
        device, outer, bar = mos.tied_row(cell, first.w, first.l, 2 * len(units), dummy_l, at=(x0, y), pattern=_unit_pattern(units))
        levels = {net: snap(device.diff[1] + TRACK_MARGIN + index * TRACK_PITCH) for index, net in enumerate(nets)}
        for stripe, unit in zip(device.drain, units):
            route.via(cell, "met1", "met2", at=(route.center(stripe)[0], levels[drains[unit]]), long="x")
        built.append((device, outer, bar, levels))
        top = max(device.box[3], *(stripe[3] for stripe in outer))
        y = snap(top + ROW_GAP + (y - bar[1]))
    inside = union(*(part for device, outer, bar, _ in built for part in (device.box, bar, *outer)))
    ring = guard.ring(cell, "p", inside, net=ring_net)
    right = ring.tap[2] + EXIT

    # SOURCE BARS TO THE RING
    # A p tap under each source bar, run into the ring, keeps every row within the latch-up distance
    # of a tap (LU.2). The lowest strip's tap runs down into the ring, whose implant would otherwise
    # end just short of its own.
    for index, (_, _, bar, _) in enumerate(built):
        route.rect(cell, "met1", (ring.tap[0], bar[1], ring.tap[2], bar[3]))
        strip = guard.tap(cell, "p", (ring.tap[0] + ring.width, bar[1], ring.tap[2] - ring.width, bar[3]))
        if index == 0:
            route.rect(cell, "tap", (ring.tap[0] + ring.width, ring.tap[1] + ring.width, ring.tap[2] - ring.width, bar[3]))
            route.rect(cell, "psdm", (strip[0], ring.tap[1], strip[2], bar[3]))

    # EXITS
    result = SinkArray(ring=ring, box=ring.outer)
    half = route.CUTS["via"].size / 2 + route.CUTS["via"].above_enclosure[0]
    for device, outer, _, levels in built:
        for net, level in levels.items():
            track = (outer[0][0], level - half, right, level + half)
            result.tracks.setdefault(net, []).append(route.rect(cell, "met2", track))
        gate = device.gate
        pad = route.via(cell, "met1", "met2", box=(gate[2] - 1.0, gate[1], gate[2], gate[3]))["met2"]
        result.gates.append(route.rect(cell, "met2", (pad[0], pad[1], right, pad[3])))
    result.box = union(ring.outer, *(box for boxes in result.tracks.values() for box in boxes), *result.gates)
    return result
