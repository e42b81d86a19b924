import json
from pathlib import Path

import pytest

from ifaged.liberty import header as kit
from ifaged.liberty import reader
from ifaged.verify import constraint_report as report

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"


def kit_tables():
    return reader.timing_tables(kit.kit_lib_path("sky130_fd_sc_hd__tt_025C_1v80"), CELL,
                                reader.CONSTRAINT_TABLES)


def shifted(offset_ns):
    """a result whose tables are the kit's plus offset on every kit point, on an index with
    one more point in every interval, so that interpolation at a kit point is exact"""
    arcs = []
    for key, tables in kit_tables().items():
        if not tables:
            continue
        related, pin = key.split(" to ")[0], key.split(" to ")[1].split(" (")[0]
        kind = key.split("(")[1].rstrip(")")
        index_1, index_2, rows = next(iter(tables.values()))
        arc = {"pin": pin, "related_pin": related, "timing_type": kind, "index_1": index_1,
               "index_2": index_2, "tables": {}}
        for name, (_, _, values) in tables.items():
            arc["tables"][name] = ([v + offset_ns for v in values[0]] if index_2 is None
                                   else [[v + offset_ns for v in row] for row in values])
        arcs.append(arc)
    return {"corner": "tt_025C_1v80", "arcs": arcs, "inputs": {}}


@pytest.mark.parametrize("offset", [0.005, -0.012])
def test_kit_difference_is_this_table_minus_the_kit_in_ps(offset):
    found = report.kit_differences(shifted(offset), CELL)
    for name in report.CLASSES:
        assert found[name], name
        assert all(value == pytest.approx(1000 * offset, abs=1e-6) for value in found[name])
    # by hand: setup and hold have two 3x3 tables each, removal one, pulse widths 3 + 3 + 3
    assert [len(found[name]) for name in report.CLASSES] == [18, 18, 9, 9, 9]


def test_an_arc_the_kit_lacks_fails():
    data = shifted(0.0)
    data["arcs"][0]["timing_type"] = "setup_falling"
    with pytest.raises(report.ReportError, match="the kit has no"):
        report.kit_differences(data, CELL)


def test_cost_rows_need_the_search_record():
    arcs = json.loads((CASES / "tables_constraints.json").read_text())["arcs"]
    with pytest.raises(report.ReportError, match="no search record"):
        report.cost_rows({"corner": "tt_025C_1v80", "arcs": arcs})


def test_cost_rows_per_table():
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
           "refinement": {"points": [4, 3], "converged": True, "worst_middle_ps": 4.2,
                          "worst_run_ps": 5.1},
           "search": {"tables": {
               "rise_constraint": {"entries": 12, "states": 2, "bisections": 30, "trials": 200,
                                   "fresh_runs": 90, "fresh_searches": 10, "seeded_runs": 0,
                                   "seeded_searches": 0, "core_seconds": 80.0},
               "fall_constraint": {"entries": 12, "states": 2, "bisections": 20, "trials": 120,
                                   "seeded_runs": 60, "seeded_searches": 12,
                                   "core_seconds": 50.0}}}}
    rows = {row["table"]: row for row in report.cost_rows({"arcs": [arc]})}
    assert rows["rise_constraint"]["fresh"] == 9.0 and rows["rise_constraint"]["seeded"] is None
    assert rows["fall_constraint"]["seeded"] == 5.0 and rows["fall_constraint"]["fresh"] is None
    assert rows["fall_constraint"]["grid"] == "4x3"
    assert rows["fall_constraint"]["worst_run_ps"] == 5.1


def floating_arc(levels):
    return {"pin": "RESET_B", "related_pin": "CLK", "timing_type": "removal_rising",
            "histories": {"RESET_B rise_constraint [D=1] stored=0": {
                "runs": ["edge"], "floating": {"a_805_47": levels}}}}


@pytest.mark.parametrize("order", [0, 1])
def test_floating_rows_give_the_least_and_greatest_level_with_their_history(order):
    levels = {"edge": [0.70, 0.74], "clear_D1": [-0.14, -0.13], "dc_D1_pulsed": [0.98, 1.0]}
    if order:
        levels = dict(reversed(list(levels.items())))
    [row] = report.floating_rows({"arcs": [floating_arc(levels)]})
    assert (row["least"], row["least_history"]) == (-0.14, "clear_D1")
    assert (row["greatest"], row["greatest_history"]) == (1.0, "dc_D1_pulsed")


@pytest.mark.parametrize("levels", [None, {"edge": [0.7]}, {"edge": "0.7"}])
def test_floating_rows_of_a_missing_or_garbled_record_fail(levels):
    arc = floating_arc(levels)
    if levels is None:
        del arc["histories"]["RESET_B rise_constraint [D=1] stored=0"]["floating"]
    with pytest.raises(report.ReportError, match="floating nets"):
        report.floating_rows({"corner": "tt_025C_1v80", "arcs": [arc]})


def test_unreadable_tables_fail(tmp_path):
    (tmp_path / "x.json").write_text("{")
    with pytest.raises(report.ReportError):
        report.read(tmp_path / "x.json")
    with pytest.raises(report.ReportError):
        report.read(tmp_path / "missing.json")


# a rebuild against the earlier build at the kit's grid points
@pytest.mark.parametrize("offset, within", [(0.00099, True), (0.00101, False),
                                            (-0.00099, True), (-0.00101, False)])
def test_rebuild_just_inside_and_past_one_picosecond(offset, within):
    rows = report.rebuild_differences(shifted(0.0), shifted(offset), CELL)
    assert len(rows) == 9
    assert all(row["within"] == within for row in rows)
    assert all(row["worst_ps"] == pytest.approx(abs(offset) * 1000, abs=1e-6) for row in rows)
    # by hand: the setup tables are 3 by 3, the pulse-width lines 3 points
    assert {row["points"] for row in rows} == {9, 3}


@pytest.mark.parametrize("first", [0, 1])
def test_rebuild_names_the_worst_point_in_either_order(first):
    before, after = shifted(0.0), shifted(0.0)
    arc = next(arc for arc in after["arcs"] if arc["timing_type"] == "setup_rising")
    table = arc["tables"]["rise_constraint"]
    moves = [0.0004, 0.0007]
    places = [(0, 1), (2, 2)]
    for (i, j), move in zip(places, moves if first == 0 else moves[::-1]):
        table[i][j] += move
    rows = report.rebuild_differences(before, after, CELL)
    row = next(row for row in rows if row["arc"] == report.arc_label(arc)
               and row["table"] == "rise_constraint")
    i, j = places[1] if first == 0 else places[0]
    assert row["worst_ps"] == pytest.approx(0.7, abs=1e-6)
    assert row["where"][:2] == (arc["index_1"][i], arc["index_2"][j])


def test_rebuild_without_a_table_or_of_another_corner_fails():
    before, after = shifted(0.0), shifted(0.0)
    del before["arcs"][0]["tables"][next(iter(before["arcs"][0]["tables"]))]
    with pytest.raises(report.ReportError, match="the earlier build has no"):
        report.rebuild_differences(before, after, CELL)
    with pytest.raises(report.ReportError, match="the builds are of"):
        report.rebuild_differences(dict(shifted(0.0), corner="ss_150C_1v60"), after, CELL)
    garbled = shifted(0.0)
    garbled["arcs"][0]["tables"] = {name: [[float("nan")] * 3] * 3 if isinstance(rows[0], list)
                                    else [float("nan")] * 3
                                    for name, rows in garbled["arcs"][0]["tables"].items()}
    with pytest.raises(report.ReportError, match="no number"):
        report.rebuild_differences(garbled, after, CELL)


def test_totals_give_trials_an_entry_and_runs_a_fresh_search():
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
           "refinement": {"points": [4, 3], "worst_run_ps": 1.0},
           "search": {"tables": {
               "rise_constraint": {"entries": 12, "states": 2, "trials": 200, "fresh_runs": 63,
                                   "fresh_searches": 9, "wide_runs": 12, "wide_searches": 1,
                                   "core_seconds": 80.0},
               "fall_constraint": {"entries": 12, "states": 1, "trials": 100,
                                   "core_seconds": 40.0}}}}
    total = report.totals({"arcs": [arc]})
    assert total["per_entry"] == pytest.approx(300 / 24)
    assert total["fresh"] == pytest.approx(75 / 10)
    assert total["states"] == pytest.approx(1.5)
    with pytest.raises(report.ReportError, match="no entries"):
        report.totals({"arcs": []})
