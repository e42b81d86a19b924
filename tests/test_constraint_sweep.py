import json
import os
import subprocess
import sys
from pathlib import Path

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
