import numbers
from collections.abc import Mapping
from fractions import Fraction

DUMMY = "D"


class PatternError(ValueError):
    pass


# PATTERNS

def interdigitated(counts, dummies=1):
    """One row, left to right, with `dummies` dummy units at each end."""
    return common_centroid(counts, 1, dummies)[0]


def common_centroid(counts, rows, dummies=1):
    """Rows of units, row 0 first, with `dummies` dummy columns at each end of every row."""
    counts = _checked_counts(counts)
    rows = _checked_whole("rows", rows, 1)
    dummies = _checked_whole("dummies", dummies, 0)
    total = sum(counts.values())
    if total % rows:
        raise PatternError(f"{total} units do not fill {rows} rows evenly")
    ends = [DUMMY] * dummies
    return [ends + row + ends for row in _arrange(counts, rows, total // rows)]


def centroid(pattern, label):
    """Mean (column, row) of a device's units, in unit pitches, dummies counted in the grid."""
    grid = _as_grid(pattern)
    if label == DUMMY:
        raise PatternError(f"{DUMMY!r} marks dummy units, which are not a device")
    spots = [(x, y) for y, row in enumerate(grid) for x, item in enumerate(row) if item == label]
    if not spots:
        raise PatternError(f"device {label!r} is not in the pattern")
    return (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))


def centred_array(counts, rows, columns, ring=1):
    """A rows x columns array in which every device is point-symmetric about the centre.

    Spare cells become dummies, and `ring` rings of dummy units surround the array. Devices
    take the cells nearest the centre column first, the smallest device first, so the
    smallest lies along the centre column and reaches the ring at both ends.
    """
    counts = _checked_counts(counts)
    rows = _checked_whole("rows", rows, 1)
    columns = _checked_whole("columns", columns, 1)
    ring = _checked_whole("ring", ring, 0)
    total = sum(counts.values())
    cells = rows * columns
    shape = f"a {rows} x {columns} array"
    if total > cells:
        raise PatternError(f"{total} units do not fit {shape}")
    odd = sorted(label for label, count in counts.items() if count % 2)
    if odd and cells % 2 == 0:
        raise PatternError(
            f"{_named(odd, counts)} cannot be centred, because an odd count "
            f"needs a centre cell and {shape} has none")
    if len(odd) > 1:
        raise PatternError(
            f"{_named(odd, counts)} cannot all be centred, because only one device "
            f"can hold the centre cell of {shape}")

    grid = [[DUMMY] * columns for _ in range(rows)]
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    # Each cell stands for itself and its mirror image about the centre.
    pairs = [(row, column) for row in range(rows) for column in range(columns)
             if (row, column) < (rows - 1 - row, columns - 1 - column)]
    pairs.sort(key=lambda cell: (abs(cell[1] - middle[1]), abs(cell[0] - middle[0]), cell))
    if odd:
        grid[rows // 2][columns // 2] = odd[0]
    order = sorted(counts, key=lambda label: (counts[label], label))
    sequence = [label for label in order for _ in range(counts[label] // 2)]
    for (row, column), label in zip(pairs, sequence):
        grid[row][column] = label
        grid[rows - 1 - row][columns - 1 - column] = label
    width = columns + 2 * ring
    return ([[DUMMY] * width for _ in range(ring)]
            + [[DUMMY] * ring + row + [DUMMY] * ring for row in grid]
            + [[DUMMY] * width for _ in range(ring)])


def ratio_counts(ratio, labels="ABCEFGHJ"):
    """Unit counts for a ratio, one label per entry in order."""
    if not isinstance(ratio, (list, tuple)) or not ratio:
        raise PatternError(f"ratio must be a non-empty list of positive integers, not {ratio!r}")
    if not isinstance(labels, str) or len(labels) < len(ratio):
        raise PatternError(f"a ratio of {len(ratio)} entries needs as many labels, got {labels!r}")
    if len(set(labels[: len(ratio)])) < len(ratio):
        raise PatternError(f"labels {labels[: len(ratio)]!r} repeat a letter")
    counts = {}
    for label, entry in zip(labels, ratio):
        if not _is_whole(entry) or entry < 1:
            raise PatternError(f"ratio entry {entry!r} for device {label} is not a positive integer")
        counts[label] = int(entry)
    return _checked_counts(counts)


# ARRANGEMENT

def _arrange(counts, rows, columns):
    # A pattern that is symmetric about the centre cell or point puts every
    # device's centroid there. An even-sized grid has no centre cell, and no
    # arrangement centres an odd count in it, because the unit coordinates would
    # have to sum to an odd number times a half-integer.
    shape = f"a row of {columns} units" if rows == 1 else f"a {rows} x {columns} array"
    odd = sorted(label for label, count in counts.items() if count % 2)
    total = rows * columns
    grid = [[None] * columns for _ in range(rows)]
    left = dict(counts)
    if odd and total % 2 == 0:
        raise PatternError(
            f"{_named(odd, counts)} cannot be centred, because an odd count "
            f"needs a centre cell and {shape} has none")

    # centre cell
    if odd:
        singles = [label for label in odd if counts[label] == 1]
        if len(singles) > 1:
            raise PatternError(
                f"{_named(singles, counts)} cannot all be centred, because "
                f"each single unit needs the centre cell of {shape}")
        if len(odd) > 3:
            raise PatternError(
                f"{_named(odd, counts)} have odd counts, and the pattern centres at most "
                "three such devices (one on the centre cell, two on balanced sets of three cells)")
        holder = singles[0] if singles else min(odd, key=lambda label: (counts[label], label))
        centre = (rows // 2, columns // 2)
        grid[centre[0]][centre[1]] = holder
        left[holder] -= 1

        # balanced triples
        # The two other odd devices take three cells each whose offsets from
        # the centre sum to zero, one the mirror image of the other.
        others = [label for label in odd if label != holder]
        if others:
            first, second = others
            for row_step, column_step in _balanced_triple(rows, columns):
                grid[centre[0] + row_step][centre[1] + column_step] = first
                grid[centre[0] - row_step][centre[1] - column_step] = second
            left[first] -= 3
            left[second] -= 3

    # mirrored pairs
    # Row-major cell k mirrors to cell total - 1 - k about the centre.
    halves = {label: count // 2 for label, count in left.items() if count}
    cells = [(row, column) for row in range(rows) for column in range(columns)][: total // 2]
    if rows == 1 or columns == 1:
        sequence = _nested(halves)
    else:
        # snake order so that neighbouring rows alternate
        cells.sort(key=lambda cell: (cell[0], cell[1] if cell[0] % 2 == 0 else -cell[1]))
        sequence = _spread(halves)
    free = [cell for cell in cells if grid[cell[0]][cell[1]] is None]
    for (row, column), label in zip(free, sequence, strict=True):
        grid[row][column] = label
        grid[rows - 1 - row][columns - 1 - column] = label
    return grid


def _balanced_triple(rows, columns):
    if rows >= 3 and columns >= 3:
        return [(0, 1), (1, 0), (-1, -1)]
    # A line of at least seven cells, since the three odd devices hold seven units or more.
    if rows == 1:
        return [(0, -1), (0, -2), (0, 3)]
    return [(-1, 0), (-2, 0), (3, 0)]


def _nested(counts):
    # ABBA within ABBA, as far as the counts halve evenly
    if counts and all(count % 2 == 0 for count in counts.values()):
        inner = _nested({label: count // 2 for label, count in counts.items()})
        return inner + inner[::-1]
    return _spread(counts)


def _spread(counts):
    # Each unit goes to its evenly spaced ideal slot. Ties go by label, so the
    # order of the mapping does not matter.
    length = sum(counts.values())
    slots = sorted(
        (Fraction((2 * index + 1) * length, 2 * count), label)
        for label, count in counts.items() for index in range(count))
    return [label for _, label in slots]


# INPUT CHECKS

def _is_whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _checked_whole(name, value, least):
    if not _is_whole(value) or value < least:
        raise PatternError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _checked_counts(counts):
    if not isinstance(counts, Mapping) or not counts:
        raise PatternError(f"counts must be a non-empty mapping of device label to unit count, not {counts!r}")
    for label, count in counts.items():
        if not (isinstance(label, str) and len(label) == 1 and "A" <= label <= "Z"):
            raise PatternError(f"device label {label!r} is not a single upper-case letter")
        if label == DUMMY:
            raise PatternError(f"device label {DUMMY!r} is reserved for dummy units")
        if not _is_whole(count) or count < 1:
            raise PatternError(f"device {label} has count {count!r}, which is not a positive integer")
    return {label: int(count) for label, count in counts.items()}


def _as_grid(pattern):
    if isinstance(pattern, (list, tuple)) and pattern:
        if all(isinstance(item, str) for item in pattern):
            return [list(pattern)]
        if all(isinstance(row, (list, tuple)) and row and all(isinstance(item, str) for item in row)
               for row in pattern) and len({len(row) for row in pattern}) == 1:
            return [list(row) for row in pattern]
    raise PatternError("a pattern is a non-empty list of labels or a list of equal rows of labels")


def _named(labels, counts):
    parts = [f"{label} with {counts[label]} unit{'s' if counts[label] != 1 else ''}" for label in labels]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]
