import numpy as np
import pytest

from stave.interpolate import TableError, bilinear

# Every cell of this table has four different corners, and the whole table too
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
TABLE = [
    [1.0, 2.0, 4.0],
    [3.0, 5.0, 8.0],
    [6.0, 9.0, 15.0],
]


def test_first_interval_off_the_grid_in_both_axes():
    # dx = (1.25 - 1) / (2 - 1) = 0.25, dy = (12 - 10) / (20 - 10) = 0.2
    # 0.75 * 0.8 * 1 + 0.25 * 0.8 * 3 + 0.25 * 0.2 * 5 + 0.75 * 0.2 * 2
    # = 0.6 + 0.6 + 0.25 + 0.3 = 1.75
    assert bilinear(INDEX_1, INDEX_2, TABLE, 1.25, 12.0) == pytest.approx(1.75, abs=1e-12)


def test_last_interval_of_both_axes():
    # dx = (3.5 - 2) / (4 - 2) = 0.75, dy = (25 - 20) / (40 - 20) = 0.25
    # 0.25 * 0.75 * 5 + 0.75 * 0.75 * 9 + 0.75 * 0.25 * 15 + 0.25 * 0.25 * 8
    # = 0.9375 + 5.0625 + 2.8125 + 0.5 = 9.3125
    assert bilinear(INDEX_1, INDEX_2, TABLE, 3.5, 25.0) == pytest.approx(9.3125, abs=1e-12)


def test_outside_the_grid_extends_the_nearest_interval():
    # slew above the last index, load below the first
    # dx = (5 - 2) / (4 - 2) = 1.5, dy = (5 - 10) / (20 - 10) = -0.5
    # -0.5 * 1.5 * 3 + 1.5 * 1.5 * 6 + 1.5 * -0.5 * 9 + -0.5 * -0.5 * 5
    # = -2.25 + 13.5 - 6.75 + 1.25 = 5.75
    assert bilinear(INDEX_1, INDEX_2, TABLE, 5.0, 5.0) == pytest.approx(5.75, abs=1e-12)

    # below both axes, along the first row and column
    # dx = -1, dy = -0.5: 2 * 1.5 * 1 - 1 * 1.5 * 3 + 0.5 * 5 - 2 * 0.5 * 2 = 3 - 4.5 + 2.5 - 2 = -1
    assert bilinear(INDEX_1, INDEX_2, TABLE, 0.0, 5.0) == pytest.approx(-1.0, abs=1e-12)


def test_exactly_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(TABLE[i][j], abs=1e-12)


def test_index_1_selects_rows():
    assert bilinear(INDEX_1, INDEX_2, TABLE, 4.0, 10.0) == pytest.approx(6.0)
    assert bilinear(INDEX_1, INDEX_2, TABLE, 1.0, 40.0) == pytest.approx(4.0)


def test_single_point_axis_is_constant_along_it():
    assert bilinear([1.0], INDEX_2, [TABLE[1]], 7.0, 30.0) == pytest.approx(6.5)


# GARBLED TABLES

@pytest.mark.parametrize("table", [
    [row[:2] for row in TABLE],
    TABLE[:2],
    np.array(TABLE).T[:, :2],
    [],
])
def test_shape_mismatch_raises(table):
    with pytest.raises(TableError, match="shape"):
        bilinear(INDEX_1, INDEX_2, table, 1.5, 15.0)


@pytest.mark.parametrize("index_1, index_2", [
    ([1.0, 2.0, 2.0], INDEX_2),
    ([1.0, 4.0, 2.0], INDEX_2),
    (INDEX_1, [40.0, 20.0, 10.0]),
    ([], INDEX_2),
])
def test_index_that_does_not_rise_raises(index_1, index_2):
    with pytest.raises(TableError):
        bilinear(index_1, index_2, TABLE, 1.5, 15.0)


def test_value_that_is_not_finite_raises():
    broken = [row[:] for row in TABLE]
    broken[2][1] = float("nan")
    with pytest.raises(TableError, match="finite"):
        bilinear(INDEX_1, INDEX_2, broken, 1.5, 15.0)
    with pytest.raises(TableError, match="finite"):
        bilinear(INDEX_1, INDEX_2, TABLE, float("inf"), 15.0)
