import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"


def extracted(tmp_path):
    source = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not source.is_file():
        subprocess.run(["signoff", "extract", "signoff/ifaged.toml", CELL], cwd=ROOT, check=True,
                       capture_output=True)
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
arc = run.description['arc'][0]
results = {}
for plan in stimulus.plans_for(run.description, arc):
    for divisor in (20, 40):
        run.step_divisor = divisor
        point = run.arc_point(plan, 0.0230506e-9, 0.0013271800e-12, {})
        results[f'{plan.label()} {divisor}'] = point
print(json.dumps(results))
"""


def test_halving_the_step_moves_delay_and_slew_under_half_a_percent(tmp_path):
    netlist = extracted(tmp_path)
    done = subprocess.run(
        [sys.executable, "-c", HALVED_STEP, str(ROOT / "corners.toml"), CELL, str(netlist),
         str(tmp_path / "run"), str(tmp_path / "cache")],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=600)
    assert done.returncode == 0, done.stderr
    results = json.loads(done.stdout.splitlines()[-1])
    labels = {key.rsplit(" ", 1)[0] for key in results}
    assert len(labels) == 2
    for label in labels:
        coarse, fine = results[f"{label} 20"], results[f"{label} 40"]
        for figure in ("delay", "transition"):
            assert abs(coarse[figure] - fine[figure]) <= 0.005 * abs(fine[figure]), (label, figure)
