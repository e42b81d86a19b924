import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import extracted_netlist, require

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "histories" / "dfrtp_1_tt.toml"
RESOLUTION_PS = 0.5
# the project's deck and the ones written apart differ in their ramps' corners and steps
AGREE_PS = 1.0
AGREE_V = 0.05

# one libngspice session per process, so the bisections run in a child
BISECT = """
import json, sys, tomllib
from pathlib import Path
from ifaged import corners
from ifaged.char import constraints, job as jobs
case = tomllib.loads(Path(sys.argv[1]).read_text())
corner = corners.find_corner(case["corner"], sys.argv[2])
run = jobs.Job(case["cell"], corner, sys.argv[3], sys.argv[4], sys.argv[5])
run.open()
found = []
for row in case["row"]:
    arc = next(a for a in run.description["arc"]
               if (a["timing_type"], a["pin"]) == (row["arc"], row["pin"]))
    searches = [s for s in constraints.searches_for(run.description, arc, row["table"])
                if s.history == row["history"]]
    if len(searches) != 1:
        raise SystemExit(f"{row['history']}: {len(searches)} searches of {row['arc']}")
    searcher = constraints.Searcher(run, arc, wide=True)
    x, y = row["point"]
    value = searcher.solve(searches[0], x, y)
    level = searcher.reference(searches[0], x, y)["levels"][case["node"]]
    found.append({"value_ps": value / 1e-12, "level_v": level})
print(json.dumps(found))
"""


def case():
    return tomllib.loads(CASE.read_text())


@pytest.fixture(scope="module")
def bisected(tmp_path_factory):
    require("libngspice")
    found = case()
    netlist = extracted_netlist(found["cell"])
    scratch = tmp_path_factory.mktemp("histories")
    done = subprocess.run(
        [sys.executable, "-c", BISECT, str(CASE), str(ROOT / "corners.toml"), str(netlist),
         str(scratch / "run"), str(scratch / "cache")],
        capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=900)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


def committed(row, corner):
    data = json.loads((ROOT / "constraints" / corner / f"{case()['cell']}.json").read_text())
    arc = next(a for a in data["arcs"] if (a["timing_type"], a["pin"]) == (row["arc"], row["pin"]))
    x, y = row["point"]
    return arc, arc["tables"][row["table"]][arc["index_1"].index(x)][arc["index_2"].index(y)]


@pytest.mark.parametrize("number", range(len(case()["row"])))
def test_each_history_of_a_missed_point_is_written_as_described(bisected, number):
    row = case()["row"][number]
    found = bisected[number]
    assert found["value_ps"] == pytest.approx(row["bisected_ps"], abs=AGREE_PS), row["described"]
    assert found["level_v"] == pytest.approx(row["level_v"], abs=AGREE_V), row["described"]


@pytest.mark.parametrize("number", range(len(case()["row"])))
def test_committed_table_is_as_demanding_as_each_history(bisected, number):
    row = case()["row"][number]
    arc, value = committed(row, case()["corner"])
    # a removal or recovery entry is the greatest value over the histories kept for it
    assert value * 1000 >= bisected[number]["value_ps"] - RESOLUTION_PS, row["described"]
    # the history was kept, or weighed at the pruning points and left within the resolution
    groups = [arc["histories"][group] for group in arc["histories"]
              if group.startswith(f"{row['pin']} ")]
    assert any(row["history"] in entry["runs"] or row["history"] in entry.get("values_ps", {})
               for entry in groups)


def test_record_lists_the_floating_node_across_the_history_set():
    row = case()["row"][0]
    arc, _ = committed(row, case()["corner"])
    levels = [level for entry in arc["histories"].values()
              for level in entry.get("floating", {}).get(case()["node"], {}).values()]
    assert levels, f"no floating levels of {case()['node']} recorded"
    assert min(low for low, _ in levels) < -0.1 and max(high for _, high in levels) > 0.95
