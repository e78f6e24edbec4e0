DUMMY = "dummy"


def pattern(names, units, rows):
    """Rows of unit names in common centroid.

    With an even count of units a device in each row, every row is a palindrome, so every device's centroid
    in x is the row's centre. With an odd count the rows come in pairs and the upper row of a pair mirrors
    the lower, which needs an even number of rows. Each device has the same number of units in every row,
    so its centroid in y is the array's centre. Each row or pair starts one device later than the one below,
    so that no device always sits beside the dummies.
    """
    names = list(names)
    if not names:
        raise ValueError("no devices to place")
    per_row = units // rows if rows > 0 else 0
    if rows < 1 or units % rows or (per_row % 2 and rows % 2):
        raise ValueError(f"{units} units a device do not split into {rows} rows of an even count or mirrored pairs of rows")
    placed = []
    for row in range(rows):
        if per_row % 2:
            shift = (row // 2) % len(names)
            order = names[shift:] + names[:shift]
            line = order * per_row
            placed.append(line if row % 2 == 0 else line[::-1])
        else:
            order = names[row % len(names):] + names[:row % len(names)]
            half = order * (per_row // 2)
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
