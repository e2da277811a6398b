# ---------------------------------------------------------------------------
# test_liberty_table.py  Table lookup and validation
# ---------------------------------------------------------------------------

import math

import pytest

from jiload.liberty.table import Table, TableError

SLEWS = [0.1, 0.5, 1.5]
LOADS = [0.01, 0.05, 0.2]


def surface(x1, x2):
    # not bilinear, so a lookup off the grid differs from the surface
    return 1 + 2 * x1 + 3 * x2 + 5 * x1 * x2 + 7 * x1 ** 2


def bilinear(x1, x2, i, j):
    """Bilinear value over grid cell (i, j), written out from its four corners."""
    x1l, x1u = SLEWS[i], SLEWS[i + 1]
    x2l, x2u = LOADS[j], LOADS[j + 1]
    y00, y01 = surface(x1l, x2l), surface(x1l, x2u)
    y10, y11 = surface(x1u, x2l), surface(x1u, x2u)
    t = (x1 - x1l) / (x1u - x1l)
    u = (x2 - x2l) / (x2u - x2l)
    return (1 - t) * (1 - u) * y00 + t * (1 - u) * y10 + t * u * y11 + (1 - t) * u * y01


@pytest.fixture
def table():
    values = [[surface(x1, x2) for x2 in LOADS] for x1 in SLEWS]
    return Table(values, SLEWS, LOADS, name="test table")


def test_corners_all_differ(table):
    corners = table.values.ravel().tolist()
    assert len(set(corners)) == len(corners)


# ---------------------------------------------------------------------------
# Two axes
# ---------------------------------------------------------------------------

def test_first_cell_off_grid_in_both_axes(table):
    value = table.lookup(0.3, 0.02)
    assert value == pytest.approx(bilinear(0.3, 0.02, 0, 0), rel=1e-12)
    assert value != pytest.approx(surface(0.3, 0.02), rel=1e-6)


def test_first_cell_by_hand(table):
    # Corners 1.305 and 1.445 at x1 = 0.1, 3.805 and 4.025 at x1 = 0.5, with
    # t = 0.5 and u = 0.25: 0.375 * (1.305 + 3.805) + 0.125 * (4.025 + 1.445) = 2.6,
    # where the surface itself gives 2.32.
    corners = [round(value, 9) for value in table.values[:2, :2].ravel()]
    assert corners == [1.305, 1.445, 3.805, 4.025]
    assert table.lookup(0.3, 0.02) == pytest.approx(2.6, rel=1e-12)
    assert surface(0.3, 0.02) == pytest.approx(2.32, rel=1e-12)


def test_last_interval_of_both_axes(table):
    assert table.lookup(1.2, 0.15) == pytest.approx(bilinear(1.2, 0.15, 1, 1), rel=1e-12)


@pytest.mark.parametrize("x1, x2, i, j", [
    (0.05, 0.03, 0, 0),    # below index_1
    (2.0, 0.1, 1, 1),      # above index_1
    (0.7, 0.005, 1, 0),    # below index_2
    (0.3, 0.3, 0, 1),      # above index_2
    (0.0, 0.0, 0, 0),      # below both
    (2.0, 0.3, 1, 1),      # above both
    (0.05, 0.3, 0, 1),     # below index_1, above index_2
    (2.0, 0.005, 1, 0),    # above index_1, below index_2
])
def test_outside_uses_nearest_edge_interval(table, x1, x2, i, j):
    assert table.lookup(x1, x2) == pytest.approx(bilinear(x1, x2, i, j), rel=1e-12)


def test_just_past_each_end_is_continuous(table):
    step = 1e-9
    assert table.lookup(SLEWS[-1] + step, 0.1) == pytest.approx(table.lookup(SLEWS[-1], 0.1), abs=1e-7)
    assert table.lookup(SLEWS[0] - step, 0.1) == pytest.approx(table.lookup(SLEWS[0], 0.1), abs=1e-7)
    assert table.lookup(0.7, LOADS[-1] + step) == pytest.approx(table.lookup(0.7, LOADS[-1]), abs=1e-7)
    assert table.lookup(0.7, LOADS[0] - step) == pytest.approx(table.lookup(0.7, LOADS[0]), abs=1e-7)
    assert table.lookup(SLEWS[-1] + step, 0.1) == pytest.approx(bilinear(SLEWS[-1] + step, 0.1, 1, 1),
                                                                rel=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_exact_grid_points(table, i, j):
    assert table.lookup(SLEWS[i], LOADS[j]) == pytest.approx(surface(SLEWS[i], LOADS[j]), rel=1e-12)


def test_one_point_axis_is_constant_along_it():
    loads = [0.01, 0.05, 0.2]
    line = Table([[1.0, 2.0, 4.0]], [0.3], loads)
    for x1 in (0.0, 0.3, 5.0):
        assert line.lookup(x1, 0.03) == pytest.approx(1.5)
        assert line.lookup(x1, 0.4) == pytest.approx(4.0 + 2.0 / 0.15 * 0.2)
    column = Table([[1.0], [3.0]], [0.1, 0.5], [0.02])
    assert column.lookup(0.2, 0.0) == pytest.approx(1.5)
    assert column.lookup(0.2, 9.0) == pytest.approx(1.5)
    point = Table([[2.5]], [0.1], [0.02])
    assert point.lookup(7.0, -1.0) == 2.5


# ---------------------------------------------------------------------------
# One axis and scalar
# ---------------------------------------------------------------------------

def test_one_axis():
    line = Table([0.2, 0.5, 1.3], [0.01, 0.5, 1.5])
    assert line.lookup(0.255) == pytest.approx(0.2 + 0.3 * 0.5)
    assert line.lookup(1.0) == pytest.approx(0.5 + 0.8 * 0.5)
    assert line.lookup(0.0) == pytest.approx(0.2 - 0.3 * 0.01 / 0.49)
    assert line.lookup(2.0) == pytest.approx(1.3 + 0.8 * 0.5)


def test_scalar():
    assert Table(0.045).lookup() == 0.045


# ---------------------------------------------------------------------------
# Validation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("index_1, index_2", [
    ([0.1, 0.1, 1.5], LOADS),
    ([0.1, 1.5, 0.5], LOADS),
    (SLEWS, [0.01, 0.2, 0.05]),
    (SLEWS, [0.2, 0.05, 0.01]),
])
def test_index_not_increasing_fails(index_1, index_2):
    with pytest.raises(TableError, match="not strictly increasing"):
        Table([[1.0] * 3] * 3, index_1, index_2, name="bad index")


@pytest.mark.parametrize("values", [
    [[1.0, 2.0]] * 3,
    [[1.0, 2.0, 3.0]] * 2,
    [[1.0, 2.0, 3.0]] * 4,
    [1.0, 2.0, 3.0],
])
def test_values_of_wrong_shape_fail(values):
    with pytest.raises(TableError, match="bad shape: values have shape"):
        Table(values, SLEWS, LOADS, name="bad shape")


def test_ragged_values_fail():
    with pytest.raises(TableError, match=r"values have rows of unequal length \(3, 2, 3\)"):
        Table([[1.0, 2.0, 3.0], [1.0, 2.0], [1.0, 2.0, 3.0]], SLEWS, LOADS)


def test_transposed_values_fail():
    values = [[1.0, 2.0, 3.0, 4.0]] * 3
    Table(values, SLEWS, [0.01, 0.05, 0.2, 0.4])
    with pytest.raises(TableError, match=r"\(3, 4\).*\(4, 3\)"):
        Table(values, [0.01, 0.05, 0.2, 0.4], SLEWS)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_value_fails(bad):
    values = [[1.0, 2.0, 3.0], [1.0, bad, 3.0], [1.0, 2.0, 3.0]]
    with pytest.raises(TableError, match="bad value: values hold a NaN"):
        Table(values, SLEWS, LOADS, name="bad value")


def test_non_finite_index_fails():
    with pytest.raises(TableError, match="index_2"):
        Table([[1.0] * 3] * 3, SLEWS, [0.01, math.nan, 0.2])


def test_empty_index_fails():
    with pytest.raises(TableError, match="index_1 is empty"):
        Table([], [])


def test_garbled_values_fail():
    with pytest.raises(TableError, match="rectangular array of numbers"):
        Table([["0.1", "x", "0.3"]] * 3, SLEWS, LOADS)


def test_index_2_without_index_1_fails():
    with pytest.raises(TableError, match="index_2 is given without index_1"):
        Table([1.0, 2.0, 3.0], None, LOADS)


@pytest.mark.parametrize("coordinates", [(0.3,), (), (None, 0.02)])
def test_wrong_number_of_coordinates_fails(table, coordinates):
    with pytest.raises(TableError, match="coordinates"):
        table.lookup(*coordinates)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "slow"])
def test_bad_coordinate_fails(table, bad):
    with pytest.raises(TableError, match="test table: lookup coordinate"):
        table.lookup(bad, 0.02)
