import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import extracted_netlist, require
from ifaged import cells, cli
from ifaged.char import job

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"

# the stamp and the write load libngspice for its version, one session a process
STAMP = """
import json, sys
from pathlib import Path
from ifaged import cli, corners
corner = corners.find_corner(sys.argv[1], sys.argv[2])
result = json.loads(Path(sys.argv[3]).read_text())
payload = {'cell': sys.argv[4], 'corner': corner}
if len(sys.argv) > 5:
    payload['aged'] = corners.find_corner(sys.argv[5], sys.argv[2])
stamped = cli._stamp(result, payload, corner)
Path(sys.argv[3]).write_text(json.dumps(stamped))
"""

# the write with one of job's tolerances set otherwise, as a tree that changed it would have
TOLERANCE = """
import sys
from ifaged import cli
from ifaged.char import job
setattr(job, sys.argv[1], float(sys.argv[2]))
cli.main(sys.argv[3:])
"""
PLAIN = {"reltol": 1e-3, "trtol": 0.15, "chgtol": 1e-16}
DELTA = {"reltol": 1e-4, "trtol": 0.15, "chgtol": 1e-14}
PARTNER = "ss_150C_1v60__auto15y"


def run(tree, *args, code=None):
    command = [sys.executable, "-c", code, *args] if code else \
        [sys.executable, "-m", "ifaged", *args]
    return subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


@pytest.fixture
def tree(tmp_path):
    require("libngspice")
    netlist = tmp_path / "build" / "netlists" / CORNER / f"{CELL}.sp"
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(extracted_netlist(CELL), netlist)
    tables = tmp_path / "build" / "tables" / CORNER / f"{CELL}.json"
    tables.parent.mkdir(parents=True)
    tables.write_text((CASES / "tables_example.json").read_text())
    folder = tmp_path / "constraints" / CORNER
    folder.mkdir(parents=True)
    arcs = json.loads((CASES / "tables_constraints.json").read_text())["arcs"]
    path = folder / f"{CELL}.json"
    path.write_text(json.dumps({"cell": CELL, "corner": CORNER, "arcs": arcs, **PLAIN}))
    stamp(tmp_path, path)
    return tmp_path


def stamp(tree, path, partner=None):
    done = run(tree, CORNER, str(ROOT / "corners.toml"), str(path), CELL,
               *([partner] if partner else []), code=STAMP)
    assert done.returncode == 0, done.stderr


def write(tree, *extra):
    return run(tree, *arguments(tree, *extra))


def write_with(tree, constant, value):
    return run(tree, constant, repr(value), *arguments(tree, "--constraints", folder(tree)),
               code=TOLERANCE)


def arguments(tree, *extra):
    return ["write", "--corner", CORNER, "--corners", str(ROOT / "corners.toml"),
            "--out", str(tree / "out.lib"), *extra, CELL]


def folder(tree):
    return str(tree / "constraints" / CORNER)


def test_committed_constraint_tables_reach_the_library(tree):
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode == 0, done.stderr
    text = (tree / "out.lib").read_text()
    for kind in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                 "min_pulse_width"):
        assert f'timing_type : "{kind}";' in text
    assert 'related_output_pin : "Q";' in text


def test_a_library_without_its_constraint_folder_is_refused(tree):
    done = write(tree)
    assert done.returncode != 0 and "no --constraints folder" in done.stderr


def test_tables_of_another_netlist_are_refused(tree):
    netlist = tree / "build" / "netlists" / CORNER / f"{CELL}.sp"
    netlist.write_text(netlist.read_text() + "* another netlist\n")
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "another netlist_sha256" in done.stderr


@pytest.mark.parametrize("key, value", [("deck_key", "0" * 64), ("kit_sha256", "0" * 64),
                                        ("settings", {"RESOLUTION": 1e-12})])
def test_tables_of_another_deck_kit_or_search_are_refused(tree, key, value):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["inputs"][key] = value
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and f"another {key}" in done.stderr


def test_other_search_code_is_noted_and_left_to_the_check(tree):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["inputs"]["code_sha256"] = "0" * 64
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode == 0 and "other search code" in done.stderr


@pytest.mark.parametrize("converged", [False, True])
def test_an_arc_with_a_run_off_its_grid_past_the_bound_is_left_out_named(tree, converged):
    # review M4: a converged grid whose cell middles all agree can still hold an edge middle
    # of an earlier split that misses past the bound
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["arcs"][1]["refinement"] = {"converged": converged, "worst_middle_ps": 6.75,
                                     "worst_run_ps": 8.001}
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode == 0, done.stderr
    assert "hold_rising) at tt_025C_1v80 is left out" in done.stderr and "8.001 ps" in done.stderr
    text = (tree / "out.lib").read_text()
    assert "hold_rising" not in text and "setup_rising" in text


@pytest.mark.parametrize("worst", [None, "7.9", -1.0, float("nan"), True])
def test_an_arc_without_a_readable_worst_run_is_refused(tree, worst):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    refinement = data["arcs"][1]["refinement"]
    refinement.pop("worst_run_ps", None)
    if worst is not None:
        refinement["worst_run_ps"] = worst
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "worst_run_ps" in done.stderr


@pytest.mark.parametrize("damage", ["missing", "garbled", "corner", "no inputs"])
def test_missing_or_garbled_constraint_tables_are_refused(tree, damage):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("{ not json")
    elif damage == "corner":
        path.write_text(json.dumps(dict(data, corner="ss_150C_1v60")))
    else:
        del data["inputs"]
        path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "no constraint tables" in done.stderr


def test_partners_of_a_shared_index_must_share_it(tree):
    path = share(tree, DELTA)
    data = json.loads(path.read_text())
    partner = tree / "constraints" / PARTNER / f"{CELL}.json"
    other = json.loads(json.dumps(data))
    other["arcs"][0]["index_1"] = other["arcs"][0]["index_1"] + [2.0]
    partner.write_text(json.dumps(other))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "do not share one index" in done.stderr
    partner.write_text(json.dumps(data))
    assert write(tree, "--constraints", folder(tree)).returncode == 0
    partner.unlink()
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "cannot be read" in done.stderr


def test_stamp_names_netlist_description_deck_and_code(tree):
    data = json.loads((tree / "constraints" / CORNER / f"{CELL}.json").read_text())
    inputs = data["inputs"]
    assert data["netlist"] == f"build/netlists/{CORNER}/{CELL}.sp"
    assert inputs["netlist_sha256"] == cli.digest(tree / data["netlist"])
    assert inputs["description_sha256"] == cli.digest(cells.cell_file(CELL))
    assert inputs["settings"]["degrade_pct"] == 10.0
    assert inputs["settings"]["load"] == pytest.approx(0.0005e-12)
    assert len(inputs["deck_key"]) == 64 and len(inputs["code_sha256"]) == 64
    assert inputs["code_sha256"] == job.code_digest()


def test_an_arc_that_stopped_splitting_within_the_bound_is_kept_with_a_note(tree):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    data["arcs"][1]["refinement"] = {"converged": False, "worst_middle_ps": 7.9,
                                     "worst_run_ps": 7.999}
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode == 0, done.stderr
    assert "stopped splitting at its limits" in done.stderr and "7.999 ps" in done.stderr
    assert "hold_rising" in (tree / "out.lib").read_text()


def test_a_corner_without_constraint_tables_leaves_every_constraint_arc_out_named(tree):
    done = write(tree, "--without-constraints")
    assert done.returncode == 0, done.stderr
    for kind in ("setup_rising", "hold_rising", "recovery_rising", "removal_rising"):
        assert f"({kind}) at tt_025C_1v80 is left out: no constraint tables" in done.stderr
    text = (tree / "out.lib").read_text()
    assert "setup_rising" not in text and "rising_edge" in text
    both = write(tree, "--without-constraints", "--constraints", folder(tree))
    assert both.returncode != 0


# tolerances of the tree against those of the file
def committed(tree):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    shutil.copyfile(ROOT / "constraints" / CORNER / f"{CELL}.json", path)
    return path


def test_committed_tt_tables_are_written_at_the_tree_tolerances(tree):
    committed(tree)
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("constant, key, value", [("RELTOL", "reltol", 1e-4),
                                                  ("TRTOL", "trtol", 0.3),
                                                  ("CHGTOL", "chgtol", 1e-14)])
def test_committed_tt_tables_are_refused_when_a_tree_tolerance_changes(tree, constant, key,
                                                                       value):
    path = committed(tree)
    done = write_with(tree, constant, value)
    assert done.returncode != 0
    assert str(path) in done.stderr
    assert f"built with {key} {PLAIN[key]!r}" in done.stderr and f"now {value!r}" in done.stderr


def share(tree, tolerances):
    """the fixture's tables as the fresh half of the mission pair, built on the partner's
    netlist and stamped at the given tolerances"""
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    del data["inputs"]
    data.update(tolerances, shared_index={"with": PARTNER})
    path.write_text(json.dumps(data))
    aged = tree / "build" / "netlists" / PARTNER / f"{CELL}.sp"
    aged.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(extracted_netlist(CELL), aged)
    stamp(tree, path, PARTNER)
    partner = tree / "constraints" / PARTNER / f"{CELL}.json"
    partner.parent.mkdir(parents=True)
    shutil.copyfile(path, partner)
    return path


def test_tables_of_a_shared_index_are_compared_with_the_pair_tolerances(tree):
    share(tree, DELTA)
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode == 0, done.stderr
    done = write_with(tree, "DELTA_CHGTOL", 1e-16)
    assert done.returncode != 0
    assert "built with chgtol 1e-14" in done.stderr and "now 1e-16" in done.stderr


def test_tables_of_a_shared_index_at_the_plain_tolerances_are_refused(tree):
    path = share(tree, PLAIN)
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and str(path) in done.stderr
    assert "built with reltol 0.001, and the reltol of a shared index is now 0.0001" \
        in done.stderr


def test_tables_of_a_corner_alone_at_the_pair_tolerances_are_refused(tree):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    del data["inputs"]
    data.update(DELTA)
    path.write_text(json.dumps(data))
    stamp(tree, path)
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and str(path) in done.stderr
    assert "built with reltol 0.0001, and the reltol of a corner alone is now 0.001" \
        in done.stderr


@pytest.mark.parametrize("key", ["reltol", "trtol", "chgtol"])
@pytest.mark.parametrize("damage", ["missing", "text", "null"])
def test_a_missing_or_garbled_tolerance_is_refused_naming_it(tree, key, damage):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    if damage == "missing":
        del data[key]
    else:
        data[key] = str(PLAIN[key]) if damage == "text" else None
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and str(path) in done.stderr
    assert f"{key} is missing or not a number" in done.stderr


def test_a_shared_index_that_names_no_partner_is_refused(tree):
    path = tree / "constraints" / CORNER / f"{CELL}.json"
    data = json.loads(path.read_text())
    data.update(DELTA, shared_index={"rounds": 2})
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "no constraint tables" in done.stderr


# digest of the search code
def package_copy(tmp_path):
    copy = tmp_path / "ifaged"
    shutil.copytree(job.PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


@pytest.mark.parametrize("name", ["spice/deck.py", "spice/measure.py", "cells.py",
                                  "liberty/table.py", "char/constraints.py", "char/stimulus.py",
                                  "char/job.py", "char/grid.py"])
def test_code_digest_follows_every_module_of_the_search(tmp_path, name):
    copy = package_copy(tmp_path)
    assert job.code_digest(copy) == job.code_digest()
    module = copy / name
    module.write_bytes(module.read_bytes() + b"\n")
    assert job.code_digest(copy) != job.code_digest()


def test_code_digest_of_a_missing_module_fails_naming_it(tmp_path):
    copy = package_copy(tmp_path)
    (copy / "liberty" / "table.py").unlink()
    with pytest.raises(job.JobError, match="liberty/table.py"):
        job.code_digest(copy)


def test_the_fresh_half_of_a_pair_names_the_aged_netlist_and_zero_offsets(tree):
    path = share(tree, DELTA)
    data = json.loads(path.read_text())
    assert data["netlist"] == f"build/netlists/{PARTNER}/{CELL}.sp"
    assert data["inputs"]["gate_offsets"] == "zero"
    data["inputs"]["gate_offsets"] = "shifts"
    path.write_text(json.dumps(data))
    done = write(tree, "--constraints", folder(tree))
    assert done.returncode != 0 and "built with another gate_offsets" in done.stderr
