import ctypes.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import require

ROOT = Path(__file__).resolve().parent.parent

RC_RUN = r"""
import json, os, sys
from ifaged.spice import measure
from ifaged.spice.ngspice import Session, SpiceError
os.chdir(sys.argv[1])
session = Session()
out = {"version": session.version}
try:
    Session()
except SpiceError as error:
    out["second"] = str(error)
session.load('''* rc hand check
vin in 0 pwl(0 0 1e-12 1.8 1 1.8)
r1 in out 1k
c1 out 0 1p
vramp a 0 pwl(0 0 1e-9 0 1.5e-9 1.8 1 1.8)
c2 a 0 2f
''')
data = session.transient(1e-12, 8e-9, 2e-12, ["v(out)", "i(vramp)"])
middle, transition = measure.edge(data["time"], data["v(out)"], 1.8, True, 0.0,
                                  {"output": 50, "slew_lower": 20, "slew_upper": 80})
charge = -measure.charge(data["time"], data["i(vramp)"], 0.9e-9, 2e-9)
out.update(middle=middle, transition=transition, capacitance=charge / 1.8)
try:
    session.checked("alter @nosuch[pwl] = [ 0 0 1 0 ]")
except SpiceError as error:
    out["alter"] = str(error)
print(json.dumps(out))
"""

BAD_DECK = r"""
import os, sys
from ifaged.spice.ngspice import Session, SpiceError
os.chdir(sys.argv[1])
session = Session()
try:
    session.load('''* unknown model
m1 d g 0 0 nokit_nfet w=1u l=1u
vd d 0 1
vg g 0 1
''')
    session.transient(1e-12, 1e-9, 1e-11, ["v(d)"])
except SpiceError as error:
    print("failed:", error)
    sys.exit(3)
"""


def run(script, tmp_path):
    return subprocess.run([sys.executable, "-c", script, str(tmp_path)], capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=120)


def test_rc_delay_slew_and_charge_match_hand_values(tmp_path):
    require("libngspice")
    done = run(RC_RUN, tmp_path)
    assert done.returncode == 0, done.stderr
    out = json.loads(done.stdout.splitlines()[-1])
    assert out["version"].startswith("45")
    assert "one session per process" in out["second"]
    tau = 1e3 * 1e-12
    # a step into RC crosses 50% at tau ln 2 and rises 20% to 80% in tau ln 4
    assert math.isclose(out["middle"], 1e-12 + tau * math.log(2), rel_tol=5e-3)
    assert math.isclose(out["transition"], tau * math.log(4), rel_tol=5e-3)
    assert math.isclose(out["capacitance"], 2e-15, rel_tol=5e-3)
    assert "nosuch" in out["alter"]


def test_unknown_model_is_an_error(tmp_path):
    require("libngspice")
    done = run(BAD_DECK, tmp_path)
    assert done.returncode == 3, done.stdout + done.stderr
    assert "failed:" in done.stdout


@pytest.mark.parametrize("setting", ["missing file", "unset"])
def test_missing_libngspice_fails_the_test(monkeypatch, tmp_path, setting):
    monkeypatch.setenv("PATH", str(tmp_path))
    if setting == "missing file":
        monkeypatch.setenv("IFAGED_LIBNGSPICE", str(tmp_path / "libngspice.so.0"))
    else:
        monkeypatch.delenv("IFAGED_LIBNGSPICE", raising=False)
    monkeypatch.setattr(ctypes.util, "find_library", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="^libngspice cannot be loaded"):
        require("libngspice")


SHORT_STOP = r"""
import json, os, sys
from ifaged.spice.ngspice import Session, SpiceError
os.chdir(sys.argv[1])
session = Session()
session.load('''* rc with a stop time of more than six digits
vin in 0 pwl(0 0 1e-12 1.8 1 1.8)
r1 in out 1k
c1 out 0 1p
''')
out = {}
# 2.0000049e-11 goes to ngspice as 2e-11, 4.9e-17 s short of the time asked for, which is
# more than half the largest step
data = session.transient(1e-16, 2.0000049e-11, 5e-17, ["v(out)"])
out["end"] = float(data["time"][-1])
session.command("alter @vin[pwl] = [ 0 0 1e-12 1.8 1 1.8 ]")
try:
    session.transient(1e-12, 1e-9, 1e-12, ["v(nosuch)"])
except SpiceError as error:
    out["missing"] = str(error)
print(json.dumps(out))
"""


def test_a_stop_time_rounded_to_six_digits_is_the_end_of_the_run(tmp_path):
    require("libngspice")
    done = run(SHORT_STOP, tmp_path)
    assert done.returncode == 0, done.stderr
    out = json.loads(done.stdout.splitlines()[-1])
    assert out["end"] == pytest.approx(2e-11, rel=1e-9)
    assert "no vector v(nosuch)" in out["missing"]
