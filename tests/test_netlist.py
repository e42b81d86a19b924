import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import extracted_netlist, require, write_case_table

from ifaged import netlist as netlists
from ifaged.nbti import shift

ROOT = Path(__file__).resolve().parent.parent
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
INV = "sky130_fd_sc_hd__inv_1"
AGED = "ss_150C_1v60__auto15y"


def test_extracted_dfrtp_1_reads():
    netlist = netlists.read(extracted_netlist(DFRTP), DFRTP)
    assert netlist.ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(netlist.devices) == 28 and len(netlist.pmos()) == 14
    x6 = netlist.device("X6")
    assert (x6.drain, x6.gate, x6.source, x6.bulk) == ("Q", "a_1283_21", "VPWR", "VPB")
    assert (x6.width, x6.length) == (1.0, 0.15)


def test_age_moves_each_pmos_gate_behind_its_source():
    fresh = netlists.read(extracted_netlist(DFRTP))
    shifts = {d.instance: 0.001 * (n + 1) for n, d in enumerate(fresh.pmos())}
    text = netlists.age(fresh, shifts)
    old = fresh.lines
    new = text.splitlines(keepends=True)
    assert len(new) == len(old) + len(shifts)
    position = 0
    for line in old:
        fields = line.split()
        device = next((d for d in fresh.pmos() if fields and fields[0] == d.instance), None)
        if device is None:
            assert new[position] == line
            position += 1
            continue
        gate = f"{device.gate}__{device.instance.lower()}"
        assert new[position] == line.replace(f" {device.gate} ", f" {gate} ", 1)
        assert new[position + 1] == (f"V_{device.instance}_dvth {gate} {device.gate} "
                                     f"{shifts[device.instance]:.6g}\n")
        position += 2


def test_aged_netlist_reads_back_its_shifts(tmp_path):
    fresh = netlists.read(extracted_netlist(DFRTP))
    shifts = {d.instance: 0.0523 + 0.001 * n for n, d in enumerate(fresh.pmos())}
    path = tmp_path / "aged.sp"
    path.write_text(netlists.age(fresh, shifts))
    aged = netlists.read(path)
    assert {k: v[2] for k, v in aged.shifts.items()} == pytest.approx(shifts, abs=1e-9)
    for device in aged.pmos():
        plus, minus, _ = aged.shifts[device.instance]
        assert device.gate == plus == f"{minus}__{device.instance.lower()}"
    with pytest.raises(netlists.NetlistError, match="already carries"):
        netlists.age(aged, shifts)


def test_age_needs_every_pmos_and_no_other_device():
    fresh = netlists.read(extracted_netlist(DFRTP))
    shifts = {d.instance: 0.01 for d in fresh.pmos()}
    with pytest.raises(netlists.NetlistError, match="no shift for PMOS X6"):
        netlists.age(fresh, {k: v for k, v in shifts.items() if k != "X6"})
    with pytest.raises(netlists.NetlistError, match="X0, which is not a PMOS"):
        netlists.age(fresh, dict(shifts, X0=0.01))


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(".ends sky130_fd_sc_hd__inv_1", ""), "never closed"),
    (lambda t: t.replace("w=1 l=0.15", "w=1"), "X1 has no l"),
    (lambda t: t.replace("w=1 l=0.15", "w=wide l=0.15"), "w=wide is not a number"),
    (lambda t: t.replace("X1 Y A VPWR VPB", "X1 Y A VPWR"), "four-terminal"),
    (lambda t: t.replace("Cw0 A VGND 4.768e-17", "L1 A VGND 1n"), "unexpected line"),
    (lambda t: t.replace(".subckt sky130_fd_sc_hd__inv_1", "*"), "outside the .subckt"),
    (lambda t: t.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"), "no PMOS"),
    (lambda t: "", "no .subckt"),
])
def test_garbled_netlist_fails_naming_the_file(tmp_path, change, message):
    path = tmp_path / "nokit.spice"
    path.write_text(change(extracted_netlist(INV).read_text()))
    with pytest.raises(netlists.NetlistError, match=message) as caught:
        netlists.read(path)
    assert "nokit.spice" in str(caught.value)


def test_missing_netlist_fails_naming_the_file(tmp_path):
    with pytest.raises(netlists.NetlistError, match="nokit.spice"):
        netlists.read(tmp_path / "nokit.spice")


def test_continued_device_line_reads_whole(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text(extracted_netlist(INV).read_text().replace(" ad=0.26 pd=2.52", "\n+ ad=0.26 pd=2.52"))
    assert netlists.read(path).device("X1").parameters["ad"] == 0.26


# the pmos line of inv_1 continued once, and twice with a comment between, as ngspice allows
CONTINUED = [
    lambda t: t.replace(" ad=0.26 pd=2.52", "\n+ ad=0.26 pd=2.52"),
    lambda t: t.replace(" ad=0.26 pd=2.52", "\n+ ad=0.26 pd=2.52\n* area\n\n+", 1),
]


def continued_inv(tmp_path, change):
    path = tmp_path / f"{INV}.spice"
    text = change(extracted_netlist(INV).read_text())
    assert "\n+ ad=0.26 pd=2.52" in text
    path.write_text(text)
    return path


@pytest.mark.parametrize("change", CONTINUED, ids=["once", "twice"])
def test_continued_pmos_line_ages_and_reads_back(tmp_path, change):
    fresh = netlists.read(continued_inv(tmp_path, change))
    aged_path = tmp_path / "aged.sp"
    aged_path.write_text(netlists.age(fresh, {"X1": 0.0425}))
    aged = netlists.read(aged_path)
    assert aged.device("X1").parameters == fresh.device("X1").parameters
    assert aged.shifts == {"X1": ("A__x1", "A", 0.0425)}
    lines = aged_path.read_text().splitlines()
    source = next(n for n, line in enumerate(lines) if line.startswith("V_X1_dvth "))
    assert not lines[source + 1].startswith("+")


SOURCE_IN_NGSPICE = """
import os, sys
from pathlib import Path
from ifaged.spice import deck as decks
from ifaged.spice.ngspice import Session
netlist, run_dir = sys.argv[1:3]
os.chdir(run_dir)
Path(".spiceinit").write_text(decks.spiceinit_text())
session = Session()
session.load("\\n".join([
    "* inv_1 aged netlist with a continued pmos line",
    ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
    ".param process_mc_factor=1", ".param mismatch_factor=1",
    decks.model_lines("tt"), f'.include "{netlist}"', "vvpwr vpwr 0 1.8", "va a 0 0",
    "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", ".end"]))
session.checked("op")
gate, driver = session.vector("x1.a__x1")[0], session.vector("a")[0]
print(gate - driver, session.vector("y")[0])
"""


@pytest.mark.parametrize("change", CONTINUED, ids=["once", "twice"])
def test_continued_pmos_line_runs_in_ngspice(tmp_path, change):
    require("libngspice")
    fresh = netlists.read(continued_inv(tmp_path, change))
    aged_path = tmp_path / "aged.sp"
    aged_path.write_text(netlists.age(fresh, {"X1": 0.0425}))
    done = subprocess.run([sys.executable, "-c", SOURCE_IN_NGSPICE, str(aged_path),
                           str(tmp_path)], capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr[-2000:]
    offset, out = (float(value) for value in done.stdout.split()[-2:])
    assert offset == pytest.approx(0.0425, abs=1e-9)
    assert out > 0.9 * 1.8


# the command

def ifaged(tmp_path, *args):
    return subprocess.run([sys.executable, "-m", "ifaged", *args], cwd=tmp_path,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))


def build(tmp_path, cell, table=True):
    source = tmp_path / "build" / "extracted" / f"{cell}.spice"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_bytes(extracted_netlist(cell).read_bytes())
    path = tmp_path / "build" / "shift" / "automotive_15y" / f"{cell}.csv"
    if table:
        write_case_table(source, path)
    return source, path


def test_fresh_netlist_is_the_extracted_one_byte_for_byte(tmp_path):
    source, _ = build(tmp_path, DFRTP, table=False)
    done = ifaged(tmp_path, "netlists", "--corner", "tt_025C_1v80", DFRTP)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "build" / "netlists" / "tt_025C_1v80" / f"{DFRTP}.sp").read_bytes() == \
        extracted_netlist(DFRTP).read_bytes()


def test_aged_command_writes_the_table_shifts(tmp_path):
    source, table = build(tmp_path, DFRTP)
    before = source.read_bytes()
    done = ifaged(tmp_path, "netlists", "--corner", AGED, DFRTP)
    assert done.returncode == 0, done.stderr
    aged = netlists.read(tmp_path / "build" / "netlists" / AGED / f"{DFRTP}.sp")
    rows = shift.read_devices(table)
    assert {k: v[2] for k, v in aged.shifts.items()} == pytest.approx(
        {k: row["dvth"] for k, row in rows.items()}, rel=1e-6)
    assert source.read_bytes() == before


@pytest.mark.parametrize("edit, message", [
    (lambda rows: [r for r in rows if not r.startswith("X6,")], "no shift for PMOS X6"),
    (lambda rows: rows + ["X0,a_761_289,0.5,fast_0.5,fast,1e11,40"], "X0, which is not a PMOS"),
    (lambda rows: [r.replace("X6,a_1283_21", "X6,a_1108_47") for r in rows],
     "X6 has gate a_1108_47 in the table"),
    (lambda rows: [r.replace(",fast,1e11,", ",fast,1e11,x") for r in rows], "not a number"),
    (lambda rows: rows[:1], "no rows"),
    (lambda rows: [rows[0].replace("dvth_mv", "dvth")] + rows[1:], "columns"),
])
def test_bad_table_fails_naming_it(tmp_path, edit, message):
    _, table = build(tmp_path, DFRTP)
    rows = table.read_text().splitlines()
    table.write_text("\n".join(edit(rows)) + "\n")
    done = ifaged(tmp_path, "netlists", "--corner", AGED, DFRTP)
    assert done.returncode != 0
    assert message in done.stderr and (f"{DFRTP}.csv" in done.stderr or ".spice" in done.stderr)


def test_missing_table_fails_naming_it(tmp_path):
    build(tmp_path, DFRTP, table=False)
    done = ifaged(tmp_path, "netlists", "--corner", AGED, DFRTP)
    assert done.returncode != 0 and f"automotive_15y/{DFRTP}.csv missing" in done.stderr
