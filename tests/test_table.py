import pytest

from ifaged.liberty.table import OutOfTable, interpolate, interval_middles

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 1.0, 2.0, 4.0]


def surface(x, y):
    return x * x + 3 * y + x * y * y


VALUES = [[surface(x, y) for y in INDEX_2] for x in INDEX_1]


def test_table_corners_all_differ():
    corners = [VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]]
    assert corners == [0.0, 12.0, 9.0, 69.0]


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(4))
def test_grid_points_return_the_entry(i, j):
    assert interpolate(INDEX_1, INDEX_2, VALUES, INDEX_1[i], INDEX_2[j]) == VALUES[i][j]


def test_off_grid_in_both_axes():
    # x = 0.25 lies a quarter into [0, 1], y = 1.5 halfway into [1, 2]
    # corners f(0,1) = 3, f(0,2) = 6, f(1,1) = 5, f(1,2) = 11
    # 0.75*0.5*3 + 0.75*0.5*6 + 0.25*0.5*5 + 0.25*0.5*11 = 1.125 + 2.25 + 0.625 + 1.375 = 5.375
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.25, 1.5) == pytest.approx(5.375, rel=1e-12)
    # the surface itself is 0.0625 + 4.5 + 0.5625 = 5.125 there, so the table is not exact
    assert surface(0.25, 1.5) == pytest.approx(5.125)


def test_last_interval_of_both_axes():
    # x = 2.5 lies three quarters into [1, 3], y = 2.5 a quarter into [2, 4]
    # corners f(1,2) = 11, f(1,4) = 29, f(3,2) = 27, f(3,4) = 69
    # 0.25*0.75*11 + 0.25*0.25*29 + 0.75*0.75*27 + 0.75*0.25*69
    #   = 2.0625 + 1.8125 + 15.1875 + 12.9375 = 32.0
    assert interpolate(INDEX_1, INDEX_2, VALUES, 2.5, 2.5) == pytest.approx(32.0, rel=1e-12)


def test_last_interval_of_index_2_only():
    # x = 0.5 halfway into [0, 1], y = 3.0 halfway into [2, 4]
    # 0.5*0.5*(f(0,2) + f(0,4) + f(1,2) + f(1,4)) = 0.25*(6 + 12 + 11 + 29) = 14.5
    assert interpolate(INDEX_1, INDEX_2, VALUES, 0.5, 3.0) == pytest.approx(14.5, rel=1e-12)


@pytest.mark.parametrize("x, y, axis", [
    (-0.01, 1.0, "index_1"), (3.01, 1.0, "index_1"),
    (1.0, -0.01, "index_2"), (1.0, 4.01, "index_2"),
    (3.0 + 1e-6, 1.0, "index_1"), (1.0, -1e-6, "index_2"),
])
def test_points_outside_fail(x, y, axis):
    with pytest.raises(OutOfTable, match=rf"{axis} = {x if axis == 'index_1' else y}"):
        interpolate(INDEX_1, INDEX_2, VALUES, x, y)


def test_points_within_the_tolerance_take_the_edge():
    # the tolerance is 1e-9 of the span, so 3 and 4 may be missed by 1e-9 but not by 1e-6
    assert interpolate(INDEX_1, INDEX_2, VALUES, 3.0 + 1e-9, 4.0 + 1e-9) == VALUES[-1][-1]
    assert interpolate(INDEX_1, INDEX_2, VALUES, -1e-9, -1e-9) == VALUES[0][0]


def test_one_dimensional_table():
    index, values = [0.0, 1.0, 3.0], [1.0, 5.0, 2.0]
    assert interpolate(index, None, values, 1.0) == 5.0
    assert interpolate(index, None, values, 0.25) == pytest.approx(2.0)
    # last interval: 5 + (2 - 1)/(3 - 1)*(2 - 5) = 3.5
    assert interpolate(index, None, values, 2.0) == pytest.approx(3.5)
    for x in (-0.01, 3.01):
        with pytest.raises(OutOfTable, match="index_1"):
            interpolate(index, None, values, x)


@pytest.mark.parametrize("index_1, index_2", [
    ([0.0, 1.0, 1.0], INDEX_2), ([0.0, 3.0, 1.0], INDEX_2),
    (INDEX_1, [0.0, 2.0, 1.0, 4.0]), (INDEX_1, [0.0, 1.0, 2.0, 2.0]), ([1.0], INDEX_2),
])
def test_non_increasing_index_fails(index_1, index_2):
    values = [[0.0] * len(index_2) for _ in index_1]
    with pytest.raises(ValueError, match="index") as error:
        interpolate(index_1, index_2, values, 1.0, 1.0)
    assert not isinstance(error.value, OutOfTable)


def test_sizes_must_match():
    with pytest.raises(ValueError, match="rows"):
        interpolate(INDEX_1, INDEX_2, VALUES[:2], 1.0, 1.0)
    with pytest.raises(ValueError, match="row of 3"):
        interpolate(INDEX_1, INDEX_2, [row[:3] for row in VALUES], 1.0, 1.0)
    with pytest.raises(ValueError, match="rows"):
        interpolate(INDEX_1, None, [1.0, 2.0], 1.0)


def test_two_dimensional_table_needs_y():
    with pytest.raises(ValueError, match="index_2"):
        interpolate(INDEX_1, INDEX_2, VALUES, 1.0)


def test_interval_middles():
    assert interval_middles([0.0, 1.0, 3.0, 7.0]) == [0.5, 2.0, 5.0]
    assert interval_middles([0.01, 1.5]) == [0.755]


@pytest.mark.parametrize("index", [[0.0, 1.0, 0.5], [1.0, 1.0], [2.0]])
def test_interval_middles_needs_an_increasing_index(index):
    with pytest.raises(ValueError):
        interval_middles(index)
