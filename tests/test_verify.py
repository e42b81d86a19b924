import copy
import json
from pathlib import Path

import pytest

from ifaged.verify import pending, summary, tables

CASES = Path(__file__).resolve().parent / "cases"


# pending list

def test_pending_list_of_parts_not_built_passes():
    assert pending.main([str(CASES / "pending" / "clean")]) == 0


@pytest.mark.parametrize("name", ["arcs_waived", "reference_waived", "own_accuracy"])
def test_accuracy_gate_on_the_list_fails(name, capsys):
    assert pending.main([str(CASES / "pending" / name)]) == 1
    assert "accuracy" in capsys.readouterr().err


def test_left_out_cell_may_stand_but_not_an_arc():
    rows = pending.read(CASES / "pending" / "liberty_row")
    assert pending.accuracy_rows(rows) == []
    rows = pending.read(CASES / "pending" / "arcs_waived")
    assert pending.accuracy_rows(rows) == [rows[1][0]]


def test_reason_of_two_words_fails():
    with pytest.raises(pending.PendingError, match="three words"):
        pending.read(CASES / "pending" / "short_reason")


def test_missing_pending_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 1


def test_project_pending_list_holds_no_accuracy_gate():
    root = CASES.parent.parent
    assert pending.main([str(root / "signoff" / "pending")]) == 0


# characterisation summary

def job(cell="sky130_fd_sc_hd__dfrtp_1", worst=1.5):
    return {
        "cell": cell, "corner": "tt_025C_1v80", "pins": {},
        "arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                  "refinement": {"rounds": 1, "points": [8, 7], "added": [1, 0], "runs": 99,
                                 "worst_middle_percent": worst}}],
        "summary": {"sessions": 1, "transients": 675, "cache_hits": 0,
                    "core_seconds": 344.2, "wall_seconds": 343.1}}


def write_job(folder, data, name="a.json"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(json.dumps(data))


def test_summary_row_carries_counts_and_grid(tmp_path):
    write_job(tmp_path, job())
    rows = summary.rows(tmp_path)
    assert len(rows) == 1
    row = rows[0]
    assert (row["grid"], row["added"], row["runs"]) == ("8x7", "1+0", 99)
    assert (row["sessions"], row["transients"], row["core_seconds"]) == (1, 675, 344.2)
    assert "| 8x7 | 1+0 | 1.50 | 99 | 1 | 675 |" in summary.render(rows)


def test_summary_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(summary.SummaryError, match="no characterisation results"):
        summary.rows(tmp_path)


@pytest.mark.parametrize("damage", ["summary", "arcs", "sessions", "refinement", "garbled"])
def test_summary_of_a_damaged_job_fails(tmp_path, damage):
    data = copy.deepcopy(job())
    if damage in ("summary", "arcs"):
        del data[damage]
    elif damage == "sessions":
        data["summary"]["sessions"] = 0
    elif damage == "refinement":
        del data["arcs"][0]["refinement"]
    if damage == "garbled":
        tmp_path.mkdir(exist_ok=True)
        (tmp_path / "a.json").write_text('{"cell": ')
    else:
        write_job(tmp_path, data)
    assert summary.main([str(tmp_path)]) == 1


# table shape



def arc(values, name="cell_rise"):
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
            "index_1": [0.01, 0.5], "index_2": [0.001, 0.01, 0.1], "tables": {name: values}}


def test_tables_growing_with_load_pass():
    assert tables.check_arc("c", arc([[0.1, 0.2, 0.9], [0.2, 0.3, 1.0]])) == []


@pytest.mark.parametrize("row", [[0.1, 0.2, 0.2], [0.1, 0.2, 0.19999], [0.2, 0.1, 0.9]])
def test_a_table_that_stops_growing_fails(row):
    faults = tables.check_arc("c", arc([[0.1, 0.2, 0.9], row]))
    assert len(faults) == 1 and "does not grow" in faults[0] and "cell_rise[1]" in faults[0]


def test_a_transition_of_zero_fails():
    faults = tables.check_arc("c", arc([[0.0, 0.2, 0.9], [0.1, 0.3, 1.0]], "rise_transition"))
    assert any("not positive" in fault for fault in faults)


def test_a_table_of_the_wrong_size_fails():
    with pytest.raises(tables.TableError, match="size"):
        tables.check_arc("c", arc([[0.1, 0.2], [0.2, 0.3]]))


def test_an_empty_or_garbled_folder_fails(tmp_path):
    assert tables.main([str(tmp_path)]) == 1
    (tmp_path / "a.json").write_text('{"cell": "x"}')
    assert tables.main([str(tmp_path)]) == 1
