import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import extracted_netlist, faulty_package, require

from ifaged import chain as chains
from ifaged.nbti import calibrate
from ifaged.nbti import coefficients as model

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENTS = ROOT / "coefficients" / "nbti.toml"


# bisection

def test_bisection_meets_a_hand_root():
    # rise = 0.9 x shift, so 10% needs 0.1111 V
    found, used = chains.bisect(lambda x: 0.9 * x, 0.1, 0.0, 0.5, 1e-6, 40)
    assert found == pytest.approx(0.1 / 0.9, abs=2e-6)
    assert used <= 40


def test_bisection_that_does_not_converge_within_its_count_fails():
    with pytest.raises(chains.ChainError, match="did not meet 0.1 .* in 5 evaluations"):
        chains.bisect(lambda x: 0.9 * x, 0.1, 0.0, 0.5, 1e-9, 5)


@pytest.mark.parametrize("low, high", [(0.2, 0.5), (0.0, 0.05)])
def test_target_outside_the_bracket_fails(low, high):
    with pytest.raises(chains.ChainError, match="not bracketed"):
        chains.bisect(lambda x: 0.9 * x, 0.1, low, high, 1e-6, 40)


# chain delays from the waves

def waves(delay_fall=400e-12, delay_rise=380e-12, supply=1.8, missing=False):
    fall, rise = chains.SETTLE, chains.SETTLE + chains.RAMP + chains.SETTLE
    time = np.linspace(0.0, rise + chains.RAMP + chains.SETTLE, 20001)
    source = np.interp(time, [0, fall, fall + chains.RAMP, rise, rise + chains.RAMP],
                       [supply, supply, 0.0, 0.0, supply])
    out_fall = fall + 0.5 * chains.RAMP + delay_fall
    out_rise = rise + 0.5 * chains.RAMP + delay_rise
    out = np.interp(time, [0, out_fall - 10e-12, out_fall + 10e-12, out_rise - 10e-12,
                           out_rise + 10e-12], [0.0, 0.0, supply, supply, 0.0])
    if missing:
        out = np.zeros_like(time)
    return time, source, out, (fall, rise)


def test_edge_delays_against_hand_values():
    time, source, out, edges = waves()
    fall, rise = chains.edge_delays(time, source, out, edges, 1.8)
    assert fall == pytest.approx(400e-12, abs=1e-14)
    assert rise == pytest.approx(380e-12, abs=1e-14)


def test_missing_chain_delay_fails():
    time, source, out, edges = waves(missing=True)
    with pytest.raises(chains.ChainError, match="falling input edge: 1 input and 0 output"):
        chains.edge_delays(time, source, out, edges, 1.8)


# prefactor

@pytest.mark.parametrize("species, expected", [(1, 4.0), (2, 2.0 ** 1.5)])
def test_prefactor_scales_with_the_shift_ratio(species, expected):
    coefficients = model.load(COEFFICIENTS)
    coefficients = coefficients.__class__(**{**coefficients.__dict__, "species": species,
                                             "prefactor": 1.0})
    assert calibrate.prefactor_for(coefficients, 1e-3, 2e-3) == pytest.approx(expected)


def test_prefactor_write_keeps_every_other_entry(tmp_path):
    path = tmp_path / "nbti.toml"
    path.write_text(COEFFICIENTS.read_text())
    before = model.load(path)
    calibrate.write_prefactor(path, 1.234e15, "a case source")
    after = model.load(path)
    assert after.prefactor == 1.234e15 and after.prefactor_calibrated
    assert {k: v for k, v in after.__dict__.items() if k not in ("prefactor",
                                                                 "prefactor_calibrated")} == \
        {k: v for k, v in before.__dict__.items() if k not in ("prefactor",
                                                               "prefactor_calibrated")}
    assert 'source = "a case source"' in path.read_text()


def test_coefficient_file_without_prefactor_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    text = COEFFICIENTS.read_text()
    start = text.index("[prefactor]")
    path.write_text(text[:start] + text[text.index("[oxide_thickness]"):])
    with pytest.raises(model.CoefficientError, match="coefficient prefactor missing"):
        model.load(path)
    done = subprocess.run([sys.executable, "-m", "ifaged", "calibrate", "--coefficients",
                           str(path), "--report", str(tmp_path / "report.md")],
                          capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode != 0
    assert "nokit.toml: coefficient prefactor missing" in done.stderr
    assert not (tmp_path / "report.md").exists()


def test_uncalibrated_file_fails_the_rerun(tmp_path):
    path = tmp_path / "nbti.toml"
    path.write_text(COEFFICIENTS.read_text().replace("calibrated = true", "calibrated = false"))
    done = subprocess.run([sys.executable, "-m", "ifaged.verify.chain", "--coefficients",
                           str(path), "--build", str(tmp_path / "build")], capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode != 0 and "prefactor A is not calibrated" in done.stderr


# the rerun through the whole flow

@pytest.fixture(scope="module")
def chain_build(tmp_path_factory):
    """extracted inv_1 and the two chain tables of the stress step and the solver"""
    build = tmp_path_factory.mktemp("chain") / "build"
    (build / "extracted").mkdir(parents=True)
    source = extracted_netlist(chains.CELL)
    (build / "extracted" / source.name).write_bytes(source.read_bytes())
    for profile in (calibrate.LOW, calibrate.HIGH):
        done = subprocess.run([sys.executable, "-m", "ifaged", "shift", "--profile", str(profile),
                               "--build", str(build), "--jobs", "1", chains.CELL],
                              capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(ROOT)))
        assert done.returncode == 0, done.stderr
    return build


def chain_rerun(tmp_path, build, package=ROOT):
    require("libngspice")
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    return subprocess.run([sys.executable, "-m", "ifaged.verify.chain", "--build", str(copy)],
                          capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(package)))


def test_chain_netlist_holds_the_table_shifts_as_the_age_step_writes_them(tmp_path, chain_build):
    chain_rerun(tmp_path, chain_build)
    aged = (tmp_path / "build" / "runs" / "chain" / f"{chains.CELL}.sp").read_text()
    assert "V_X1_dvth A__x1 A 0.110489\n" in aged
    assert "V_X1_dvth A__x1 A 0\n" in aged


# the writer's sign and unit faults of tests/test_idvg.py, which the rerun must see
@pytest.mark.parametrize("fault, words", [
    ("idvg_sign", "chain: falling-edge rise -"),
    ("idvg_millivolts", "so the chain delay is missing"),
])
def test_planted_writer_fault_fails_the_chain_rerun(tmp_path, chain_build, fault, words):
    done = chain_rerun(tmp_path, chain_build, faulty_package(tmp_path, fault))
    assert done.returncode != 0, done.stdout
    assert words in done.stderr, done.stderr
