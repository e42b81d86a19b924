import math

import pytest

from ifaged.char.grid import GridError, misses, refine


class Surface:
    """evaluate(x, y) for refine, counting the runs it asks for"""

    def __init__(self, delay, transition):
        self.delay = delay
        self.transition = transition
        self.runs = []

    def __call__(self, x, y):
        self.runs.append((x, y))
        return {"cell_rise": self.delay(x, y), "rise_transition": self.transition(x, y)}


def flat(x, y):
    return 0.05 + 0.8 * x + 5 * y


def bump(height, width):
    """height at the middle of every unit interval of x up to width, zero on the points"""
    def value(x, y):
        if x >= width:
            return 0.0
        fraction = x - math.floor(x)
        return 4 * height * fraction * (1 - fraction)
    return value


# miss rule

def test_miss_is_relative_to_the_simulated_value():
    # 4% of 1.0 is 0.04, 4% of 1.0410 is 0.04164
    assert misses(1.0, 1.0410)
    assert not misses(1.0410, 1.0)


@pytest.mark.parametrize("simulated, interpolated, expected", [
    (1.0, 1.0401, True),
    (1.0, 1.0399, False),
    (1.0, 0.9599, True),
    (1.0, 0.9601, False),
    (-1.0, -1.0401, True),
    (-1.0, -1.0399, False),
])
def test_miss_at_4_percent(simulated, interpolated, expected):
    assert misses(simulated, interpolated) is expected


@pytest.mark.parametrize("simulated, interpolated, expected", [
    # 4% of 0.01 ns is 0.4 ps, so the 1.6 ps floor applies
    (0.01, 0.0117, True),
    (0.0117, 0.01, True),
    (0.01, 0.0115, False),
    (0.0115, 0.01, False),
    (0.0, 0.0016001, True),
    (0.0, 0.0015999, False),
])
def test_miss_floor_of_1_6_ps(simulated, interpolated, expected):
    assert misses(simulated, interpolated) is expected


# refinement

def test_bilinear_surface_needs_no_split():
    surface = Surface(lambda x, y: 0.1 + 0.4 * x + 2 * y + 3 * x * y, flat)
    index_1, index_2 = [0.01, 0.5, 1.5], [0.0005, 0.05, 0.2]
    refined = refine(index_1, index_2, surface)
    assert refined.index_1 == index_1
    assert refined.index_2 == index_2
    assert refined.summary["rounds"] == 0
    assert refined.summary["added"] == [0, 0]
    # 9 points and 4 middles
    assert refined.summary["runs"] == len(surface.runs) == 13
    assert refined.summary["worst_middle_percent"] == 0.0
    assert refined.tables["cell_rise"] == [[surface.delay(x, y) for y in index_2] for x in index_1]
    assert refined.tables["rise_transition"] == [[flat(x, y) for y in index_2] for x in index_1]


def test_curve_along_x_adds_only_x_points():
    # 0.1 x^2 misses by 0.1 * 2^2 / 4 = 0.1 ns on [2, 4], against 4% of 2.15 = 0.086 ns,
    # and by 0.025 ns on the unit intervals
    surface = Surface(lambda x, y: 1 + 0.1 * x * x + 0.5 * y, flat)
    refined = refine([0, 1, 2, 4], [0, 1], surface)
    assert refined.index_1 == [0, 1, 2, 3, 4]
    assert refined.index_2 == [0, 1]
    assert refined.summary["rounds"] == 1
    assert refined.summary["added"] == [1, 0]


def test_curve_along_y_adds_only_y_points():
    surface = Surface(lambda x, y: 1 + 0.5 * x + 0.1 * y * y, flat)
    refined = refine([0, 1], [0, 1, 2, 4], surface)
    assert refined.index_1 == [0, 1]
    assert refined.index_2 == [0, 1, 2, 3, 4]
    assert refined.summary["added"] == [0, 1]


def test_points_are_each_run_once():
    surface = Surface(lambda x, y: 1 + 0.1 * x * x + 0.5 * y, flat)
    refined = refine([0, 1, 2, 4], [0, 1], surface)
    assert len(surface.runs) == len(set(surface.runs)) == refined.summary["runs"]


@pytest.mark.parametrize("curved", ["cell_rise", "rise_transition"])
@pytest.mark.parametrize("height, split", [
    # 1 + a x^2 on [0, 2] misses by a at x = 1 against 4% of 1 + a:
    # 0.0420 > 0.04168 and 0.0415 < 0.04166
    (0.0420, True),
    (0.0415, False),
])
def test_split_at_4_percent(curved, height, split):
    curve = lambda x, y: 1 + height * x * x
    line = lambda x, y: 1 + 0.1 * x + 0.2 * y
    surface = Surface(curve, line) if curved == "cell_rise" else Surface(line, curve)
    refined = refine([0, 2], [0, 1], surface)
    assert refined.index_1 == ([0, 1, 2] if split else [0, 2])
    assert refined.index_2 == [0, 1]


@pytest.mark.parametrize("height, split", [
    # 0.01 + a x^2 on [0, 2] misses by a at x = 1, and 4% of 0.0117 ns is below the floor:
    # 0.0017 > 0.0016 and 0.0015 < 0.0016
    (0.0017, True),
    (0.0015, False),
])
def test_split_at_1_6_ps(height, split):
    surface = Surface(lambda x, y: 0.01 + height * x * x, lambda x, y: 0.02 + 0.001 * y)
    refined = refine([0, 2], [0, 1], surface)
    assert refined.index_1 == ([0, 1, 2] if split else [0, 2])


def kink(slope):
    # the corner at x = 1/3 never lands on a halved grid point, and the middle of the interval
    # holding it misses by slope * width / 3, so the 1.6 ps floor is met after
    # slope / 3 / 2^rounds <= 0.0016
    return Surface(lambda x, y: slope * abs(x - 1 / 3) + 0.01 * y, lambda x, y: 0.02 + 0.001 * y)


def test_four_rounds_are_allowed():
    # 0.06 / 3 / 8 = 0.0025 still misses, 0.06 / 3 / 16 = 0.00125 does not
    refined = refine([0, 1], [0, 1], kink(0.06))
    assert refined.summary["rounds"] == 4
    assert refined.index_1 == [0, 0.25, 0.3125, 0.375, 0.5, 1]
    assert refined.index_2 == [0, 1]


def test_fifth_round_fails():
    # 0.08 / 3 / 16 = 0.00167 still misses after four rounds
    with pytest.raises(GridError, match="after 4 rounds"):
        refine([0, 1], [0, 1], kink(0.08))


def test_step_never_converges():
    surface = Surface(lambda x, y: 1.0 if x < 1 / 3 else 2.0, flat)
    with pytest.raises(GridError, match="after 4 rounds"):
        refine([0, 1], [0, 1], surface)


def test_fourteen_points_are_allowed():
    # a bump of 0.1 ns misses against 4% of 1.35 ns on every interval below 6, after one
    # halving it misses by 0.025 ns against 4% of 1.3 ns, so 8 points gain 6
    surface = Surface(lambda x, y: 1 + bump(0.1, 6)(x, y) + 0.5 * y, flat)
    refined = refine(list(range(8)), [0, 1], surface)
    assert refined.summary["points"] == [14, 2]
    assert refined.summary["rounds"] == 1


def test_fifteen_points_fail():
    surface = Surface(lambda x, y: 1 + bump(0.1, 7)(x, y) + 0.5 * y, flat)
    with pytest.raises(GridError, match="8 by 2 points"):
        refine(list(range(8)), [0, 1], surface)


def test_fifteen_points_along_y_fail():
    surface = Surface(lambda x, y: 1 + bump(0.1, 7)(y, x) + 0.5 * x, flat)
    with pytest.raises(GridError, match="2 by 8 points"):
        refine([0, 1], list(range(8)), surface)


# worst middle

@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_worst_middle_across_intervals(first, second):
    # bumps of 0.01 and 0.02 ns on 1 ns: 0.990% and 1.961%
    def delay(x, y):
        return 1 + (bump(first, 1)(x / 2, y) if x < 2 else bump(second, 1)((x - 2) / 2, y))
    refined = refine([0, 2, 4], [0, 1], Surface(delay, flat))
    assert refined.summary["rounds"] == 0
    assert refined.summary["worst_middle_percent"] == 1.961


@pytest.mark.parametrize("order", ["delay worse", "transition worse"])
def test_worst_middle_across_tables(order):
    # 1 + 0.01 x^2 on [0, 2]: 0.01 / 1.01 = 0.990%, 1 + 0.02 y^2 on [0, 1]: 0.005 / 1.005 = 0.498%
    worse = lambda x, y: 1 + 0.01 * x * x
    better = lambda x, y: 1 + 0.02 * y * y
    surface = Surface(worse, better) if order == "delay worse" else Surface(better, worse)
    refined = refine([0, 2], [0, 1], surface)
    assert refined.summary["rounds"] == 0
    assert refined.summary["worst_middle_percent"] == 0.99


# refused input

def test_repeated_index_point_fails():
    with pytest.raises(ValueError):
        refine([0, 1, 1], [0, 1], Surface(lambda x, y: 1 + x * x, flat))


def test_single_point_index_fails():
    with pytest.raises((GridError, ValueError)):
        refine([0.5], [0, 1], Surface(lambda x, y: 1 + x * x, flat))


def test_nan_run_fails():
    delay = lambda x, y: math.nan if (x, y) == (2, 1) else 1 + 0.1 * x + 0.2 * y
    with pytest.raises((GridError, ValueError)):
        refine([0, 2], [0, 1], Surface(delay, flat))


# runs off the final grid (review M4)
def edge_bump(edge_ps, middle_ps):
    """flat at the corners of [0, 1] x [0, 1], with a run at (0.5, 0) and at the middle"""
    def evaluate(x, y):
        value = 0.0
        if (x, y) == (0.5, 0.0):
            value = edge_ps / 1000
        elif (x, y) == (0.5, 0.5):
            value = middle_ps / 1000
        return {"rise_constraint": value}
    return evaluate


@pytest.mark.parametrize("edge_ps, middle_ps", [(13.5, 6.75), (6.75, 13.5)])
def test_every_run_off_a_grid_stopped_at_its_limit_is_kept(monkeypatch, edge_ps, middle_ps):
    from ifaged.char import constraints
    monkeypatch.setattr("ifaged.char.grid.MAX_ROUNDS", 0)
    refined = refine([0.0, 1.0], [0.0, 1.0], edge_bump(edge_ps, middle_ps), rule=constraints.missed,
                     strict=False)
    assert refined.summary["converged"] is False
    places = {(x, y) for x, y, _ in refined.off_grid}
    assert places == {(0.5, 0.5), (0.5, 0.0), (0.0, 0.5)}
    assert [(x, y) for x, y, _ in refined.middles] == [(0.5, 0.5)]
    assert constraints.worst_ps(refined, [0.0, 1.0], refined.middles) == middle_ps
    assert constraints.worst_ps(refined, [0.0, 1.0], refined.off_grid) == max(edge_ps, middle_ps)


def test_an_edge_middle_left_off_by_a_split_of_the_other_axis_counts():
    from ifaged.char import constraints

    # the middle and the edge middle along x miss, so x is split at 0.5 and the edge middle
    # along y, run to choose the axis, stays off the grid
    def evaluate(x, y):
        along_x = 0.02 * math.sin(math.pi * x)
        return {"rise_constraint": along_x + (0.005 if (x, y) == (0.0, 0.5) else 0.0)}

    refined = refine([0.0, 1.0], [0.0, 1.0], evaluate, rule=constraints.missed, strict=False)
    assert (0.0, 0.5) in {(x, y) for x, y, _ in refined.off_grid}
    assert 0.5 not in refined.index_2
    assert constraints.worst_ps(refined, [0.0, 1.0], refined.off_grid) >= 5.0
