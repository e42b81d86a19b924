import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import require

from ifaged.nbti import coefficients as model
from ifaged.nbti.threshold import SUPPLY, ThresholdError, gate_at_current

ROOT = Path(__file__).resolve().parent.parent


def sweep():
    gate = np.linspace(0.0, SUPPLY, 181)
    # a current that falls tenfold for every 0.1 V the gate rises
    current = 1e-3 * 10.0 ** (-gate / 0.1)
    return gate, current


def test_hand_interpolation_between_sweep_points():
    gate, current = sweep()
    # 1e-3 x 10^(-vg / 0.1) = 1e-6 at vg = 0.3 V, so |Vgs| = 1.5 V
    assert gate_at_current(gate, current, 1e-6) == pytest.approx(1.5, abs=1e-9)
    # linear between 0.30 and 0.31 V
    target = 0.5 * (current[30] + current[31])
    assert gate_at_current(gate, current, target) == pytest.approx(SUPPLY - 0.305, abs=1e-9)


def test_sign_and_order_of_the_sweep_do_not_matter():
    gate, current = sweep()
    assert gate_at_current(gate[::-1], -current[::-1], 1e-6) == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("target", [1e-3 * 1.0000001, 1e-3 * 10.0 ** -18.1])
def test_current_outside_the_sweep_fails(target):
    gate, current = sweep()
    with pytest.raises(ThresholdError, match="outside the swept currents"):
        gate_at_current(gate, current, target)


def test_current_that_rises_with_the_gate_fails():
    gate, current = sweep()
    current[100] = current[99] * 1.01
    with pytest.raises(ThresholdError, match="does not fall"):
        gate_at_current(gate, current, 1e-6)


EXTRACT = """
import json, sys
from ifaged.nbti import threshold
print(json.dumps(threshold.extract(steps=(1e-3, 2.5e-4))))
"""


def test_coefficient_threshold_is_the_extracted_one(tmp_path):
    require("libngspice")
    done = subprocess.run([sys.executable, "-c", EXTRACT], capture_output=True, text=True,
                          cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=300)
    assert done.returncode == 0, done.stderr
    coarse, fine = json.loads(done.stdout.splitlines()[-1])
    # a finer sweep is the second simulation of the same point
    assert coarse == pytest.approx(fine, abs=1e-4)
    assert model.load().threshold == pytest.approx(fine, abs=1e-3)
    assert 0.3 < fine < 1.2
