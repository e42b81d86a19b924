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


# aged-minus-fresh delay under each tightened setting (review P4)

from ifaged.char import study as studies  # noqa: E402

ARC = "CLK to Q (rising_edge)"


def variant_runs(delta_ns, moves, reltol=1e-4, trtol=0.15, chgtol=1e-16, points=1000):
    """fresh at 2 ns, aged at 2 ns plus the delta, each variant's aged run moved by its move"""
    runs = []
    for variant in studies.VARIANTS:
        move = moves.get(variant, 0.0)
        for corner, value in (("fresh", 2.0), ("aged", 2.0 + delta_ns + move)):
            runs.append({"variant": variant, "reltol": reltol, "trtol": trtol, "chgtol": chgtol,
                         "corner": corner, "transients": 7, "time_points": points,
                         "values": {ARC: {"cell_rise": value, "point": [5.0, 0.375376]}}})
    return runs


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("variant", ["step halved", "reltol / 10", "hold doubled"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_tightening_passes_up_to_a_tenth_of_the_bound(share, passes, variant, sign):
    # a 40 ps delta has a bound of 8 ps, a tenth of it 0.8 ps
    rows = studies.delta_moves(variant_runs(0.040, {variant: sign * share * 0.008}),
                               "fresh", "aged")
    assert len(rows) == 1 and rows[0]["passed"] == passes
    assert rows[0]["bound"] == pytest.approx(0.008)


def test_a_small_delta_is_held_to_a_tenth_of_a_picosecond():
    rows = studies.delta_moves(variant_runs(0.002, {"step halved": 0.000099}), "fresh", "aged")
    assert rows[0]["passed"]
    rows = studies.delta_moves(variant_runs(0.002, {"step halved": 0.000101}), "fresh", "aged")
    assert not rows[0]["passed"]


def candidate_runs(moves, points=None):
    """runs of every candidate, each with its step halved move and its time points"""
    points = points or [1000] * len(studies.CANDIDATES)
    return [run for candidate, move, count in zip(studies.CANDIDATES, moves, points)
            for run in variant_runs(0.040, {"step halved": move}, *candidate, points=count)]


def test_candidates_are_distinct_and_hold_the_settings_before_the_study():
    assert len(set(studies.CANDIDATES)) == len(studies.CANDIDATES)
    assert (1e-4, 0.15, 1e-16) in studies.CANDIDATES and (1e-4, 0.15, 1e-14) in studies.CANDIDATES


@pytest.mark.parametrize("cheap", range(5))
def test_the_passing_candidate_with_the_fewest_time_points_is_chosen(cheap):
    # every candidate passes; the cheap one takes 10 fewer points than the rest
    points = [5000] * 5
    points[cheap] = 4990
    runs = candidate_runs([0.0005] * 5, points)
    by_candidate, found = studies.choose_tolerance(runs, "fresh", "aged")
    assert found == studies.CANDIDATES[cheap]
    text, failed = studies.render_deltas(by_candidate, found, runs, "fresh", "aged",
                                         "sky130_fd_sc_hd__dfrtp_1")
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL
    assert ("DELTA_RELTOL" in failed) == (found != (DELTA_RELTOL, DELTA_TRTOL, DELTA_CHGTOL))
    assert "| {:g} | {:g} | {:g} |".format(*found) in text
    assert "| 9980 |" in text


@pytest.mark.parametrize("order", [(1000, 2000), (2000, 1000)])
def test_a_cheaper_candidate_that_fails_is_not_chosen(order):
    # the first two candidates in either cost order, the first failing a tightening
    points = list(order) + [3000] * 3
    runs = candidate_runs([0.0009, 0.0005, 0.0005, 0.0005, 0.0005], points)
    assert studies.choose_tolerance(runs, "fresh", "aged")[1] == studies.CANDIDATES[1]


def test_a_tie_takes_the_earlier_candidate():
    runs = candidate_runs([0.0009, 0.0005, 0.0005, 0.0005, 0.0005])
    assert studies.choose_tolerance(runs, "fresh", "aged")[1] == studies.CANDIDATES[1]


def test_a_run_without_its_time_points_fails():
    runs = candidate_runs([0.0005] * 5)
    del runs[0]["time_points"]
    with pytest.raises(StudyError, match="time points"):
        studies.choose_tolerance(runs, "fresh", "aged")


def test_no_passing_tolerance_fails():
    runs = [run for candidate in studies.CANDIDATES
            for run in variant_runs(0.040, {"hold doubled": 0.001}, *candidate)]
    by_candidate, found = studies.choose_tolerance(runs, "fresh", "aged")
    assert found is None
    assert studies.render_deltas(by_candidate, found, runs, "fresh", "aged", "c")[1] == \
        ["no candidate"]


def test_a_missing_candidate_fails():
    with pytest.raises(StudyError, match="no runs at reltol 0.001, trtol 0.15, chgtol 1e-16"):
        studies.choose_tolerance(variant_runs(0.040, {}), "fresh", "aged")
    runs = candidate_runs([0.0005] * 5)
    other = [run for run in runs if run["chgtol"] != 1e-14]
    with pytest.raises(StudyError, match="no runs at reltol 0.0001, trtol 0.15, chgtol 1e-14"):
        studies.choose_tolerance(other, "fresh", "aged")


def test_a_missing_variant_run_fails():
    runs = [run for run in variant_runs(0.040, {}) if run["variant"] != "hold doubled"]
    with pytest.raises(StudyError, match="no hold doubled run"):
        studies.delta_moves(runs, "fresh", "aged")


def test_a_variant_without_the_table_fails():
    runs = variant_runs(0.040, {})
    runs[-1]["values"][ARC].pop("cell_rise")
    with pytest.raises(StudyError, match="have no CLK to Q .* cell_rise"):
        studies.delta_moves(runs, "fresh", "aged")
