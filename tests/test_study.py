import pytest

from ifaged.char.study import StudyError, choose, grid_and_middles, largest_move


def result(divisor, values):
    return {"divisor": divisor, "transients": 10, "core_seconds": 1.0,
            "values": [{"arc": "CLK to Q (rising_edge)", "table": table, "slew": slew,
                        "load": load, "value": value}
                       for (table, slew, load), value in values.items()]}


def pair(delay, transition):
    return {("cell_rise", 0.01, 0.0005): delay, ("rise_transition", 0.01, 0.0005): transition}


def test_grid_points_and_cell_middles():
    points = grid_and_middles([0.01, 0.1, 1.5], [0.0005, 0.01])
    assert len(points) == 6 + 2
    assert (0.055, 0.00525) in points and (0.8, 0.00525) in points


def test_move_is_relative_to_the_finer_run():
    worst = largest_move(result(1, pair(0.202, 0.1)), result(2, pair(0.2, 0.1004)))
    assert worst["delay"][0] == pytest.approx(1.0)
    assert worst["transition"][0] == pytest.approx(0.4 / 100.4 * 100)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_move_is_taken_over_every_point(order):
    moves = [1.003, 1.001]
    coarse = {("cell_rise", 0.01, 0.0005): moves[order[0]], ("cell_rise", 0.1, 0.0005): moves[order[1]]}
    fine = {key: 1.0 for key in coarse}
    worst = largest_move(result(1, coarse), result(2, fine))
    assert worst["delay"][0] == pytest.approx(0.3)
    assert worst["delay"][1][2] == (0.01 if order == (0, 1) else 0.1)


@pytest.mark.parametrize("move, passes", [(0.4999, True), (0.5001, False)])
def test_rule_passes_up_to_half_a_percent(move, passes):
    coarse = result(1, pair(1.0 + move / 100, 1.0))
    rows, chosen = choose([coarse, result(2, pair(1.0, 1.0))])
    assert rows[0][2] is passes
    assert chosen == (1 if passes else None)


@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_coarsest_passing_rule_is_chosen(figure):
    def moved(percent):
        values = pair(1.0, 1.0)
        key = ("cell_rise" if figure == "delay" else "rise_transition", 0.01, 0.0005)
        values[key] = 1.0 + percent / 100
        return values

    runs = [result(1, moved(0.8 + 0.3)), result(2, moved(0.3)), result(4, pair(1.0, 1.0))]
    rows, chosen = choose(runs)
    assert [row[2] for row in rows] == [False, True]
    assert chosen == 2


def test_missing_point_fails():
    fine = result(2, {("cell_rise", 0.01, 0.0005): 1.0})
    with pytest.raises(StudyError, match="no"):
        largest_move(result(1, pair(1.0, 1.0)), fine)


def test_extra_point_in_the_finer_run_fails():
    fine = result(2, {**pair(1.0, 1.0), ("cell_fall", 0.01, 0.0005): 1.0})
    with pytest.raises(StudyError, match="other points"):
        largest_move(result(1, pair(1.0, 1.0)), fine)


def test_zero_reference_fails():
    with pytest.raises(StudyError, match="zero"):
        largest_move(result(1, pair(1.0, 1.0)), result(2, pair(0.0, 1.0)))


def test_no_rule_beside_its_halving_fails():
    with pytest.raises(StudyError, match="no rule"):
        choose([result(1, pair(1.0, 1.0)), result(4, pair(1.0, 1.0))])
