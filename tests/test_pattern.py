import pytest

from tayprim.pattern import PatternError, centred_array, centroid, common_centroid, interdigitated, ratio_counts


def assert_centred(pattern, counts):
    grid = pattern if isinstance(pattern[0], list) else [pattern]
    centre = ((len(grid[0]) - 1) / 2, (len(grid) - 1) / 2)
    units = [item for row in grid for item in row]
    assert set(units) <= set(counts) | {"D"}
    for label, count in counts.items():
        assert units.count(label) == count
        assert centroid(pattern, label) == pytest.approx(centre)


# ONE ROW

def test_examples():
    assert interdigitated({"A": 2, "B": 2}) == list("DABBAD")
    assert interdigitated({"A": 1, "B": 4}) == list("DBBABBD")
    assert interdigitated({"A": 4, "B": 4}, dummies=0) == list("ABBAABBA")


@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2},
    {"A": 4, "B": 4},
    {"A": 1, "B": 4},
    {"A": 2, "B": 3},
    {"A": 10, "B": 3},
    {"A": 3, "B": 3, "C": 1},
    {"A": 1, "B": 3, "C": 5},
])
def test_row_centred(counts):
    assert_centred(interdigitated(counts), counts)


@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_row_dummies_at_both_ends(dummies):
    row = interdigitated({"A": 2, "B": 2}, dummies)
    assert row[:dummies] == ["D"] * dummies == row[len(row) - dummies:]
    assert row.count("D") == 2 * dummies


# TWO DIMENSIONS

@pytest.mark.parametrize("counts, rows", [
    ({"A": 2, "B": 2}, 2),
    ({"A": 8, "B": 8}, 4),
    ({"A": 1, "B": 4}, 5),
    ({"A": 2, "B": 8}, 2),
    ({"A": 10, "B": 3}, 1),
    ({"A": 10, "B": 3, "C": 2}, 3),
    ({"A": 3, "B": 3, "C": 3}, 3),
    ({"A": 1, "B": 3, "C": 5}, 3),
])
def test_array_centred(counts, rows):
    assert_centred(common_centroid(counts, rows), counts)


def test_array_checkerboard():
    assert common_centroid({"A": 4, "B": 4}, 2, dummies=0) == [list("ABAB"), list("BABA")]


def test_array_dummy_columns():
    for row in common_centroid({"A": 4, "B": 4}, 2, dummies=2):
        assert row[:2] == row[-2:] == ["D", "D"] and row.count("D") == 4
    assert "D" not in sum(common_centroid({"A": 10, "B": 3}, 1, dummies=0), [])


def test_one_row_array_matches_row():
    assert common_centroid({"A": 1, "B": 4}, 1) == [interdigitated({"A": 1, "B": 4})]


# ORDER OF DEVICES

@pytest.mark.parametrize("counts, rows", [
    ({"A": 2, "B": 6}, 1),
    ({"A": 1, "B": 4}, 1),
    ({"A": 3, "B": 3, "C": 1}, 1),
    ({"A": 4, "B": 12}, 2),
    ({"A": 1, "B": 3, "C": 5}, 3),
])
def test_order_of_counts(counts, rows):
    backwards = dict(reversed(list(counts.items())))
    forward_pattern = common_centroid(counts, rows)
    backward_pattern = common_centroid(backwards, rows)
    for label in counts:
        assert centroid(forward_pattern, label) == pytest.approx(centroid(backward_pattern, label))
    assert_centred(backward_pattern, counts)


# REFUSALS

@pytest.mark.parametrize("counts, rows, names", [
    ({"A": 3, "B": 3}, 1, "A with 3 units and B with 3 units"),
    ({"A": 5, "B": 5}, 2, "A with 5 units and B with 5 units"),
    ({"A": 4, "B": 3, "C": 1}, 2, "B with 3 units and C with 1 unit"),
    ({"A": 1, "B": 1, "C": 1}, 1, "A with 1 unit, B with 1 unit and C with 1 unit"),
    ({"A": 1, "B": 3, "C": 3, "E": 3, "F": 3}, 1, "F with 3 units"),
])
def test_cannot_centre(counts, rows, names):
    with pytest.raises(PatternError, match=names):
        common_centroid(counts, rows)


def test_rows_not_filled():
    with pytest.raises(PatternError, match="13 units do not fill 2 rows"):
        common_centroid({"A": 10, "B": 3}, 2, dummies=0)


@pytest.mark.parametrize("counts", [
    {}, None, [("A", 2)], {"a": 2}, {"AB": 2}, {"D": 2}, {1: 2}, {"": 2},
    {"A": 0}, {"A": -1}, {"A": 2.0}, {"A": True}, {"A": "2"},
])
def test_garbled_counts(counts):
    with pytest.raises(PatternError):
        interdigitated(counts)


@pytest.mark.parametrize("rows, dummies", [(0, 1), (1.0, 1), (None, 1), (1, -1), (1, 0.5)])
def test_garbled_rows_and_dummies(rows, dummies):
    with pytest.raises(PatternError):
        common_centroid({"A": 2}, rows, dummies)


@pytest.mark.parametrize("pattern, label", [
    (list("DABBAD"), "C"), (list("DABBAD"), "D"), ([], "A"),
    ([list("AB"), list("B")], "A"), ("ABBA", "A"), ([list("AB"), "BA"], "A"),
])
def test_garbled_centroid(pattern, label):
    with pytest.raises(PatternError):
        centroid(pattern, label)


def test_centroid_skips_dummies():
    assert centroid(list("DDABD"), "A") == (2.0, 0.0)
    assert centroid([list("DAD"), list("DBD"), list("DAD")], "A") == (1.0, 1.0)


# CAPACITOR ARRAYS

def test_capacitor_array_of_the_converter():
    assert centred_array({"A": 10, "B": 3}, 3, 5) == [
        list("DDDDDDD"),
        list("DAABADD"),
        list("DAABAAD"),
        list("DDABAAD"),
        list("DDDDDDD"),
    ]


@pytest.mark.parametrize("counts, rows, columns", [
    ({"A": 10, "B": 3}, 3, 5),
    ({"B": 3, "A": 10}, 3, 5),
    ({"A": 3, "B": 10}, 5, 3),
    ({"A": 4}, 2, 2),
    ({"A": 8, "B": 8}, 4, 4),
    ({"A": 6, "B": 2, "C": 1}, 3, 5),
    ({"A": 2, "B": 2}, 3, 3),
    ({"A": 1}, 1, 1),
])
@pytest.mark.parametrize("ring", [0, 1, 2])
def test_capacitor_array_centred(counts, rows, columns, ring):
    grid = centred_array(counts, rows, columns, ring)
    assert len(grid) == rows + 2 * ring and {len(row) for row in grid} == {columns + 2 * ring}
    assert_centred(grid, counts)
    for row in grid[:ring] + grid[len(grid) - ring:]:
        assert set(row) == {"D"}
    for row in grid:
        assert row[:ring] == row[len(row) - ring:] == ["D"] * ring


def test_capacitor_array_smallest_device_on_the_centre_column():
    # Unequal counts in both orders: the smaller device always takes the centre column.
    for counts in ({"A": 10, "B": 3}, {"A": 3, "B": 10}):
        small = min(counts, key=counts.get)
        grid = centred_array(counts, 3, 5, ring=0)
        assert [row[2] for row in grid] == [small] * 3


def test_capacitor_array_spare_cells_are_dummies_at_the_corners():
    grid = centred_array({"A": 10, "B": 3}, 3, 5, ring=0)
    assert [(row, column) for row, line in enumerate(grid) for column, item in enumerate(line) if item == "D"] \
        == [(0, 4), (2, 0)]


@pytest.mark.parametrize("counts, rows, columns, message", [
    ({"A": 10, "B": 3}, 4, 4, "B with 3 units cannot be centred"),
    ({"A": 8, "B": 3}, 3, 4, "B with 3 units cannot be centred"),
    ({"A": 3, "B": 3}, 3, 3, "A with 3 units and B with 3 units cannot all be centred"),
    ({"A": 10, "B": 3}, 3, 3, "13 units do not fit a 3 x 3 array"),
    ({"A": 13, "B": 3}, 3, 5, "16 units do not fit a 3 x 5 array"),
])
def test_capacitor_array_refused(counts, rows, columns, message):
    with pytest.raises(PatternError, match=message):
        centred_array(counts, rows, columns)


def test_capacitor_array_just_full():
    grid = centred_array({"A": 12, "B": 3}, 3, 5, ring=0)
    assert "D" not in sum(grid, [])


@pytest.mark.parametrize("rows, columns, ring", [(0, 5, 1), (3, 0, 1), (3, 5, -1), (3.0, 5, 1), (3, 5, None)])
def test_capacitor_array_garbled_shape(rows, columns, ring):
    with pytest.raises(PatternError):
        centred_array({"A": 10, "B": 3}, rows, columns, ring)


# RATIOS

def test_ratio_counts():
    assert ratio_counts([1, 4]) == {"A": 1, "B": 4}
    assert ratio_counts([10, 3], labels="XY") == {"X": 10, "Y": 3}
    # The default labels skip D, the dummy's letter.
    assert ratio_counts([1, 1, 1, 1]) == {"A": 1, "B": 1, "C": 1, "E": 1}


@pytest.mark.parametrize("ratio, labels", [
    ([1, 0], "AB"), ([-1, 2], "AB"), ([1.5, 2], "AB"), ([], "AB"), (None, "AB"),
    ([1, 2, 3], "AB"), ([1, 2], "AA"), ([1, 1, 1, 1], "ABCDEFGH"),
])
def test_garbled_ratio(ratio, labels):
    with pytest.raises(PatternError):
        ratio_counts(ratio, labels)
