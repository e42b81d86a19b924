import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import extracted_netlist, require

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_1"

# one libngspice session per process, so the sweep runs in a child
SWEEP = """
import json, sys
from ifaged.verify.constraint_report import sweep
print(json.dumps(sweep(*sys.argv[1:6])))
"""


def test_data_edge_swept_in_one_picosecond_steps_across_a_bisected_setup(tmp_path):
    require("libngspice")
    netlist = extracted_netlist(CELL)
    done = subprocess.run(
        [sys.executable, "-c", SWEEP, str(ROOT / "corners.toml"), CELL, str(netlist),
         str(tmp_path / "run"), str(tmp_path / "cache")],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=900)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    delay = found["delay"]
    rows = {row["step"]: row for row in found["rows"]}

    # the change from fail to pass lies within the 0.5 ps resolution below the value
    assert all(rows[step]["passed"] for step in range(0, 6))
    assert not any(rows[step]["passed"] for step in range(-5, 0))

    # pushout of the swept edge, read apart from the judge: at most 10% at the value and past
    # it 1 ps earlier; a pushout read as 1% or 100%, or the falling edge, would fail here
    assert rows[0]["final"] > 0.9 * 1.8
    assert 1.09 * delay <= rows[0]["delay"] <= 1.10 * delay
    assert rows[-1]["delay"] is None or rows[-1]["delay"] > 1.10 * delay


# the far trial of a recovery search at one slew of RESET_B serves its other slews
FAR_TRIAL = """
import json, sys
from ifaged import corners
from ifaged.char import job as jobs, constraints
corner = corners.find_corner('tt_025C_1v80', sys.argv[1])
run = jobs.Job(sys.argv[2], corner, sys.argv[3], sys.argv[4], sys.argv[5])
run.open()
arc = next(a for a in run.description['arc'] if a['timing_type'] == 'recovery_rising')
search = next(s for s in constraints.searches_for(run.description, arc, 'rise_constraint')
              if s.history == 'edge')
found = {}
for first in (0.01, 1.5):
    searcher = constraints.Searcher(run, arc)
    reference = searcher.reference(search, 0.5, first)
    found[first] = [reference['delay'],
                    searcher.passes(search, 0.5, 1.5, 52e-12, reference)]
print(json.dumps(found))
"""


@pytest.mark.xfail(strict=True, reason="listed miss: the far trial of a lead search is kept by "
                   "slew of the related pin alone, but its undisturbed delay moves by about 1 ps "
                   "with the slew of the constrained pin, and the tt recovery at 0.5 ns, 1.5 ns "
                   "passes at 52 ps with the far trial of 0.01 ns and fails with its own")
def test_a_recovery_trial_does_not_hang_on_which_slew_gave_its_far_trial(tmp_path):
    require("libngspice")
    done = subprocess.run(
        [sys.executable, "-c", FAR_TRIAL, str(ROOT / "corners.toml"), CELL,
         str(extracted_netlist(CELL)), str(tmp_path / "run"), str(tmp_path / "cache")],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=900)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert found["0.01"][1] == found["1.5"][1]
