import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import extracted_netlist, require

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"


def extracted(tmp_path):
    source = extracted_netlist(CELL)
    target = tmp_path / "build" / "netlists" / "tt_025C_1v80" / f"{CELL}.sp"
    target.parent.mkdir(parents=True)
    shutil.copyfile(source, target)
    return target


def ifaged(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "ifaged", *args], cwd=tmp_path,
                          capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


def cache_files(tmp_path):
    return [p for p in (tmp_path / "build" / "cache").rglob("*") if p.is_file()]


def test_missing_kit_liberty_stops(tmp_path):
    extracted(tmp_path)
    done = ifaged(tmp_path, "characterise", "--corner", "tt_025C_1v80", "--corners",
                  str(CASES / "corners_bad" / "corners.toml"), CELL)
    assert done.returncode != 0
    assert "nokit_tt_025C_1v80" in done.stderr
    assert cache_files(tmp_path) == []


def test_unknown_cell_stops(tmp_path):
    done = ifaged(tmp_path, "characterise", "--corner", "tt_025C_1v80", "nokit_inv_1")
    assert done.returncode != 0
    assert "nokit_inv_1" in done.stderr
    assert cache_files(tmp_path) == []


def test_garbled_cell_description_stops(tmp_path):
    done = ifaged(tmp_path, "characterise", "--corner", "tt_025C_1v80",
                  str(CASES / "cells" / "dfrtp_1_garbled.toml"))
    assert done.returncode != 0
    assert "dfrtp_1_garbled.toml" in done.stderr
    assert cache_files(tmp_path) == []


def test_failed_ngspice_run_stops_and_caches_nothing(tmp_path):
    require("libngspice")
    netlist = extracted(tmp_path)
    text = netlist.read_text()
    # two sources fight on the output node, so no operating point exists
    broken = text.replace(f".ends {CELL}", "vfight1 Q VGND 0.4\nvfight2 Q VGND 1.2\n"
                                           f".ends {CELL}")
    netlist.write_text(broken)
    done = ifaged(tmp_path, "characterise", "--corner", "tt_025C_1v80", "--jobs", "1", CELL)
    assert done.returncode != 0
    assert CELL in done.stderr
    assert cache_files(tmp_path) == []
    assert not (tmp_path / "build" / "tables" / "tt_025C_1v80" / f"{CELL}.json").exists()


HALVED_STEP = """
import json, sys, tomllib
from ifaged.char import job, stimulus
corner = tomllib.load(open(sys.argv[1], 'rb'))['corner'][0]
run = job.Job(sys.argv[2], corner, sys.argv[3], sys.argv[4], sys.argv[5])
run.open()
slews, loads = run.kit_index(run.description['arc'][0])
results = {}
for arc in run.description['arc']:
    if 'timing_sense' not in arc:
        continue
    for plan in stimulus.plans_for(run.description, arc):
        if plan.history != 'edge':
            continue
        for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1])):
            for divisor in (job.STEP_DIVISOR, 2 * job.STEP_DIVISOR):
                run.step_divisor = divisor
                point = run.arc_point(plan, slew * 1e-9, load * 1e-12, {})
                results[f'{plan.label()} {slew} {load} {divisor}'] = point
print(json.dumps(results))
"""


def test_halving_the_step_moves_delay_and_slew_under_half_a_percent(tmp_path):
    require("libngspice")
    netlist = extracted(tmp_path)
    done = subprocess.run(
        [sys.executable, "-c", HALVED_STEP, str(ROOT / "corners.toml"), CELL, str(netlist),
         str(tmp_path / "run"), str(tmp_path / "cache")],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=600)
    assert done.returncode == 0, done.stderr
    results = json.loads(done.stdout.splitlines()[-1])
    from ifaged.char.job import STEP_DIVISOR
    points = {key.rsplit(" ", 1)[0] for key in results}
    # six side states of the two arcs, each written by a clock edge, at the smallest and the
    # largest grid corner
    assert len(points) == 12
    for point in points:
        coarse, fine = results[f"{point} {STEP_DIVISOR}"], results[f"{point} {2 * STEP_DIVISOR}"]
        for figure in ("delay", "transition"):
            assert abs(coarse[figure] - fine[figure]) <= 0.005 * abs(fine[figure]), (point, figure)


LONG_WINDOW = """
import json, sys, tomllib
from ifaged.char import job
corner = tomllib.load(open(sys.argv[1], 'rb'))['corner'][0]
middle = float(sys.argv[6])
results = {}
for settle in (job.CAPACITANCE_SETTLE, 5 * job.CAPACITANCE_SETTLE):
    job.CAPACITANCE_SETTLE = settle
    run = job.Job(sys.argv[2], corner, sys.argv[3], sys.argv[4], sys.argv[5])
    if 'session' not in results:
        run.open()
        results['session'] = run
    else:
        first = results['session']
        run.session, run.key, run.cache = first.session, first.key, first.cache
    run.kit_index = lambda arc: ([0.01, middle, 1.5], [0.0005, 0.17])
    results[settle] = {pin: run.capacitance(pin) for pin in run.inputs}
results.pop('session')
print(json.dumps(list(results.values())))
"""


@pytest.mark.parametrize("middle", [0.122474, 0.650743])
def test_capacitance_agrees_with_a_five_times_longer_window(tmp_path, middle):
    require("libngspice")
    netlist = extracted(tmp_path)
    done = subprocess.run(
        [sys.executable, "-c", LONG_WINDOW, str(ROOT / "corners.toml"), CELL, str(netlist),
         str(tmp_path / "run"), str(tmp_path / "cache"), str(middle)],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=600)
    assert done.returncode == 0, done.stderr
    normal, long = json.loads(done.stdout.splitlines()[-1])
    assert set(normal) == {"CLK", "D", "RESET_B"}
    for pin in normal:
        for figure in ("rise_capacitance", "fall_capacitance"):
            assert normal[pin][figure] == pytest.approx(long[pin][figure], rel=0.005), (pin, figure)
            assert 0.001 < normal[pin][figure] < 0.01, (pin, figure)


SETTLED_ENTRY = """
import json, sys, tomllib
from ifaged import corners
from ifaged.char import job
corner = corners.find_corner('ss_150C_1v60', sys.argv[1])
run = job.Job(sys.argv[2], corner, sys.argv[3], sys.argv[4], sys.argv[5],
              reltol=job.DELTA_RELTOL, trtol=job.DELTA_TRTOL, chgtol=job.DELTA_CHGTOL)
run.open()
found = {}
for arc in run.description['arc']:
    key = job.arc_key(arc)
    points = json.loads(sys.argv[6]).get(key, [])
    if points:
        found[key] = [run.evaluator(arc, every_history=True)(*point) for point in points]
print(json.dumps(found))
"""


def test_entries_at_the_review_grid_points_start_settled(tmp_path):
    # the fresh entries that came out fast with the output short of the supply before the
    # edge (review H1), at the tolerance of the mission pair, against the review's direct
    # runs at a largest step of 1% of the slew and reltol 1e-5
    require("libngspice")
    import csv
    source = extracted_netlist(CELL)
    netlist = tmp_path / "dfrtp_1.sp"
    shutil.copyfile(source, netlist)
    rows = [row for row in csv.DictReader((CASES / "deltas" / "review_points.csv").open())
            if row["kind"] == "grid" and float(row["load_pf"]) > 0.3]
    where = {}
    for row in rows:
        where.setdefault(row["arc"], []).append((float(row["slew_ns"]), float(row["load_pf"])))
    done = subprocess.run(
        [sys.executable, "-c", SETTLED_ENTRY, str(ROOT / "corners.toml"), CELL, str(netlist),
         str(tmp_path / "run"), str(tmp_path / "cache"), json.dumps(where)],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=900)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert len(rows) == 3
    for row in rows:
        values = found[row["arc"]][where[row["arc"]].index(
            (float(row["slew_ns"]), float(row["load_pf"])))]
        table = "cell_rise" if row["sense"] == "rise" else "cell_fall"
        # 2 ps is the absolute floor of signoff's arcs check; the entries of the review were
        # 21.0, 9.2 and 2.35 ps fast
        assert values[table] == pytest.approx(float(row["fresh_direct_ns"]), abs=0.002), row


# each run cached as it ends, on ngspice

def measured_points(run_dir, cache_dir, netlist, slews):
    """each slew's delay and transition of one clock plan on a new session, with its counts;
    run in a process of its own, as libngspice allows one session a process"""
    from ifaged import cells, corners
    from ifaged.char import job, stimulus
    corner = corners.find_corner("tt_025C_1v80", corners.CORNERS_TOML)
    run = job.Job(CELL, corner, netlist, run_dir, cache_dir)
    run.open()
    description = cells.load(CELL)
    plan = [plan for plan in stimulus.plans_for(description, description["arc"][0])
            if plan.history == "edge"][0]
    found = [run.arc_point(plan, slew, 5e-15, {}) for slew in slews]
    return [(value["delay"], value["transition"]) for value in found], dict(run.counts)


def in_process(*args):
    import multiprocessing
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(measured_points, args)


def test_a_reloaded_deck_gives_the_cached_run_alone_and_then_a_true_miss(tmp_path):
    require("libngspice")
    netlist = extracted(tmp_path)
    cache = tmp_path / "cache"
    first, _ = in_process(tmp_path / "first", cache, netlist, [1.5e-9, 0.05e-9])
    # a new session asks for the second point alone: every run is a hit
    hit, counts = in_process(tmp_path / "again", cache, netlist, [0.05e-9])
    assert counts["transients"] == 0 and counts["sessions"] == 0
    assert hit[0] == first[1]
    # the first miss after a string of hits runs at its own slew, not at the deck's template
    found, counts = in_process(tmp_path / "again", cache, netlist, [0.05e-9, 1.5e-9, 1.2e-9])
    alone, _ = in_process(tmp_path / "alone", tmp_path / "empty", netlist, [1.2e-9])
    assert counts["transients"] >= 1
    assert found[:2] == first[::-1]
    assert found[2] == pytest.approx(alone[0], abs=1e-15)
    assert abs(found[2][0] - first[0][0]) > 1e-12
