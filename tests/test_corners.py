import re
from pathlib import Path

import pytest

from ifaged.corners import (CORNERS_TOML, CornerError, coldest_corner, hottest_corner,
                            kit_lib_dir, main, mission_rows, read_project_corners,
                            shipped_corners, write_report)

CASES = Path(__file__).parent / "cases" / "corners"
PROJECT = CASES / "project"


@pytest.fixture(scope="module")
def kit_rows():
    return shipped_corners()


# real kit

def test_kit_every_lib_is_read(kit_rows):
    assert len(kit_rows) == len(list(kit_lib_dir().glob("*.lib")))


def test_kit_ccsnoise_files_duplicate_their_sibling(kit_rows):
    noise = [row for row in kit_rows if row["file"].endswith("_ccsnoise.lib")]
    assert noise
    for row in noise:
        assert row["duplicate_of"] == row["file"].replace("_ccsnoise.lib", ".lib")
    plain = [row for row in kit_rows if not row["file"].endswith("_ccsnoise.lib")]
    assert all(row["duplicate_of"] is None for row in plain)


def test_kit_hottest_temperature_is_100(kit_rows):
    assert hottest_corner(kit_rows)["temperature"] == 100.0


def test_kit_mission_corner_is_extrapolated_by_50():
    rows = {row["name"]: row for row in mission_rows(CORNERS_TOML)}
    status = "extrapolated, 50 C beyond the hottest shipped corner (ss_100C_1v60)"
    assert rows["ss_150C_1v60"]["status"] == status
    assert rows["ss_150C_1v60__auto15y"]["status"] == status
    assert rows["tt_025C_1v80"]["status"] == "kit corner"


def test_kit_folder_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT"):
        shipped_corners()


def test_kit_folder_of_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(CornerError, match="nokit"):
        shipped_corners()


# hottest and coldest pick

@pytest.mark.parametrize("folder", ["hot_first", "hot_last"])
def test_hottest_and_coldest_in_either_file_order(folder):
    rows = shipped_corners(CASES / folder)
    for order in (rows, rows[::-1]):
        assert hottest_corner(order)["corner"] == "ss_090C_1v60"
        assert coldest_corner(order)["corner"] == "ss_060C_1v60"


@pytest.mark.parametrize("process, voltage, expected", [
    ("ss", 1.60, "ss_100C_1v60"),
    ("ss", 1.45, "ss_100C_1v40"),
    ("tt", 1.60, "tt_100C_1v80"),
])
def test_hottest_tie_prefers_process_then_voltage(process, voltage, expected):
    rows = shipped_corners(CASES / "tie")
    for order in (rows, rows[::-1]):
        assert hottest_corner(order, process, voltage)["corner"] == expected


def test_hottest_skips_duplicates():
    rows = shipped_corners(CASES / "ccsnoise_equal")
    for order in (rows, rows[::-1]):
        assert hottest_corner(order)["file"] == "case_hd__ss_n40C_1v60.lib"


def test_hottest_of_nothing_fails():
    with pytest.raises(CornerError, match="no shipped corners"):
        hottest_corner([])


# ccsnoise duplicates

def test_ccsnoise_with_equal_conditions_is_duplicate():
    rows = {row["file"]: row for row in shipped_corners(CASES / "ccsnoise_equal")}
    noise = rows["case_hd__ss_n40C_1v60_ccsnoise.lib"]
    assert noise["duplicate_of"] == "case_hd__ss_n40C_1v60.lib"
    assert rows["case_hd__ss_n40C_1v60.lib"]["duplicate_of"] is None


def test_ccsnoise_with_other_voltage_is_not_duplicate():
    rows = {row["file"]: row for row in shipped_corners(CASES / "ccsnoise_differs")}
    assert rows["case_hd__ss_n40C_1v60_ccsnoise.lib"]["voltage"] == 1.61
    assert rows["case_hd__ss_n40C_1v60_ccsnoise.lib"]["duplicate_of"] is None


def test_ccsnoise_without_sibling_names_the_equal_file():
    rows = {row["file"]: row for row in shipped_corners(CASES / "ccsnoise_no_sibling")}
    assert rows["case_hd__noise_ccsnoise.lib"]["duplicate_of"] == "case_hd__ss_n40C_1v60.lib"


# header reading

def test_header_stops_at_first_cell():
    row, = shipped_corners(CASES / "with_cell")
    assert (row["library"], row["corner"], row["process"]) == (
        "case_hd__tt_025C_1v80", "tt_025C_1v80", "tt")
    assert (row["voltage"], row["temperature"], row["process_factor"]) == (1.8, 25.0, 1.0)


@pytest.mark.parametrize("folder, message", [
    ("no_conditions", "no operating_conditions"),
    ("garbled", "cannot be parsed"),
    ("two_conditions", "2 operating_conditions groups"),
    ("no_voltage", "has no voltage"),
    ("nom_mismatch", "nom_temperature 100.001 differs"),
    ("no_process_prefix", "typical does not start with a process corner"),
    ("not_text", "not text"),
])
def test_bad_header_fails_naming_the_file(folder, message):
    with pytest.raises(CornerError, match=message) as caught:
        shipped_corners(CASES / folder)
    assert str(CASES / folder / "case.lib") in str(caught.value)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(CornerError, match="no .lib files"):
        shipped_corners(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(CornerError, match="does not exist"):
        shipped_corners(tmp_path / "nokit")


# project corner status

@pytest.mark.parametrize("folder", ["hot_first", "hot_last"])
def test_status_at_each_limit(folder):
    rows = {row["name"]: row["status"]
            for row in mission_rows(PROJECT / "limits.toml", CASES / folder)}
    assert rows == {
        "ss_090C_1v60": "kit corner",
        "ss_090C_1v61": "interpolated",
        "tt_090C_1v60": "interpolated",
        "ss_090p5C_1v60": "extrapolated, 0.5 C beyond the hottest shipped corner (ss_090C_1v60)",
        "ss_075C_1v60": "interpolated",
        "ss_060C_1v60": "kit corner",
        "ss_059p5C_1v60": "extrapolated, 0.5 C below the coldest shipped corner (ss_060C_1v60)",
    }


@pytest.mark.parametrize("name, message", [
    ("missing_key.toml", "has no key kit_lib"),
    ("text_voltage.toml", "key voltage is not a number"),
    ("garbled.toml", "cannot be parsed"),
    ("no_corners.toml", r"no \[\[corner\]\] tables"),
    ("absent.toml", "does not exist"),
])
def test_bad_project_file_fails_naming_it(name, message):
    with pytest.raises(CornerError, match=message) as caught:
        read_project_corners(PROJECT / name)
    assert name in str(caught.value)


def test_unknown_kit_lib_fails():
    with pytest.raises(CornerError, match="kit_lib names nokit"):
        mission_rows(PROJECT / "nokit.toml", CASES / "hot_first")


# report

def test_report_layout(tmp_path):
    path = write_report(tmp_path / "corners.md")
    text = path.read_text()
    lines = text.splitlines()
    assert "`make reports/corners.md`" in lines[0]
    assert "operating_conditions" in lines[0]
    assert "| file | corner | process | V | C | duplicate of |" in lines
    assert "| library | process | V | C | age | kit header from | status |" in lines
    mission = [line for line in lines if line.startswith("| ifaged_hd__ss_150C_1v60")]
    assert len(mission) == 2
    assert all("extrapolated, 50 C beyond the hottest shipped corner" in line
               for line in mission)
    assert not re.search(r"\d{4}-\d{2}-\d{2}", text)


def test_report_shipped_rows_sorted(tmp_path):
    lines = write_report(tmp_path / "corners.md").read_text().splitlines()
    start = lines.index("| file | corner | process | V | C | duplicate of |") + 2
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows.append((cells[2], float(cells[4]), float(cells[3])))
    assert len(rows) == len(list(kit_lib_dir().glob("*.lib")))
    assert rows == sorted(rows)


def test_main_writes_report(tmp_path):
    path = tmp_path / "corners.md"
    assert main([str(path)]) == 0
    assert path.read_text().startswith("Generated by `make reports/corners.md`")


def test_main_fails_on_bad_project_file(tmp_path, capsys):
    path = tmp_path / "corners.md"
    assert main([str(path), "--corners", str(PROJECT / "missing_key.toml")]) == 1
    assert "missing_key.toml" in capsys.readouterr().err
    assert not path.exists()
