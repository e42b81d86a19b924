import copy
import json
from pathlib import Path

import pytest

from ifaged import corners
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
    assert "| 8x7 | 1+0 | 1.50 |  | 99 | 1 | 675 |" in summary.render(rows)


def test_summary_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(summary.SummaryError, match="no characterisation results"):
        summary.rows(tmp_path)


@pytest.mark.parametrize("transients, hits, passes", [(0, 1, True), (1, 675, False),
                                                      (0, 0, False)])
def test_a_job_without_a_session_passes_only_when_the_cache_answered_it(tmp_path, transients,
                                                                         hits, passes):
    data = copy.deepcopy(job())
    data["summary"].update(sessions=0, transients=transients, cache_hits=hits)
    write_job(tmp_path, data)
    assert (summary.main([str(tmp_path)]) == 0) == passes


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
    assert tables.main(["--corner", CORNER, str(tmp_path)]) == 1
    (tmp_path / "a.json").write_text('{"cell": "x"}')
    assert tables.main(["--corner", CORNER, str(tmp_path)]) == 1


# constraint tables

CORNER = "tt_025C_1v80"
# the tt header's thresholds (20% and 80%) and derate (1.0): a full ramp is the slew over 0.6
TT_RAMP = tables.Ramp({"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0},
                      1.0)

def setup_arc(values=None):
    return {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
            "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5],
            "tables": {"rise_constraint": values or [[0.08, 0.14], [0.05, 0.11], [-0.01, 0.05]],
                       "fall_constraint": [[0.16, 0.2], [0.13, 0.17], [0.07, 0.11]]}}


def pulse_arc(values=None):
    return {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "related_output_pin": "Q",
            "index_1": [0.01, 0.5, 1.5], "index_2": None,
            "tables": {"rise_constraint": values or [0.14, 0.86, 2.52]}}


def test_constraint_tables_pass_with_negative_values():
    assert tables.check_arc("c", setup_arc()) == []
    assert tables.check_arc("c", setup_arc([[-0.3, -0.2], [-0.4, -0.5], [-0.1, -0.6]])) == []
    assert tables.check_arc("c", pulse_arc(), TT_RAMP) == []
    arc = pulse_arc()
    del arc["index_2"]
    assert tables.check_arc("c", arc, TT_RAMP) == []


CONSTRAINT_DAMAGE = {
    "short 1-D table": (lambda: pulse_arc([0.14, 0.22]), r"CLK to CLK \(min_pulse_width\) rise_constraint: size"),
    "long 1-D table": (lambda: pulse_arc([0.14, 0.22, 0.38, 0.5]), "rise_constraint: size"),
    "1-D table given as rows": (lambda: pulse_arc([[0.14], [0.22], [0.38]]), "is not a number"),
    "short 2-D row": (lambda: setup_arc([[0.08, 0.14], [0.05], [-0.01, 0.05]]),
                      r"CLK to D \(setup_rising\) rise_constraint: size"),
    "missing 2-D row": (lambda: setup_arc([[0.08, 0.14], [0.05, 0.11]]), "rise_constraint: size"),
    "text value": (lambda: setup_arc([[0.08, "0.14"], [0.05, 0.11], [-0.01, 0.05]]), "'0.14' is not a number"),
    "nan": (lambda: setup_arc([[0.08, float("nan")], [0.05, 0.11], [-0.01, 0.05]]), "nan is not a number"),
    "pulse with index_2": (lambda: {**pulse_arc(), "index_2": [0.01, 0.5]}, "min_pulse_width table has no index_2"),
    "no constraint table": (lambda: {**setup_arc(), "tables": {}}, "no rise_constraint or fall_constraint"),
    "no tables": (lambda: {key: value for key, value in setup_arc().items() if key != "tables"},
                  "no rise_constraint or fall_constraint"),
    "delay table on a constraint arc": (lambda: {**setup_arc(), "tables": {"cell_rise": [[0.1, 0.2]] * 3}},
                                        "no rise_constraint"),
    "extra delay table": (lambda: {**setup_arc(), "tables": {**setup_arc()["tables"], "cell_rise": [[0.1, 0.2]] * 3}},
                          "cell_rise: not a table of a constraint arc"),
    "no index_1": (lambda: {key: value for key, value in setup_arc().items() if key != "index_1"},
                   "index_1 is missing, garbled"),
    "garbled index_2": (lambda: {**setup_arc(), "index_2": [0.01]}, "index_2 is missing, garbled"),
    "index_1 not increasing": (lambda: {**setup_arc(), "index_1": [0.01, 1.5, 0.5]}, "index_1 .* not increasing"),
}


@pytest.mark.parametrize("case", CONSTRAINT_DAMAGE)
def test_a_damaged_constraint_table_fails(case):
    build, message = CONSTRAINT_DAMAGE[case]
    with pytest.raises(tables.TableError, match=message):
        tables.check_arc("c", build(), TT_RAMP)


def test_a_damaged_constraint_table_names_file_and_arc(tmp_path, capsys):
    data = {"cell": "sky130_fd_sc_hd__dfrtp_1", "corner": CORNER,
            "arcs": [arc([[0.1, 0.2, 0.9], [0.2, 0.3, 1.0]]), setup_arc(),
                     pulse_arc([0.14, 0.22])]}
    write_job(tmp_path, data, "dfrtp_1.json")
    assert tables.main(["--corner", CORNER, str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "dfrtp_1.json" in error and "CLK to CLK (min_pulse_width) rise_constraint: size" in error


def test_a_folder_with_constraint_tables_passes(tmp_path, capsys):
    data = {"cell": "sky130_fd_sc_hd__dfrtp_1", "corner": CORNER,
            "arcs": [arc([[0.1, 0.2, 0.9], [0.2, 0.3, 1.0]]), setup_arc(), pulse_arc()]}
    write_job(tmp_path, data)
    assert tables.main(["--corner", CORNER, str(tmp_path)]) == 0
    assert "no pulse is shorter than its own full ramp" in capsys.readouterr().out


# pulse floor

CELL = "sky130_fd_sc_hd__dfrtp_1"
CLK_PULSE = "CLK to CLK (min_pulse_width)"
RESET_PULSE = "RESET_B to RESET_B (min_pulse_width)"


def committed():
    root = CASES.parent.parent
    return json.loads((root / "constraints" / CORNER / f"{CELL}.json").read_text())


def pulse_record(data, key):
    return next(record for record in data["arcs"]
                if f"{record['related_pin']} to {record['pin']} ({record['timing_type']})" == key)


def clk_high_short(data):
    # the CLK high pulse at 0.07125 ns, about 66 ps short and below its full ramp of 0.11875 ns
    record = pulse_record(data, CLK_PULSE)
    position = next(number for number, slew in enumerate(record["index_1"])
                    if slew == pytest.approx(0.07125))
    assert record["tables"]["rise_constraint"][position] == pytest.approx(0.166, abs=0.001)
    record["tables"]["rise_constraint"][position] = 0.100
    return f"{CELL} {CLK_PULSE} rise_constraint[{position}] at 0.07125 ns = 0.1 ns lies below " \
           f"its own full ramp of 0.11875 ns"


def reset_low_short(data):
    # the RESET_B low pulse at 0.255 ns, 116 ps short and below its full ramp of 0.425 ns
    record = pulse_record(data, RESET_PULSE)
    position = next(number for number, slew in enumerate(record["index_1"])
                    if slew == pytest.approx(0.255))
    record["tables"]["fall_constraint"][position] -= 0.116
    value = record["tables"]["fall_constraint"][position]
    assert value < 0.425
    return f"{CELL} {RESET_PULSE} fall_constraint[{position}] at 0.255 ns = {value:.6g} ns lies " \
           f"below its own full ramp of 0.425 ns"


def test_the_committed_pulse_widths_pass(tmp_path, capsys):
    write_job(tmp_path, committed(), f"{CELL}.json")
    assert tables.main(["--corner", CORNER, str(tmp_path)]) == 0
    assert "no pulse is shorter than its own full ramp" in capsys.readouterr().out


@pytest.mark.parametrize("corrupt", [clk_high_short, reset_low_short])
def test_a_committed_pulse_below_its_full_ramp_fails_naming_the_entry(tmp_path, capsys, corrupt):
    data = committed()
    line = corrupt(data)
    write_job(tmp_path, data, f"{CELL}.json")
    assert tables.main(["--corner", CORNER, str(tmp_path)]) == 1
    assert capsys.readouterr().err.splitlines() == [f"tables: {line}"]


def test_a_pulse_one_resolution_below_its_full_ramp_fails_and_one_at_it_passes():
    ramp = 0.5 / 0.6
    assert tables.check_arc("c", pulse_arc([0.14, ramp, 2.5]), TT_RAMP) == []
    faults = tables.check_arc("c", pulse_arc([0.14, ramp - 0.0005, 2.5]), TT_RAMP)
    assert faults == ["c CLK to CLK (min_pulse_width) rise_constraint[1] at 0.5 ns = 0.832833 ns "
                      "lies below its own full ramp of 0.833333 ns"]


def test_every_pulse_below_its_full_ramp_is_named():
    faults = tables.check_arc("c", pulse_arc([0.0162, 0.86, 2.4995]), TT_RAMP)
    assert [fault.split(" at ")[0] for fault in faults] == [
        "c CLK to CLK (min_pulse_width) rise_constraint[0]",
        "c CLK to CLK (min_pulse_width) rise_constraint[2]"]


def test_the_full_ramp_is_read_from_the_corners_kit_header():
    ramp = tables.kit_ramp(corners.find_corner(CORNER))
    assert ramp.full_ramp(0.87) == pytest.approx(1.45, abs=1e-12)
    assert tables.kit_ramp(corners.find_corner("ss_150C_1v60")).full_ramp(1.5) > 0


def test_a_pulse_without_a_header_fails():
    with pytest.raises(tables.TableError, match="no kit header for the pulse floor"):
        tables.check_arc("c", pulse_arc())


def nokit_corners(tmp_path, kit_lib):
    text = (CASES.parent.parent / "corners.toml").read_text()
    path = tmp_path / "corners.toml"
    path.write_text(text.replace('kit_lib = "sky130_fd_sc_hd__tt_025C_1v80"',
                                 f'kit_lib = "{kit_lib}"'))
    return path


def test_a_missing_kit_header_fails(tmp_path, capsys):
    write_job(tmp_path / "tables", committed(), f"{CELL}.json")
    corners_toml = nokit_corners(tmp_path, "nokit")
    assert tables.main(["--corner", CORNER, "--corners", str(corners_toml),
                        str(tmp_path / "tables")]) == 1
    error = capsys.readouterr().err
    assert "no kit header for the pulse floor" in error and "nokit.lib" in error


def test_a_garbled_kit_header_fails(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "pdk" / "nokit" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    (folder / "nokit_unbalanced.lib").write_text((CASES / "kit_unbalanced.lib").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "nokit")
    write_job(tmp_path / "tables", committed(), f"{CELL}.json")
    corners_toml = nokit_corners(tmp_path, "nokit_unbalanced")
    assert tables.main(["--corner", CORNER, "--corners", str(corners_toml),
                        str(tmp_path / "tables")]) == 1
    assert "unbalanced braces" in capsys.readouterr().err


def test_an_unknown_corner_fails(tmp_path, capsys):
    write_job(tmp_path, committed(), f"{CELL}.json")
    assert tables.main(["--corner", "nokit", str(tmp_path)]) == 1
    assert "unknown corner nokit" in capsys.readouterr().err


def test_results_of_another_corner_fail(tmp_path, capsys):
    write_job(tmp_path, committed(), f"{CELL}.json")
    assert tables.main(["--corner", "ss_150C_1v60", str(tmp_path)]) == 1
    assert "the result is of corner tt_025C_1v80, not ss_150C_1v60" in capsys.readouterr().err


def test_a_folder_without_a_corner_is_refused():
    with pytest.raises(SystemExit):
        tables.main([str(CASES)])


# summary of constraint arcs

def constraint_job():
    data = job()
    data["arcs"] += [
        {**setup_arc(), "refinement": {"rounds": 1, "points": [4, 3], "added": [1, 0], "runs": 17,
                                       "worst_middle_ps": 3.2}},
        {**pulse_arc(), "refinement": {"rounds": 0, "points": [3], "added": [0], "runs": 5,
                                       "worst_middle_ps": 0.86}}]
    return data


def test_summary_rows_of_constraint_arcs(tmp_path):
    write_job(tmp_path, constraint_job())
    rows = summary.rows(tmp_path)
    assert [(row["arc"], row["grid"], row["added"], row["middle"], row["middle_ps"]) for row in rows] == [
        ("CLK to Q (rising_edge)", "8x7", "1+0", 1.5, None),
        ("CLK to D (setup_rising)", "4x3", "1+0", None, 3.2),
        ("CLK to CLK (min_pulse_width)", "3", "0", None, 0.86)]
    text = summary.render(rows)
    assert "| CLK to Q (rising_edge) | 8x7 | 1+0 | 1.50 |  | 99 |" in text
    assert "| CLK to D (setup_rising) | 4x3 | 1+0 |  | 3.2 | 17 |" in text
    assert "| CLK to CLK (min_pulse_width) | 3 | 0 |  | 0.9 | 5 |" in text


@pytest.mark.parametrize("damage, message", [
    (lambda refinement: refinement.pop("worst_middle_ps"), r"CLK to D \(setup_rising\) refinement worst_middle_ps"),
    (lambda refinement: refinement.update(worst_middle_ps=-1.0), "worst_middle_ps is missing or garbled"),
    (lambda refinement: refinement.update(worst_middle_ps="3.2"), "worst_middle_ps is missing or garbled"),
    (lambda refinement: refinement.update(worst_middle_ps=float("nan")), "worst_middle_ps"),
    (lambda refinement: refinement.update(points=[4, 3, 2]), "points is not one count per index"),
    (lambda refinement: refinement.update(added=[1]), "points and added differ"),
    (lambda refinement: refinement.pop("runs"), "runs is missing"),
    (lambda refinement: refinement.clear(), "points is not one count per index"),
])
def test_summary_of_a_damaged_constraint_record_fails(tmp_path, damage, message):
    data = constraint_job()
    damage(data["arcs"][1]["refinement"])
    write_job(tmp_path, data, "dfrtp_1.json")
    with pytest.raises(summary.SummaryError, match=rf"dfrtp_1\.json: .*{message}"):
        summary.rows(tmp_path)


def test_summary_of_a_constraint_arc_without_refinement_fails(tmp_path, capsys):
    data = constraint_job()
    del data["arcs"][2]["refinement"]
    write_job(tmp_path, data, "dfrtp_1.json")
    assert summary.main([str(tmp_path)]) == 1
    assert "dfrtp_1.json: CLK to CLK (min_pulse_width) has no refinement record" in capsys.readouterr().err
