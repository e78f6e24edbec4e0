DUMMY = "dummy"


def pattern(names, units, rows):
    """Rows of unit names in common centroid.

    Each row is a palindrome, so every device's centroid in x is the row's centre, and each device has the
    same number of units in every row, so its centroid in y is the array's centre. Each row starts one
    device later than the row below, so that no device always sits beside the dummies.
    """
    names = list(names)
    if not names:
        raise ValueError("no devices to place")
    if units % rows or (units // rows) % 2:
        raise ValueError(f"{units} units a device do not split into {rows} rows of an even count")
    placed = []
    for row in range(rows):
        order = names[row % len(names):] + names[:row % len(names)]
        half = order * (units // rows // 2)
        placed.append(half + half[::-1])
    return placed


def islands(names):
    """Two rows of islands, one a device in each; the upper row mirrors the lower, so the centroids meet."""
    names = list(names)
    if not names:
        raise ValueError("no devices to place")
    return [names, names[::-1]]


def with_dummies(rows, count):
    return [[DUMMY] * count + list(row) + [DUMMY] * count for row in rows]


def centroid(rows, name, pitch=1.0, row_pitch=1.0):
    """(x, y) mean position of a device's units, in pitches from the array's lower left unit."""
    spots = [(column * pitch, row * row_pitch) for row, units in enumerate(rows) for column, unit in enumerate(units) if unit == name]
    if not spots:
        raise ValueError(f"{name} is not placed")
    return (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))


def centre(rows, pitch=1.0, row_pitch=1.0):
    widths = {len(units) for units in rows}
    if len(widths) != 1:
        raise ValueError("rows differ in length")
    return ((widths.pop() - 1) * pitch / 2, (len(rows) - 1) * row_pitch / 2)
