
import pytest


from ifaged.char import shared

CELL = "sky130_fd_sc_hd__dfrtp_1"
ARC = "CLK to Q (rising_edge)"


def plane(x, y):
    return 0.1 + 0.3 * x + 2.0 * y


GROUP = "CLK->Q rise [D=1]"


def result(index_1, index_2, delay=plane, middle=None, runs=("hold",)):
    """one arc whose cell_rise is delay on the grid and middle (else delay) at each middle"""
    middle = middle or delay
    middles = [[(a + b) / 2, (c + d) / 2, {"cell_rise": middle((a + b) / 2, (c + d) / 2)}]
               for a, b in zip(index_1, index_1[1:]) for c, d in zip(index_2, index_2[1:])]
    return {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                      "index_1": index_1, "index_2": index_2,
                      "tables": {"cell_rise": [[delay(x, y) for y in index_2] for x in index_1]},
                      "middles": middles,
                      "histories": {GROUP: {"spread_ps": 0.05, "slowest": runs[0],
                                            "runs": list(runs)}}}],
            "points": [[f"{GROUP} {runs[0]}", x * 1e-9, y * 1e-12, delay(x, y) * 1e-9, 1e-10, 6e-10]
                       for x in index_1 for y in index_2]}


# delay delta split (review C3): the fresh plane is exact; the aged one adds a delta whose
# middle sits off the bilinear guess by a set share of its bound
XS, YS = [0.0, 1.0, 3.0], [0.0, 0.1]


def aged_pair(delta_ns, off_share, at=(0.5, 0.05)):
    """aged tables whose delta is delta_ns everywhere on the grid, and at one middle
    delta_ns plus off_share of the margin times the bound"""
    # the bound is taken on the direct delta, offset included: a fixed point
    offset = 0.0
    for _ in range(60):
        offset = off_share * shared.DELTA_MARGIN * shared.delta_bound(delta_ns + offset)

    def middle(x, y):
        return plane(x, y) + delta_ns + (offset if (x, y) == at else 0.0)

    fresh = result(XS, YS)
    aged = result(XS, YS, lambda x, y: plane(x, y) + delta_ns, middle)
    return fresh, aged


@pytest.mark.parametrize("delta_ns", [0.040, 0.0012])
@pytest.mark.parametrize("sign", [1, -1])
def test_delta_just_inside_and_just_past_the_margin(delta_ns, sign):
    # 40 ps: the 20% bound holds; 1.2 ps: the 1 ps bound holds
    assert shared.delta_misses(*aged_pair(delta_ns, sign * 0.98)) == {}
    found = shared.delta_misses(*aged_pair(delta_ns, sign * 1.02))
    assert [(m["index_1"], m["index_2"]) for m in found[ARC]] == [(0.5, 0.05)]


@pytest.mark.parametrize("small_first", [True, False])
def test_bound_is_the_greater_of_percent_and_picoseconds(small_first):
    # 2 ps: 20% is 0.4 ps, so 1 ps holds; 10 ps: 20% is 2 ps, so 2 ps holds
    values = [0.002, 0.010] if small_first else [0.010, 0.002]
    assert [shared.delta_bound(v) for v in values] == \
        [max(0.2 * v, 0.001) for v in values]
    assert shared.delta_bound(0.002) == 0.001
    assert shared.delta_bound(0.010) == pytest.approx(0.002)
    assert shared.delta_bound(-0.010) == pytest.approx(0.002)


def test_miss_in_the_last_interval_of_both_axes_is_found():
    found = shared.delta_misses(*aged_pair(0.040, 1.05, at=(2.0, 0.05)))
    assert [(m["index_1"], m["index_2"]) for m in found[ARC]] == [(2.0, 0.05)]


def test_split_adds_the_middle_on_both_axes():
    misses = shared.delta_misses(*aged_pair(0.040, 1.5))
    assert shared.split({ARC: (XS, YS)}, misses) == {ARC: ([0.0, 0.5, 1.0, 3.0],
                                                           [0.0, 0.05, 0.1])}


def test_split_past_the_point_limit_fails_naming_the_arc(monkeypatch):
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 3)
    misses = shared.delta_misses(*aged_pair(0.040, 1.5))
    with pytest.raises(shared.SharedError, match="CLK to Q .* past 3"):
        shared.split({ARC: (XS, YS)}, misses)


def test_missing_middles_fail():
    fresh, aged = aged_pair(0.040, 0.0)
    del aged["arcs"][0]["middles"]
    with pytest.raises(shared.SharedError, match="aged: CLK to Q .* no middles"):
        shared.delta_misses(fresh, aged)


def test_garbled_middle_fails():
    fresh, aged = aged_pair(0.040, 0.0)
    fresh["arcs"][0]["middles"][0] = [0.5, {"cell_rise": 1.0}]
    with pytest.raises(shared.SharedError, match="garbled middle"):
        shared.delta_misses(fresh, aged)


def test_middles_off_the_index_fail():
    fresh, aged = aged_pair(0.040, 0.0)
    aged["arcs"][0]["middles"][0][0] = 0.6
    with pytest.raises(shared.SharedError, match="middles are not those of its index"):
        shared.delta_misses(fresh, aged)


def test_delay_table_in_one_job_only_fails():
    fresh, aged = aged_pair(0.040, 0.0)
    aged["arcs"][0]["tables"]["cell_fall"] = aged["arcs"][0]["tables"]["cell_rise"]
    with pytest.raises(shared.SharedError, match="cell_fall in one job only"):
        shared.delta_misses(fresh, aged)


def test_split_leaves_an_arc_without_misses_alone(monkeypatch):
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 4)
    misses = shared.delta_misses(*aged_pair(0.040, 1.5))
    other = "RESET_B to Q (clear)"
    common = {ARC: (XS, YS), other: ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.1])}
    out = shared.split(common, misses)
    assert out[other] == common[other]
    assert out[ARC] == ([0.0, 0.5, 1.0, 3.0], [0.0, 0.05, 0.1])


# split across the axis where the slowest side state changes

RESET_ARC = "RESET_B to Q (clear)"


def side_state_points(slower, xs=(0.01, 0.02), ys=(0.04, 0.08)):
    """points of two clear plans (CLK low and high, two histories each); slower(x, y) names
    the group that is slower at each grid point"""
    points = []
    for x in xs:
        for y in ys:
            for clock in (0, 1):
                group = f"RESET_B->Q fall [CLK={clock} D=0]"
                base = 0.6e-9 + (1e-12 if clock == slower(x, y) else 0.0)
                for history, extra in (("edge", 0.0), ("hold", 2e-14)):
                    points.append([f"{group} {history}", x * 1e-9, y * 1e-12, base + extra,
                                   1e-10, 1e-9])
    return {"corner": "case", "points": points}


@pytest.mark.parametrize("slower, axes", [
    (lambda x, y: 0 if y < 0.06 else 1, (False, True)),
    (lambda x, y: 0 if x < 0.015 else 1, (True, False)),
    (lambda x, y: 0, (True, True)),
    (lambda x, y: 0 if (x < 0.015) == (y < 0.06) else 1, (True, True)),
])
def test_kink_axes_follow_the_change_of_the_slowest_side_state(slower, axes):
    fresh = shared.group_delays(side_state_points(lambda x, y: 0))
    aged = shared.group_delays(side_state_points(slower))
    for order in ((fresh, aged), (aged, fresh)):
        assert shared.kink_axes(list(order), RESET_ARC, "cell_fall", [0.01, 0.02],
                                [0.04, 0.08], 0.015, 0.06) == axes


@pytest.mark.parametrize("lead, change", [(0.099e-12, False), (0.101e-12, True)])
def test_a_side_state_must_lead_by_more_than_a_tie_to_take_over(lead, change):
    first = {"CLK=0": 1e-9 + lead, "CLK=1": 1e-9}
    second = {"CLK=0": 1e-9, "CLK=1": 1e-9 + lead}
    assert shared.takes_over(first, second) == change
    assert shared.takes_over(second, first) == change
    assert not shared.takes_over(first, first)


def test_a_history_that_is_slower_is_no_change_of_side_state():
    found = shared.group_delays(side_state_points(lambda x, y: 0))
    assert {max(groups, key=groups.get) for groups in found.values()} == \
        {"RESET_B->Q fall [CLK=0 D=0]"}
    # the group takes its slower history
    assert all(groups["RESET_B->Q fall [CLK=0 D=0]"] == pytest.approx(0.60102e-9)
               for groups in found.values())


def test_kink_axes_without_the_corner_points_split_both():
    found = shared.group_delays(side_state_points(lambda x, y: 0, xs=(0.01,)))
    assert shared.kink_axes([found], RESET_ARC, "cell_fall", [0.01, 0.02], [0.04, 0.08],
                            0.015, 0.06) == (True, True)


def test_garbled_points_fail():
    with pytest.raises(shared.SharedError, match="garbled points"):
        shared.group_delays({"corner": "case", "points": [["RESET_B->Q fall", 1e-11]]})


def test_split_adds_only_the_load_where_the_side_state_changes_across_load():
    results = [side_state_points(lambda x, y: 0), side_state_points(lambda x, y: 0 if y < 0.06
                                                                     else 1)]
    misses = {RESET_ARC: [{"table": "cell_fall", "index_1": 0.015, "index_2": 0.06,
                           "interpolated": 0.005, "direct": 0.006}]}
    common = {RESET_ARC: ([0.01, 0.02], [0.04, 0.08])}
    assert shared.split(common, misses, results) == {RESET_ARC: ([0.01, 0.02],
                                                                 [0.04, 0.06, 0.08])}
    assert shared.split(common, misses) == {RESET_ARC: ([0.01, 0.015, 0.02],
                                                        [0.04, 0.06, 0.08])}


def crossing_points(cross_fresh, cross_aged):
    """CLK low slower below the crossing load and CLK high above it, by 10 ps per 0.01 pF"""
    results = []
    for cross in (cross_fresh, cross_aged):
        points = []
        for x in (0.01, 0.02):
            for y in (0.04, 0.08):
                for clock in (0, 1):
                    lead = (cross - y) * 1e-9 if clock == 0 else (y - cross) * 1e-9
                    points.append([f"RESET_B->Q fall [CLK={clock} D=0] edge", x * 1e-9,
                                   y * 1e-12, 0.6e-9 + lead / 2, 1e-10, 1e-9])
        results.append({"corner": "case", "points": points})
    return results


def test_a_split_across_load_goes_where_each_job_changes_side_state():
    results = crossing_points(0.055, 0.065)
    delays = [shared.group_delays(result) for result in results]
    found = shared.crossings(delays, RESET_ARC, "cell_fall", [0.01, 0.02], [0.04, 0.08],
                             0.015, 0.06, True)
    assert found == pytest.approx([0.055, 0.065])
    misses = {RESET_ARC: [{"table": "cell_fall", "index_1": 0.015, "index_2": 0.06,
                           "interpolated": 0.005, "direct": 0.006}]}
    common = {RESET_ARC: ([0.01, 0.02], [0.04, 0.08])}
    assert shared.split(common, misses, results)[RESET_ARC][1] == \
        pytest.approx([0.04, 0.055, 0.065, 0.08])


def test_crossings_close_together_are_one_split():
    delays = [shared.group_delays(result) for result in crossing_points(0.060, 0.0615)]
    found = shared.crossings(delays, RESET_ARC, "cell_fall", [0.01, 0.02], [0.04, 0.08],
                             0.015, 0.06, True)
    assert found == pytest.approx([0.06075])


@pytest.mark.parametrize("root, kept", [(0.0609, False), (0.0611, True), (0.0591, False),
                                        (0.0589, True)])
def test_a_root_next_to_a_placed_point_is_not_placed_again(root, kept):
    # 5% of the interval 0.06 to 0.08, or 0.04 to 0.06, is 0.001 pF
    assert (shared.merge_new({0.04, 0.06, 0.08}, [root]) == [root]) == kept




# transition deltas

@pytest.mark.parametrize("off_share, missed", [(0.95, False), (1.05, True)])
def test_a_transition_delta_is_judged_as_a_delay_delta_is(off_share, missed):
    fresh, aged = aged_pair(0.040, 0.0)
    other = aged_pair(0.040, off_share)[1]
    for found, source in ((fresh, fresh), (aged, other)):
        arc = found["arcs"][0]
        arc["tables"]["fall_transition"] = source["arcs"][0]["tables"]["cell_rise"]
        for entry, wanted in zip(arc["middles"], source["arcs"][0]["middles"]):
            entry[2]["fall_transition"] = wanted[2]["cell_rise"]
    misses = shared.delta_misses(fresh, aged)
    assert [miss["table"] for miss in misses.get(ARC, [])] == (["fall_transition"] if missed
                                                               else [])


def test_group_transitions_are_read_from_their_own_column():
    points = {"corner": "case", "points": [["CLK->Q rise [D=1] edge", 1e-10, 1e-14, 2e-10, 5e-11,
                                            1e-9],
                                           ["CLK->Q rise [D=1] hold", 1e-10, 1e-14, 1e-10, 7e-11,
                                            1e-9]]}
    point = (0.1, 0.01)
    assert shared.group_delays(points)[("CLK->Q", "rise", point)] == {"CLK->Q rise [D=1]": 2e-10}
    assert shared.group_delays(points, "transition")[("CLK->Q", "rise", point)] == \
        {"CLK->Q rise [D=1]": 7e-11}


@pytest.mark.parametrize("runs, wanted", [
    ({"CLK->Q rise [D=1]": ["hold"]}, 1e-10),
    ({"CLK->Q rise [D=1]": ["edge"]}, 2e-10),
    ({"CLK->Q rise [D=1]": ["edge", "hold"]}, 2e-10),
])
def test_groups_take_only_the_histories_that_every_entry_runs(runs, wanted):
    points = {"corner": "case",
              "arcs": [{"histories": {group: {"runs": kept} for group, kept in runs.items()}}],
              "points": [["CLK->Q rise [D=1] edge", 1e-10, 1e-14, 2e-10, 5e-11, 1e-9],
                         ["CLK->Q rise [D=1] hold", 1e-10, 1e-14, 1e-10, 7e-11, 1e-9]]}
    assert shared.group_delays(points)[("CLK->Q", "rise", (0.1, 0.01))] == \
        {"CLK->Q rise [D=1]": wanted}


def test_a_pruned_side_state_has_no_delay_off_its_probe_points():
    points = {"corner": "case",
              "arcs": [{"histories": {"RESET_B->Q fall [CLK=0 D=0]": {"runs": []},
                                      "RESET_B->Q fall [CLK=1 D=0]": {"runs": ["hold"]}}}],
              "points": [["RESET_B->Q fall [CLK=0 D=0] hold", 1e-10, 1e-14, 3e-10, 5e-11, 1e-9],
                         ["RESET_B->Q fall [CLK=1 D=0] hold", 1e-10, 1e-14, 1e-10, 7e-11, 1e-9]]}
    assert shared.group_delays(points)[("RESET_B->Q", "fall", (0.1, 0.01))] == \
        {"RESET_B->Q fall [CLK=1 D=0]": 1e-10}
