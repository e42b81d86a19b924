import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import extracted_netlist, require, write_case_table

from ifaged import netlist as netlists
from ifaged.nbti import profile as profiles
from ifaged.stress import rule
from ifaged.stress.rule import StressError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
INV = "sky130_fd_sc_hd__inv_1"

NAND = {"cell": "nokit_nand2", "pins": {"A": {"direction": "input"},
                                         "B": {"direction": "input"},
                                         "Y": {"direction": "output", "function": "!(A&B)"}},
        "pg_pins": {}}
FLOP = {"cell": "nokit_dff", "ff": {"state": ["IQ", "IQ_N"], "clocked_on": "CLK",
                                    "next_state": "D"},
        "pins": {"CLK": {"direction": "input", "clock": True}, "D": {"direction": "input"},
                 "Q": {"direction": "output", "function": "IQ"}},
        "pg_pins": {}}


def profile_for(cell, pins):
    return profiles.Profile(Path("nokit.toml"), 15.0, SUPPLY, 24.0, 0.5, [(150.0, 1.0)],
                            (0.5, 1e6), (0.5, 1e8), {cell: pins})


def pmos(instance, drain, gate, source):
    return netlists.Device(instance, drain, gate, source, "VPB", "sky130_fd_pr__pfet_01v8_hvt",
                           {"w": 1.0, "l": 0.15}, 1)


# stress rule

def test_transmission_gate_with_both_diffusions_low_is_relaxed():
    assert not rule.stressed(0.0, 0.0, 0.0, SUPPLY)


@pytest.mark.parametrize("drain, source", [(SUPPLY, 0.0), (0.0, SUPPLY)])
def test_transmission_gate_with_one_diffusion_high_is_stressed(drain, source):
    assert rule.stressed(drain, 0.0, source, SUPPLY)


@pytest.mark.parametrize("high, gate, expected", [
    (0.9 + 1e-6, 0.0, True), (0.9 - 1e-6, 0.0, False),
    (SUPPLY, 0.9 - 1e-6, True), (SUPPLY, 0.9 + 1e-6, False)])
def test_half_supply_source_gate_voltage(high, gate, expected):
    assert rule.stressed(high, gate, 0.0, SUPPLY) is expected
    assert rule.stressed(0.0, gate, high, SUPPLY) is expected


@pytest.mark.parametrize("share", [0.31, 0.5, 0.69])
def test_gate_net_inside_the_band_fails_naming_it(share):
    with pytest.raises(StressError, match="a_1283_21"):
        rule.check_gate("a_1283_21", share * SUPPLY, SUPPLY)


@pytest.mark.parametrize("share", [0.0, 0.29, 0.71, 1.0])
def test_gate_net_outside_the_band_passes(share):
    rule.check_gate("a_1283_21", share * SUPPLY, SUPPLY)


def nand_points(profile, middle=None):
    points = []
    for combination in rule.combinations(NAND, profile):
        a, b = combination.values["A"], combination.values["B"]
        volts = {"A": a * SUPPLY, "B": b * SUPPLY, "Y": (1 - a * b) * SUPPLY, "VPWR": SUPPLY,
                 "mid": 0.45 * SUPPLY}
        if middle is not None:
            volts[middle] = 0.45 * SUPPLY
        points.append((combination, volts))
    return points


def nand_stress(probability_a, probability_b, middle=None):
    profile = profile_for("nokit_nand2", {"A": (probability_a, 1e6), "B": (probability_b, 0.0)})
    fast = {name for name, rate in rule.rates(NAND, profile).items() if profile.is_fast(rate)}
    devices = [pmos("XA", "Y", "A", "VPWR"), pmos("XB", "VPWR", "B", "Y"),
               pmos("XM", "mid", "VPWR", "Y")]
    return {d.instance: d for d in rule.device_stress(devices, nand_points(profile, middle),
                                                       SUPPLY, fast)}


@pytest.mark.parametrize("probability_a, probability_b", [(0.2, 0.7), (0.7, 0.2)])
def test_unequal_pin_probabilities_follow_their_pins(probability_a, probability_b):
    found = nand_stress(probability_a, probability_b)
    assert found["XA"].sp == pytest.approx(1 - probability_a, abs=1e-15)
    assert found["XB"].sp == pytest.approx(1 - probability_b, abs=1e-15)
    assert (found["XA"].kind, found["XB"].kind) == ("fast", "static")
    # a pmos with its gate on the supply is never stressed, whatever its other nets read
    assert found["XM"].sp == 0.0


def test_middle_level_on_a_net_that_is_no_gate_passes():
    found = nand_stress(0.3, 0.6)
    assert found["XM"].sp == 0.0


def test_middle_level_on_a_gate_net_fails_naming_net_and_combination():
    with pytest.raises(StressError, match=r"A=0 B=0: PMOS gate net A reads 0\.81"):
        nand_stress(0.3, 0.6, middle="A")


def test_missing_net_voltage_fails():
    profile = profile_for("nokit_nand2", {"A": (0.5, 1e6), "B": (0.5, 1e6)})
    points = [(c, {k: v for k, v in volts.items() if k != "Y"})
              for c, volts in nand_points(profile)]
    with pytest.raises(StressError, match="net Y of XA"):
        rule.device_stress([pmos("XA", "Y", "A", "VPWR")], points, SUPPLY, set())


def test_weights_sum_to_one_and_carry_the_stationary_state():
    profile = profiles.load()
    description = profiles.cells.load(DFRTP)
    found = rule.combinations(description, profile)
    # RESET_B = 0 forces the state, so its four input assignments hold one state each
    assert len(found) == 12
    assert math.fsum(c.weight for c in found) == pytest.approx(1.0, abs=1e-12)
    # P(Q = 1) from D = 0.05 and RESET_B = 0.999: Q is written 1 only by D = 1 with RESET_B high
    hand = 0.05 * 0.999
    assert math.fsum(c.weight for c in found if c.values["IQ"] == 1) == pytest.approx(hand,
                                                                                      rel=1e-12)
    assert all(c.values["IQ"] == 0 for c in found if c.values["RESET_B"] == 0)


@pytest.mark.parametrize("reset", [0.999, 0.5])
def test_clear_pin_is_counted_once(reset):
    profile = profiles.load(CASES / "profiles" / "reset_half.toml") if reset == 0.5 \
        else profiles.load()
    found = rule.combinations(profiles.cells.load(DFRTP), profile)
    # with RESET_B high the stored state is D's level, whatever RESET_B's probability
    high = [c for c in found if c.values["RESET_B"] == 1]
    one = math.fsum(c.weight for c in high if c.values["IQ"] == 1)
    assert one / math.fsum(c.weight for c in high) == pytest.approx(0.05, rel=1e-12)


# state rate: the lesser of the active edges and the toggles of the deciding pins

@pytest.mark.parametrize("clock, data, expected", [(1e8, 2e6, 2e6), (2e6, 1e8, 1e6)])
def test_state_rate_is_the_lesser_of_edges_and_data(clock, data, expected):
    profile = profile_for("nokit_dff", {"CLK": (0.5, clock), "D": (0.5, data)})
    assert rule.rates(FLOP, profile)["IQ"] == expected


@pytest.mark.parametrize("data, kind", [(2e6, "fast"), (0.0, "static")])
def test_device_on_the_stored_state_takes_its_rate(data, kind):
    profile = profile_for("nokit_dff", {"CLK": (0.5, 1e8), "D": (0.05, data)})
    fast = {name for name, rate in rule.rates(FLOP, profile).items() if profile.is_fast(rate)}
    points = []
    for combination in rule.combinations(FLOP, profile):
        stored = combination.values["IQ"]
        points.append((combination, {"QN": (1 - stored) * SUPPLY, "Q": stored * SUPPLY,
                                     "VPWR": SUPPLY}))
    found, = rule.device_stress([pmos("XQ", "Q", "QN", "VPWR")], points, SUPPLY, fast)
    assert found.kind == kind
    assert found.sp == pytest.approx(0.05, rel=1e-12)


def test_clear_forces_the_expected_state():
    description = profiles.cells.load(DFRTP)
    assert rule.expected_outputs(description, {"CLK": 1, "D": 1, "RESET_B": 0, "IQ": 1}) == {"Q": 0}
    assert rule.expected_outputs(description, {"CLK": 1, "D": 0, "RESET_B": 1, "IQ": 1}) == {"Q": 1}


def test_transparent_latch_follows_data():
    description = profiles.cells.load(DLXTP)
    assert rule.expected_state(description, {"D": 1, "GATE": 1, "IQ": 0}) == 1
    assert rule.expected_state(description, {"D": 1, "GATE": 0, "IQ": 0}) == 0


# operating points in ngspice, one process a run

RUN = """
import json, sys
from ifaged.nbti import profile as profiles
from ifaged.stress import cell
cell_name, profile_path, netlist, run_dir = sys.argv[1:5]
found = cell.stress(cell_name, profiles.load(profile_path), netlist, run_dir,
                    lambda text: print(text, file=sys.stderr))
json.dump({"devices": [[d.instance, d.gate, d.sp, d.kind] for d in found["devices"]],
           "points": [[c.values, c.weight, volts] for c, volts in found["points"]]},
          sys.stdout)
"""


def stress_run(tmp_path, cell, profile=profiles.DEFAULT, netlist=None, name="run"):
    require("libngspice")
    netlist = netlist or extracted_netlist(cell)
    done = subprocess.run([sys.executable, "-c", RUN, cell, str(profile), str(netlist),
                           str(tmp_path / name)], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    return done


def stress_of(tmp_path, cell, profile=profiles.DEFAULT, netlist=None, name="run"):
    done = stress_run(tmp_path, cell, profile, netlist, name)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout)
    devices = {instance: (gate, sp, kind) for instance, gate, sp, kind in found["devices"]}
    return devices, found["points"]


def test_inverter_sp_is_the_probability_of_a_low_input(tmp_path):
    devices, points = stress_of(tmp_path, INV, CASES / "profiles" / "inv_1_uneven.toml")
    assert devices == {"X1": ("A", 1 - 0.3, "fast")}
    assert len(points) == 2


def test_dfrtp_1_default_profile_against_hand_counts(tmp_path):
    devices, points = stress_of(tmp_path, DFRTP)
    state = 0.05 * 0.999

    # the slave transmission-gate pmos (gate !CLK, both diffusions at Q) conducts only with
    # CLK = 1, and is biased only when Q = 1, which needs RESET_B = 1 and then D's level
    assert devices["X11"][:2] == ("a_27_47", pytest.approx(0.5 * state, rel=1e-9))
    # the output pull-up is stressed when Q = 1
    assert devices["X6"] == ("a_1283_21", pytest.approx(state, rel=1e-9), "fast")
    assert devices["X7"] == ("CLK", pytest.approx(0.5, rel=1e-12), "fast")
    assert devices["X8"] == ("D", pytest.approx(0.95, rel=1e-12), "fast")
    assert devices["X20"] == ("RESET_B", pytest.approx(0.001, rel=1e-9), "static")
    assert devices["X25"] == ("RESET_B", pytest.approx(0.001, rel=1e-9), "static")
    assert len(devices) == 14 and len(points) == 12


def test_stack_nodes_between_the_rails_do_not_stop_the_step(tmp_path):
    # nets that no device drives in a combination settle between the rails, and only gate
    # nets are held to the band; dfrtp_1 and dlxtp_1 run through every combination
    for cell, count in ((DFRTP, 12), (DLXTP, 6)):
        devices, points = stress_of(tmp_path, cell, name=cell)
        assert len(points) == count
        middle = {net for _, _, volts in points for net, value in volts.items()
                  if 0.1 * SUPPLY < value < 0.9 * SUPPLY}
        gates = {gate for gate, _, _ in devices.values()}
        assert middle and not middle & gates


def test_garbled_netlist_fails_naming_the_file(tmp_path):
    netlist = tmp_path / "nokit.spice"
    text = extracted_netlist(INV).read_text()
    netlist.write_text(text[:text.index(".ends")])
    done = stress_run(tmp_path, INV, netlist=netlist)
    assert done.returncode != 0 and "nokit.spice" in done.stderr and "never closed" in done.stderr


def test_missing_netlist_fails_naming_the_file(tmp_path):
    done = stress_run(tmp_path, INV, netlist=tmp_path / "nokit.spice")
    assert done.returncode != 0 and "nokit.spice" in done.stderr


@pytest.mark.parametrize("profile", ["garbled.toml", "nokit_missing.toml"])
def test_bad_profile_fails_naming_the_file(tmp_path, profile):
    done = subprocess.run([sys.executable, "-m", "ifaged", "shift", "--profile",
                           str(CASES / "profiles" / profile), INV], capture_output=True,
                          text=True, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode != 0 and profile in done.stderr


def test_shift_command_writes_a_row_for_every_pmos(tmp_path):
    require("libngspice")
    for cell in (DFRTP, INV):
        target = tmp_path / "build" / "extracted" / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(extracted_netlist(cell).read_bytes())
    done = subprocess.run([sys.executable, "-m", "ifaged", "shift", "--profile",
                           str(CASES / "profiles" / "short.toml"), DFRTP, INV],
                          capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    from ifaged.nbti import shift
    for cell, count in ((DFRTP, 14), (INV, 1)):
        table = shift.read_devices(tmp_path / "build" / "shift" / "short" / f"{cell}.csv")
        assert len(table) == count
        pmos_devices = netlists.read(extracted_netlist(cell)).pmos()
        assert sorted(table) == sorted(d.instance for d in pmos_devices)
    assert "combinations in one transient" in done.stderr and "classes" in done.stderr


# aged netlists keep every level of the fresh one

@pytest.mark.parametrize("cell", [DFRTP, DLXTP, INV])
def test_aged_netlist_keeps_every_level(tmp_path, cell):
    fresh = extracted_netlist(cell)
    table = write_case_table(fresh, tmp_path / "table.csv")
    from ifaged.nbti import shift
    aged = tmp_path / "aged.sp"
    aged.write_text(netlists.age(netlists.read(fresh, cell),
                                 {k: row["dvth"] for k, row in shift.read_devices(table).items()}))
    _, before = stress_of(tmp_path, cell, netlist=fresh, name="fresh")
    _, after = stress_of(tmp_path, cell, netlist=aged, name="aged")
    assert len(before) == len(after)
    railed = 0
    for (values, _, old), (same, _, new) in zip(before, after):
        assert values == same
        for net, volts in old.items():
            for rail in (0.0, SUPPLY):
                if abs(volts - rail) <= 0.1 * SUPPLY:
                    railed += 1
                    assert abs(new[net] - rail) <= 0.1 * SUPPLY, (values, net, volts, new[net])
    assert railed > len(before)


@pytest.mark.parametrize("probability, fails", [(0, True), (1, False)])
def test_latch_gate_held_closed_stops_the_shift(tmp_path, probability, fails):
    text = profiles.DEFAULT.read_text() + (
        f"\n[pins.dlxtp_1]\nGATE = {{probability = {probability}, toggles = 0}}\n")
    path = tmp_path / "held.toml"
    path.write_text(text)
    done = subprocess.run([sys.executable, "-m", "ifaged", "shift", "--profile", str(path),
                           "--build", str(tmp_path / "nokit"), DLXTP], capture_output=True,
                          text=True, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode != 0
    if fails:
        assert "held.toml" in done.stderr and "GATE at probability 0" in done.stderr
    else:
        # the profile passes and the step stops later, on the missing netlist
        assert "nokit/extracted" in done.stderr


def test_pull_up_on_q_with_reset_low_half_the_days(tmp_path):
    devices, _ = stress_of(tmp_path, DFRTP, CASES / "profiles" / "reset_half.toml")
    # Q = 1 needs RESET_B = 1 and then D = 1
    assert devices["X6"][1:] == (pytest.approx(0.5 * 0.05, rel=1e-9), "fast")


def test_open_latch_lets_a_fast_data_pin_change_devices_on_q(tmp_path):
    # GATE toggles 60 times a day, so it is static, and D is fast: in the open days Q follows
    # D, so the devices on Q are fast
    devices, _ = stress_of(tmp_path, DLXTP, CASES / "profiles" / "latch_slow_gate.toml")
    assert devices["X5"] == ("GATE", pytest.approx(0.5, rel=1e-12), "static")
    for instance in ("X8", "X10", "X12"):
        assert devices[instance][2] == "fast"


def test_cool_profile_holds_longer_and_gives_the_same_table(tmp_path):
    # at 25 C nodes that only leakage drives still move after 1 ms, so the step holds 10 ms
    cool = stress_run(tmp_path, DFRTP, CASES / "profiles" / "cool.toml", name="cool")
    assert cool.returncode == 0, cool.stderr
    assert "still moves" in cool.stderr and "each held 10 ms" in cool.stderr
    devices, _ = stress_of(tmp_path, DFRTP, name="hot")
    found = json.loads(cool.stdout)["devices"]
    assert {i: (g, pytest.approx(sp, rel=1e-12), k) for i, g, sp, k in found} == devices


# hand values of the stress report

STATE = 0.05 * 0.999


def report_build(tmp_path, x6=STATE, x1=0.5, drop=None):
    folder = tmp_path / "build" / "shift" / "automotive_15y"
    folder.mkdir(parents=True, exist_ok=True)
    head = "instance,gate,sp,class,kind,n_it_per_cm2,dvth_mv\n"
    rows = {DFRTP: [("X6", "a_1283_21", x6), ("X7", "CLK", 0.5)], INV: [("X1", "A", x1)]}
    for cell, devices in rows.items():
        lines = [f"{instance},{gate},{sp!r},fast_{sp!r},fast,1e11,20\n"
                 for instance, gate, sp in devices if instance != drop]
        (folder / f"{cell}.csv").write_text(head + "".join(lines))
    return tmp_path / "build"


def stress_report(tmp_path, build):
    from ifaged.stress import report
    out = tmp_path / "stress.md"
    report.main(["--build", str(build), "--out", str(out), DFRTP, INV])
    return out.read_text()


def test_stress_report_hand_values_come_from_the_tables(tmp_path):
    text = stress_report(tmp_path, report_build(tmp_path))
    assert "| dfrtp_1 X6 SP, P(D = 1) x P(RESET_B = 1) | 0.04995 | 0.04995 |" in text
    assert "| inv_1 X1 SP, P(A = 0) | 0.5 | 0.5 |" in text


# X6 at 0.0125 is the double count of review row T2 (0.5 x 0.05 x 0.5 with RESET_B at 0.5),
# half the default value is the same count on the default profile
@pytest.mark.parametrize("x6", [0.0125, STATE / 2, STATE * 0.999])
def test_stress_report_with_x6_off_its_hand_value_fails(tmp_path, x6):
    with pytest.raises(SystemExit) as caught:
        stress_report(tmp_path, report_build(tmp_path, x6=x6))
    message = str(caught.value)
    assert "dfrtp_1 X6 SP, P(D = 1) x P(RESET_B = 1)" in message and f"{x6:.9g}" in message
    assert not (tmp_path / "stress.md").exists()


# the limit is 1e-6 of the hand value
@pytest.mark.parametrize("sign", [1, -1])
def test_stress_report_limit_just_inside_and_just_past(tmp_path, sign):
    stress_report(tmp_path, report_build(tmp_path, x6=STATE * (1 + sign * 0.99e-6)))
    with pytest.raises(SystemExit, match="dfrtp_1 X6 SP"):
        stress_report(tmp_path, report_build(tmp_path, x6=STATE * (1 + sign * 1.01e-6)))


def test_stress_report_with_the_inverter_off_its_hand_value_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"inv_1 X1 SP, P\(A = 0\)"):
        stress_report(tmp_path, report_build(tmp_path, x1=0.49))


def test_stress_report_without_x6_fails(tmp_path):
    with pytest.raises(SystemExit, match="dfrtp_1 X6 SP.*no row for X6"):
        stress_report(tmp_path, report_build(tmp_path, drop="X6"))
