import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ifaged.nbti import coefficients as model
from ifaged.nbti import profile as profiles
from ifaged.nbti import shift, solver
from ifaged.nbti.report import change

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
YEAR = 365.25 * 86400.0
COEFFICIENTS = model.load()
DEFAULT_CLASSES = shift.load_classes(CASES / "classes" / "dfrtp_1_default.toml")


def dc_run(species, years, multipliers=(1.0,), temperature=105.0, **options):
    coefficients = COEFFICIENTS.with_species(species)
    tau = coefficients.diffusion_at(temperature) * years * YEAR
    constant = coefficients.interface_constant(1.8)
    phases = [solver.Phase(tau, np.array(multipliers))]
    return solver.solve(phases, constant, species, len(multipliers), record=True, **options)


def similarity(species, years, temperature=105.0):
    coefficients = COEFFICIENTS.with_species(species)
    diffusion = coefficients.diffusion_at(temperature)
    constant = coefficients.interface_constant(1.8)
    b = -species / (2.0 * (species + 1))
    power = species * constant ** species * math.sqrt(diffusion * years * YEAR) \
        * math.gamma(b + 1) / math.gamma(b + 1.5)
    return power ** (1.0 / (species + 1))


def mission(years=None, gated=None, explicit_cycles=solver.EXPLICIT_CYCLES, **options):
    profile = profiles.load()
    changes = {key: value for key, value in (("years", years), ("gated", gated)) if value is not None}
    profile = profile.__class__(**{**profile.__dict__, **changes})
    classes = [(probability, kind) for _, probability, kind in DEFAULT_CLASSES]
    phases = solver.mission_phases(profile, classes, COEFFICIENTS, explicit_cycles)
    return solver.solve(phases, COEFFICIENTS.interface_constant(profile.supply),
                        COEFFICIENTS.species, len(classes), **options)


@pytest.fixture(scope="module")
def fifteen_years():
    return mission()


# long DC stress

@pytest.mark.parametrize("species, exponent", [(1, 0.25), (2, 1.0 / 6.0)])
def test_dc_exponent_over_the_last_four_decades(species, exponent):
    result = dc_run(species, 15)
    times, traps = np.array(result.times), np.array([n[0] for n in result.history])
    late = times >= times[-1] / 1e4
    assert late.sum() > 20
    slope = np.polyfit(np.log(times[late]), np.log(traps[late]), 1)[0]
    assert abs(slope / exponent - 1) < 0.03


@pytest.mark.parametrize("species", [1, 2])
def test_ten_year_dc_matches_the_similarity_solution(species):
    result = dc_run(species, 10)
    assert result.traps[0] == pytest.approx(similarity(species, 10), rel=0.01)


def test_similarity_hand_value_for_s1():
    # N^2 = K sqrt(D t) Gamma(3/4) / Gamma(5/4) for S = 1
    constant = COEFFICIENTS.interface_constant(1.8)
    hand = math.sqrt(constant * math.sqrt(29.288 * 10 * YEAR) * 1.2254167024651776
                     / 0.9064024770554771)
    assert similarity(1, 10) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("species", [1, 2])
def test_fast_ac_is_the_power_of_the_probability(species):
    result = dc_run(species, 10, multipliers=(1.0, 0.5))
    dc, ac = result.traps
    assert ac / dc == pytest.approx(0.5 ** (1.0 / (species + 1)), rel=0.01)


def test_stress_then_recovery_falls_at_every_step_and_stays_above_zero():
    tau = COEFFICIENTS.diffusion_at(105.0) * 10 * YEAR
    phases = [solver.Phase(tau, np.array([1.0])), solver.Phase(tau, np.array([0.0]))]
    result = solver.solve(phases, COEFFICIENTS.interface_constant(1.8), 1, 1, record=True)
    traps = np.array([n[0] for n in result.history])
    times = np.array(result.times)
    recovery = traps[times > tau]
    stressed = traps[times <= tau][-1]
    assert np.all(np.diff(recovery) < 0)
    assert np.all(np.diff(np.concatenate(([stressed], recovery))) < 0)
    assert recovery[-1] > 0
    assert recovery[-1] < 0.9 * stressed


def test_halving_every_step_moves_long_dc_under_one_percent():
    base = dc_run(1, 15)
    fine = dc_run(1, 15, step_scale=0.5, growth=math.sqrt(solver.GROWTH))
    assert change(fine.traps, base.traps) < 0.01


# default profile

def test_halving_every_step_moves_the_profile_under_one_percent(fifteen_years):
    fine = mission(step_scale=0.5, growth=math.sqrt(solver.GROWTH))
    assert change(fine.traps, fifteen_years.traps) < 0.01


def test_doubling_the_explicit_cycles_moves_fifteen_years_under_one_percent():
    single = mission(explicit_cycles=100)
    doubled = mission(explicit_cycles=200)
    assert change(doubled.traps, single.traps) < 0.01


def test_explicit_and_averaged_agree_after_one_year():
    explicit = mission(years=1)
    averaged = mission(years=1, explicit_cycles=100)
    assert change(averaged.traps, explicit.traps) < 0.01


def test_averaged_tail_stays_within_one_percent_of_explicit_cycles(fifteen_years):
    averaged = mission(explicit_cycles=100)
    assert change(averaged.traps, fifteen_years.traps) < 0.01


@pytest.mark.xfail(strict=True, reason="listed miss: at a gated share of 0.99 the averaged tail "
                   "after 100 cycles is 11.1% above every cycle explicit after one year (4.2% at "
                   "fifteen years); missions up to 20,000 cycles run every cycle explicitly")
def test_averaged_tail_at_a_large_gated_share():
    explicit = mission(years=1, gated=0.99)
    averaged = mission(years=1, gated=0.99, explicit_cycles=100)
    assert change(averaged.traps, explicit.traps) < 0.01


def test_fifteen_years_run_every_cycle_within_a_step_count(fifteen_years):
    # two phases a cycle for 5,479 cycles, about 26 steps each
    assert fifteen_years.steps < 300000
    assert 0 < fifteen_years.traps[0] < fifteen_years.traps[-2]


# temperature

def test_arrhenius_acts_in_kelvin():
    energy = COEFFICIENTS.activation_energy
    hand = math.exp(-energy / 8.617333262e-5 * (1 / 423.15 - 1 / 378.15))
    assert hand == pytest.approx(1.76, abs=0.005)
    ratio = COEFFICIENTS.diffusion_at(150.0) / COEFFICIENTS.diffusion_at(105.0)
    assert ratio == pytest.approx(hand, rel=0.001)


def test_reference_temperature_gives_the_reference_diffusion():
    assert COEFFICIENTS.diffusion_at(105.0) == pytest.approx(29.288, rel=1e-12)


@pytest.mark.parametrize("species, energy", [(1, 0.173), (2, 0.260)])
def test_room_temperature_shift_is_thirty_percent_lower(species, energy):
    coefficients = COEFFICIENTS.with_species(species)
    assert coefficients.activation_energy == energy
    ratio = (coefficients.diffusion_at(25.0) / coefficients.diffusion_at(105.0)) \
        ** (1.0 / (2 * (species + 1)))
    assert ratio == pytest.approx(0.7, abs=0.001)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(model.CoefficientError, match="absolute zero"):
        COEFFICIENTS.diffusion_at(-273.16)


# boundary

def test_a_class_at_zero_probability_only_recovers():
    with np.errstate(all="raise"):
        result = dc_run(1, 1, multipliers=(0.0, 1.0))
    assert result.traps[0] == 0.0 and result.traps[1] > 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_multipliers_keep_their_columns(order):
    multipliers = np.array([0.2, 0.8])[list(order)]
    result = dc_run(1, 1, multipliers=tuple(multipliers))
    alone = [dc_run(1, 1, multipliers=(m,)).traps[0] for m in multipliers]
    assert result.traps == pytest.approx(alone, rel=1e-12)
    assert result.traps[order.index(1)] > result.traps[order.index(0)]


@pytest.mark.parametrize("value", [-1e-12, 1 + 1e-12])
def test_multiplier_outside_zero_to_one_fails(value):
    with pytest.raises(solver.SolverError, match="multipliers"):
        solver.solve([solver.Phase(1e6, np.array([value]))], 1e-15, 1, 1)


def test_newton_root_satisfies_the_boundary():
    zero, unit = np.array([2e-6, 0.0]), 3.0
    multipliers = np.array([0.7, 0.3])
    traps = solver.boundary_traps(zero, unit, multipliers, 1e-15, 1)
    assert traps == pytest.approx(zero + unit * multipliers * 1e-15 / traps, rel=1e-12)


def test_phase_steps_start_small_and_grow():
    steps = solver.phase_steps(1.0, solver.FIRST_STEP_SHARE)
    assert steps[0] == pytest.approx(solver.FIRST_STEP_SHARE)
    assert steps[1] / steps[0] == pytest.approx(solver.GROWTH)
    assert sum(steps) == pytest.approx(1.0, rel=1e-12)


def test_phase_without_a_first_step_fails():
    with pytest.raises(solver.SolverError, match="first step"):
        solver.phase_steps(1.0, 0.0)


# profile phases

def test_static_low_cycles_are_spread_evenly():
    low = [cycle for cycle in range(40) if solver.low_cycle(0.25, cycle)]
    assert low == [0, 4, 8, 12, 16, 20, 24, 28, 32, 36]
    # a rare level still gets its first cycle
    assert [cycle for cycle in range(5479) if solver.low_cycle(1e-4, cycle)] == [0]
    assert not any(solver.low_cycle(0.0, cycle) for cycle in range(1000))
    assert all(solver.low_cycle(1.0, cycle) for cycle in range(1000))


@pytest.mark.parametrize("probability", [0.001, 0.3, 0.25])
def test_opposite_levels_of_a_static_pin_are_never_stressed_together(probability):
    cycles = range(5000)
    rare = [solver.stressed_cycle(probability, k) for k in cycles]
    common = [solver.stressed_cycle(1.0 - probability, k) for k in cycles]
    assert all(a != b for a, b in zip(rare, common))
    assert sum(common) == len(cycles) - sum(rare)


def cycle_phases(probability, kind, **changes):
    profile = profiles.load()
    profile = profile.__class__(**{**profile.__dict__, **changes})
    return profile, solver.mission_phases(profile, [(probability, kind)], COEFFICIENTS)


def test_a_cycle_is_a_powered_and_a_gated_phase():
    profile, phases = cycle_phases(0.5, "fast")
    cycles = profile.mission_seconds / profile.cycle_seconds
    assert len(phases) == 2 * math.ceil(cycles)
    diffusion = {t: COEFFICIENTS.diffusion_at(t) for t, _ in profile.bins}
    powered = sum(diffusion[t] * share * 0.5 * 86400.0 for t, share in profile.bins)
    assert phases[0].tau == pytest.approx(powered, rel=1e-12)
    assert phases[1].tau == pytest.approx(powered, rel=1e-12)
    assert (phases[0].multipliers[0], phases[1].multipliers[0]) == (0.5, 0.0)
    assert sum(phase.seconds for phase in phases) == pytest.approx(15 * YEAR, rel=1e-12)


def test_the_partial_last_cycle_is_cut_in_phase_order():
    profile, phases = cycle_phases(0.5, "fast")
    # 15 years are 5478.75 cycles, so the last cycle keeps its powered half and half its gated
    assert phases[-2].seconds == pytest.approx(0.5 * 86400.0)
    assert phases[-1].seconds == pytest.approx(0.25 * 86400.0)
    assert phases[-1].multipliers[0] == 0.0


def test_a_mission_without_gating_is_one_phase():
    _, phases = cycle_phases(0.5, "fast", gated=0.0)
    assert len(phases) == 1
    assert phases[0].seconds == pytest.approx(15 * YEAR, rel=1e-12)


def test_static_stress_days_stay_explicit():
    _, phases = cycle_phases(0.001, "static")
    stressed = [phase for phase in phases if phase.multipliers[0] > 0]
    # cycles 0, 1000, 2000, 3000, 4000 and 5000 of the 5478.75
    assert len(stressed) == 6
    assert stressed[0].label == "cycle 0 powered" and stressed[-1].label == "cycle 5000 powered"
    assert all(phase.seconds == pytest.approx(0.5 * 86400.0) for phase in stressed)


def static_mission(monkeypatch=None, years=3.0, probability=0.002, mirrored=False):
    profile = profiles.load()
    profile = profile.__class__(**{**profile.__dict__, "years": years})
    if mirrored:
        # the same stressed cycles counted from the last one
        cycles = math.ceil(profile.mission_seconds / profile.cycle_seconds)
        rule = solver.stressed_cycle
        monkeypatch.setattr(solver, "stressed_cycle", lambda p, k: rule(p, cycles - 1 - k))
    phases = solver.mission_phases(profile, [(probability, "static"), (0.5, "fast")],
                                   COEFFICIENTS)
    constant = COEFFICIENTS.interface_constant(profile.supply)
    return solver.solve(phases, constant, COEFFICIENTS.species, 2, record=True), phases


def test_greatest_n_it_of_a_static_class_does_not_hang_on_placement(monkeypatch):
    spread, phases = static_mission()
    assert [p.label for p in phases if p.multipliers[0] == 1.0] == [
        "cycle 0 powered", "cycle 500 powered", "cycle 1000 powered"]
    history = np.array(spread.history)
    assert np.array_equal(spread.peak, history.max(axis=0))
    # 95 days of recovery after the last stressed day leave under a tenth of the peak
    assert spread.traps[0] < 0.1 * spread.peak[0]
    # a fast class peaks at the end of its last powered half, above its value at the end
    assert spread.traps[1] < spread.peak[1] < 1.05 * spread.traps[1]
    mirrored, _ = static_mission(monkeypatch, mirrored=True)
    assert mirrored.peak[0] == pytest.approx(spread.peak[0], rel=1e-9)
    assert mirrored.traps[0] > 5 * spread.traps[0]


def test_rare_static_level_still_gets_a_shift():
    # 0.0365 of a day's worth in one year: one stressed cycle, not none
    result, phases = static_mission(years=1.0, probability=1e-4)
    assert [p.label for p in phases if p.multipliers[0] == 1.0] == ["cycle 0 powered"]
    assert result.peak[0] > 0


def test_averaged_tail_uses_the_time_weighted_multiplier():
    profile = profiles.load()
    phases = solver.mission_phases(profile, [(0.5, "fast")], COEFFICIENTS, explicit_cycles=100)
    averaged = [phase for phase in phases if "averaged" in phase.label]
    # 100 explicit cycles, one merged tail, and the last ten cycles explicit
    assert len(averaged) == 1 and len(phases) == 2 * 100 + 1 + 2 * 10
    diffusion = {t: COEFFICIENTS.diffusion_at(t) for t, _ in profile.bins}
    powered = sum(diffusion[t] * share for t, share in profile.bins)
    # powered and gated halves of every bin run at the same temperature
    assert averaged[0].multipliers[0] == pytest.approx(0.5 * powered / (2 * powered), rel=1e-12)


def test_too_many_phases_fail_by_count():
    with pytest.raises(solver.SolverError, match="more than"):
        cycle_phases(0.5, "static", cycle_hours=1.0)


def test_unknown_class_kind_fails():
    with pytest.raises(solver.SolverError, match="neither fast nor static"):
        solver.mission_phases(profiles.load(), [(0.5, "slow")], COEFFICIENTS)


# shift and its table

def test_shift_is_charge_over_oxide_capacitance():
    # Cox = 3.9 x 8.854e-12 F/m / 4.23e-9 m = 8.1634e-3 F/m2; 1e-4 per nm2 is 1e14 per m2
    hand = 1.602176634e-19 * 1e14 / (3.9 * 8.8541878128e-12 / 4.23e-9)
    assert COEFFICIENTS.shift(1e-4) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(1.9626e-3, rel=1e-4)


def test_shift_command_writes_every_class(tmp_path):
    out = tmp_path / "shift.csv"
    done = subprocess.run(
        [sys.executable, "-m", "ifaged", "shift", "--profile", str(CASES / "profiles" / "short.toml"),
         "--classes", str(CASES / "classes" / "dfrtp_1_default.toml"), "--out", str(out)],
        capture_output=True, text=True, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert "phase" in done.stderr and "not calibrated" not in done.stderr
    rows = list(csv.DictReader(out.open()))
    assert [row["class"] for row in rows] == [name for name, _, _ in DEFAULT_CLASSES]
    for row in rows:
        traps = float(row["n_it_per_cm2"]) / 1e14
        assert float(row["dvth_mv"]) == pytest.approx(COEFFICIENTS.shift(traps) * 1e3, rel=1e-5)
    assert float(rows[-1]["dvth_mv"]) == 0.0


def test_shift_command_warns_of_an_uncalibrated_prefactor(tmp_path):
    coefficients = tmp_path / "nbti.toml"
    coefficients.write_text(coefficient_text().replace("calibrated = true", "calibrated = false"))
    done = subprocess.run(
        [sys.executable, "-m", "ifaged", "shift", "--profile", str(CASES / "profiles" / "short.toml"),
         "--classes", str(CASES / "classes" / "dfrtp_1_default.toml"), "--coefficients",
         str(coefficients), "--out", str(tmp_path / "shift.csv")],
        capture_output=True, text=True, cwd=tmp_path, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert "prefactor A of" in done.stderr and "is not calibrated yet" in done.stderr


@pytest.mark.parametrize("text, message", [
    ("", "list of \\[\\[class\\]\\]"),
    ("[[class]]\nname = 'a'\nprobability = 0.5\n", "exactly the keys"),
    ("[[class]]\nname = 'a'\nprobability = 1.000001\nkind = 'fast'\n", "not from 0 to 1"),
    ("[[class]]\nname = 'a'\nprobability = -1e-9\nkind = 'fast'\n", "not from 0 to 1"),
    ("[[class]]\nname = 'a'\nprobability = true\nkind = 'fast'\n", "not from 0 to 1"),
    ("[[class]]\nname = 'a'\nprobability = 0.5\nkind = 'slow'\n", "neither fast nor static"),
    ("[[class]]\nname = 'a'\nprobability = 0.5\nkind = 'fast'\n" * 2, "repeated"),
    ("[[class]\nname = 'a'\n", "class"),
])
def test_garbled_classes_fail_naming_the_file(tmp_path, text, message):
    path = tmp_path / "classes.toml"
    path.write_text(text)
    with pytest.raises(shift.ClassError, match=message) as caught:
        shift.load_classes(path)
    assert str(path) in str(caught.value)


def test_missing_classes_file_fails(tmp_path):
    with pytest.raises(shift.ClassError, match="nokit.toml"):
        shift.load_classes(tmp_path / "nokit.toml")


# coefficient file

def coefficient_text():
    return (ROOT / "coefficients" / "nbti.toml").read_text()


@pytest.mark.parametrize("edit, message", [
    (("[threshold]", "[thresholds]"), "unknown coefficient thresholds"),
    (('unit = "nm2/s"', 'unit = "cm2/s"'), "diffusion.unit"),
    (("value = 29.288", 'value = "29.288"'), "diffusion.value"),
    (("value = 29.288", "value = -29.288"), "diffusion.value .* not positive"),
    (("value = 1\n", "value = 3\n"), "species.value must be 1 or 2"),
    (("calibrated = true", "calibrated = 1"), "prefactor.calibrated"),
    (("calibrated = true", "checked = true"), "unknown key prefactor.checked"),
    (("[oxide_thickness]\nvalue = 4.23", "[oxide_thickness]\nunits = 4.23"), "oxide_thickness"),
    (("[reverse_rate]", "[reverse_rate_]"), "unknown coefficient reverse_rate_"),
    (("value = 0.7377", "value = 0.7377\nvalue = 0.8"), "nbti.toml"),
])
def test_garbled_coefficient_file_fails(tmp_path, edit, message):
    old, new = edit
    text = coefficient_text()
    assert old in text
    path = tmp_path / "nbti.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(model.CoefficientError, match=message):
        model.load(path)


def test_coefficient_without_a_source_fails(tmp_path):
    text = coefficient_text()
    start = text.index("[forward_rate]")
    end = text.index("[reverse_rate]")
    block = text[start:end]
    source = block[block.index("source"):]
    path = tmp_path / "nbti.toml"
    path.write_text(text.replace(block, block.replace(source, "\n")))
    with pytest.raises(model.CoefficientError, match="forward_rate.source missing"):
        model.load(path)


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(model.CoefficientError, match="nokit"):
        model.load(tmp_path / "nokit" / "nbti.toml")


def test_default_coefficients_read_back():
    assert COEFFICIENTS.species == 1
    assert (COEFFICIENTS.forward_rate, COEFFICIENTS.reverse_rate) == (0.01, 1e3)
    assert COEFFICIENTS.field_scale == 1.5 and COEFFICIENTS.oxide_thickness == 4.23
    # calibrated on the inv_1 chain by make calibrate, which names its run in the source
    assert COEFFICIENTS.prefactor_calibrated is True
    assert "make calibrate at commit" in coefficient_text()
