import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ifaged import cells
from ifaged.nbti.profile import DEFAULT, ProfileError, check_cells, load, stationary

CASES = Path(__file__).parent / "cases"
PROFILES = CASES / "profiles"
CELLS = CASES / "cells"
TEXT = DEFAULT.read_text()
DATA_LINE = "D = {probability = 0.05, toggles = 2e6}"
RESET_LINE = "RESET_B = {probability = 0.999, toggles = 0}"
DEFAULT_LINE = "default_pin = {probability = 0.5, toggles = 1e6}"
CLOCK_LINE = "clock = {probability = 0.5, toggles = 1e8}"
BINS_LINE = "bins = [[150, 0.05], [125, 0.25], [85, 0.5], [25, 0.2]]"
PINS_SECTION = "\n[pins.dfrtp_1]\n" + DATA_LINE + "\n" + RESET_LINE + "\n"


def written(tmp_path, old, new):
    assert old in TEXT
    path = tmp_path / "case.toml"
    path.write_text(TEXT.replace(old, new, 1))
    return path


def raw(name):
    # cells.load refuses a latch (see test_latch_description_loads), so the file is read as it stands
    return tomllib.loads((CELLS / f"{name}.toml").read_text())


@pytest.fixture
def case_cells(monkeypatch):
    monkeypatch.setattr(cells, "CELLS", CELLS)


# default profile

def test_default_profile_reads_back():
    profile = load(DEFAULT)
    assert profile.path == DEFAULT
    for name, value in (("years", 15), ("supply", 1.8), ("cycle_hours", 24), ("gated", 0.5)):
        assert type(getattr(profile, name)) is float
        assert getattr(profile, name) == value
    assert profile.bins == [(150, 0.05), (125, 0.25), (85, 0.5), (25, 0.2)]
    assert profile.default_pin == (0.5, 1e6)
    assert profile.clock == (0.5, 1e8)
    assert profile.pins == {"dfrtp_1": {"D": (0.05, 2e6), "RESET_B": (0.999, 0)}}
    assert profile.mission_seconds == 15 * 365.25 * 24 * 3600
    assert profile.cycle_seconds == 86400


def test_default_path_is_the_automotive_profile():
    assert DEFAULT.name == "automotive_15y.toml"
    assert load() == load(DEFAULT)


def test_dfrtp_1_pins_resolve():
    profile = load()
    description = cells.load("dfrtp_1")
    assert profile.pin(description, "CLK") == (0.5, 1e8)
    assert profile.pin(description, "D") == (0.05, 2e6)
    assert profile.pin(description, "RESET_B") == (0.999, 0)
    assert profile.probabilities(description) == {"CLK": 0.5, "D": 0.05, "RESET_B": 0.999}


def test_unlisted_pins_take_clock_and_default():
    profile = load()
    description = cells.load(CELLS / "nokit_edff.toml")
    assert profile.pin(description, "CLK") == (0.5, 1e8)
    assert profile.pin(description, "D") == (0.5, 1e6)
    assert profile.pin(description, "DE") == (0.5, 1e6)


def test_listed_clock_pin_overrides_clock(tmp_path):
    profile = load(written(tmp_path, RESET_LINE, RESET_LINE + "\nCLK = {probability = 0.25, toggles = 5e7}"))
    assert profile.pin(cells.load("dfrtp_1"), "CLK") == (0.25, 5e7)


@pytest.mark.parametrize("name", ["Q", "nokit"])
def test_pin_that_is_not_an_input_fails(name):
    with pytest.raises(ProfileError) as caught:
        load().pin(cells.load("dfrtp_1"), name)
    assert str(DEFAULT) in str(caught.value)
    assert f"no input pin {name}" in str(caught.value)


def test_long_cell_name_is_listed_under_short_name(tmp_path):
    profile = load(written(tmp_path, "[pins.dfrtp_1]", "[pins.sky130_fd_sc_hd__dfrtp_1]"))
    assert profile.pins == {"dfrtp_1": {"D": (0.05, 2e6), "RESET_B": (0.999, 0)}}


# rejected files

REJECTED = [
    ("missing_years", "years = 15\n", "", ["years: missing"]),
    ("missing_clock", CLOCK_LINE + "\n", "", ["clock: missing"]),
    ("missing_toggles", RESET_LINE, "RESET_B = {probability = 0.999}", ["pins.dfrtp_1.RESET_B.toggles: missing"]),
    ("missing_probability", DEFAULT_LINE, "default_pin = {toggles = 1e6}", ["default_pin.probability: missing"]),
    ("unknown_top", "years = 15", "years = 15\narea = 1", ["area: unknown key"]),
    ("unknown_default_pin", DEFAULT_LINE, "default_pin = {probability = 0.5, toggles = 1e6, slew = 1}",
     ["default_pin.slew: unknown key"]),
    ("unknown_clock", CLOCK_LINE, "clock = {probability = 0.5, toggles = 1e8, duty = 0.5}",
     ["clock.duty: unknown key"]),
    ("unknown_pin_entry", DATA_LINE, "D = {probability = 0.05, toggles = 2e6, slew = 1}",
     ["pins.dfrtp_1.D.slew: unknown key"]),
    ("string_years", "years = 15", 'years = "15"', ["years: '15' is not a number"]),
    ("bool_supply", "supply = 1.8", "supply = true", ["supply: True is not a number"]),
    ("nan_cycle", "cycle_hours = 24", "cycle_hours = nan", ["cycle_hours: nan is not a number"]),
    ("string_probability", DATA_LINE, 'D = {probability = "0.05", toggles = 2e6}',
     ["pins.dfrtp_1.D.probability: '0.05' is not a number"]),
    ("bool_toggles", CLOCK_LINE, "clock = {probability = 0.5, toggles = true}", ["clock.toggles: True is not a number"]),
    ("string_temperature", "[25, 0.2]", '["25", 0.2]', ["bins[3].temperature: '25' is not a number"]),
    ("bool_share", "[25, 0.2]", "[25, true]", ["bins[3].share: True is not a number"]),
    ("years_zero", "years = 15", "years = 0", ["years: 0 is not positive"]),
    ("years_negative", "years = 15", "years = -15", ["years: -15 is not positive"]),
    ("cycle_zero", "cycle_hours = 24", "cycle_hours = 0", ["cycle_hours: 0 is not positive"]),
    ("supply_zero", "supply = 1.8", "supply = 0.0", ["supply: 0.0 is not positive"]),
    ("supply_negative", "supply = 1.8", "supply = -1.8", ["supply: -1.8 is not positive"]),
    ("gated_one", "gated = 0.5", "gated = 1", ["gated: 1 is outside [0, 1)"]),
    ("gated_above_one", "gated = 0.5", "gated = 1.5", ["gated: 1.5 is outside [0, 1)"]),
    ("gated_negative", "gated = 0.5", "gated = -1e-12", ["gated: -1e-12 is outside [0, 1)"]),
    ("bins_empty", BINS_LINE, "bins = []", ["bins: no temperature bins"]),
    ("bins_not_list", BINS_LINE, "bins = 25", ["bins: 25 is not a list"]),
    ("bin_single", "[25, 0.2]", "[25]", ["bins[3]: [25] is not a pair"]),
    ("bin_triple", "[25, 0.2]", "[25, 0.1, 0.1]", ["bins[3]: [25, 0.1, 0.1] is not a pair"]),
    ("bin_not_list", "[25, 0.2]", "25", ["bins[3]: 25 is not a pair"]),
    ("share_zero", BINS_LINE, "bins = [[150, 0], [125, 0.3], [85, 0.5], [25, 0.2]]",
     ["bins[0].share: 0 is outside (0, 1]"]),
    ("share_negative", BINS_LINE, "bins = [[150, -0.05], [125, 0.35], [85, 0.5], [25, 0.2]]",
     ["bins[0].share: -0.05 is outside (0, 1]"]),
    ("share_above_one", BINS_LINE, "bins = [[150, 1.2], [25, -0.2]]", ["bins[0].share: 1.2 is outside (0, 1]"]),
    ("shares_short", "[150, 0.05]", "[150, 0.03]", ["bins: shares sum to 0.98, not 1"]),
    ("shares_over", "[25, 0.2]", "[25, 0.200000002]", ["bins: shares sum to 1.000000002, not 1"]),
    ("temperature_below_zero", "[25, 0.2]", "[-273.16, 0.2]", ["bins[3].temperature: -273.16 C is not above absolute zero"]),
    ("temperature_absolute_zero", "[25, 0.2]", "[-273.15, 0.2]", ["bins[3].temperature: -273.15 C is not above absolute zero"]),
    ("temperature_nan", "[25, 0.2]", "[nan, 0.2]", ["bins[3].temperature: nan is not a number"]),
    ("temperature_minus_inf", "[25, 0.2]", "[-inf, 0.2]", ["bins[3].temperature: -inf is not a number"]),
    ("temperature_missing", "[25, 0.2]", "[0.2]", ["bins[3]: [0.2] is not a pair"]),
    ("probability_negative", DATA_LINE, "D = {probability = -1e-12, toggles = 2e6}",
     ["pins.dfrtp_1.D.probability: -1e-12 is outside 0 to 1"]),
    ("probability_above_one", DATA_LINE, "D = {probability = 1.000000000001, toggles = 2e6}",
     ["pins.dfrtp_1.D.probability: 1.000000000001 is outside 0 to 1"]),
    ("default_probability", DEFAULT_LINE, "default_pin = {probability = 1.2, toggles = 1e6}",
     ["default_pin.probability: 1.2 is outside 0 to 1"]),
    ("clock_probability", CLOCK_LINE, "clock = {probability = -0.5, toggles = 1e8}",
     ["clock.probability: -0.5 is outside 0 to 1"]),
    ("toggles_negative", DATA_LINE, "D = {probability = 0.05, toggles = -1e-12}",
     ["pins.dfrtp_1.D.toggles: -1e-12 is negative"]),
    ("clock_toggles_negative", CLOCK_LINE, "clock = {probability = 0.5, toggles = -1e8}",
     ["clock.toggles: -100000000.0 is negative"]),
    ("unknown_cell", "[pins.dfrtp_1]", "[pins.nokit_inv_1]", ["pins.nokit_inv_1:", "no cell description"]),
    ("unknown_pin", DATA_LINE, "DATA = {probability = 0.05, toggles = 2e6}",
     ["pins.dfrtp_1.DATA: dfrtp_1 has no pin DATA"]),
    ("output_pin", DATA_LINE, "Q = {probability = 0.05, toggles = 2e6}",
     ["pins.dfrtp_1.Q: Q is an output, not an input"]),
    ("pin_not_table", DATA_LINE, "D = 0.05", ["pins.dfrtp_1.D: 0.05 is not a table"]),
    ("default_not_table", DEFAULT_LINE, "default_pin = 0.5", ["default_pin: 0.5 is not a table"]),
    ("pins_not_table", PINS_SECTION, "pins = 3\n", ["pins: 3 is not a table"]),
    ("cell_not_table", PINS_SECTION, "pins = {dfrtp_1 = 3}\n", ["pins.dfrtp_1: 3 is not a table"]),
    ("cell_listed_twice", "[pins.dfrtp_1]", "[pins.sky130_fd_sc_hd__dfrtp_1]\nD = {probability = 0.05, toggles = 2e6}\n\n"
     "[pins.dfrtp_1]", ["pins.dfrtp_1: dfrtp_1 is listed twice"]),
]


@pytest.mark.parametrize("old, new, words", [case[1:] for case in REJECTED], ids=[case[0] for case in REJECTED])
def test_rejected_profile_names_file_and_key(tmp_path, old, new, words):
    path = written(tmp_path, old, new)
    with pytest.raises(ProfileError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message


ACCEPTED = [
    ("probability_zero", DATA_LINE, "D = {probability = 0, toggles = 2e6}"),
    ("probability_one", DATA_LINE, "D = {probability = 1, toggles = 2e6}"),
    ("reset_held", RESET_LINE, "RESET_B = {probability = 0, toggles = 0}"),
    ("toggles_zero", DEFAULT_LINE, "default_pin = {probability = 0.5, toggles = 0}"),
    ("gated_zero", "gated = 0.5", "gated = 0"),
    ("above_absolute_zero", "[25, 0.2]", "[-273.14, 0.2]"),
    ("shares_within", "[25, 0.2]", "[25, 0.2000000005]"),
    ("single_bin", BINS_LINE, "bins = [[25, 1]]"),
    ("no_pins", PINS_SECTION, ""),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in ACCEPTED], ids=[case[0] for case in ACCEPTED])
def test_profile_at_limit_loads(tmp_path, old, new):
    load(written(tmp_path, old, new))


def test_limit_values_read_back(tmp_path):
    profile = load(written(tmp_path, BINS_LINE, "bins = [[-273.14, 0.5], [150, 0.5000000005]]"))
    assert profile.bins == [(-273.14, 0.5), (150, 0.5000000005)]


@pytest.mark.parametrize("name", ["nokit_absent.toml", "garbled.toml"])
def test_unreadable_file_fails(name):
    with pytest.raises(ProfileError) as caught:
        load(PROFILES / name)
    assert str(caught.value).startswith(f"{PROFILES / name}: ")


# the shift command on a bad profile

SHORT = PROFILES / "short.toml"


@pytest.mark.parametrize("old, new, words", [
    ("[25, 0.2]", "[-273.15, 0.2]", ["bins[3].temperature: -273.15 C is not above absolute zero"]),
    ("supply = 1.8", "supply = 0.5", ["stress voltage 0.5 V is not above the threshold",
                                      "nbti.toml"]),
    ("bins = [[150, 0.05]", "bins = [[150, 0.05]]", ["cannot be read as TOML"]),
    ("gated = 0.5\n", "", ["gated: missing"]),
], ids=["absolute_zero", "supply_under_threshold", "garbled", "missing_key"])
def test_shift_command_on_a_bad_profile_exits_naming_the_file(tmp_path, old, new, words):
    text = SHORT.read_text()
    assert old in text
    path = tmp_path / "nokit.toml"
    path.write_text(text.replace(old, new, 1))
    done = subprocess.run(
        [sys.executable, "-m", "ifaged", "shift", "--profile", str(path), "--classes",
         str(CASES / "classes" / "dfrtp_1_default.toml"), "--out", str(tmp_path / "shift.csv")],
        capture_output=True, text=True, cwd=tmp_path,
        env=dict(os.environ, PYTHONPATH=str(CASES.parent.parent)))
    assert done.returncode != 0
    assert "Traceback" not in done.stderr, done.stderr
    last = done.stderr.strip().splitlines()[-1]
    assert last.startswith(f"ifaged shift: {path}: "), done.stderr
    for word in words:
        assert word in last
    assert not (tmp_path / "shift.csv").exists()


# fast and static pins

@pytest.mark.parametrize("hours", [24, 12, 1, 0.5])
def test_hundred_toggles_a_cycle_is_fast(tmp_path, hours):
    profile = load(written(tmp_path, "cycle_hours = 24", f"cycle_hours = {hours}"))
    seconds = hours * 3600
    assert profile.is_fast(100 / seconds)
    assert not profile.is_fast(math.nextafter(100 / seconds, 0))
    assert not profile.is_fast(0)


def test_default_pins_of_dfrtp_1():
    profile = load()
    assert profile.is_fast(profile.clock[1])
    assert profile.is_fast(profile.pins["dfrtp_1"]["D"][1])
    assert not profile.is_fast(profile.pins["dfrtp_1"]["RESET_B"][1])


# stored state

@pytest.mark.parametrize("data, reset, expected", [
    (0.05, 0.999, 0.04995),
    (0.3, 0.9, 0.27),
    (0.9, 0.3, 0.27),
    (0.3, 0.6, 0.18),
    (1, 0, 0),
    (1, 1, 1),
    (0, 1, 0),
])
def test_dfrtp_1_state(data, reset, expected):
    value = stationary(cells.load("dfrtp_1"), {"CLK": 0.5, "D": data, "RESET_B": reset})
    assert value == pytest.approx(expected, abs=1e-12)


def test_default_profile_state_of_dfrtp_1():
    assert check_cells(load(), ["dfrtp_1"]) == {"dfrtp_1": pytest.approx(0.999 * 0.05, abs=1e-12)}


def test_cell_without_state():
    description = cells.load(CELLS / "nokit_inv.toml")
    assert stationary(description, {"A": 0.5}) is None


def test_missing_probability_fails():
    with pytest.raises(ProfileError, match="dfrtp_1: no probability for pin RESET_B"):
        stationary(cells.load("dfrtp_1"), {"CLK": 0.5, "D": 0.5})


def test_enable_flop_hand_value():
    value = stationary(cells.load(CELLS / "nokit_edff.toml"), {"CLK": 0.5, "D": 0.3, "DE": 0.2})
    assert value == pytest.approx((0.2 * 0.3) / (1 - (0.2 * 0.3 + 0.8) + 0.2 * 0.3), abs=1e-12)
    assert value == pytest.approx(0.2 * 0.3 / (0.2 * 0.3 + 0.2 * 0.7), abs=1e-12)
    assert value == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("enable", [1e-9, 0.001, 0.2, 0.5, 0.999, 1])
@pytest.mark.parametrize("data", [0, 0.05, 0.7, 1])
def test_enable_flop_follows_data(enable, data):
    value = stationary(cells.load(CELLS / "nokit_edff.toml"), {"CLK": 0.5, "D": data, "DE": enable})
    assert value == pytest.approx(data, abs=1e-12)


@pytest.mark.parametrize("data", [0, 0.5, 1])
def test_enable_at_zero_fails_naming_enable(data):
    with pytest.raises(ProfileError) as caught:
        stationary(cells.load(CELLS / "nokit_edff.toml"), {"CLK": 0.5, "D": data, "DE": 0})
    message = str(caught.value)
    assert message.startswith("nokit_edff: ")
    assert "(DE at probability 0)" in message


def test_profile_with_enable_held_fails(case_cells):
    path = PROFILES / "nokit_edff_held.toml"
    with pytest.raises(ProfileError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: pins.nokit_edff: ")
    assert "(DE at probability 0)" in message


def test_check_cells_rejects_default_enable(tmp_path, case_cells):
    profile = load(written(tmp_path, PINS_SECTION, ""))
    assert check_cells(profile, ["nokit_edff", "nokit_inv"]) == {"nokit_edff": 0.5, "nokit_inv": None}
    path = tmp_path / "held.toml"
    path.write_text((tmp_path / "case.toml").read_text().replace(DEFAULT_LINE, "default_pin = {probability = 0, toggles = 0}"))
    with pytest.raises(ProfileError) as caught:
        check_cells(load(path), ["nokit_edff"])
    message = str(caught.value)
    assert message.startswith(f"{path}: nokit_edff: ")
    assert "(DE at probability 0)" in message


def test_check_cells_unknown_cell_fails():
    with pytest.raises(ProfileError) as caught:
        check_cells(load(), ["nokit_inv_1"])
    assert str(caught.value).startswith(f"{DEFAULT}: no cell description for 'nokit_inv_1'")


@pytest.mark.parametrize("gate, data", [(0.25, 0.4), (1e-9, 0.7), (1, 0.3), (1, 0), (0.5, 1)])
def test_latch_follows_data(gate, data):
    value = stationary(raw("nokit_latch"), {"D": data, "GATE": gate})
    assert value == pytest.approx(gate * data / (gate * data + gate * (1 - data)), abs=1e-12)
    assert value == pytest.approx(data, abs=1e-12)


@pytest.mark.parametrize("data", [0, 0.5, 1])
def test_latch_gate_at_zero_fails_naming_gate(data):
    with pytest.raises(ProfileError) as caught:
        stationary(raw("nokit_latch"), {"D": data, "GATE": 0})
    message = str(caught.value)
    assert message.startswith("nokit_latch: ")
    assert "(GATE at probability 0)" in message


def test_latch_description_loads():
    cells.load(CELLS / "nokit_latch.toml")


def test_profile_with_latch_held_fails(case_cells):
    path = PROFILES / "nokit_latch_held.toml"
    with pytest.raises(ProfileError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: pins.nokit_latch: ")
    assert "(GATE at probability 0)" in message


@pytest.mark.parametrize("toggle", [0.2, 0.5, 1])
def test_toggle_flop_reads_inverse_state(toggle):
    value = stationary(cells.load(CELLS / "nokit_tff.toml"), {"CLK": 0.5, "T": toggle})
    assert value == pytest.approx(toggle / (1 - (1 - toggle) + toggle), abs=1e-12)
    assert value == pytest.approx(0.5, abs=1e-12)


def test_toggle_flop_held_fails_naming_toggle():
    with pytest.raises(ProfileError, match=r"nokit_tff: .*\(T at probability 0\)"):
        stationary(cells.load(CELLS / "nokit_tff.toml"), {"CLK": 0.5, "T": 0})
