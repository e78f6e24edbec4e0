DUMMY = "dummy"
SEARCH_LIMIT = 200_000  # placements tried before a search gives up


class PatternError(ValueError):
    pass


def pattern(names, units, rows):
    """Rows of unit names in which every device has the same centroid, spread and row ends.

    Each device's units have the array's centre as their mean row and column, the same sum of
    squared distances from it along each axis, and the same count at the row ends. The search
    fills the array row by row and takes the first placement found, so one set of sizes always
    gives one order.
    """
    names = list(names)
    if not names:
        raise PatternError("no devices to place")
    total = len(names) * units
    if rows < 1 or units < 1 or total % rows:
        raise PatternError(f"{len(names)} devices of {units} units do not fill {rows} equal rows")
    columns = total // rows
    slots = [(row, column) for row in range(rows) for column in range(columns)]
    target = {
        "row": units * sum(row for row, _ in slots),
        "column": units * sum(column for _, column in slots),
        "row2": units * sum(row * row for row, _ in slots),
        "column2": units * sum(column * column for _, column in slots),
        "ends": units * sum(1 for _, column in slots if column in (0, columns - 1)),
    }
    if any(value % total for value in target.values()):
        raise PatternError(f"{units} units in {rows} rows of {columns} cannot share centroid, spread and row ends equally")
    target = {key: value // total for key, value in target.items()}
    placed = [None] * total
    sums = [dict.fromkeys(("count", *target), 0) for _ in names]
    tried = 0

    def fits(device, row, column):
        left = units - device["count"] - 1
        last_row, last_column = rows - 1, columns - 1
        bounds = (
            (device["row"] + row, row, last_row, target["row"]),
            (device["row2"] + row * row, row * row, last_row * last_row, target["row2"]),
            (device["column"] + column, 0, last_column, target["column"]),
            (device["column2"] + column * column, 0, last_column * last_column, target["column2"]),
        )
        if any(value + left * low > goal or value + left * high < goal for value, low, high, goal in bounds):
            return False
        return not (column in (0, columns - 1) and device["ends"] == target["ends"])

    def place(index, used):
        nonlocal tried
        if index == total:
            return True
        row, column = slots[index]
        for number in range(min(used + 1, len(names))):
            device = sums[number]
            if device["count"] == units or not fits(device, row, column):
                continue
            tried += 1
            if tried > SEARCH_LIMIT:
                raise PatternError(f"no placement of {len(names)} devices in {rows} rows found in {SEARCH_LIMIT} tries")
            step = {"count": 1, "row": row, "row2": row * row, "column": column, "column2": column * column,
                    "ends": int(column in (0, columns - 1))}
            for key, value in step.items():
                device[key] += value
            placed[index] = number
            if place(index + 1, max(used, number + 1)):
                return True
            for key, value in step.items():
                device[key] -= value
        return False

    if not place(0, 0):
        raise PatternError(f"no placement of {len(names)} devices of {units} units in {rows} rows shares centroid, spread and row ends")
    return [[names[placed[row * columns + column]] for column in range(columns)] for row in range(rows)]


def interleave(names, segments, allowed=lambda order: True):
    """One row of two resistors' segments with equal centroid, second moment and mean distance from the centre.

    No three segments of one resistor stand side by side, so that both sample the row evenly.
    allowed tells whether the caller can wire an order; the first order it accepts is taken.
    The first resistor's spots are searched in increasing order, so the orders come in the order of their
    sorted spots and one set of sizes always gives one order.
    """
    names = list(names)
    if len(names) != 2:
        raise PatternError(f"interleaving takes two resistors, not {len(names)}")
    count = 2 * segments
    measures = [(spot, spot * spot, abs(2 * spot - (count - 1))) for spot in range(count)]
    target = [sum(values) for values in zip(*measures)]
    if any(value % 2 for value in target):
        raise PatternError(f"no order of two resistors of {segments} segments shares centroid and spread")
    target = [value // 2 for value in target]

    def reachable(sums, first, left):
        """True when left more spots from first on can bring each sum to its target."""
        for axis in range(3):
            rest = sorted(measure[axis] for measure in measures[first:])
            need = target[axis] - sums[axis]
            if left > len(rest) or need < sum(rest[:left]) or need > sum(rest[len(rest) - left:]):
                return False
        return True

    def orders(chosen, sums):
        last = chosen[-1]
        if len(chosen) == segments:
            if count - 1 - last <= 2:
                yield chosen
            return
        for spot in range(last + 1, min(last + 4, count)):
            # Three of the first resistor in a row, or three of the second between two of its spots, are refused.
            if spot == last + 1 and len(chosen) > 1 and chosen[-2] == last - 1:
                continue
            step = [total + measure for total, measure in zip(sums, measures[spot])]
            if reachable(step, spot + 1, segments - len(chosen) - 1):
                yield from orders(chosen + [spot], step)

    for first in orders([0], list(measures[0])):
        order = [names[0] if spot in first else names[1] for spot in range(count)]
        if allowed(order):
            return order
    raise PatternError(f"no order of two resistors of {segments} segments shares centroid and spread")


def islands(names):
    """Two rows of islands, one a device in each; the upper row mirrors the lower, so the centroids meet."""
    names = list(names)
    if not names:
        raise PatternError("no devices to place")
    return [names, names[::-1]]


def with_dummies(rows, count):
    return [[DUMMY] * count + list(row) + [DUMMY] * count for row in rows]


def centroid(rows, name, pitch=1.0, row_pitch=1.0):
    """(x, y) mean position of a device's units, in pitches from the array's lower left unit."""
    spots = [(column * pitch, row * row_pitch) for row, units in enumerate(rows) for column, unit in enumerate(units) if unit == name]
    if not spots:
        raise PatternError(f"{name} is not placed")
    return (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))


def centre(rows, pitch=1.0, row_pitch=1.0):
    widths = {len(units) for units in rows}
    if len(widths) != 1:
        raise PatternError("rows differ in length")
    return ((widths.pop() - 1) * pitch / 2, (len(rows) - 1) * row_pitch / 2)
