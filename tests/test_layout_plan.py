import collections

import pytest

from layout import int1

PARTS = [part for part, _, _ in int1.CAP_PARTS]


def counts_of(values):
    return dict(zip(PARTS, values))


def moments(columns, rows):
    """Units times place across, and units times twice their rise in rows, of each part's p and n."""
    found = collections.defaultdict(lambda: [[0, 0], [0, 0]])
    for x, (part, side, height, top) in enumerate(columns):
        if part != "dummy":
            middle = (height - 1) / 2 if not top else rows - (height + 1) / 2
            found[part][side][0] += height * x
            found[part][side][1] += height * (2 * middle - (rows - 1))
    return found


@pytest.mark.parametrize("values, side", [
    ((203, 78, 45, 31, 31), 4.05),
    ((203, 78, 45, 31, 31), 6.33),
    ((406, 156, 90, 62, 62), 4.05),
    ((449, 172, 99, 69, 69), 4.05),
])
def test_plan_meets_the_rules(values, side):
    counts = counts_of(values)
    rows, columns = int1.column_plan(counts, side, 225.0, 200.0)
    int1.check_plan(columns, counts, rows, side)
    middle = (len(columns) - 1) / 2
    for part, (p, n) in moments(columns, rows).items():
        assert p == n
        assert abs(p[0] / counts[part] - middle) * int1.column_pitch(side) <= int1.column_pitch(side)
        assert abs(p[1] / 2 / counts[part]) * int1.row_pitch(side) <= int1.column_pitch(side)
    assert all(height <= rows for part, _, height, _ in columns if part != "dummy")
    for left, right in zip(columns, columns[1:]):
        assert not (left[0] == right[0] == "cint" and left[1] != right[1])


@pytest.mark.parametrize("values, side", [
    ((203, 78, 45, 31, 31), 4.05),
    ((203, 78, 45, 31, 31), 6.33),
])
def test_summing_node_columns_stay_on_the_bottom_row(values, side):
    columns = int1.column_plan(counts_of(values), side, 225.0, 200.0)[1]
    assert not any(top for part, _, _, top in columns if part == "cint")


def test_plan_is_repeatable():
    counts = counts_of((203, 78, 45, 31, 31))
    assert int1.column_plan(counts, 4.05, 225.0, 200.0) == int1.column_plan(counts, 4.05, 225.0, 200.0)


def test_table_counts_are_drawn():
    side, counts = int1.unit_counts(int1.ROOT / "ip/ladder_caps.txt")
    rows, columns = int1.column_plan(counts, side, 225.0, 200.0)
    for part in PARTS:
        for own in (0, 1):
            assert sum(height for name, side_, height, _ in columns if (name, side_) == (part, own)) == counts[part]


def test_table_without_a_part_fails(tmp_path):
    table = tmp_path / "ladder_caps.txt"
    lines = (int1.ROOT / "ip/ladder_caps.txt").read_text().splitlines()
    table.write_text("\n".join(line for line in lines if "unit.int1.cfb" not in line) + "\n")
    with pytest.raises(ValueError, match="cfb"):
        int1.unit_counts(table)


def good_plan(side=4.05):
    counts = counts_of((203, 78, 45, 31, 31))
    return counts, *int1.column_plan(counts, side, 225.0, 200.0)


def test_moved_column_is_refused():
    counts, rows, columns = good_plan()
    index = next(x for x, (part, side, _, _) in enumerate(columns) if part == "cin" and side == 0)
    other = next(x for x, (part, _, _, _) in enumerate(columns) if part == "cfb")
    columns[index], columns[other] = columns[other], columns[index]
    with pytest.raises(ValueError, match="centroid"):
        int1.check_plan(columns, counts, rows, 4.05)


def test_cint_beside_other_cint_is_refused():
    counts, rows, columns = good_plan()
    with pytest.raises(ValueError, match="beside"):
        int1.check_plan([("cint", 0, rows, False), ("cint", 1, rows, False)] + columns, counts, rows, 4.05)


def test_lost_unit_is_refused():
    counts, rows, columns = good_plan()
    index = next(x for x, (part, side, _, _) in enumerate(columns) if part == "cdamp_now" and side == 1)
    part, side, height, top = columns[index]
    columns[index] = (part, side, height - 1, top)
    with pytest.raises(ValueError, match="cdamp_now"):
        int1.check_plan(columns, counts, rows, 4.05)


@pytest.mark.parametrize("side", [4.05, 6.33])
def test_plan_on_the_bottom_row_is_refused(side):
    counts, rows, columns = good_plan(side)
    lowered = [(part, own, height, False) for part, own, height, _ in columns]
    with pytest.raises(ValueError, match="um up, more than a column pitch"):
        int1.check_plan(lowered, counts, rows, side)


def test_one_side_turned_over_is_refused():
    counts, rows, columns = good_plan(6.33)
    index = next(x for x, (part, own, height, top) in enumerate(columns)
                 if part != "cint" and own == 0 and top and height < rows)
    part, own, height, _ = columns[index]
    columns[index] = (part, own, height, False)
    with pytest.raises(ValueError, match=f"{part}: p and n centroids differ up the array"):
        int1.check_plan(columns, counts, rows, 6.33)


def test_part_on_the_bottom_row_is_refused():
    # cdamp_late's 16 and 15 unit columns, both from the bottom of 24 rows, sit 4.2 rows low
    counts, rows, columns = good_plan(6.33)
    lowered = [(part, own, height, top and part != "cdamp_late") for part, own, height, top in columns]
    with pytest.raises(ValueError, match="cdamp_late: centroid -[0-9.]+ um up"):
        int1.check_plan(lowered, counts, rows, 6.33)
