import math
from pathlib import Path

import numpy as np
import pytest

from ifaged import cells
from ifaged.char import constraints
from ifaged.char import job as jobs
from ifaged.char.constraints import ConstraintError, Searcher, judge, searches_for
from ifaged.char.grid import GridError

PS = 1e-12
VDD = 1.8
THRESHOLDS = {"output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0}


@pytest.fixture(scope="module")
def dfrtp():
    return cells.load("dfrtp_1")


def arc_of(description, pin, related, kind):
    return next(arc for arc in description["arc"]
                if (arc["pin"], arc["related_pin"], arc["timing_type"]) == (pin, related, kind))


def groups(found):
    return {(s.group(), s.expect, s.target) for s in found}


# side states, stored values and expected outputs
def test_setup_of_d_runs_both_stored_values(dfrtp):
    arc = arc_of(dfrtp, "D", "CLK", "setup_rising")
    rise = searches_for(dfrtp, arc, "rise_constraint")
    # stored 0 must rise to 1 in the pushout; stored 1 must not move
    assert groups(rise) == {("D rise_constraint [] stored=0", "edge", 1),
                            ("D rise_constraint [] stored=1", "quiet", 1)}
    fall = searches_for(dfrtp, arc, "fall_constraint")
    assert groups(fall) == {("D fall_constraint [] stored=1", "edge", 0),
                            ("D fall_constraint [] stored=0", "quiet", 0)}


def test_hold_of_d_keeps_the_old_value(dfrtp):
    arc = arc_of(dfrtp, "D", "CLK", "hold_rising")
    rise = searches_for(dfrtp, arc, "rise_constraint")
    # D was 0 before its rising edge, so the flop must capture 0
    assert groups(rise) == {("D rise_constraint [] stored=1", "edge", 0),
                            ("D rise_constraint [] stored=0", "quiet", 0)}


def test_every_search_starts_with_the_constrained_pin_before_its_edge(dfrtp):
    for arc in dfrtp["arc"]:
        if arc["timing_type"] not in constraints.KINDS:
            continue
        for table in ("rise_constraint", "fall_constraint"):
            try:
                found = searches_for(dfrtp, arc, table)
            except ConstraintError:
                continue
            for search in found:
                ready = search.steps[-1]
                assert ready[search.pin] == 1 - search.level, search.label()


def test_recovery_and_removal_need_data_that_would_change_the_state(dfrtp):
    recovery = searches_for(dfrtp, arc_of(dfrtp, "RESET_B", "CLK", "recovery_rising"),
                            "rise_constraint")
    removal = searches_for(dfrtp, arc_of(dfrtp, "RESET_B", "CLK", "removal_rising"),
                           "rise_constraint")
    assert groups(recovery) == {("RESET_B rise_constraint [D=1] stored=0", "edge", 1)}
    assert groups(removal) == {("RESET_B rise_constraint [D=1] stored=0", "quiet", 0)}
    for search in recovery + removal:
        assert search.steps[-1]["RESET_B"] == 0


def test_recovery_on_the_asserting_edge_is_refused(dfrtp):
    with pytest.raises(ConstraintError, match="asserts"):
        searches_for(dfrtp, arc_of(dfrtp, "RESET_B", "CLK", "recovery_rising"),
                     "fall_constraint")


def test_clock_pulses_capture_on_the_active_edge(dfrtp):
    arc = arc_of(dfrtp, "CLK", "CLK", "min_pulse_width")
    high = searches_for(dfrtp, arc, "rise_constraint")
    low = searches_for(dfrtp, arc, "fall_constraint")
    assert {s.capture for s in high} == {0} and {s.capture for s in low} == {1}
    # a low pulse waits with the clock high and the new data already applied
    for search in low:
        assert search.steps[-1]["CLK"] == 1
        assert search.steps[-1]["D"] == search.target
    assert {(s.stored, s.target) for s in high} == {(0, 1), (1, 0)}


def test_clear_pulse_runs_every_clock_level_and_data(dfrtp):
    arc = arc_of(dfrtp, "RESET_B", "RESET_B", "min_pulse_width")
    found = searches_for(dfrtp, arc, "fall_constraint")
    assert {tuple(sorted(s.side.items())) for s in found} == {
        (("CLK", c), ("D", d)) for c in (0, 1) for d in (0, 1)}
    assert {(s.stored, s.target, s.expect) for s in found} == {(1, 0, "edge")}
    with pytest.raises(ConstraintError, match="assert"):
        searches_for(dfrtp, arc, "rise_constraint")


def test_histories_are_side_states_of_their_own(dfrtp):
    found = searches_for(dfrtp, arc_of(dfrtp, "D", "CLK", "setup_rising"), "rise_constraint")
    stored_zero = {s.history for s in found if s.stored == 0}
    assert stored_zero == {"edge", "hold"} | {f"{way}_D{level}{pulse}" for way in ("clear", "dc")
                                             for level in (0, 1) for pulse in ("", "_pulsed")}
    assert len({s.label() for s in found}) == len(found)


def test_unknown_table_and_kind_fail(dfrtp):
    arc = arc_of(dfrtp, "D", "CLK", "setup_rising")
    with pytest.raises(ConstraintError):
        searches_for(dfrtp, arc, "cell_rise")
    with pytest.raises(ConstraintError):
        searches_for(dfrtp, dict(arc, timing_type="rising_edge"), "rise_constraint")
    with pytest.raises(ConstraintError):
        searches_for(dfrtp, dict(arc, related_pin="RESET_B"), "rise_constraint")


# the judge of one trial
def edge_wave(cross, rising=True, final=None):
    times = np.linspace(0.0, 2e-9, 2001)
    wave = np.where(times < cross, 0.0, VDD) if rising else np.where(times < cross, VDD, 0.0)
    wave = np.convolve(wave, np.ones(21) / 21, mode="same")
    wave[:20] = wave[20]
    wave[-20:] = VDD if rising else 0.0
    if final is not None:
        wave[-20:] = final
    return times, wave


@pytest.mark.parametrize("pushout, passes", [(1.099, True), (1.101, False)])
def test_edge_just_past_the_pushout_fails(pushout, passes):
    delay = 300 * PS
    times, wave = edge_wave(0.5e-9 + pushout * delay)
    assert judge(times, wave, VDD, "edge", 1, 0.5e-9, 0.2e-9, delay, 1.10, THRESHOLDS) is passes


def test_falling_edge_is_judged_on_its_own_sense():
    delay = 300 * PS
    times, wave = edge_wave(0.5e-9 + 1.05 * delay, rising=False)
    assert judge(times, wave, VDD, "edge", 0, 0.5e-9, 0.2e-9, delay, 1.10, THRESHOLDS)
    # the same wave read as a rising edge has none
    assert not judge(times, wave, VDD, "edge", 1, 0.5e-9, 0.2e-9, delay, 1.10, THRESHOLDS)


def test_edge_that_does_not_stay_fails():
    delay = 300 * PS
    times, wave = edge_wave(0.5e-9 + delay, final=0.85 * VDD)
    assert not judge(times, wave, VDD, "edge", 1, 0.5e-9, 0.2e-9, delay, 1.10, THRESHOLDS)


@pytest.mark.parametrize("peak, passes", [(0.099, True), (0.101, False)])
def test_excursion_just_past_its_share_fails(peak, passes):
    times = np.linspace(0.0, 2e-9, 2001)
    wave = np.zeros_like(times)
    wave[1200:1210] = peak * VDD
    assert judge(times, wave, VDD, "quiet", 0, 0.5e-9, 0.2e-9, None, 1.10,
                 THRESHOLDS) is passes
    # from the upper rail in the other sense
    assert judge(times, VDD - wave, VDD, "quiet", 1, 0.5e-9, 0.2e-9, None, 1.10,
                 THRESHOLDS) is passes


def test_excursion_before_the_window_is_not_judged():
    times = np.linspace(0.0, 2e-9, 2001)
    wave = np.zeros_like(times)
    wave[100:110] = VDD
    assert judge(times, wave, VDD, "quiet", 0, 0.5e-9, 0.2e-9, None, 1.10, THRESHOLDS)


def test_garbled_trial_fails():
    times = np.linspace(0.0, 2e-9, 11)
    with pytest.raises(ConstraintError):
        judge(times, np.zeros(10), VDD, "quiet", 0, 0.5e-9, 0.2e-9, None, 1.1, THRESHOLDS)
    with pytest.raises(ConstraintError):
        judge(times, np.zeros(11), VDD, "maybe", 0, 0.5e-9, 0.2e-9, None, 1.1, THRESHOLDS)
    with pytest.raises(ConstraintError):
        judge(times, np.zeros(11), VDD, "edge", 0, 0.5e-9, 0.2e-9, None, 1.1, THRESHOLDS)
    with pytest.raises(ConstraintError):
        judge(times, np.zeros(11), VDD, "quiet", 0, 0.5e-9, 3e-9, None, 1.1, THRESHOLDS)


# edges of a trial on a stand-in job
class Ramps:
    """the parts of a job that a trial's timeline reads"""

    starts = staticmethod(jobs.Job.starts)

    def __init__(self, description):
        self.description = description
        self.inputs = sorted(name for name, pin in description["pins"].items()
                             if pin["direction"] == "input")
        self.hold_factor = 1.0

    def full_ramp(self, slew):
        return slew / 0.6


def crossing(edge):
    start, _, ramp = edge
    return start + ramp / 2


EDGES = [(0.05, 0.4), (0.4, 0.05)]


@pytest.mark.parametrize("x, y", EDGES)
@pytest.mark.parametrize("value", [37 * PS, -25 * PS])
@pytest.mark.parametrize("pin, related, kind, sign", [
    ("D", "CLK", "setup_rising", -1), ("RESET_B", "CLK", "recovery_rising", -1),
    ("D", "CLK", "hold_rising", 1), ("RESET_B", "CLK", "removal_rising", 1)])
def test_constrained_edge_is_the_value_from_the_related_edge_at_the_origin(
        dfrtp, x, y, value, pin, related, kind, sign):
    job = Ramps(dfrtp)
    searcher = Searcher(job, arc_of(dfrtp, pin, related, kind))
    search = searches_for(dfrtp, searcher.arc, "rise_constraint")[0]
    _, changes, origin, _, _, _ = searcher.timeline(search, x, y, value, 0.6e-9)
    clock, data = changes[related][-1], changes[pin][-1]
    assert (clock[2], data[2]) == (job.full_ramp(x * 1e-9), job.full_ramp(y * 1e-9))
    assert crossing(clock) == pytest.approx(origin, abs=1e-18)
    assert crossing(data) == pytest.approx(origin + sign * value, abs=1e-18)


@pytest.mark.parametrize("x", [0.05, 0.4])
@pytest.mark.parametrize("pin, table", [("CLK", "rise_constraint"), ("CLK", "fall_constraint"),
                                        ("RESET_B", "fall_constraint")])
def test_pulse_is_its_width_from_one_crossing_to_the_other(dfrtp, x, pin, table):
    job = Ramps(dfrtp)
    searcher = Searcher(job, arc_of(dfrtp, pin, pin, "min_pulse_width"))
    value = 900 * PS
    for search in searches_for(dfrtp, searcher.arc, table):
        _, changes, origin, _, _, _ = searcher.timeline(search, x, 0.0, value, 0.6e-9)
        first, second = changes[pin][-2:]
        assert (first[1], second[1]) == (search.level, 1 - search.level)
        assert first[2] == second[2] == job.full_ramp(x * 1e-9)
        assert crossing(second) - crossing(first) == pytest.approx(value, abs=1e-18)
        assert origin == pytest.approx(crossing(second if search.capture else first), abs=1e-18)


# bisection on a stand-in trial
class Boundary(Searcher):
    """a searcher whose trials pass at or above a fixed boundary"""

    def __init__(self, boundary, kind="lead", limits=(-2e-9, 2e-9, 2e-9)):
        self.kind = kind
        self.boundary = boundary
        self.window = limits
        self.arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
        self.job = type("J", (), {"cell": "cell"})()
        self.seeds, self.wide = {}, False
        self.solved, self.references, self.misses = {}, {}, {}
        self.runs = {"fresh": [], "seeded": [], "wide": []}
        self.counts = {"bisections": 0, "trials": 0, "references": 0, "widenings": 0}
        self.tables = {}
        self.tried = []

    def limits(self, x, y):
        return self.window

    def ramps(self, x, y):
        return 0.1e-9, 0.1e-9

    def reference(self, search, x, y):
        return {}

    def passes(self, search, x, y, value, reference):
        self.tried.append(value)
        return value >= self.boundary


SEARCH = constraints.Search("rise_constraint", "lead", "D", "CLK", "Q", [{}], {}, 0, "edge", 1)


@pytest.mark.parametrize("boundary", [37.3 * PS, -112.6 * PS, 401.2 * PS])
def test_bisection_ends_within_the_resolution_above_the_boundary(boundary):
    searcher = Boundary(boundary)
    value, runs = searcher.bisect(SEARCH, 0.01, 0.01, 0.0, 16 * PS)
    assert boundary <= value <= boundary + constraints.RESOLUTION
    assert runs == len(set(searcher.tried)) + 1


def test_bracket_widens_both_ways():
    below = Boundary(-300 * PS)
    assert below.bisect(SEARCH, 0.01, 0.01, 0.0, 16 * PS)[0] >= -300 * PS
    assert below.counts["widenings"] > 0
    above = Boundary(300 * PS)
    assert above.bisect(SEARCH, 0.01, 0.01, 0.0, 16 * PS)[0] >= 300 * PS
    assert above.counts["widenings"] > 0


def test_bracket_that_never_passes_names_the_point():
    searcher = Boundary(5e-9)
    with pytest.raises(ConstraintError, match=r"cell CLK to D \(setup_rising\).*no passing"):
        searcher.bisect(SEARCH, 0.01, 0.02, 0.0, 16 * PS)


def test_bracket_that_always_passes_is_an_error_unless_at_a_pulse_floor():
    searcher = Boundary(-5e-9)
    with pytest.raises(ConstraintError, match="every trial passes"):
        searcher.bisect(SEARCH, 0.01, 0.01, 0.0, 16 * PS)
    near = Boundary(-5e-9, limits=(-0.2e-9, 2e-9, 2e-9))
    with pytest.raises(ConstraintError, match="window's end"):
        near.bisect(SEARCH, 0.01, 0.01, 0.0, 16 * PS)
    pulse = Boundary(-5e-9, kind="pulse", limits=(0.2e-9, 2e-9, 2e-9))
    pulse.arc = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}
    assert pulse.bisect(SEARCH, 0.1, 0.1, 0.3e-9, 0.5e-9)[0] == pytest.approx(0.2e-9)


def test_widenings_are_limited_by_count():
    searcher = Boundary(1.9e-9)
    with pytest.raises(ConstraintError, match=f"after {constraints.WIDENINGS} widenings"):
        searcher.bisect(SEARCH, 0.01, 0.01, 0.0, 0.1 * PS)


def test_aged_search_starts_from_fresh_plus_the_neighbours_change():
    searcher = Boundary(0.0)
    fresh = {(0.01, 0.01): 50 * PS, (0.5, 0.01): 80 * PS}
    searcher.seeds = {SEARCH.label(): fresh}
    searcher.solved = {SEARCH.label(): {(0.01, 0.01): 70 * PS}}
    searcher.boundary = 100.2 * PS
    searcher.solve(SEARCH, 0.5, 0.01)
    # seed 80 + 20 ps with a half bracket of the larger of 4 ps and half the change
    assert searcher.tried[:2] == [pytest.approx(110 * PS), pytest.approx(90 * PS)]
    assert searcher.runs["seeded"]


@pytest.mark.parametrize("change", [-60 * PS, 60 * PS])
def test_aged_bracket_is_half_a_large_change_in_either_sign(change):
    searcher = Boundary(0.0)
    searcher.seeds = {SEARCH.label(): {(0.01, 0.01): 50 * PS, (0.5, 0.01): 80 * PS}}
    searcher.solved = {SEARCH.label(): {(0.01, 0.01): 50 * PS + change}}
    searcher.boundary = 80 * PS + change
    value = searcher.solve(SEARCH, 0.5, 0.01)
    assert searcher.tried[0] == pytest.approx(80 * PS + change + abs(change) / 2)
    assert searcher.boundary <= value <= searcher.boundary + constraints.RESOLUTION


def test_fresh_search_starts_from_its_nearest_neighbour():
    searcher = Boundary(63.1 * PS)
    searcher.solved = {SEARCH.label(): {(0.01, 0.01): 60 * PS, (1.5, 1.5): 500 * PS}}
    searcher.solve(SEARCH, 0.02, 0.01)
    assert searcher.tried[0] == pytest.approx(60 * PS + constraints.FRESH_HALF)


def test_a_point_solved_before_runs_nothing():
    searcher = Boundary(0.0)
    searcher.solved = {SEARCH.label(): {(0.01, 0.01): 42 * PS}}
    assert searcher.solve(SEARCH, 0.01, 0.01) == 42 * PS
    assert searcher.tried == []
    assert searcher.tables["rise_constraint"]["reused"] == 1


# one-axis refinement
def test_line_splits_where_the_middle_misses_by_more_than_six_ps():
    def evaluate(x):
        return {"rise_constraint": 0.1 + 0.2 * x * x}
    refined = constraints.refine_line([0.01, 0.5, 1.5], evaluate)
    for (x, values) in refined.middles:
        guess = np.interp(x, refined.index_1, refined.tables["rise_constraint"])
        assert abs(guess - values["rise_constraint"]) <= constraints.SPLIT
    assert len(refined.index_1) > 3


@pytest.mark.parametrize("bend, splits", [(0.0059, False), (0.0061, True)])
def test_line_split_just_past_the_limit(bend, splits):
    def evaluate(x):
        return {"fall_constraint": 0.2 + (bend if x == 0.255 else 0.0) + 0.1 * x}
    refined = constraints.refine_line([0.01, 0.5], evaluate)
    assert (len(refined.index_1) > 2) is splits


@pytest.mark.parametrize("first, second", [(0.0135, 0.00675), (0.00675, 0.0135)])
def test_worst_run_of_a_line_stopped_at_its_rounds_is_the_greatest_middle(monkeypatch, first,
                                                                           second):
    monkeypatch.setattr(constraints, "LINE_ROUNDS", 0)
    middles = {0.5: first, 1.5: second}
    refined = constraints.refine_line([0.0, 1.0, 2.0], lambda x: {"rise_constraint":
                                                                   middles.get(x, 0.0)},
                                      strict=False)
    assert refined.summary["converged"] is False
    assert [x for x, _ in refined.off_grid] == [0.5, 1.5]
    assert constraints.worst_ps(refined, None, refined.off_grid) == 13.5


def test_line_that_never_agrees_fails():
    def evaluate(x):
        # a fixed scatter of 40 ps, no interpolation can follow it
        seed = int(round(x * 1e9))
        return {"rise_constraint": float(np.random.default_rng(seed).uniform(-0.02, 0.02))}
    with pytest.raises(GridError):
        constraints.refine_line([0.01, 1.5], evaluate)


def test_fresh_search_between_solved_points_starts_from_their_bilinear_value():
    searcher = Boundary(75.2 * PS)
    searcher.solved = {SEARCH.label(): {(0.01, 0.01): 60 * PS, (0.01, 1.5): 100 * PS,
                                        (1.5, 0.01): 80 * PS, (1.5, 1.5): 140 * PS}}
    # by hand at a quarter of each interval: 0.5625 * 60 + 0.1875 * 100 + 0.1875 * 80
    # + 0.0625 * 140 = 75.5 ps
    x, y = 0.01 + 0.25 * 1.49, 0.01 + 0.25 * 1.49
    searcher.solve(SEARCH, x, y)
    assert searcher.tried[0] == pytest.approx(75.5 * PS + constraints.FRESH_HALF / 2)
    assert Searcher.between({(0.01, 0.01): 1.0}, 0.5, 0.5) is None


def test_aged_search_without_a_fresh_value_here_is_not_seeded_from_a_far_corner():
    # the fresh job ran this history only at the index corners (ss_150C_1v60, D fall_constraint,
    # stored 0, edge history: 97.7 ps at 0.01 ns, 0.01 ns and 1475.7 ps at 0.01 ns, 5.0 ns)
    searcher = Boundary(150.2 * PS)
    searcher.seeds = {SEARCH.label(): {(0.01, 0.01): 97.7 * PS, (0.01, 5.0): 1475.7 * PS}}
    searcher.solved = {SEARCH.label(): {(0.01, 0.01): 99.0 * PS}}
    value = searcher.solve(SEARCH, 0.01, 0.32125)
    assert searcher.tried[0] == pytest.approx(99.0 * PS + constraints.FRESH_HALF)
    assert searcher.boundary <= value <= searcher.boundary + constraints.RESOLUTION
    assert not searcher.runs["seeded"]


# floating nets of the history record (review M7)
class Levels:
    """a searcher whose far trials give each net a level by history and corner"""

    def __init__(self, levels):
        self.levels = levels

    def reference(self, search, x, y):
        return {"levels": {net: by_history[search.history][(x, y)]
                           for net, by_history in self.levels.items()}}


def history_search(history):
    return constraints.Search("rise_constraint", "lag", "RESET_B", "CLK", "Q", [{}], {"D": 1}, 0,
                              "quiet", 0, history)


CORNERS = [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)]


def spread_levels(low, high, other=0.5):
    """two histories at low and high at the first corner and at other elsewhere"""
    return {"edge": {point: low if point == CORNERS[0] else other for point in CORNERS},
            "clear_D1": {point: high if point == CORNERS[0] else other for point in CORNERS}}


@pytest.mark.parametrize("share, listed", [(0.0199, False), (0.0201, True)])
def test_net_whose_level_differs_between_histories_past_the_share_is_floating(share, listed):
    searcher = Levels({"a_805_47": spread_levels(0.2, 0.2 + share * VDD)})
    members = [history_search("edge"), history_search("clear_D1")]
    found = constraints.floating_nets(searcher, members, CORNERS, VDD)
    assert ("a_805_47" in found) == listed
    if listed:
        assert found["a_805_47"]["edge"] == [0.2, 0.5]
        assert found["a_805_47"]["clear_D1"] == [pytest.approx(0.2 + share * VDD, abs=1e-4), 0.5]


@pytest.mark.parametrize("first, second", [(-0.14, 1.0), (1.0, -0.14)])
def test_floating_levels_span_every_history_in_either_order(first, second):
    searcher = Levels({"a_805_47": spread_levels(first, second)})
    members = [history_search("edge"), history_search("clear_D1")]
    found = constraints.floating_nets(searcher, members, CORNERS, VDD)["a_805_47"]
    assert min(low for low, _ in found.values()) == -0.14
    assert max(high for _, high in found.values()) == 1.0


def test_net_that_moves_with_the_corner_alone_is_driven():
    # a driven net may differ between corners, never between histories at one corner
    moving = {point: 0.1 * number for number, point in enumerate(CORNERS)}
    searcher = Levels({"q_n": {"edge": moving, "clear_D1": dict(moving)}})
    members = [history_search("edge"), history_search("clear_D1")]
    assert constraints.floating_nets(searcher, members, CORNERS, VDD) == {}


def test_far_trial_without_levels_fails():
    class Bare:
        def reference(self, search, x, y):
            return {"delay": 1e-10}
    with pytest.raises(ConstraintError, match="read no net levels"):
        constraints.floating_nets(Bare(), [history_search("edge")], CORNERS, VDD)


# seeds along a row or column
class Bracket(Boundary):
    """a searcher whose bisection gives a set value per point and keeps each bracket"""

    def __init__(self, answers, kind="lead"):
        super().__init__(0.0, kind)
        self.answers = answers
        self.brackets = []

    def bisect(self, search, x, y, low, high):
        self.brackets.append((low, high))
        return self.answers[(x, y)], 5


def bracket_ps(searcher):
    low, high = searcher.brackets[-1]
    return pytest.approx(((low + high) / 2 / PS, (high - low) / 2 / PS), abs=1e-9)


def test_seed_along_a_row_extrapolates_its_two_nearest_entries():
    searcher = Bracket({(0.5, 0.7): 92.0 * PS})
    # the row x = 0.5 ns: 60 ps at 0.1 ns and 70 ps at 0.3 ns give 90 ps at 0.7 ns; a far
    # entry of the row and the column's two stay out
    searcher.solved = {SEARCH.label(): {(0.5, 0.1): 60 * PS, (0.5, 0.3): 70 * PS,
                                        (0.5, 5.0): 900 * PS, (0.01, 0.7): 10 * PS,
                                        (0.3, 0.7): 20 * PS}}
    searcher.solve(SEARCH, 0.5, 0.7)
    assert bracket_ps(searcher) == (90.0, 16.0)
    assert searcher.misses[(SEARCH.label(), ("row", 0.5))] == pytest.approx(2.0 * PS)


def test_seed_along_a_column_where_the_row_has_one_entry():
    searcher = Bracket({(0.7, 0.5): 91.0 * PS})
    searcher.solved = {SEARCH.label(): {(0.1, 0.5): 60 * PS, (0.3, 0.5): 70 * PS,
                                        (0.7, 0.1): 500 * PS}}
    searcher.solve(SEARCH, 0.7, 0.5)
    assert bracket_ps(searcher) == (90.0, 16.0)
    assert list(searcher.misses) == [(SEARCH.label(), ("column", 0.5))]


def test_seed_between_two_entries_of_a_row_interpolates():
    searcher = Bracket({(0.5, 0.4): 75.0 * PS})
    searcher.solved = {SEARCH.label(): {(0.5, 0.1): 60 * PS, (0.5, 0.9): 100 * PS}}
    searcher.solve(SEARCH, 0.5, 0.4)
    # 60 + 40 * 0.3 / 0.8
    assert bracket_ps(searcher) == (75.0, 16.0)


def test_seed_of_a_pulse_width_line_extrapolates_along_the_line():
    searcher = Bracket({(0.7, 0.7): 90.0 * PS}, kind="pulse")
    searcher.solved = {SEARCH.label(): {(0.1, 0.1): 60 * PS, (0.3, 0.3): 70 * PS}}
    searcher.solve(SEARCH, 0.7, 0.7)
    assert bracket_ps(searcher) == (90.0, 16.0)


@pytest.mark.parametrize("miss, half", [(2.6, 4.0), (2.7, 4.05)])
def test_half_bracket_is_one_and_a_half_times_the_last_miss_of_the_line_or_four_ps(miss, half):
    searcher = Bracket({(0.5, 0.7): (90.0 + miss) * PS, (0.5, 0.9): 0.0, (0.2, 0.9): 0.0})
    searcher.solved = {SEARCH.label(): {(0.5, 0.1): 60 * PS, (0.5, 0.3): 70 * PS,
                                        (0.1, 0.9): 50 * PS, (0.3, 0.9): 60 * PS}}
    searcher.solve(SEARCH, 0.5, 0.7)
    assert bracket_ps(searcher) == (90.0, 16.0)
    # the two nearest of the row are now 0.7 ns and 0.3 ns: 90 + miss + (20 + miss) / 2
    searcher.solve(SEARCH, 0.5, 0.9)
    assert bracket_ps(searcher) == (100.0 + 1.5 * miss, half)
    # the column y = 0.9 ns has had no miss of its own
    searcher.solve(SEARCH, 0.2, 0.9)
    assert bracket_ps(searcher) == (55.0, 16.0)


def test_hint_of_another_history_goes_before_the_line():
    searcher = Bracket({(0.5, 0.7): 91.0 * PS})
    searcher.solved = {SEARCH.label(): {(0.5, 0.1): 60 * PS, (0.5, 0.3): 70 * PS}}
    searcher.solve(SEARCH, 0.5, 0.7, hint=95 * PS)
    assert bracket_ps(searcher) == (95.0, 4.0)
    assert searcher.misses == {}


def test_runs_of_each_seed_are_counted_per_table():
    searcher = Bracket({(0.5, 0.7): 91.0 * PS, (0.5, 0.9): 99.0 * PS, (0.9, 0.01): 1.0 * PS,
                        (0.2, 0.2): 65.0 * PS})
    searcher.solved = {SEARCH.label(): {(0.5, 0.1): 60 * PS, (0.5, 0.3): 70 * PS}}
    searcher.solve(SEARCH, 0.5, 0.7)
    searcher.solve(SEARCH, 0.5, 0.9)
    searcher.solve(SEARCH, 0.2, 0.2)
    fall = constraints.Search("fall_constraint", "lead", "D", "CLK", "Q", [{}], {}, 1, "edge",
                              0)
    searcher.solve(fall, 0.9, 0.01)
    rise = searcher.tables["rise_constraint"]
    assert (rise["line_searches"], rise["line_runs"]) == (2, 10)
    assert (rise["nearest_searches"], rise["nearest_runs"]) == (1, 5)
    assert (rise["fresh_searches"], rise["fresh_runs"]) == (3, 15)
    assert "line_runs" not in searcher.tables["fall_constraint"]
    assert searcher.tables["fall_constraint"]["wide_runs"] == 5


# pruning by the corners and the centre
POINTS = [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.5, 0.5)]


def values_ps(**found):
    return {label: [value * PS for value in found_] for label, found_ in found.items()}


def test_pruning_points_are_the_corners_and_the_centre():
    assert constraints.pruning_points([0.01, 0.5, 1.5], [0.01, 0.5, 1.5]) == POINTS
    assert constraints.pruning_points([0.01, 1.5], [0.01, 1.5]) == POINTS[:4]
    assert constraints.pruning_points([0.01, 0.0131, 0.5, 1.5], [0.01, 1.5]) == \
        POINTS[:4] + [(0.5, 1.5)]
    assert constraints.pruning_points([0.01, 0.5, 1.5], None) == [(0.01, None), (1.5, None),
                                                                  (0.5, None)]


def test_a_search_leading_at_the_centre_alone_is_kept():
    found = values_ps(a=[100, 100, 100, 100, 100], b=[90, 90, 90, 90, 101],
                      c=[99.6, 99.6, 99.6, 99.6, 99.6])
    assert constraints.keep_searches(found, POINTS) == ["a", "b"]


@pytest.mark.parametrize("lead, kept", [(0.45, ["a"]), (0.55, ["a", "d"])])
def test_a_search_just_past_the_resolution_at_one_point_is_kept(lead, kept):
    found = values_ps(a=[100, 100, 100, 100, 100], d=[90, 90, 100 + lead, 90, 90])
    assert constraints.keep_searches(found, POINTS) == kept


@pytest.mark.parametrize("found, kept", [
    # both cover every point: the greater sum goes
    ({"a": [100.2] * 5, "b": [100.0] * 5}, ["a"]),
    ({"a": [100.0] * 5, "b": [100.2] * 5}, ["b"]),
    # equal sums: the greater label
    ({"a": [100.0] * 5, "b": [100.0] * 5}, ["b"]),
    # c covers three points, a and b two each: c first, then the one left
    ({"a": [100, 100, 90, 90, 90], "b": [90, 90, 100, 100, 90],
      "c": [100, 90, 100, 90, 100]}, ["a", "b", "c"]),
    ({"a": [100, 100, 90, 90, 90], "b": [90, 99.7, 100, 100, 90],
      "c": [100, 90, 100, 90, 100]}, ["b", "c"])])
def test_kept_set_is_the_same_in_either_input_order(found, kept):
    forward = values_ps(**found)
    backward = dict(reversed(list(forward.items())))
    assert constraints.keep_searches(forward, POINTS) == kept
    assert constraints.keep_searches(backward, POINTS) == kept


@pytest.mark.parametrize("found", [
    {}, {"a": [100.0] * 4}, {"a": [100.0] * 4 + [None]}, {"a": [100.0] * 4 + [math.nan]},
    {"a": [100.0] * 4 + ["100"]}, {"a": [100.0] * 5, "b": None}, {"a": [100.0] * 4 + [True]}])
def test_a_missing_or_garbled_value_at_a_pruning_point_fails(found):
    with pytest.raises(ConstraintError):
        constraints.keep_searches(found, POINTS)


# a whole arc on a stand-in job
class ModelJob:
    """the parts of a job that an arc's search reads, with no simulator"""

    def __init__(self, description, index):
        self.description = description
        self.cell = description["cell"]
        self.corner = {"name": "nokit"}
        self.counts = {"transients": 0}
        self.vdd = VDD
        self.kit_path = Path("nokit.lib")
        self.indices = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                         "tables": {name: {"index_1": index, "index_2": index}
                                    for name in constraints.TABLES}}]

    def full_ramp(self, slew):
        return slew / 0.6

    def progress(self, label, done, total):
        pass


class Model(Searcher):
    """bisections on a least passing value per label and point, in ns"""
    least = None

    def reference(self, search, x, y):
        return {"levels": {"q_n": 0.0}}

    def passes(self, search, x, y, value, reference):
        return value >= Model.least(search.label(), x, y) * 1e-9


def setup_model(edge_centre):
    """the edge history of stored 0 leads the rise table everywhere, the hold history leads
    at the centre by edge_centre ns, every other search lies 20 ps lower"""
    def least(label, x, y):
        plane = 0.05 + 0.02 * x + 0.03 * y
        if label.endswith("stored=0 edge"):
            return plane
        if label.endswith("stored=0 hold") and (x, y) == (0.5, 0.5):
            return plane + edge_centre
        return plane - 0.020
    return least


# the bisections land anywhere within the resolution above their value, so the leads lie
# clear of it; keep_searches takes the limit itself
@pytest.mark.parametrize("lead, runs", [(0.0, ["edge"]), (0.002, ["edge", "hold"])])
def test_an_arc_keeps_a_history_leading_at_the_centre_and_runs_only_its_kept_ones(
        dfrtp, monkeypatch, lead, runs):
    monkeypatch.setattr(constraints, "Searcher", Model)
    monkeypatch.setattr(Model, "least", staticmethod(setup_model(lead)))
    job = ModelJob(dfrtp, [0.01, 0.5, 1.5])
    found = constraints.arc_tables(job, arc_of(dfrtp, "D", "CLK", "setup_rising"))
    record = found["histories"]
    zero, one = "D rise_constraint [] stored=0", "D rise_constraint [] stored=1"
    assert record[zero]["runs"] == runs and record[one]["runs"] == []
    assert set(record[zero]["values_ps"]) == {search.history for search in
                                              searches_for(dfrtp, arc_of(dfrtp, "D", "CLK",
                                                                         "setup_rising"),
                                                           "rise_constraint")
                                              if search.stored == 0}
    assert record[zero]["values_ps"]["edge"][4] == pytest.approx(75.0, abs=0.5)
    # every search at the five points, the kept ones at every entry besides
    points = {}
    for label, x, y, _ in found["solved"]:
        points.setdefault(label, set()).add((x, y))
    for label, solved in points.items():
        if not label.startswith("D rise_constraint"):
            continue
        kept = label.startswith(zero) and label.rsplit(" ", 1)[1] in runs
        assert (set(POINTS) < solved) if kept else (solved == set(POINTS)), label
    table = found["search"]["tables"]["rise_constraint"]
    assert table["line_searches"] > 0 and table["line_runs"] > 0
    assert table["fresh_runs"] == sum(table.get(f"{seed}_runs", 0)
                                      for seed in ("hint", "line", "cell", "nearest"))
    assert table["states"] == len(runs)
