import math
import shutil
from pathlib import Path

import pytest

from conftest import extracted_netlist, require, write_case_table
from ifaged import cells, corners, workers
from ifaged import netlist as netlists
from ifaged.verify import zero_offset

CASES = Path(__file__).parent / "cases" / "zero_offset"
CELL = "sky130_fd_sc_hd__dfrtp_1"
ARC = "CLK to Q (rising_edge)"
PLAN = "CLK->Q rise [D=1] edge"
FRESH = corners.find_corner("ss_150C_1v60")
AGED = corners.find_corner("ss_150C_1v60__auto15y")
PS = 1e-12


def where(plans=(PLAN,), slew=5.0, load=0.375376):
    return {ARC: {"slew_ns": slew, "load_pf": load, "plans": list(plans)}}


def run(values, transients=4):
    """a worker's result: values maps each plan to its delay and transition in seconds"""
    return {"arcs": {ARC: {label: {"delay": delay, "transition": transition}
                           for label, (delay, transition) in values.items()}},
            "transients": transients, "cache_hits": 0}


def build_with(tmp_path, fresh="fresh.sp", aged="aged.sp"):
    for corner, case in ((FRESH, fresh), (AGED, aged)):
        if case is None:
            continue
        folder = tmp_path / "netlists" / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(CASES / case, folder / f"{CELL}.sp")
    return tmp_path


# comparison against the 0.1 ps limit
@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("difference_ps, missed", [(0.0999, False), (0.1001, True)])
def test_difference_just_past_the_limit_misses(quantity, sign, difference_ps, missed):
    base = {"delay": 1.234e-9, "transition": 0.567e-9}
    moved = dict(base, **{quantity: base[quantity] + sign * difference_ps * PS})
    fresh = run({PLAN: (base["delay"], base["transition"])})
    zero = run({PLAN: (moved["delay"], moved["transition"])})
    rows, misses = zero_offset.compare(CELL, where(), fresh, zero)
    assert rows[0]["miss"] is missed
    assert len(misses) == int(missed)
    assert rows[0]["differences"][quantity] == pytest.approx(sign * difference_ps * PS,
                                                            abs=1e-18)


def test_a_miss_names_arc_plan_point_and_difference():
    fresh = run({PLAN: (1.0e-9, 0.5e-9), "CLK->Q fall [D=0] edge": (1.1e-9, 0.4e-9)})
    zero = run({PLAN: (1.0e-9, 0.5e-9), "CLK->Q fall [D=0] edge": (1.1e-9 - 0.25 * PS, 0.4e-9)})
    _, misses = zero_offset.compare(CELL, where((PLAN, "CLK->Q fall [D=0] edge")), fresh, zero)
    assert misses == [f"{CELL} {ARC} CLK->Q fall [D=0] edge at 5 ns, 0.375376 pF: delay "
                      f"differs by -0.2500 ps"]


@pytest.mark.parametrize("order", [(0.03, -0.07), (-0.07, 0.03)])
def test_greatest_difference_in_both_orders(order):
    plans = (PLAN, "CLK->Q fall [D=0] edge")
    fresh = run({plans[0]: (1e-9, 1e-9), plans[1]: (1e-9, 1e-9)})
    zero = run({label: (1e-9 + move * PS, 1e-9) for label, move in zip(plans, order)})
    rows, misses = zero_offset.compare(CELL, where(plans), fresh, zero)
    assert not misses
    assert zero_offset.greatest(rows) == pytest.approx(0.07 * PS, abs=1e-18)


# the slowest point of each delay arc
class IndexedJob:
    def __init__(self, index_1, index_2):
        self.description = cells.load(CELL)
        self.cell = CELL
        self.index = (index_1, index_2)

    def kit_index(self, arc):
        return self.index


@pytest.mark.parametrize("index_1, index_2", [([0.01, 0.2, 5.0], [0.0005, 0.37]),
                                              ([5.0, 0.2, 0.01], [0.37, 0.0005])])
def test_slowest_point_is_the_greatest_slew_and_load_in_either_order(index_1, index_2):
    found = zero_offset.slowest_points(IndexedJob(index_1, index_2))
    assert sorted(found) == [ARC, "RESET_B to Q (clear)"]
    for place in found.values():
        assert (place["slew_ns"], place["load_pf"]) == (5.0, 0.37)
    assert len(found[ARC]["plans"]) == 12
    assert len(found["RESET_B to Q (clear)"]["plans"]) == 8


def test_slowest_points_on_the_kit_index():
    from ifaged.char.job import Job
    job = Job(CELL, AGED, CASES / "aged.sp", "unused", "unused")
    found = zero_offset.slowest_points(job)
    assert {key: (place["slew_ns"], place["load_pf"]) for key, place in found.items()} == \
        {ARC: (5.0, 0.375376), "RESET_B to Q (clear)": (5.0, 0.375376)}


# netlists
@pytest.mark.parametrize("missing", ["fresh", "aged"])
def test_missing_netlist_fails_naming_it(tmp_path, missing):
    build = build_with(tmp_path, fresh=None if missing == "fresh" else "fresh.sp",
                       aged=None if missing == "aged" else "aged.sp")
    corner = FRESH if missing == "fresh" else AGED
    with pytest.raises(zero_offset.ZeroOffsetError,
                       match=rf"{corner['name']}/{CELL}\.sp: netlist missing"):
        zero_offset.netlists(CELL, FRESH, AGED, build)


def test_aged_netlist_without_offsets_fails(tmp_path):
    build = build_with(tmp_path, aged="fresh.sp")
    with pytest.raises(zero_offset.ZeroOffsetError, match="no gate offsets in the aged netlist"):
        zero_offset.netlists(CELL, FRESH, AGED, build)


def test_fresh_netlist_with_offsets_fails(tmp_path):
    build = build_with(tmp_path, fresh="aged.sp")
    with pytest.raises(zero_offset.ZeroOffsetError, match="fresh netlist holds 1 gate offsets"):
        zero_offset.netlists(CELL, FRESH, AGED, build)


def test_garbled_gate_offset_fails(tmp_path):
    build = build_with(tmp_path, aged="aged_garbled.sp")
    with pytest.raises(zero_offset.ZeroOffsetError, match="unreadable gate offset"):
        zero_offset.netlists(CELL, FRESH, AGED, build)


def test_netlists_of_the_pair_are_found(tmp_path):
    build = build_with(tmp_path)
    paths = zero_offset.netlists(CELL, FRESH, AGED, build)
    assert [path.parent.name for path in paths] == [FRESH["name"], AGED["name"]]


def test_corners_that_differ_in_temperature_fail(tmp_path):
    build = build_with(tmp_path)
    with pytest.raises(zero_offset.ZeroOffsetError, match="differ in temperature"):
        zero_offset.netlists(CELL, FRESH, dict(AGED, temperature=125.0), build)


def test_run_of_the_aged_netlist_as_fresh_fails():
    with pytest.raises(zero_offset.ZeroOffsetError, match="1 gate offsets where the run holds "
                                                          "them absent"):
        zero_offset.measure(CELL, AGED, str(CASES / "aged.sp"), "unused", "unused", "absent",
                            where())


# results
def garble(result, edit):
    values = result["arcs"][ARC][PLAN]
    if edit == "no arc":
        result["arcs"].pop(ARC)
    elif edit == "no plan":
        result["arcs"][ARC].pop(PLAN)
    elif edit == "extra plan":
        result["arcs"][ARC]["CLK->Q fall [D=0] edge"] = dict(values)
    elif edit == "no transition":
        values.pop("transition")
    elif edit == "nan":
        values["delay"] = math.nan
    elif edit == "text":
        values["transition"] = "0.5n"
    elif edit == "bool":
        values["delay"] = True
    elif edit == "nothing":
        return None
    return result


@pytest.mark.parametrize("edit", ["no arc", "no plan", "extra plan", "no transition", "nan",
                                  "text", "bool", "nothing"])
@pytest.mark.parametrize("side", ["fresh", "zero"])
def test_garbled_result_fails(edit, side):
    results = {"fresh": run({PLAN: (1e-9, 0.5e-9)}), "zero": run({PLAN: (1e-9, 0.5e-9)})}
    results[side] = garble(results[side], edit)
    with pytest.raises(zero_offset.ZeroOffsetError):
        zero_offset.compare(CELL, where(), results["fresh"], results["zero"])


# the command, with the runs stood in for
def fake_runs(monkeypatch, zero_move=0.0, fail=None):
    seen = []

    def fake(tasks, jobs, prefix="ifaged"):
        outcomes = []
        for label, target, args in tasks:
            seen.append((label, args))
            if label.endswith(fail or "no task"):
                outcomes.append(workers.Outcome(label, False, None, "JobError: step collapsed"))
                continue
            places = args[-1]
            move = zero_move if args[-2] == "zero" else 0.0
            value = {"arcs": {key: {plan: {"delay": 1e-9 + move, "transition": 0.5e-9}
                                    for plan in place["plans"]}
                              for key, place in places.items()},
                     "transients": 7, "cache_hits": 2}
            outcomes.append(workers.Outcome(label, True, value, ""))
        return outcomes

    monkeypatch.setattr(zero_offset.workers, "run", fake)
    return seen


def command(tmp_path, out):
    return ["--corner", FRESH["name"], "--aged", AGED["name"], "--out", str(out),
            "--build", str(tmp_path), "--jobs", "2", CELL]


def test_check_runs_each_netlist_in_a_folder_of_its_own(tmp_path, monkeypatch):
    seen = fake_runs(monkeypatch)
    results = zero_offset.check([CELL], FRESH, AGED, build=build_with(tmp_path))
    assert [label for label, _ in seen] == [f"{CELL} fresh netlist", f"{CELL} zero offset"]
    (_, fresh_args), (_, zero_args) = seen
    assert (fresh_args[1]["name"], fresh_args[5]) == (FRESH["name"], "absent")
    assert (zero_args[1]["name"], zero_args[5]) == (AGED["name"], "zero")
    assert fresh_args[3] != zero_args[3]
    assert all("runs/zero_offset" in args[3] for args in (fresh_args, zero_args))
    assert fresh_args[4] == zero_args[4] == str((tmp_path / "cache").resolve())
    assert len(results[CELL]["rows"]) == 20 and not results[CELL]["misses"]


def test_command_writes_the_report_and_passes(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, zero_move=0.04 * PS)
    out = tmp_path / "zero_offset.md"
    zero_offset.main(command(build_with(tmp_path), out))
    text = out.read_text()
    assert text.startswith("Generated by `python -m ifaged.verify.zero_offset --corner "
                           "ss_150C_1v60 --aged ss_150C_1v60__auto15y")
    assert f"## {CELL} {ARC} at 5 ns, 0.375376 pF" in text
    assert f"| {PLAN} | 1.000000 | 0.500000 | 1.000040 | 0.500000 | 0.0400 | 0.0000 | pass |" \
        in text
    assert "Result: pass" in text
    assert "zero_offset: PASS" in capsys.readouterr().out


def test_command_fails_on_a_miss_and_reports_it(tmp_path, monkeypatch):
    fake_runs(monkeypatch, zero_move=-0.15 * PS)
    out = tmp_path / "zero_offset.md"
    with pytest.raises(SystemExit) as stopped:
        zero_offset.main(command(build_with(tmp_path), out))
    assert f"{ARC} {PLAN} at 5 ns, 0.375376 pF: delay differs by -0.1500 ps" in \
        str(stopped.value.code)
    assert f"| {PLAN} | 1.000000 | 0.500000 | 0.999850 | 0.500000 | -0.1500 | 0.0000 | MISS |" \
        in out.read_text()


@pytest.mark.parametrize("fail", ["fresh netlist", "zero offset"])
def test_a_run_that_fails_stops_the_check_and_leaves_no_report(tmp_path, monkeypatch, fail):
    fake_runs(monkeypatch, fail=fail)
    out = tmp_path / "zero_offset.md"
    out.write_text("Result: pass\n")
    with pytest.raises(SystemExit) as stopped:
        zero_offset.main(command(build_with(tmp_path), out))
    assert f"{CELL} {fail}: JobError: step collapsed" in str(stopped.value.code)
    assert not out.exists()


def test_command_with_the_corners_swapped_fails(tmp_path):
    out = tmp_path / "zero_offset.md"
    arguments = command(build_with(tmp_path), out)
    arguments[1], arguments[3] = AGED["name"], FRESH["name"]
    with pytest.raises(SystemExit) as stopped:
        zero_offset.main(arguments)
    assert "must be a fresh corner" in str(stopped.value.code)


def test_a_crash_of_the_runner_leaves_no_report(tmp_path, monkeypatch):
    def crash(tasks, jobs, prefix="ifaged"):
        raise RuntimeError("no process could be spawned")
    monkeypatch.setattr(zero_offset.workers, "run", crash)
    out = tmp_path / "zero_offset.md"
    out.write_text("Result: pass\n")
    with pytest.raises(RuntimeError, match="no process could be spawned"):
        zero_offset.main(command(build_with(tmp_path), out))
    assert not out.exists()


def test_command_on_a_missing_netlist_fails(tmp_path):
    out = tmp_path / "zero_offset.md"
    with pytest.raises(SystemExit) as stopped:
        zero_offset.main(command(build_with(tmp_path, aged=None), out))
    assert "netlist missing" in str(stopped.value.code)
    assert not out.exists()


# ngspice: the zero-offset run against the fresh netlist and the aged run
def test_zero_offset_run_matches_the_fresh_netlist_and_the_shifts_do_not(tmp_path):
    require("libngspice")
    require("signoff")
    source = extracted_netlist(CELL)
    fresh = tmp_path / "fresh.sp"
    fresh.write_text(source.read_text())
    table = write_case_table(source, tmp_path / "shift.csv")
    from ifaged.nbti import shift
    shifts = {name: row["dvth"] for name, row in shift.read_devices(table).items()}
    aged = tmp_path / "aged.sp"
    aged.write_text(netlists.age(netlists.read(source, CELL), shifts))

    # the cheapest plan at the smallest slew and load of the kit's index
    place = where(("CLK->Q rise [D=1] dc_D0",), slew=0.01, load=0.0005)
    cache = str(tmp_path / "cache")
    tasks = [(offsets, zero_offset.measure,
              (CELL, corner, str(netlist), str(tmp_path / "runs" / offsets), cache, offsets,
               place))
             for offsets, corner, netlist in (("absent", FRESH, fresh), ("zero", AGED, aged),
                                              ("shifts", AGED, aged))]
    found = dict(zip(("absent", "zero", "shifts"),
                     workers.values(workers.run(tasks, 2, prefix="zero_offset"))))

    rows, misses = zero_offset.compare(CELL, place, found["absent"], found["zero"])
    assert not misses, misses
    assert zero_offset.greatest(rows) <= zero_offset.LIMIT
    for reference in ("absent", "zero"):
        rows, _ = zero_offset.compare(CELL, place, found[reference], found["shifts"])
        assert abs(rows[0]["differences"]["delay"]) > zero_offset.LIMIT
