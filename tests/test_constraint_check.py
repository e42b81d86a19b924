import copy
import csv
import json
import shutil
from pathlib import Path

import pytest

from conftest import extracted_netlist, require
from ifaged import cells
from ifaged.char import constraints as char
from ifaged.char import job as jobs
from ifaged.liberty.table import interpolate
from ifaged.verify import constraints as verify
from ifaged.verify import tables as shapes

CASES = Path(__file__).resolve().parent / "cases" / "constraint_check"
DESCRIPTION = CASES / "nokit_dfrtp.toml"
CORNER = "tt_025C_1v80"
# each kept search of a table lies this far below the one before it, and a pruned one this
# far below the table, in ns
STEP = 0.002
PRUNED = 0.020
TOLERANCES = {"reltol": 1e-3, "trtol": 0.15, "chgtol": 1e-14}
# a made-up header whose full ramp is half the slew, below every pulse entry of the case
NOKIT_RAMP = shapes.Ramp({"input": 50.0, "output": 50.0, "slew_lower": 20.0,
                          "slew_upper": 80.0}, 0.3)


def description():
    return cells.load(DESCRIPTION)


def arc_of(key):
    return next(arc for arc in description()["arc"] if jobs.arc_key(arc) == key)


def constraint_records(data):
    return [record for record in data["arcs"] if record["timing_type"] in char.KINDS]


def grid_values(record, table):
    values = record["tables"][table]
    if record["index_2"] is None:
        return [(x, x, value) for x, value in zip(record["index_1"], values)]
    return [(x, y, values[i][j]) for i, x in enumerate(record["index_1"])
            for j, y in enumerate(record["index_2"])]


def result():
    """the case result with the first history of every group run, and a solved list whose
    first kept search of a table gives the table and every later one lies STEP lower"""
    data = json.loads((CASES / "nokit_dfrtp.json").read_text())
    for record in constraint_records(data):
        arc = arc_of(jobs.arc_key(record))
        record["histories"] = {}
        record["solved"] = []
        for table in record["tables"]:
            for search in char.searches_for(description(), arc, table):
                record["histories"].setdefault(search.group(), {
                    "spread_ps": 0.0, "slowest": search.history, "runs": [search.history]})
            kept = verify.kept_searches(description(), arc, record, table)
            for rank, search in enumerate(kept):
                record["solved"] += [[search.label(), x, y, value - rank * STEP]
                                     for x, y, value in grid_values(record, table)]
    return data


def record_of(data, key):
    return next(record for record in data["arcs"] if jobs.arc_key(record) == key)


def labels_of(record, table):
    return [search.label() for search in
            verify.kept_searches(description(), arc_of(jobs.arc_key(record)), record, table)]


def pruned_of(record, table):
    return sorted(search.label() for search in verify.table_searches(
        description(), arc_of(jobs.arc_key(record)), record, table)[1])


def model(data):
    """per arc, the least passing value in ns of every search as a function of the point:
    the interpolated table, STEP lower for each later kept search and PRUNED lower for a
    pruned one"""
    least = {}
    for record in constraint_records(data):
        index_1, index_2 = record["index_1"], record["index_2"]
        mine = least.setdefault(jobs.arc_key(record), {})
        for table, values in record["tables"].items():
            below = [(label, rank * STEP) for rank, label in enumerate(labels_of(record, table))]
            below += [(label, PRUNED) for label in pruned_of(record, table)]
            for label, offset in below:
                mine[label] = (lambda x, y, index_1=index_1, index_2=index_2,
                                values=values, offset=offset:
                                interpolate(index_1, index_2, values, x,
                                            None if index_2 is None else y) - offset)
    return least


def write_result(tmp_path, data):
    folder = tmp_path / "tables" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "nokit_dfrtp.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


# stand-ins for the job and the searcher

class StandInJob:
    indices = []

    def __init__(self, cell, corner, netlist, run_dir, cache_dir, reltol, trtol, chgtol):
        self.description = cells.load(cell)
        self.cell = self.description["cell"]
        self.corner = corner
        self.kit_path = Path("nokit.lib")
        self.counts = {"transients": 0}
        self.cache = self
        self.tolerances = (reltol, trtol, chgtol)
        self.opened = False

    def open(self):
        self.opened = True

    def commit(self):
        pass

    def discard(self):
        pass


class StandInSearcher:
    """a search passes from its least value on; a bisection gives that value moved by shift"""
    least = {}
    shift = 0.0
    floor = 0.0
    calls = []

    def __init__(self, job, arc, wide=False):
        assert wide and job.opened
        self.job = job
        self.key = jobs.arc_key(arc)
        self.counts = {"bisections": 0, "trials": 0}

    def value(self, search, x, y):
        return StandInSearcher.least[self.key][search.label()](x, y)

    def solve(self, search, x, y):
        self.counts["bisections"] += 1
        self.counts["trials"] += 14
        self.job.counts["transients"] += 14
        StandInSearcher.calls.append(("solve", search.label(), x, y))
        return (self.value(search, x, y) + StandInSearcher.shift) * char.NS

    def reference(self, search, x, y):
        return {"delay": 0.1e-9, "settle": 0.6e-9, "tail": 1e-9}

    def passes(self, search, x, y, value, reference):
        self.counts["trials"] += 1
        self.job.counts["transients"] += 1
        StandInSearcher.calls.append(("passes", search.label(), x, y, value / char.NS))
        return value >= self.value(search, x, y) * char.NS - 1e-16

    def limits(self, x, y):
        return StandInSearcher.floor, 1e-8, 1e-8


def kit_indices(record, extra=()):
    tables = {name: {"index_1": [0.01, 0.5, 1.5],
                     **({} if record["index_2"] is None else {"index_2": [0.01, 0.5, 1.5]})}
              for name in list(record["tables"]) + list(extra)}
    return [{"pin": record["pin"], "related_pin": record["related_pin"],
             "timing_type": record["timing_type"], "tables": tables}]


def stand_ins(monkeypatch, data, least=None, shift_ps=0.0, floor=0.0, extra=()):
    monkeypatch.setattr(jobs, "Job", StandInJob)
    monkeypatch.setattr(char, "Searcher", StandInSearcher)
    monkeypatch.setattr(StandInJob, "indices", [entry for record in constraint_records(data)
                                                for entry in kit_indices(record, extra)])
    monkeypatch.setattr(StandInSearcher, "least", model(data) if least is None else least)
    monkeypatch.setattr(StandInSearcher, "shift", shift_ps / 1000.0)
    monkeypatch.setattr(StandInSearcher, "floor", floor)
    monkeypatch.setattr(StandInSearcher, "calls", [])
    monkeypatch.setattr(shapes, "kit_ramp", lambda corner: NOKIT_RAMP)


def in_process(failing=None):
    """workers run in this process, and the arc failing raises as a worker would"""
    def run(payloads, workers):
        outcomes = []
        for payload in payloads:
            if jobs.arc_key(payload["arc"]) == failing:
                outcomes.append(verify.CheckError("worker failed: SpiceError: no session"))
                continue
            outcomes.append(verify._worker(payload))
        return outcomes
    return run


def judged_rows(monkeypatch, key, data=None, least=None, replay=True, **settings):
    """the rows of one arc, planned, run on the stand-ins and judged"""
    data = data or result()
    record = record_of(data, key)
    stand_ins(monkeypatch, data, least, **settings)
    arc = arc_of(key)
    items = verify.plan_arc(description(), arc, record, 0, NOKIT_RAMP, replay)
    outcome = verify.arc_worker(str(DESCRIPTION), {"name": CORNER}, "nokit.sp", "run", "cache",
                                arc, record, items, TOLERANCES)
    rows = [dict(item, corner=CORNER, cell="nokit_dfrtp", arc=key, result="ERROR",
                 note="not run") for item in items]
    verify.fill(rows, outcome)
    return rows


def run_main(tmp_path, *extra):
    return verify.main(["--tables", str(tmp_path / "tables"), "--build", str(tmp_path / "build"),
                        "--corner", CORNER, *extra, str(DESCRIPTION)])


# points and entries

def fraction_of(index, value):
    inside = [number for number in range(len(index) - 1)
              if index[number] < value < index[number + 1]]
    assert len(inside) == 1, f"{value} is not strictly inside an interval of {index}"
    number = inside[0]
    return number, (value - index[number]) / (index[number + 1] - index[number])


def dyadic(fraction, depth=12):
    return any(abs(fraction * 2 ** power - round(fraction * 2 ** power)) < 1e-6
               for power in range(depth + 1))


def interval_name(index, value):
    number, _ = fraction_of(index, value)
    return "last" if number == len(index) - 2 else "first" if number == 0 else "inner"


@pytest.mark.parametrize("index", [[0.01, 1.5], [0.01, 0.255, 0.5, 1.5],
                                   [0.01, 0.0131, 0.5, 0.75, 1.0, 1.5]])
def test_points_lie_inside_an_interval_at_a_fraction_that_is_not_dyadic(index):
    for number in range(4):
        points = verify.check_points(index, index, number)
        assert len(points) == 2
        for x, y in points:
            for value in (x, y):
                assert not dyadic(fraction_of(index, value)[1])
        [(x, y)] = verify.check_points(index, None, number)
        assert y is None
        assert not dyadic(fraction_of(index, x)[1])


def test_fractions_are_not_dyadic():
    for pair in verify.GRID_PLACES:
        for _, u, _, v in pair:
            assert not dyadic(u) and not dyadic(v)
    for _, u in verify.LINE_PLACES:
        assert not dyadic(u)


@pytest.mark.parametrize("number", range(4))
def test_a_grid_table_has_one_point_in_the_last_and_one_in_the_first_interval_of_index_1(number):
    index_1 = [0.01, 0.255, 0.5, 1.5]
    index_2 = [0.01, 0.1325, 0.255, 0.5, 1.5]
    points = verify.check_points(index_1, index_2, number)
    assert [interval_name(index_1, x) for x, _ in points] == ["last", "first"]
    assert sorted(interval_name(index_2, y) for _, y in points) == ["first", "last"]


def test_points_of_a_cell_reach_the_first_and_last_intervals(tmp_path, monkeypatch):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    rows, failures = verify.check(DESCRIPTION, [CORNER], tmp_path / "tables", tmp_path / "build")
    assert failures == []
    points = [row for row in rows if row["part"] == "off-grid"]
    assert len(points) == 6 * 2 + 3
    places = {"x": set(), "y": set(), "line": set()}
    for row in points:
        record = record_of(data, row["arc"])
        if record["index_2"] is None:
            assert row["y"] is None
            places["line"].add(interval_name(record["index_1"], row["x"]))
            continue
        places["x"].add(interval_name(record["index_1"], row["x"]))
        places["y"].add(interval_name(record["index_2"], row["y"]))
    assert {"first", "last"} <= places["x"]
    assert {"first", "last"} <= places["y"]
    assert {"first", "last"} <= places["line"]


def test_a_two_dimensional_table_is_interpolated_in_its_last_interval():
    data = result()
    record = record_of(data, "CLK to D (hold_rising)")
    record["index_1"] = [0.01, 0.5, 1.5]
    record["index_2"] = [0.01, 0.5, 1.5]
    record["tables"] = {"rise_constraint": [[0.081, 0.143, 0.322], [0.052, 0.114, 0.291],
                                            [-0.013, 0.049, 0.228]]}
    record["solved"] = [[label, x, y, value] for label in labels_of(record, "rise_constraint")
                        for x, y, value in grid_values(record, "rise_constraint")]
    # the second pair: 0.71 of the last index_1 interval, 0.63 of the last index_2 interval
    point = verify.plan_arc(description(), arc_of("CLK to D (hold_rising)"), record, 1,
                            NOKIT_RAMP)[0]
    assert point["part"] == "off-grid"
    assert point["x"] == pytest.approx(0.5 + 0.71 * 1.0)
    assert point["y"] == pytest.approx(0.5 + 0.63 * 1.0)
    hand = (0.29 * 0.37 * 0.114 + 0.29 * 0.63 * 0.291
            + 0.71 * 0.37 * 0.049 + 0.71 * 0.63 * 0.228)
    assert hand == pytest.approx(0.1802546)
    assert point["table_ns"] == pytest.approx(hand, abs=1e-12)


def test_a_one_dimensional_table_is_interpolated_in_its_last_interval():
    data = result()
    record = record_of(data, "RESET_B to RESET_B (min_pulse_width)")
    point = verify.plan_arc(description(), arc_of("RESET_B to RESET_B (min_pulse_width)"),
                            record, 0, NOKIT_RAMP)[0]
    assert point["y"] is None
    assert point["x"] == pytest.approx(0.5 + 0.37 * 1.0)
    assert point["table_ns"] == pytest.approx(0.433 + 0.37 * (0.887 - 0.433), abs=1e-12)


# places on pulse-width lines

PULSE_LINE = "RESET_B to RESET_B (min_pulse_width)"
# the tt header's thresholds (20% and 80%) and derate (1.0): a full ramp is the slew over 0.6
TT_RAMP = shapes.Ramp({"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0},
                      1.0)


def line_record(index, values):
    """the case's RESET_B pulse line on another index, solved at the table in every search"""
    record = record_of(result(), PULSE_LINE)
    record["index_1"] = index
    record["tables"] = {"fall_constraint": values}
    record["solved"] = [[label, x, x, value] for label in labels_of(record, "fall_constraint")
                        for x, _, value in grid_values(record, "fall_constraint")]
    return record


def line_point(record, number, ramp=TT_RAMP):
    [point] = verify.plan_arc(description(), arc_of(PULSE_LINE), record, number, ramp,
                              replay=False)
    return point


# the committed tt CLK high pulse: three entries above the full ramp, the slower ones on it
FAST_END = ([0.01, 0.07125, 0.101875, 0.1325, 0.19375, 0.255, 0.5, 1.5],
            [0.15924, 0.16583, 0.17417, 0.1325 / 0.6, 0.19375 / 0.6, 0.255 / 0.6, 0.5 / 0.6,
             1.5 / 0.6])
# the other way round: the fast entries on the full ramp, the two slowest above it
SLOW_END = ([0.01, 0.1325, 0.255, 0.5, 1.5], [0.01 / 0.6, 0.1325 / 0.6, 0.255 / 0.6, 0.9, 2.6])


@pytest.mark.parametrize("line, places", [
    (FAST_END, [(2, 0.37), (0, 0.63), (2, 0.71), (0, 0.29)]),
    (SLOW_END, [(3, 0.37), (2, 0.63), (3, 0.71), (2, 0.29)])])
def test_a_line_point_lies_inside_an_interval_with_an_end_above_the_full_ramp(line, places):
    index, values = line
    above = [value > TT_RAMP.full_ramp(slew) + shapes.FLOOR_MATCH
             for slew, value in zip(index, values)]
    for number, (interval, fraction) in enumerate(places):
        point = line_point(line_record(index, values), number)
        found, part = fraction_of(index, point["x"])
        assert (found, part) == (interval, pytest.approx(fraction))
        assert above[found] or above[found + 1]
        assert not dyadic(part) and not point["at_floor"]


def test_a_line_with_every_entry_at_its_floor_takes_the_place_of_its_number():
    index = [0.01, 0.5, 1.5]
    record = line_record(index, [slew / 0.6 for slew in index])
    assert [line_point(record, number)["x"] for number in range(4)] == pytest.approx(
        [0.5 + 0.37, 0.01 + 0.63 * 0.49, 0.5 + 0.71, 0.01 + 0.29 * 0.49])
    assert all(line_point(record, number)["at_floor"] for number in range(4))


def test_a_line_at_its_floor_is_bisected_and_replayed_and_says_so(monkeypatch):
    data = result()
    index = record_of(data, PULSE_LINE)["index_1"]
    record_of(data, PULSE_LINE)["tables"]["fall_constraint"] = [NOKIT_RAMP.full_ramp(slew)
                                                                for slew in index]
    rows = judged_rows(monkeypatch, PULSE_LINE, data)
    assert [row["part"] for row in rows] == ["off-grid", "replay", "replay", "replay"]
    assert rows[0]["x"] == pytest.approx(0.87)
    assert rows[0]["note"] == "every entry of the line sits at its floor"
    assert all(row["result"] == "pass" for row in rows)
    assert [row["entry"] for row in rows[1:]] == [[0], [1], [2]]


def test_an_entry_below_its_floor_gives_no_interval():
    index, values = FAST_END
    values = list(values)
    # the corrupted CLK high pulse at 0.07125 ns: 0.100 ns against a full ramp of 0.11875 ns
    values[1] = 0.100
    assert verify.line_intervals(index, values, TT_RAMP) == [0, 1, 2]
    values[0] = 0.01
    assert verify.line_intervals(index, values, TT_RAMP) == [1, 2]


def test_a_pulse_point_below_its_floor_is_trialled_at_the_floor(monkeypatch):
    data = result()
    least = model(data)
    x = 0.87
    table = interpolate([0.01, 0.5, 1.5], None, [0.214, 0.433, 0.887], x)
    floor = table + 0.020
    # every search needs the floor, which lies 12 ps past the table plus the bound
    least[PULSE_LINE] = {label: (lambda x, y: floor) for label in least[PULSE_LINE]}
    rows = judged_rows(monkeypatch, PULSE_LINE, data, least, replay=False,
                       floor=floor * char.NS)
    assert rows[0]["x"] == pytest.approx(x)
    assert rows[0]["result"] == "MISS" and rows[0]["difference_ps"] == pytest.approx(20.0)
    trials = [call[4] for call in StandInSearcher.calls if call[0] == "passes"]
    # three kept searches and four pruned ones beside the bisected one
    assert len(trials) == rows[0]["trialled"] == 7
    assert trials == pytest.approx([floor] * 7, abs=1e-12)


# places by the number of a table among its shape

PULSE_FIRST = CASES / "nokit_pulse_first.toml"


def line_places(tmp_path, monkeypatch, cell_path):
    data = result()
    data["cell"] = cells.load(cell_path)["cell"]
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    folder = tmp_path / "tables" / CORNER
    folder.mkdir(parents=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))
    rows, failures = verify.check(cell_path, [CORNER], tmp_path / "tables", tmp_path / "build",
                                  replay=False)
    assert failures == [] and all(row["result"] == "pass" for row in rows)
    return {(row["arc"], row["table"]): row["x"] for row in rows if row["y"] is None}


@pytest.mark.parametrize("cell_path, places", [
    # the first line arc has one table: RESET_B low 0, CLK high 1, CLK low 2
    (PULSE_FIRST, {(PULSE_LINE, "fall_constraint"): 0.5 + 0.37,
                   ("CLK to CLK (min_pulse_width)", "rise_constraint"): 0.01 + 0.63 * 0.245,
                   ("CLK to CLK (min_pulse_width)", "fall_constraint"): 0.5 + 0.71}),
    # the first line arc has two tables: CLK high 0, CLK low 1, RESET_B low 2
    (DESCRIPTION, {("CLK to CLK (min_pulse_width)", "rise_constraint"): 0.5 + 0.37,
                   ("CLK to CLK (min_pulse_width)", "fall_constraint"): 0.01 + 0.63 * 0.245,
                   (PULSE_LINE, "fall_constraint"): 0.5 + 0.71})])
def test_each_line_table_takes_the_place_of_its_number_among_the_cells_lines(
        tmp_path, monkeypatch, cell_path, places):
    found = line_places(tmp_path, monkeypatch, cell_path)
    assert found == pytest.approx(places)


def test_an_arc_checked_alone_keeps_its_place(tmp_path, monkeypatch):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    rows, failures = verify.check(DESCRIPTION, [CORNER], tmp_path / "tables",
                                  tmp_path / "build", replay=False, only=[PULSE_LINE])
    assert failures == []
    assert [(row["arc"], row["x"]) for row in rows] == [(PULSE_LINE, pytest.approx(1.21))]


def test_an_arc_the_cell_lacks_fails(tmp_path, monkeypatch):
    data = result()
    stand_ins(monkeypatch, data)
    write_result(tmp_path, data)
    with pytest.raises(verify.CheckError, match="are not its own"):
        verify.check(DESCRIPTION, [CORNER], tmp_path / "tables", tmp_path / "build",
                     only=["nokit to nokit (min_pulse_width)"])


def test_a_corner_whose_kit_header_cannot_be_read_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, result())
    corners_toml = tmp_path / "corners.toml"
    corners_toml.write_text((Path(__file__).resolve().parent.parent / "corners.toml").read_text()
                            .replace('kit_lib = "sky130_fd_sc_hd__tt_025C_1v80"',
                                     'kit_lib = "nokit"'))
    assert run_main(tmp_path, "--corners", str(corners_toml)) == 1
    out = capsys.readouterr().out
    assert f"{CORNER} nokit_dfrtp: ERROR {CORNER}: no kit header for the pulse floor" in out
    assert out.rstrip().endswith("FAIL")


# the most demanding search

SETUP = "CLK to D (setup_rising)"


def with_solved(data, key, table, values):
    """the solved values of the table's kept searches replaced by values(label, x, y)"""
    record = record_of(data, key)
    labels = set(labels_of(record, table))
    record["solved"] = [entry for entry in record["solved"] if entry[0] not in labels]
    record["solved"] += [[label, x, y, values(label, x, y)] for label in sorted(labels)
                         for x, y, _ in grid_values(record, table)]
    return record


@pytest.mark.parametrize("order", [(0.101, 0.113), (0.113, 0.101)])
def test_the_most_demanding_search_at_the_nearest_grid_point_is_bisected(monkeypatch, order):
    data = result()
    record = record_of(data, SETUP)
    first, second = labels_of(record, "rise_constraint")
    # first point: last index_1 interval at 0.37, first index_2 interval at 0.71
    near = (record["index_1"][-2], record["index_2"][1])

    def values(label, x, y):
        mine = order[0] if label == first else order[1]
        # away from the nearest grid point the order is the other way round
        return mine if (x, y) == near else 0.214 - mine

    with_solved(data, SETUP, "rise_constraint", values)
    wanted = first if order[0] > order[1] else second
    other = second if wanted == first else first
    rows = judged_rows(monkeypatch, SETUP, data, replay=False)
    row = rows[0]
    assert row["table"] == "rise_constraint"
    assert (row["x"], row["y"]) == verify.check_points(record["index_1"], record["index_2"], 0)[0]
    pruned = pruned_of(record, "rise_constraint")
    assert row["search"] == wanted and row["trialled"] == 1 + len(pruned)
    solves = [call for call in StandInSearcher.calls
              if call[0] == "solve" and call[2:] == (row["x"], row["y"])]
    trials = [call for call in StandInSearcher.calls
              if call[0] == "passes" and call[2:4] == (row["x"], row["y"])]
    assert [call[1] for call in solves] == [wanted]
    assert [call[1] for call in trials] == [other] + pruned
    assert trials[0][4] == pytest.approx(row["table_ns"] + 0.008, abs=1e-12)


def test_equal_solved_values_are_ranked_by_label():
    solved = {"b": [(0.5, 0.5, 0.2)], "a": [(0.5, 0.5, 0.2)], "c": [(0.5, 0.5, 0.1)]}
    assert verify.ranked(solved, ["a", "c", "b"], 0.5, 0.5) == ["b", "a", "c"]


def test_another_search_failing_at_the_table_plus_the_bound_is_a_miss(monkeypatch):
    data = result()
    least = model(data)
    first, second = labels_of(record_of(data, SETUP), "rise_constraint")
    plain = least[SETUP][second]
    # off the grid the second search needs 8.5 ps past the table
    least[SETUP][second] = lambda x, y: plain(x, y) + STEP + 0.0085
    rows = judged_rows(monkeypatch, SETUP, data, least, replay=False)
    rise = [row for row in rows if row["table"] == "rise_constraint"]
    assert [row["result"] for row in rise] == ["MISS", "MISS"]
    assert all(row["search"] == first and abs(row["difference_ps"]) < 1e-6 for row in rise)
    assert all(second in row["note"] and "table + 8 ps" in row["note"] for row in rise)
    assert all(row["result"] == "pass" for row in rows if row["table"] == "fall_constraint")


def test_another_search_passing_just_inside_the_bound_passes(monkeypatch):
    data = result()
    least = model(data)
    _, second = labels_of(record_of(data, SETUP), "rise_constraint")
    plain = least[SETUP][second]
    least[SETUP][second] = lambda x, y: plain(x, y) + STEP + 0.0079
    rows = judged_rows(monkeypatch, SETUP, data, least, replay=False)
    assert all(row["result"] == "pass" and row["note"] == "" for row in rows)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_bisection_just_past_the_bound_misses_and_just_inside_passes(monkeypatch, sign):
    inside = judged_rows(monkeypatch, SETUP, replay=False, shift_ps=sign * 7.99)
    assert all(row["result"] == "pass" for row in inside)
    assert all(row["difference_ps"] == pytest.approx(sign * 7.99) for row in inside)
    past = judged_rows(monkeypatch, SETUP, replay=False, shift_ps=sign * 8.01)
    assert all(row["result"] == "MISS" for row in past)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_difference_just_past_the_bound_fails_and_just_inside_passes(sign):
    table = 0.1234
    assert verify.within(table, table + sign * 0.00799)
    assert not verify.within(table, table + sign * 0.00801)


def test_a_value_that_is_not_a_number_fails():
    with pytest.raises(verify.CheckError):
        verify.within(0.1, float("nan"))


def judged(difference_ps, name):
    return {"part": "off-grid", "result": "pass" if abs(difference_ps) <= 8 else "MISS",
            "difference_ps": difference_ps, "name": name}


@pytest.mark.parametrize("pair", [(3.0, -6.5), (7.0, -2.0), (-9.5, 8.25)])
def test_the_worst_point_is_the_greatest_absolute_difference(pair):
    wanted = max(pair, key=abs)
    for order in (pair, pair[::-1]):
        rows = [judged(value, f"p{number}") for number, value in enumerate(order)]
        rows.append({"part": "off-grid", "result": "ERROR", "difference_ps": None,
                     "name": "failed"})
        rows.append({"part": "replay", "result": "MISS", "name": "entry"})
        assert verify.worst(rows)["difference_ps"] == wanted


def test_a_one_dimensional_search_runs_at_its_slew_on_both_axes(monkeypatch):
    rows = judged_rows(monkeypatch, "RESET_B to RESET_B (min_pulse_width)")
    assert all(row["result"] == "pass" for row in rows)
    assert [row["part"] for row in rows] == ["off-grid", "replay", "replay", "replay"]
    assert all(call[2] == call[3] for call in StandInSearcher.calls)
    assert rows[0]["trialled"] == 3 + 4


def test_a_history_that_is_not_the_groups_own_fails():
    data = result()
    record = record_of(data, "CLK to RESET_B (removal_rising)")
    record["histories"]["RESET_B rise_constraint [D=1] stored=0"]["runs"] = ["edge", "nokit"]
    with pytest.raises(verify.CheckError, match="not its own"):
        verify.plan_arc(description(), arc_of("CLK to RESET_B (removal_rising)"), record, 0,
                        NOKIT_RAMP)


@pytest.mark.parametrize("past, outcome", [(0.0085, "MISS"), (0.0079, "pass")])
def test_a_pruned_search_leading_between_the_grid_points_past_the_bound_misses(monkeypatch,
                                                                               past, outcome):
    data = result()
    record = record_of(data, SETUP)
    least = model(data)
    pruned = pruned_of(record, "rise_constraint")[0]
    grid = {(x, y) for x, y, _ in grid_values(record, "rise_constraint")}
    table = record["tables"]["rise_constraint"]

    def leading(x, y):
        # below every kept search on the grid, past the table between its points
        value = interpolate(record["index_1"], record["index_2"], table, x, y)
        return value - PRUNED if (x, y) in grid else value + past

    least[SETUP][pruned] = leading
    rows = judged_rows(monkeypatch, SETUP, data, least, replay=False)
    rise = [row for row in rows if row["table"] == "rise_constraint"]
    assert [row["result"] for row in rise] == [outcome, outcome]
    assert all(abs(row["difference_ps"]) < 1e-6 for row in rise)
    if outcome == "MISS":
        assert all(row["note"] == f"fails at table + 8 ps in {pruned}" for row in rise)
    assert all(row["result"] == "pass" for row in rows if row["table"] == "fall_constraint")


REMOVAL = "CLK to RESET_B (removal_rising)"


def test_a_group_that_keeps_no_history_is_allowed():
    record = record_of(result(), SETUP)
    groups = [group for group in record["histories"] if group.startswith("D rise_constraint")]
    record["histories"][groups[0]]["runs"] = []
    kept, pruned = verify.table_searches(description(), arc_of(SETUP), record,
                                         "rise_constraint")
    assert [search.group() for search in kept] == [groups[1]]
    assert len(kept) + len(pruned) == len(char.searches_for(description(), arc_of(SETUP),
                                                             "rise_constraint"))


def no_runs(entry):
    entry["runs"] = []


def lost_runs(entry):
    del entry["runs"]


def text_runs(entry):
    entry["runs"] = "edge"


def number_in_runs(entry):
    entry["runs"] = ["edge", 3]


@pytest.mark.parametrize("damage, words", [(no_runs, "no search kept"),
                                           (lost_runs, "no list of the histories run"),
                                           (text_runs, "no list of the histories run"),
                                           (number_in_runs, "no list of the histories run")])
def test_a_table_without_a_kept_search_or_with_garbled_runs_fails(damage, words):
    record = record_of(result(), REMOVAL)
    [entry] = record["histories"].values()
    damage(entry)
    with pytest.raises(verify.CheckError, match=words):
        verify.plan_arc(description(), arc_of(REMOVAL), record, 0, NOKIT_RAMP)


def test_a_group_missing_from_the_record_fails():
    record = record_of(result(), REMOVAL)
    record["histories"].clear()
    with pytest.raises(verify.CheckError, match="no list of the histories run"):
        verify.plan_arc(description(), arc_of(REMOVAL), record, 0, NOKIT_RAMP)


def test_a_table_the_kit_has_and_the_result_lacks_fails(monkeypatch):
    with pytest.raises(verify.CheckError, match="the kit has tables"):
        judged_rows(monkeypatch, "CLK to RESET_B (removal_rising)", extra=["fall_constraint"])


# replay of the committed values

def entry_rows(rows, table="rise_constraint"):
    return [row for row in rows if row["part"] == "replay" and row["table"] == table]


def test_a_value_that_holds_and_fails_just_below_passes(monkeypatch):
    rows = judged_rows(monkeypatch, SETUP)
    entries = entry_rows(rows) + entry_rows(rows, "fall_constraint")
    assert len(entries) == 8
    assert [row["entry"] for row in entries[:4]] == [[0, 0], [0, 4], [3, 0], [3, 4]]
    assert all(row["result"] == "pass" and row["trialled"] == 2 for row in entries)
    record = record_of(result(), SETUP)
    first, _ = labels_of(record, "rise_constraint")
    assert all(row["search"] == first and "fails 1 ps below" in row["note"]
               for row in entry_rows(rows))
    lower = [call for call in StandInSearcher.calls if call[0] == "passes"
             and call[2:4] == (record["index_1"][-1], record["index_2"][0])
             and call[1].startswith("D rise")]
    assert lower[-1][4] == pytest.approx(record["tables"]["rise_constraint"][3][0] - 0.001,
                                         abs=1e-12)


def at_entry(plain, x0, y0, moved):
    return lambda x, y: plain(x, y) + (moved if (x, y) == (x0, y0) else 0.0)


def test_a_value_failing_in_one_search_is_a_miss(monkeypatch, tmp_path, capsys):
    data = result()
    least = model(data)
    record = record_of(data, SETUP)
    _, second = labels_of(record, "rise_constraint")
    x0, y0 = record["index_1"][0], record["index_2"][-1]
    # the second search needs 0.3 ps past the committed value at entry [0][4]
    least[SETUP][second] = at_entry(least[SETUP][second], x0, y0, STEP + 0.0003)
    stand_ins(monkeypatch, data, least)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    missed = [line for line in out.splitlines() if "MISS" in line]
    assert len(missed) == 1
    assert missed[0].startswith(f"{CORNER} nokit_dfrtp {SETUP} rise_constraint replay of "
                                f"entry [0][4] at 0.01 ns, 1.5 ns")
    assert f"fails at the committed value in {second}" in missed[0]
    assert out.rstrip().endswith("34 of 35 replayed entries hold, FAIL")


def test_a_value_still_passing_just_below_is_a_miss(monkeypatch):
    data = result()
    least = model(data)
    record = record_of(data, SETUP)
    first, _ = labels_of(record, "rise_constraint")
    x0, y0 = record["index_1"][-1], record["index_2"][-1]
    least[SETUP][first] = at_entry(least[SETUP][first], x0, y0, -0.0012)
    rows = entry_rows(judged_rows(monkeypatch, SETUP, data, least))
    assert [row["result"] for row in rows] == ["pass", "pass", "pass", "MISS"]
    assert "every search still passes 1 ps below" in rows[3]["note"]
    assert rows[3]["search"] == ""


PULSE = "RESET_B to RESET_B (min_pulse_width)"


def test_a_pulse_at_its_floor_needs_no_failing_trial(monkeypatch, capsys):
    data = result()
    value = record_of(data, PULSE)["tables"]["fall_constraint"][0]
    rows = entry_rows(judged_rows(monkeypatch, PULSE, data, floor=value * char.NS + 4e-16),
                      "fall_constraint")
    assert [row["result"] for row in rows] == ["pass", "pass", "pass"]
    assert "at its floor" in rows[0]["note"] and rows[0]["search"] == ""
    assert all("fails 1 ps below" in row["note"] for row in rows[1:])
    below = [call for call in StandInSearcher.calls
             if call[0] == "passes" and call[2] == 0.01 and call[4] < value - 1e-9]
    assert below == []
    assert "at its floor" in verify.row_line(rows[0])


def test_a_pulse_just_above_its_floor_is_trialled_at_the_floor(monkeypatch):
    data = result()
    value = record_of(data, PULSE)["tables"]["fall_constraint"][0]
    floor = (value - 0.0004) * char.NS
    rows = entry_rows(judged_rows(monkeypatch, PULSE, data, floor=floor), "fall_constraint")
    assert [row["result"] for row in rows] == ["pass", "pass", "pass"]
    below = [call[4] for call in StandInSearcher.calls
             if call[0] == "passes" and call[2] == 0.01 and call[4] < value - 1e-9]
    assert below and all(found == pytest.approx(value - 0.0004, abs=1e-12) for found in below)


def test_a_pulse_below_its_floor_is_a_miss(monkeypatch):
    data = result()
    value = record_of(data, PULSE)["tables"]["fall_constraint"][0]
    rows = entry_rows(judged_rows(monkeypatch, PULSE, data, floor=(value + 0.001) * char.NS),
                      "fall_constraint")
    assert rows[0]["result"] == "MISS" and "below the pulse's own full ramp" in rows[0]["note"]


def drop_solved(record):
    del record["solved"]


def empty_solved(record):
    record["solved"] = []


def short_entry(record):
    record["solved"][3] = record["solved"][3][:3]


def text_value(record):
    record["solved"][5][3] = "0.1"


def lost_search(record):
    label = record["solved"][0][0]
    record["solved"] = [entry for entry in record["solved"] if entry[0] != label]


def lost_corner(record):
    last = (record["index_1"][-1], record["index_2"][-1])
    record["solved"] = [entry for entry in record["solved"] if tuple(entry[1:3]) != last]


def twice_differing(record):
    record["solved"].append(record["solved"][0][:3] + [record["solved"][0][3] + 0.001])


@pytest.mark.parametrize("damage", [drop_solved, empty_solved, short_entry, text_value,
                                    lost_search, lost_corner, twice_differing])
def test_a_garbled_or_missing_solved_list_fails(tmp_path, monkeypatch, capsys, damage):
    data = result()
    damage(record_of(data, SETUP))
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"{CORNER} nokit_dfrtp {SETUP}: ERROR" in out
    assert out.rstrip().endswith("1 failures without a row, FAIL")


# the command

def test_a_cell_whose_rows_all_pass_passes_and_writes_them(tmp_path, monkeypatch, capsys):
    data = result()
    stand_ins(monkeypatch, data, shift_ps=-7.5)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    assert run_main(tmp_path, "--csv", str(tmp_path / "check.csv")) == 0
    out = capsys.readouterr().out
    assert "15 of 15 off-grid points within 8 ps, worst -7.50 ps" in out
    assert out.rstrip().endswith("35 of 35 replayed entries hold, PASS")
    # four points: one bisection and a trial of the other kept search and the ten pruned
    # ones each
    assert f"{SETUP} off-grid: 4 bisections, 100 trials, 100 transients" in out
    # four entries of two tables: two searches at the value and one just below each
    assert f"{SETUP} replay: 0 bisections, 24 trials, 24 transients" in out
    with (tmp_path / "check.csv").open(newline="") as handle:
        table = list(csv.reader(handle))
    assert table[0] == verify.COLUMNS
    assert len(table) == 51
    assert all(line[verify.COLUMNS.index("result")] == "pass" for line in table[1:])
    parts = [line[verify.COLUMNS.index("kind")] for line in table[1:]]
    assert parts.count("off-grid") == 15 and parts.count("replay") == 35


def test_without_replay_only_the_off_grid_points_run(tmp_path, monkeypatch, capsys):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    assert run_main(tmp_path, "--no-replay") == 0
    out = capsys.readouterr().out
    assert " replay of entry " not in out
    assert "15 of 15 off-grid points within 8 ps, worst +0.00 ps" in out
    assert out.rstrip().endswith("replay not run, PASS")


def test_a_point_past_the_bound_fails_and_is_named(tmp_path, monkeypatch, capsys):
    data = result()
    stand_ins(monkeypatch, data, shift_ps=8.5)
    monkeypatch.setattr(verify, "run_workers", in_process())
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"{CORNER} nokit_dfrtp {SETUP} rise_constraint off-grid at " in out
    assert "+8.50 ps, 11 more trialled at table + 8 ps, MISS" in out
    assert out.rstrip().endswith("FAIL")


def test_a_missing_tables_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(verify, "run_workers", in_process())
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"{CORNER} nokit_dfrtp: ERROR" in out and "0 of 0 off-grid points" in out


def test_a_result_without_a_constraint_arc_fails(tmp_path, monkeypatch, capsys):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    data["arcs"] = [record for record in data["arcs"]
                    if jobs.arc_key(record) != "CLK to D (hold_rising)"]
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"{CORNER} nokit_dfrtp CLK to D (hold_rising): ERROR no arc record" in out


def drop_entry(record):
    record["tables"]["rise_constraint"][1].pop()


def blank_entry(record):
    record["tables"]["rise_constraint"][2][0] = None


def drop_index(record):
    record["index_2"] = None


@pytest.mark.parametrize("damage", [drop_entry, blank_entry, drop_index])
def test_a_garbled_table_fails(tmp_path, monkeypatch, capsys, damage):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    damage(record_of(data, SETUP))
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1
    assert f"{CORNER} nokit_dfrtp {SETUP}: ERROR" in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["garbled", "trtol", "corner"])
def test_an_unreadable_result_fails(tmp_path, monkeypatch, damage):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process())
    if damage == "garbled":
        data = json.dumps(data)[:-40]
    elif damage == "trtol":
        del data["trtol"]
    else:
        data["corner"] = "ss_150C_1v60"
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1


def test_a_worker_that_raises_fails_the_rows_of_its_arc(tmp_path, monkeypatch, capsys):
    data = result()
    stand_ins(monkeypatch, data)
    monkeypatch.setattr(verify, "run_workers", in_process(failing="CLK to D (hold_rising)"))
    write_result(tmp_path, data)
    assert run_main(tmp_path) == 1
    out = capsys.readouterr().out
    failed = [line for line in out.splitlines() if ": ERROR worker failed" in line]
    assert len(failed) == 4 + 8
    assert all(line.startswith(f"{CORNER} nokit_dfrtp CLK to D (hold_rising) ") for line in failed)
    assert "11 of 15 off-grid points" in out and "27 of 35 replayed entries hold" in out


def test_a_search_that_fails_at_one_point_fails_that_row_alone(monkeypatch):
    data = result()
    least = model(data)
    first, _ = labels_of(record_of(data, SETUP), "rise_constraint")
    plain = least[SETUP][first]

    def broken(x, y):
        if x > 0.6 and y < 0.1325:
            raise char.ConstraintError("no passing trial up to 1500.0 ps after 8 widenings")
        return plain(x, y)

    least[SETUP][first] = broken
    rows = judged_rows(monkeypatch, SETUP, data, least)
    failed = [row for row in rows if row["result"] == "ERROR"]
    assert [(row["part"], row["table"]) for row in failed] == [("off-grid", "rise_constraint"),
                                                               ("replay", "rise_constraint")]
    assert all("no passing trial" in row["note"] for row in failed)
    assert sum(row["result"] == "pass" for row in rows) == len(rows) - 2


def test_an_outcome_for_another_point_fails(monkeypatch):
    data = result()
    record = record_of(data, SETUP)
    stand_ins(monkeypatch, data)
    arc = arc_of(SETUP)
    items = verify.plan_arc(description(), arc, record, 0, NOKIT_RAMP)
    outcome = verify.arc_worker(str(DESCRIPTION), {"name": CORNER}, "nokit.sp", "run", "cache",
                                arc, record, items, TOLERANCES)
    outcome = copy.deepcopy(outcome)
    outcome["items"][2]["x"] += 0.01
    rows = [dict(item, corner=CORNER, cell="nokit_dfrtp", arc=SETUP, result="ERROR",
                 note="not run") for item in items]
    verify.fill(rows, outcome)
    assert all(row["result"] == "ERROR" and "unreadable" in row["note"] for row in rows)


def test_a_worker_process_that_raises_fails(tmp_path, capsys):
    # the spawned workers find no netlist in the empty build folder and raise
    data = result()
    data["arcs"] = [record for record in data["arcs"] if jobs.arc_key(record) != SETUP]
    write_result(tmp_path, data)
    assert run_main(tmp_path, "--jobs", "2") == 1
    out = capsys.readouterr().out
    assert out.count("ERROR worker failed: JobError: netlist missing") == 11 + 27
    assert f"{SETUP}: ERROR no arc record" in out


def test_a_worker_that_cannot_start_fails_by_its_arc(capsys):
    # spawn pickles the payload, and a lambda cannot be pickled
    payloads = [{"corner": {"name": CORNER}, "arc": arc_of(key), "cell": lambda: None}
                for key in (SETUP, "CLK to D (hold_rising)")]
    outcomes = verify.run_workers(payloads, 2)
    assert all(isinstance(outcome, verify.CheckError) for outcome in outcomes)
    assert all(str(outcome).startswith("worker failed: did not start (") for outcome in outcomes)
    err = capsys.readouterr().err
    assert f"constraint check: {CORNER} {SETUP} failed: did not start" in err
    assert f"constraint check: {CORNER} CLK to D (hold_rising) failed: did not start" in err


# the committed tt tables with one pulse made short, on ngspice

TT_CELL = "sky130_fd_sc_hd__dfrtp_1"
CLK_PULSE = "CLK to CLK (min_pulse_width)"
COMMITTED = Path(__file__).resolve().parent.parent / "constraints" / CORNER / f"{TT_CELL}.json"
BELOW_RAMP = "the value lies below the pulse's own full ramp"
SHORT_PULSES = {
    # the CLK high pulse at 0.07125 ns set from 0.166 to 0.100 ns, under its ramp of 0.119 ns
    "clk_high_below_ramp": (CLK_PULSE, "rise_constraint", 0.07125, lambda value: 0.100,
                            BELOW_RAMP),
    # the RESET_B low pulse at 0.255 ns 116 ps short, under its ramp of 0.425 ns
    "reset_low_below_ramp": (PULSE_LINE, "fall_constraint", 0.255, lambda value: value - 0.116,
                             BELOW_RAMP),
    # the RESET_B low pulse at 0.1325 ns 116 ps short, still above its ramp of 0.221 ns, so
    # only the simulation can tell
    "reset_low_above_ramp": (PULSE_LINE, "fall_constraint", 0.1325, lambda value: value - 0.116,
                             "fails at the committed value in RESET_B fall_constraint"),
}


@pytest.fixture(scope="module")
def tt_build(tmp_path_factory):
    """a build folder with the fresh tt netlist, whose cache the cases share"""
    require("libngspice")
    build = tmp_path_factory.mktemp("tt") / "build"
    netlist = build / "netlists" / CORNER / f"{TT_CELL}.sp"
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(extracted_netlist(TT_CELL), netlist)
    return build


@pytest.mark.parametrize("case", SHORT_PULSES)
def test_a_short_committed_pulse_fails_naming_its_entry(tt_build, tmp_path, capsys, case):
    key, table, slew, change, reason = SHORT_PULSES[case]
    data = json.loads(COMMITTED.read_text())
    record = record_of(data, key)
    position = next(number for number, value in enumerate(record["index_1"])
                    if value == pytest.approx(slew))
    values = record["tables"][table]
    values[position] = change(values[position])
    folder = tmp_path / "tables" / CORNER
    folder.mkdir(parents=True)
    (folder / f"{TT_CELL}.json").write_text(json.dumps(data))
    slew = record["index_1"][position]

    # the table check sees a pulse under its ramp alone
    below = values[position] < slew / 0.6
    assert shapes.main(["--corner", CORNER, str(folder)]) == (1 if below else 0)
    if below:
        assert f"tables: {TT_CELL} {key} {table}[{position}] at {slew:.6g} ns = " \
               f"{values[position]:.6g} ns lies below its own full ramp of " \
               f"{slew / 0.6:.6g} ns" in capsys.readouterr().err

    assert verify.main(["--tables", str(tmp_path / "tables"), "--build", str(tt_build),
                        "--corner", CORNER, "--jobs", "1", "--arc", key, TT_CELL]) == 1
    out = capsys.readouterr().out
    missed = [line for line in out.splitlines() if " replay of entry " in line and "MISS" in line]
    assert len(missed) == 1
    assert missed[0].startswith(f"{CORNER} {TT_CELL} {key} {table} replay of entry "
                                f"[{position}] at {slew:.6g} ns: {values[position]:.5f} ns")
    assert reason in missed[0]
    entries = [line for line in out.splitlines() if " replay of entry " in line]
    assert len(entries) == len(record["index_1"]) * len(record["tables"])
    assert out.rstrip().endswith("FAIL")
