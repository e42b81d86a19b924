import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import extracted_netlist, faulty_package, require, write_case_table

from ifaged import corners
from ifaged.nbti import shift
from ifaged.verify import idvg

ROOT = Path(__file__).resolve().parent.parent
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
INV = "sky130_fd_sc_hd__inv_1"
AGED = "ss_150C_1v60__auto15y"


# constant-current reading

def exponential(gate, middle=0.8, slope=0.03):
    # a pmos in weak inversion: the current falls tenfold every slope x ln(10) of gate rise
    return 1e-6 * np.exp(-(gate - middle) / slope)


@pytest.mark.parametrize("target", [1e-6 * np.exp(-0.1234 / 0.03), 1e-6 * np.exp(0.0005 / 0.03)])
def test_gate_at_current_between_sweep_points(target):
    gate = np.arange(0.0, 1.6 + 1e-9, 0.01)
    hand = 0.8 - 0.03 * np.log(target / 1e-6)
    assert idvg.gate_at(gate, exponential(gate), target) == pytest.approx(hand, abs=1e-9)


def test_gate_at_current_in_the_last_interval():
    gate = np.linspace(0.0, 1.0, 11)
    current = exponential(gate)
    target = float(np.sqrt(current[-2] * current[-1]))
    assert idvg.gate_at(gate, current, target) == pytest.approx(0.95, abs=1e-12)


def test_negative_branch_current_reads_as_its_magnitude():
    gate = np.linspace(0.0, 1.6, 161)
    assert idvg.gate_at(gate, -exponential(gate), 1e-6) == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("current, words", [
    (lambda g: np.full_like(g, 1e-12), "0 times"),
    (lambda g: np.full_like(g, 1e-3), "0 times"),
    (lambda g: exponential(g) + exponential(-g + 1.6), "2 times"),
])
def test_no_single_crossing_fails(current, words):
    gate = np.linspace(0.0, 1.6, 161)
    with pytest.raises(idvg.IdvgError, match=words):
        idvg.gate_at(gate, current(gate), 3e-6)


def test_sweep_and_current_of_unequal_length_fail():
    with pytest.raises(idvg.IdvgError, match="differ in length"):
        idvg.gate_at(np.linspace(0, 1, 11), np.ones(10), 1e-6)


# comparison with the table

TABLE = {"X1": {"dvth": 0.050}, "X2": {"dvth": 0.060}}


# the limit is the least of 2 mV and the greater of 1% of the shift and 1 uV
@pytest.mark.parametrize("shift_volts, edge", [(0.300, 2e-3), (0.050, 0.5e-3), (0.05e-3, 1e-6)])
@pytest.mark.parametrize("sign", [1, -1])
def test_limit_just_inside_and_just_past(shift_volts, edge, sign):
    table = {"X1": {"dvth": shift_volts}}
    for share, misses in ((0.999, 0), (1.001, 1)):
        rows, found = idvg.compare({"X1": shift_volts + sign * share * edge}, table, "case.sp")
        assert len(found) == misses and len(rows) == 1
        if misses:
            assert found[0].startswith("case.sp: X1 shifts by")


def test_limit_picks_the_right_bound_either_way():
    assert idvg.limit(0.300) == 2e-3 and idvg.limit(0.150) == pytest.approx(1.5e-3, rel=1e-12)
    assert idvg.limit(0.5e-4) == 1e-6 and idvg.limit(2e-4) == pytest.approx(2e-6, rel=1e-12)
    assert idvg.limit(0.0) == 1e-6
    assert idvg.limit(-0.05) == idvg.limit(0.05)


def test_swapped_shifts_miss_on_both_devices():
    _, found = idvg.compare({"X1": 0.060, "X2": 0.050}, TABLE)
    assert [miss.split()[1] for miss in found] == ["X1", "X2"]


def test_device_without_row_and_row_without_device_miss():
    _, found = idvg.compare({"X1": 0.050, "X3": 0.0}, TABLE)
    assert any("X3 is a PMOS of the netlist with no row" in m for m in found)
    assert any("X2 of the table is not a PMOS" in m for m in found)


# whole cells in ngspice

def corner():
    return corners.find_corner(AGED, corners.CORNERS_TOML)


def aged_build(tmp_path, cell, package=ROOT, first_mv=40.0, step_mv=5.0):
    """extracted netlist, a case table and the aged netlist written by package's age step"""
    source = tmp_path / "build" / "extracted" / f"{cell}.spice"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_bytes(extracted_netlist(cell).read_bytes())
    table = write_case_table(source, tmp_path / "build" / "shift" / "automotive_15y" / f"{cell}.csv",
                             first_mv, step_mv)
    done = subprocess.run([sys.executable, "-m", "ifaged", "netlists", "--corner", AGED, cell],
                          cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(package)))
    assert done.returncode == 0, done.stderr
    return tmp_path / "build" / "netlists" / AGED / f"{cell}.sp", table


def check(tmp_path, *cells):
    require("libngspice")
    return subprocess.run([sys.executable, "-m", "ifaged.verify.idvg", "--corner", AGED,
                           "--build", str(tmp_path / "build"), *cells],
                          cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


# the case table gives X3 40 mV and X6 45 mV, or at the size of the default shifts before
# calibration, X3 0.03 mV and X6 0.037 mV
@pytest.mark.parametrize("fault, words, small", [
    ("idvg_millivolts", "X3: aged: |Id| crosses", False),
    ("idvg_sign", "X3 shifts by -40.0000 mV, the table gives 40.0000 mV", False),
    ("idvg_instance", "X3 shifts by 45.0000 mV, the table gives 40.0000 mV", False),
    ("idvg_millivolts", "X3 shifts by 30.0000 mV, the table gives 0.0300 mV", True),
    ("idvg_sign", "X3 shifts by -0.0300 mV, the table gives 0.0300 mV", True),
    ("idvg_instance", "X3 shifts by 0.0370 mV, the table gives 0.0300 mV", True)])
def test_planted_shift_errors_fail_the_check(tmp_path, fault, words, small):
    sizes = (0.03, 0.007) if small else (40.0, 5.0)
    aged_build(tmp_path, DFRTP, faulty_package(tmp_path, fault), *sizes)
    done = check(tmp_path, DFRTP)
    assert done.returncode != 0
    assert f"{DFRTP}.sp: {words}" in done.stderr, done.stderr


def test_small_shifts_pass_unfaulted(tmp_path):
    aged_build(tmp_path, DFRTP, ROOT, 0.03, 0.007)
    done = check(tmp_path, DFRTP)
    assert done.returncode == 0, done.stderr


def test_missing_aged_netlist_fails_naming_it(tmp_path):
    table = tmp_path / "build" / "shift" / "automotive_15y" / f"{INV}.csv"
    write_case_table(extracted_netlist(INV), table)
    done = check(tmp_path, INV)
    assert done.returncode != 0 and f"{AGED}/{INV}.sp" in done.stderr


def test_garbled_table_fails_naming_it(tmp_path):
    _, table = aged_build(tmp_path, INV)
    table.write_text(table.read_text().replace("fast_0.5,fast", "fast_0.5,slow"))
    done = check(tmp_path, INV)
    assert done.returncode != 0 and f"{INV}.csv" in done.stderr


DELVTO = """
import sys
from ifaged import corners
from ifaged.verify import idvg
netlist, instance, volts, run_dir = sys.argv[1:5]
corner = corners.find_corner("ss_150C_1v60__auto15y", corners.CORNERS_TOML)
print(idvg.delvto_shift(netlist, instance, float(volts), corner, run_dir))
"""

MEASURE = """
import sys
from ifaged import corners
from ifaged.verify import idvg
netlist, table, run_dir = sys.argv[1:4]
corner = corners.find_corner("ss_150C_1v60__auto15y", corners.CORNERS_TOML)
rows, misses = idvg.check_cell(netlist, table, corner, run_dir)
print(dict((row[0], row[2]) for row in rows)["X6"])
"""


def test_shift_of_x6_against_the_model_delvto(tmp_path):
    require("libngspice")
    netlist, table = aged_build(tmp_path, DFRTP)
    expected = shift.read_devices(table)["X6"]["dvth"]
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    series = subprocess.run([sys.executable, "-c", MEASURE, str(netlist), str(table),
                             str(tmp_path / "series")], capture_output=True, text=True, env=env)
    assert series.returncode == 0, series.stderr
    second = subprocess.run([sys.executable, "-c", DELVTO, str(extracted_netlist(DFRTP)), "X6",
                             str(expected), str(tmp_path / "delvto")], capture_output=True,
                            text=True, env=env)
    assert second.returncode == 0, second.stderr
    by_source, by_delvto = float(series.stdout), float(second.stdout)
    assert by_source == pytest.approx(expected, abs=idvg.TOLERANCE)
    # the model's delvto moves the constant-current gate voltage by a little less than itself,
    # so the second route agrees to a share: enough to see a factor of 2 or a sign
    assert by_delvto > 0
    assert abs(by_delvto - by_source) <= idvg.DELVTO_SHARE * expected
