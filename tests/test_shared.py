import json

import pytest

from ifaged import cli, corners
from ifaged.char import shared

CELL = "sky130_fd_sc_hd__dfrtp_1"
ARC = "CLK to Q (rising_edge)"


def result(index_1, index_2):
    return {"arcs": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                      "index_1": index_1, "index_2": index_2, "tables": {}}]}


@pytest.mark.parametrize("swap", [False, True])
def test_union_of_two_indices_in_either_order(swap):
    first = shared.indices(result([0.01, 0.5, 1.5], [0.001, 0.1]))
    second = shared.indices(result([0.01, 0.25, 1.5], [0.001, 0.05, 0.1]))
    if swap:
        first, second = second, first
    assert shared.union(first, second) == {ARC: ([0.01, 0.25, 0.5, 1.5], [0.001, 0.05, 0.1])}


def test_union_of_different_arcs_fails():
    other = {"arcs": [dict(result([0, 1], [0, 1])["arcs"][0], related_pin="RESET_B",
                           timing_type="clear")]}
    with pytest.raises(shared.SharedError, match="arcs differ"):
        shared.union(shared.indices(result([0, 1], [0, 1])), shared.indices(other))


class FakeJobs:
    """jobs that refine to a set grid per corner and round, writing their tables"""

    def __init__(self, tmp_path, grids):
        self.tmp_path, self.grids, self.starts = tmp_path, grids, []

    def __call__(self, payloads, jobs):
        self.starts.append([p["start_index"] for p in payloads])
        round_number = len(self.starts) - 1
        for payload in payloads:
            corner = payload["corner"]["name"]
            xs, ys = self.grids[corner][min(round_number, len(self.grids[corner]) - 1)]
            start = (payload["start_index"] or {}).get(ARC, ([], []))
            xs, ys = sorted(set(xs) | set(start[0])), sorted(set(ys) | set(start[1]))
            path = self.tmp_path / "build" / "tables" / corner / f"{CELL}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result(xs, ys)))
        return []


def characterise(tmp_path, monkeypatch, grids):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    fake = FakeJobs(tmp_path, grids)
    monkeypatch.setattr(cli, "_run", fake)
    cli.main(["characterise", "--corner", "ss_150C_1v60", "--shared", "ss_150C_1v60__auto15y",
              "--corners", str(corners.CORNERS_TOML), CELL])
    return fake


def test_indices_that_differ_rerun_both_on_their_union(tmp_path, monkeypatch):
    grids = {"ss_150C_1v60": [([0.01, 1.5], [0.001, 0.1])],
             "ss_150C_1v60__auto15y": [([0.01, 0.7, 1.5], [0.001, 0.1])]}
    fake = characterise(tmp_path, monkeypatch, grids)
    assert fake.starts[0] == [None, None]
    assert fake.starts[1] == [{ARC: ([0.01, 0.7, 1.5], [0.001, 0.1])}] * 2
    for corner, other in (("ss_150C_1v60", "ss_150C_1v60__auto15y"),
                          ("ss_150C_1v60__auto15y", "ss_150C_1v60")):
        written = json.loads((tmp_path / "build" / "tables" / corner / f"{CELL}.json").read_text())
        assert written["arcs"][0]["index_1"] == [0.01, 0.7, 1.5]
        assert written["shared_index"] == {"with": other, "rounds": 2}


def test_indices_that_keep_moving_fail_by_count(tmp_path, monkeypatch):
    grids = {"ss_150C_1v60": [([0.01, 1.4 - k * 0.1], [0.001, 0.1]) for k in range(6)],
             "ss_150C_1v60__auto15y": [([0.01, 1.5], [0.001, 0.1])]}
    with pytest.raises(SystemExit, match="no shared index .* after 4 rounds"):
        characterise(tmp_path, monkeypatch, grids)
