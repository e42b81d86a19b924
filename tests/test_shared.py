import json

import pytest

from ifaged import cli, corners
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


@pytest.mark.parametrize("swap", [False, True])
def test_union_of_two_indices_in_either_order(swap):
    first = shared.indices(result([0.01, 0.5, 1.5], [0.001, 0.1]))
    second = shared.indices(result([0.01, 0.25, 1.5], [0.001, 0.05, 0.1]))
    if swap:
        first, second = second, first
    assert shared.union(first, second) == {ARC: ([0.01, 0.25, 0.5, 1.5], [0.001, 0.05, 0.1])}


def test_union_of_different_arcs_fails():
    other = {"arcs": [dict(result([0, 1], [0, 1])["arcs"][0], related_pin="RESET_B",
                           timing_type="clear")]}
    with pytest.raises(shared.SharedError, match="arcs differ"):
        shared.union(shared.indices(result([0, 1], [0, 1])), shared.indices(other))


class FakeJobs:
    """jobs that refine to a set grid per corner and round, writing their tables"""

    def __init__(self, tmp_path, grids, delays=None, runs=None):
        self.tmp_path, self.grids, self.starts = tmp_path, grids, []
        self.delays = delays or {}
        self.runs, self.histories, self.payloads = runs or {}, [], []

    def __call__(self, payloads, jobs, seeded=None):
        self.starts.append([p["start_index"] for p in payloads])
        self.histories.append([p["histories"] for p in payloads])
        self.payloads.append(payloads)
        round_number = len(self.starts) - 1
        for payload in payloads:
            corner = payload["corner"]["name"]
            xs, ys = self.grids[corner][min(round_number, len(self.grids[corner]) - 1)]
            start = (payload["start_index"] or {}).get(ARC, ([], []))
            xs, ys = sorted(set(xs) | set(start[0])), sorted(set(ys) | set(start[1]))
            path = self.tmp_path / "build" / "tables" / corner / f"{CELL}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            delay, middle = self.delays.get(corner, (plane, None))
            forced = (payload["histories"] or {}).get(ARC, {}).get(GROUP)
            runs = forced or self.runs.get(corner, ("hold",))
            path.write_text(json.dumps(result(xs, ys, delay, middle, runs)))
        return []


def characterise(tmp_path, monkeypatch, grids, delays=None, runs=None):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    fake = FakeJobs(tmp_path, grids, delays, runs)
    monkeypatch.setattr(cli, "_run", fake)
    cli.main(["characterise", "--corner", "ss_150C_1v60", "--shared", "ss_150C_1v60__auto15y",
              "--corners", str(corners.CORNERS_TOML), CELL])
    return fake


def test_indices_that_differ_rerun_both_on_their_union(tmp_path, monkeypatch):
    grids = {"ss_150C_1v60": [([0.01, 1.5], [0.001, 0.1])],
             "ss_150C_1v60__auto15y": [([0.01, 0.7, 1.5], [0.001, 0.1])]}
    fake = characterise(tmp_path, monkeypatch, grids)
    assert fake.starts[0] == [None, None]
    assert fake.starts[1] == [{ARC: ([0.01, 0.7, 1.5], [0.001, 0.1])}] * 2
    for corner, other in (("ss_150C_1v60", "ss_150C_1v60__auto15y"),
                          ("ss_150C_1v60__auto15y", "ss_150C_1v60")):
        written = json.loads((tmp_path / "build" / "tables" / corner / f"{CELL}.json").read_text())
        assert written["arcs"][0]["index_1"] == [0.01, 0.7, 1.5]
        assert written["shared_index"] == {"with": other, "rounds": 2, "delta_splits": 0,
                                           "within_bound": []}


@pytest.mark.parametrize("swap", [False, True])
def test_histories_that_differ_rerun_both_on_those_of_both(tmp_path, monkeypatch, swap):
    grids = {corner: [([0.01, 1.5], [0.001, 0.1])]
             for corner in ("ss_150C_1v60", "ss_150C_1v60__auto15y")}
    runs = {"ss_150C_1v60": ("hold",), "ss_150C_1v60__auto15y": ("dc", "edge")}
    if swap:
        runs = dict(zip(runs, reversed(list(runs.values()))))
    fake = characterise(tmp_path, monkeypatch, grids, runs=runs)
    assert fake.histories[0] == [None, None]
    assert fake.histories[1] == [{ARC: {GROUP: ["dc", "edge", "hold"]}}] * 2
    assert len(fake.histories) == 2


def test_later_rounds_get_the_points_of_the_last_one_at_the_pair_tolerance(tmp_path,
                                                                         monkeypatch):
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL
    grids = {"ss_150C_1v60": [([0.01, 1.5], [0.001, 0.1])],
             "ss_150C_1v60__auto15y": [([0.01, 0.7, 1.5], [0.001, 0.1])]}
    fake = characterise(tmp_path, monkeypatch, grids)
    first, second = fake.payloads
    assert all("known" not in payload for payload in first)
    assert all(payload["reltol"] == DELTA_RELTOL for payload in first + second)
    assert all(payload["trtol"] == DELTA_TRTOL for payload in first + second)
    assert all(payload["chgtol"] == DELTA_CHGTOL for payload in first + second)
    for payload in second:
        kept = tmp_path / "build" / "runs" / payload["corner"]["name"] / CELL / "delays_round1.json"
        assert payload["known"] == str(kept.resolve()) and kept.is_file()


def test_agreed_histories_keep_a_shared_choice():
    same = {ARC: {GROUP: ["hold"]}}
    assert shared.agreed_histories(same, same) == same


@pytest.mark.parametrize("edit", ["drop", "garble"])
def test_result_without_its_history_record_fails(edit):
    found = result([0.01, 1.5], [0.001, 0.1])
    if edit == "drop":
        del found["arcs"][0]["histories"]
    else:
        found["arcs"][0]["histories"][GROUP] = "hold"
    with pytest.raises(shared.SharedError, match="no record of set-up histories"):
        shared.histories(found)


def test_groups_that_differ_fail():
    with pytest.raises(shared.SharedError, match="groups of plans differ"):
        shared.agreed_histories({ARC: {GROUP: ["hold"]}}, {ARC: {"other": ["hold"]}})


def test_indices_that_keep_moving_fail_by_count(tmp_path, monkeypatch):
    grids = {"ss_150C_1v60": [([0.01, 1.4 - k * 0.1], [0.001, 0.1]) for k in range(6)],
             "ss_150C_1v60__auto15y": [([0.01, 1.5], [0.001, 0.1])]}
    with pytest.raises(SystemExit, match="no shared index .* after 6 rounds"):
        characterise(tmp_path, monkeypatch, grids)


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


def test_delta_miss_splits_and_reruns_both_jobs(tmp_path, monkeypatch):
    # the aged middle at (0.75, 0.05) sits 12 ps off a 40 ps delta until that interval is split
    def aged_middle(x, y):
        return plane(x, y) + 0.040 + (0.012 if (x, y) == (0.75, 0.05) else 0.0)

    grids = {"ss_150C_1v60": [([0.0, 1.5], [0.0, 0.1])],
             "ss_150C_1v60__auto15y": [([0.0, 1.5], [0.0, 0.1])]}
    delays = {"ss_150C_1v60__auto15y": (lambda x, y: plane(x, y) + 0.040, aged_middle)}
    fake = characterise(tmp_path, monkeypatch, grids, delays)
    assert fake.starts[1] == [{ARC: ([0.0, 0.75, 1.5], [0.0, 0.05, 0.1])}] * 2
    written = json.loads((tmp_path / "build" / "tables" / "ss_150C_1v60" / f"{CELL}.json")
                         .read_text())
    assert written["shared_index"]["delta_splits"] == 1
    assert written["shared_index"]["rounds"] == 2


def test_union_past_the_point_limit_fails_naming_the_arc(monkeypatch):
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 3)
    first = shared.indices(result([0.0, 1.0, 3.0], [0.0, 0.1]))
    second = shared.indices(result([0.0, 2.0, 3.0], [0.0, 0.1]))
    with pytest.raises(shared.SharedError, match="CLK to Q .* 4 by 2 points, past 3"):
        shared.union(first, second)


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


@pytest.mark.parametrize("share, stops", [(0.9, True), (1.1, False)])
def test_a_split_past_the_point_limit_stops_only_within_the_bound(tmp_path, monkeypatch, share,
                                                                  stops):
    # a 40 ps delta whose middle at (0.75, 0.05) stays off by a share of the bound taken on
    # the direct delta there, 20% of 40 ps plus the offset
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 2)
    offset = 0.2 * share * 0.040 / (1 - 0.2 * share)

    def aged_middle(x, y):
        return plane(x, y) + 0.040 + (offset if (x, y) == (0.75, 0.05) else 0.0)

    grids = {"ss_150C_1v60": [([0.0, 1.5], [0.0, 0.1])],
             "ss_150C_1v60__auto15y": [([0.0, 1.5], [0.0, 0.1])]}
    delays = {"ss_150C_1v60__auto15y": (lambda x, y: plane(x, y) + 0.040, aged_middle)}
    if not stops:
        with pytest.raises(SystemExit, match="miss the bound itself: CLK to Q"):
            characterise(tmp_path, monkeypatch, grids, delays)
        return
    fake = characterise(tmp_path, monkeypatch, grids, delays)
    assert len(fake.starts) == 1
    written = json.loads((tmp_path / "build" / "tables" / "ss_150C_1v60" / f"{CELL}.json")
                         .read_text())
    assert len(written["shared_index"]["within_bound"]) == 1
    assert "0.75 ns, 0.05 pF" in written["shared_index"]["within_bound"][0]


def test_union_of_constraint_indices_may_pass_the_point_limit():
    from ifaged.char import grid
    many = [0.01 * (k + 1) for k in range(grid.MAX_POINTS)]
    first = {"CLK to D (setup_rising)": (many, many), "CLK to CLK (min_pulse_width)": (many, None)}
    second = {"CLK to D (setup_rising)": ([0.001] + many, many),
              "CLK to CLK (min_pulse_width)": ([0.001] + many, None)}
    found = shared.union(first, second)
    assert len(found["CLK to D (setup_rising)"][0]) == grid.MAX_POINTS + 1
    assert found["CLK to CLK (min_pulse_width)"][1] is None
    with pytest.raises(shared.SharedError, match="a table of one axis in one job"):
        shared.union(first, {**second, "CLK to CLK (min_pulse_width)": (many, many)})
