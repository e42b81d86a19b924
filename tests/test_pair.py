from pathlib import Path

import pytest

from ifaged.char import bench, grid, pair, shared
from ifaged.char.bench import JobError

ARC = "CLK to Q (rising_edge)"
XS, YS = [0.0, 1.5], [0.0, 0.1]


def plane(x, y):
    return 0.1 + 0.3 * x + 2.0 * y


def evaluator(delta_ns, bump=0.0, at=(0.75, 0.05)):
    """a fresh plane and an aged one delta_ns above it, with bump on the aged delay at one
    point"""
    def evaluate(x, y):
        aged = plane(x, y) + delta_ns + (bump if (x, y) == at else 0.0)
        return {"fresh cell_rise": plane(x, y), "aged cell_rise": aged}
    return evaluate


def results_of(refined):
    found = []
    for age in pair.AGES:
        own = pair.part_of(refined, age)
        found.append({"corner": age, "points": [],
                      "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                                "index_1": own.index_1, "index_2": own.index_2,
                                "tables": own.tables, "middles": own.middles}]})
    return found


# delta rounds

def test_a_delta_miss_splits_the_shared_grid_and_both_ages_follow():
    # 12 ps off a 40 ps delta at the middle, within the 4% rule of each table alone
    results, rounds, splits, residual, past = pair.delta_rounds(
        ARC, (XS, YS), evaluator(0.040, 0.012), results_of)
    assert (rounds, splits, residual, past) == (2, 1, [], [])
    for result in results:
        assert result["arcs"][0]["index_1"] == [0.0, 0.75, 1.5]
        assert result["arcs"][0]["index_2"] == [0.0, 0.05, 0.1]


def test_a_delta_within_the_margin_leaves_the_grid_alone():
    # 0.8 of the bound on 40 ps is 6.4 ps
    results, rounds, splits, _, _ = pair.delta_rounds(ARC, (XS, YS), evaluator(0.040, 0.0063),
                                                      results_of)
    assert (rounds, splits) == (1, 0)
    assert results[0]["arcs"][0]["index_1"] == XS


@pytest.mark.parametrize("bump, past", [(0.0095, False), (0.0105, True)])
def test_past_the_point_limit_a_middle_past_the_bound_is_recorded(monkeypatch, bump, past):
    # the bound at the middle is 20% of the direct delta, 40 ps plus the bump
    monkeypatch.setattr(grid, "MAX_POINTS", 2)
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 2)
    _, rounds, splits, within, beyond = pair.delta_rounds(ARC, (XS, YS), evaluator(0.040, bump),
                                                          results_of)
    assert (rounds, splits) == (1, 0)
    assert (len(within), len(beyond)) == ((0, 1) if past else (1, 0))
    assert "0.75 ns, 0.05 pF" in (beyond or within)[0]


def test_a_split_that_fits_goes_first_and_the_rest_waits(monkeypatch):
    # two middles miss; room for one more point an axis takes the worse one first
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 4)
    xs, ys = [0.0, 1.0, 3.0], [0.0, 0.5, 1.0]

    def evaluate(x, y):
        bump = {(0.5, 0.25): 0.010, (2.0, 0.75): 0.020}.get((x, y), 0.0)
        return {"fresh cell_rise": 1.0 + plane(x, y),
                "aged cell_rise": 1.0 + plane(x, y) + 0.04 + bump}
    refined = grid.refine(xs, ys, evaluate)
    misses = shared.delta_misses(*results_of(refined))
    assert len(misses[ARC]) == 2
    assert shared.split({ARC: (xs, ys)}, misses) == {ARC: ([0.0, 1.0, 2.0, 3.0],
                                                           [0.0, 0.5, 0.75, 1.0])}


def test_a_transition_delta_splits_as_a_delay_delta_does():
    def evaluate(x, y):
        aged = plane(x, y) + 0.040 + (0.012 if (x, y) == (0.75, 0.05) else 0.0)
        return {"fresh cell_rise": plane(x, y), "aged cell_rise": plane(x, y) + 0.040,
                "fresh rise_transition": plane(x, y), "aged rise_transition": aged}
    _, rounds, splits, _, _ = pair.delta_rounds(ARC, (XS, YS), evaluate, results_of)
    assert (rounds, splits) == (2, 1)


def test_rounds_are_counted(monkeypatch):
    # every middle of the first two grids sits 20 ps off, so the second round still misses,
    # past the bound; the delay is 1 ns up so the 4% rule of each table stays quiet
    monkeypatch.setattr(shared, "ROUNDS", 2)
    middles = {(0.75, 0.05), (0.375, 0.025), (0.375, 0.075), (1.125, 0.025), (1.125, 0.075)}

    def evaluate(x, y):
        off = 0.02 if (x, y) in middles else 0.0
        return {"fresh cell_rise": 1.0 + plane(x, y),
                "aged cell_rise": 1.0 + plane(x, y) + 0.04 + off}
    _, rounds, splits, within, past = pair.delta_rounds(ARC, (XS, YS), evaluate, results_of)
    assert (rounds, splits) == (2, 1)
    assert past and all("cell_rise" in line for line in past)


# both ages on one grid

def test_part_of_keeps_each_age_alone():
    refined = grid.Refined([0, 1], [0, 1], {"fresh cell_rise": [[1, 2], [3, 4]],
                                            "aged cell_rise": [[5, 6], [7, 8]]},
                           {"rounds": 0}, [[0.5, 0.5, {"fresh cell_rise": 2.5,
                                                        "aged cell_rise": 6.5}]], [])
    fresh, aged = pair.part_of(refined, "fresh"), pair.part_of(refined, "aged")
    assert fresh.tables == {"cell_rise": [[1, 2], [3, 4]]}
    assert aged.tables == {"cell_rise": [[5, 6], [7, 8]]}
    assert aged.middles == [[0.5, 0.5, {"cell_rise": 6.5}]]
    fresh.summary["rounds"] = 3
    assert aged.summary["rounds"] == 0


def test_fresh_runs_before_aged_at_each_point():
    order = []

    def one(age):
        def evaluate(x, y):
            order.append(age)
            return {"cell_rise": 1.0}
        return evaluate
    values = pair.joined(one("fresh"), one("aged"))(0.1, 0.2)
    assert order == ["fresh", "aged"]
    assert values == {"fresh cell_rise": 1.0, "aged cell_rise": 1.0}


@pytest.mark.parametrize("swap", [False, True])
def test_both_ages_run_the_histories_either_keeps(swap):
    records = [{"g": {"runs": ["hold"]}}, {"g": {"runs": ["dc", "edge"]}}]
    if swap:
        records.reverse()
    assert pair.union_runs(records) == {"g": ["dc", "edge", "hold"]}


def test_groups_that_differ_between_ages_fail():
    with pytest.raises(JobError, match="differing groups"):
        pair.union_runs([{"g": {"runs": ["hold"]}}, {"h": {"runs": ["hold"]}}])


# constraint histories of both ages

class StandInJob:
    """the parts of one age's job that a constraint arc reads, with no simulator"""

    def __init__(self, description, age):
        self.age = age
        self.description = description
        self.cell = description["cell"]
        self.corner = {"name": age}
        self.counts = {"transients": 0}
        self.vdd = 1.6
        self.kit_path = Path("nokit.lib")
        index = [0.01, 0.5, 1.5]
        self.indices = [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                         "tables": {"rise_constraint": {"index_1": index, "index_2": index}}}]

    def full_ramp(self, slew):
        return slew / 0.6

    def progress(self, label, done, total):
        pass


def least_ns(age, label, x, y):
    """the edge history of stored 0 leads everywhere, but in the aged job the hold history
    leads at the centre by 2 ps; the rest lie 20 ps lower"""
    plane = 0.05 + 0.02 * x + 0.03 * y + (0.005 if age == "aged" else 0.0)
    if label.endswith("stored=0 edge"):
        return plane
    if label.endswith("stored=0 hold") and age == "aged" and (x, y) == (0.5, 0.5):
        return plane + 0.002
    return plane - 0.020


def test_both_ages_of_a_constraint_arc_run_the_histories_either_keeps(monkeypatch):
    from ifaged import cells
    from ifaged.char import constraints

    class Model(constraints.Searcher):
        def reference(self, search, x, y):
            return {"levels": {"q_n": 0.0}}

        def passes(self, search, x, y, value, reference):
            return value >= least_ns(self.job.age, search.label(), x, y) * 1e-9

    monkeypatch.setattr(constraints, "Searcher", Model)
    description = cells.load("sky130_fd_sc_hd__dfrtp_1")
    arc = next(arc for arc in description["arc"]
               if (arc["pin"], arc["timing_type"]) == ("D", "setup_rising"))
    twin = object.__new__(pair.Pair)
    twin.jobs = {age: StandInJob(description, age) for age in pair.AGES}
    twin.seconds = {age: 0.0 for age in pair.AGES}
    found = twin.constraint_tables(arc)
    zero, one = "D rise_constraint [] stored=0", "D rise_constraint [] stored=1"
    for age in pair.AGES:
        record = found[age]["histories"]
        assert record[zero]["runs"] == ["edge", "hold"] and record[one]["runs"] == []
        solved = {label for label, x, y, _ in found[age]["solved"] if (x, y) == (0.01, 0.5)}
        assert solved == {f"{zero} edge", f"{zero} hold"}
    # the aged searches start from the fresh values, which the fresh job fills as it goes
    aged = found["aged"]["search"]
    assert aged["seeded_searches"] == aged["bisections"] > 0
    assert aged["fresh_searches"] == aged["wide_searches"] == 0


# gate offsets

NETLIST = """* aged
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A__x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
V_X0_dvth A__x0 A {value}
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


def write(tmp_path, value="0.0523", extra=""):
    path = tmp_path / "inv.sp"
    path.write_text(NETLIST.format(value=value).replace(".ends", extra + ".ends"))
    return path


def test_gate_offsets_are_read_by_their_name_inside_the_bench(tmp_path):
    assert bench.gate_offsets(write(tmp_path), "sky130_fd_sc_hd__inv_1") == {"v_x0_dvth": 0.0523}


def test_a_fresh_netlist_has_no_gate_offsets(tmp_path):
    path = tmp_path / "inv.sp"
    path.write_text(NETLIST.replace("A__x0", "A").replace("V_X0_dvth A A {value}\n", ""))
    assert bench.gate_offsets(path, "sky130_fd_sc_hd__inv_1") == {}


@pytest.mark.parametrize("value, extra, message", [
    ("0.05x", "", "unreadable gate offset"),
    ("", "", "unreadable gate offset"),
    ("0.05", "V_X0_dvth A__x0 A 0.06\n", "given twice"),
])
def test_a_garbled_gate_offset_fails_naming_the_file(tmp_path, value, extra, message):
    with pytest.raises(JobError, match=message):
        bench.gate_offsets(write(tmp_path, value, extra), "sky130_fd_sc_hd__inv_1")


def bare_bench(offsets, aged):
    run = object.__new__(bench.Bench)
    run.cell = "sky130_fd_sc_hd__dfrtp_1"
    run.inputs = ["CLK", "D", "RESET_B"]
    run.outputs = ["Q"]
    run.offsets, run.aged = offsets, aged
    return run


SOURCES = [f"alter @v{pin}[pwl] = [ 0 0 1 0 ]" for pin in ("clk", "d", "reset_b")]


@pytest.mark.parametrize("aged, values", [(True, ["0.05", "-0.01"]), (False, ["0", "0"])])
def test_every_run_sets_every_offset_at_its_absolute_value(aged, values):
    run = bare_bench({"v_x1_dvth": 0.05, "v_x2_dvth": -0.01}, aged)
    alters = run.setting(SOURCES, {"Q": 2e-15})
    assert alters[-2:] == [f"alter @v.xdut.v_x1_dvth[dc] = {values[0]}",
                           f"alter @v.xdut.v_x2_dvth[dc] = {values[1]}"]
    assert "alter cload_q = 2.000000e-15" in alters


@pytest.mark.parametrize("sources, loads, message", [
    (SOURCES[:2], {"Q": 1e-15}, "sets the sources"),
    (SOURCES, {}, "sets the loads"),
    (SOURCES, {"Q": 1e-15, "Q_N": 1e-15}, "sets the loads"),
    (SOURCES[:2] + ["alter cload_q = 1e-15"], {"Q": 1e-15}, "not the waveform of an input"),
])
def test_a_run_that_leaves_a_source_or_load_unset_fails(sources, loads, message):
    with pytest.raises(JobError, match=message):
        bare_bench({}, True).setting(sources, loads)


# the mission pair of two cells on two workers

def characterise(tmp_path, monkeypatch, target):
    from ifaged import cli, corners
    import worker_tasks
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    fresh = corners.find_corner("ss_150C_1v60", corners.CORNERS_TOML)
    aged = corners.find_corner("ss_150C_1v60__auto15y", corners.CORNERS_TOML)
    payloads = [cli._payload(cell, fresh, aged=aged, **cli._tolerances(True))
                for cell in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1")]
    return cli._run(payloads, 2, getattr(worker_tasks, target)), tmp_path / "build" / "tables"


def test_two_pairs_on_two_workers_need_no_partner(tmp_path, monkeypatch):
    import json
    failed, tables = characterise(tmp_path, monkeypatch, "pair_part")
    assert failed == []
    for cell in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1"):
        for corner, other in (("ss_150C_1v60", "ss_150C_1v60__auto15y"),
                              ("ss_150C_1v60__auto15y", "ss_150C_1v60")):
            found = json.loads((tables / corner / f"{cell}.json").read_text())
            assert found["corner"] == corner
            assert found["shared_index"]["with"] == other
            assert found["netlist"].endswith(f"netlists/ss_150C_1v60__auto15y/{cell}.sp")


def test_a_part_whose_worker_dies_fails_its_pair_by_name_and_the_other_is_kept(tmp_path,
                                                                                monkeypatch,
                                                                                capfd):
    failed, tables = characterise(tmp_path, monkeypatch, "pair_part_crashing")
    assert failed == ["sky130_fd_sc_hd__inv_1 at ss_150C_1v60 and sky130_fd_sc_hd__inv_1 at "
                      "ss_150C_1v60__auto15y"]
    assert "inv_1 at ss_150C_1v60 and ss_150C_1v60__auto15y, pins failed: killed by SIGKILL" \
        in capfd.readouterr().err
    assert (tables / "ss_150C_1v60" / "sky130_fd_sc_hd__dfrtp_1.json").is_file()
    assert not (tables / "ss_150C_1v60" / "sky130_fd_sc_hd__inv_1.json").exists()


def test_a_delay_miss_goes_before_a_worse_transition_miss(monkeypatch):
    monkeypatch.setattr(shared.grid, "MAX_POINTS", 4)
    xs, ys = [0.0, 1.0, 3.0], [0.0, 0.5, 1.0]

    def evaluate(x, y):
        delay = 0.010 if (x, y) == (0.5, 0.25) else 0.0
        transition = 0.030 if (x, y) == (2.0, 0.75) else 0.0
        return {"fresh cell_rise": 1.0 + plane(x, y),
                "aged cell_rise": 1.0 + plane(x, y) + 0.04 + delay,
                "fresh rise_transition": 1.0 + plane(x, y),
                "aged rise_transition": 1.0 + plane(x, y) + 0.04 + transition}
    misses = shared.delta_misses(*results_of(grid.refine(xs, ys, evaluate)))
    assert sorted(miss["table"] for miss in misses[ARC]) == ["cell_rise", "rise_transition"]
    assert shared.split({ARC: (xs, ys)}, misses) == {ARC: ([0.0, 0.5, 1.0, 3.0],
                                                           [0.0, 0.25, 0.5, 1.0])}


# an aged arc past the bound leaves the aged library

def test_an_aged_arc_past_the_bound_is_left_out_by_name(capsys):
    from ifaged import cells, cli
    description = cells.load("sky130_fd_sc_hd__dfrtp_1")
    line = "RESET_B to Q (clear) fall_transition at 2.58 ns, 0.083 pF: 2.7 ps against 3.8 ps"
    tables = {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                        "refinement": {"past_bound": []}},
                       {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
                        "refinement": {"past_bound": [line]}}]}
    kept, written = cli._delta_misses_left_out(description, tables,
                                               {"name": "ss_150C_1v60__auto15y"}, "t.json")
    assert [arc["related_pin"] for arc in written["arcs"]] == ["CLK"]
    assert "RESET_B to Q (clear)" not in [cli.job_key(arc) for arc in kept["arc"]]
    assert "CLK to Q (rising_edge)" in [cli.job_key(arc) for arc in kept["arc"]]
    err = capsys.readouterr().err
    assert "RESET_B to Q (clear) at ss_150C_1v60__auto15y is left out" in err and line in err


def test_a_garbled_refinement_record_stops_the_write():
    from ifaged import cells, cli
    with pytest.raises(SystemExit, match="garbled refinement record"):
        cli._delta_misses_left_out(cells.load("sky130_fd_sc_hd__dfrtp_1"),
                                   {"arcs": [{"pin": "Q", "related_pin": "CLK",
                                              "timing_type": "rising_edge", "refinement": 3}]},
                                   {"name": "x"}, "t.json")


def test_both_halves_of_a_pair_name_the_session_they_ran_on(tmp_path):
    from conftest import require
    from ifaged import workers
    from ifaged.verify.summary import read_job
    import json
    import worker_tasks
    require("libngspice")
    netlist = (Path(__file__).resolve().parent.parent / "build" / "netlists"
               / "ss_150C_1v60__auto15y" / "sky130_fd_sc_hd__dfrtp_1.sp")
    assert netlist.is_file(), f"{netlist} missing (make unit builds it)"
    outcome, = workers.run([("pins", worker_tasks.pair_pins,
                             (str(netlist), str(tmp_path / "run"), str(tmp_path / "cache")))], 1)
    assert outcome.ok, outcome.error
    fresh, aged = outcome.value
    assert fresh["summary"]["sessions"] == aged["summary"]["sessions"] == 1
    assert fresh["summary"]["transients"] > 0 and aged["summary"]["transients"] > 0
    assert fresh["pins"] != aged["pins"]
    for result in (fresh, aged):
        path = tmp_path / f"{result['corner']}.json"
        path.write_text(json.dumps(dict(result, arcs=[])))
        read_job(path)
