import math
import tomllib
from pathlib import Path

import pytest

from ifaged import cells
from ifaged.nbti import coefficients as model
from ifaged.nbti import profile as profiles
from ifaged.verify import faults

ROOT = Path(__file__).resolve().parent.parent


def row(slew, delta, arc=faults.ARC, sense=faults.SENSE, table=None):
    return {"arc": arc, "sense": sense, "table": table or f"cell_{sense}", "slew_ns": slew,
            "load_pf": 0.1, "fresh_ns": 1.0, "aged_ns": 1.0 + delta, "delta_ns": delta}


def test_moves_of_the_named_arc_only_in_either_order():
    reference = [row(0.1, 0.010), row(0.1, 0.050, sense="fall"), row(0.5, 0.020)]
    found = [row(0.5, 0.023), row(0.1, 0.005), row(0.1, 0.200, sense="fall")]
    out = faults.moves(reference, found)
    assert [(r["slew_ns"], round(move, 6)) for r, _, move, _ in out] == [(0.1, -0.005),
                                                                        (0.5, 0.003)]
    # 5 ps against a 2 ps bound, 3 ps against a 4 ps bound
    assert [round(share, 6) for *_, share in out] == [2.5, 0.75]
    assert faults.moves(reference[::-1], found[::-1])[0][2] == pytest.approx(0.003)


def test_moves_pass_over_the_transition_of_the_named_arc():
    reference = [row(0.1, 0.010), row(0.1, 0.030, table="rise_transition")]
    found = [row(0.1, 0.005), row(0.1, 0.090, table="rise_transition")]
    out = faults.moves(reference, found)
    assert [round(move, 6) for _, _, move, _ in out] == [-0.005]


def test_point_missing_from_the_fault_run_fails():
    with pytest.raises(faults.FaultError, match="0 fault rows"):
        faults.moves([row(0.1, 0.010)], [row(0.2, 0.010)])


def test_reference_without_the_named_arc_fails():
    with pytest.raises(faults.FaultError, match="has no CLK to Q"):
        faults.moves([row(0.1, 0.010, sense="fall")], [row(0.1, 0.010, sense="fall")])


def test_fault_without_a_prediction_fails(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text('[[fault]]\npatch = "tests/faults/nokit_swap.patch"\nbuild = "make aged"\n')
    with pytest.raises(faults.FaultError, match="no prediction for nokit_swap"):
        faults.faults(config)


def test_every_fault_of_the_configuration_has_a_prediction():
    config = ROOT / "signoff" / "ifaged.toml"
    assert sorted(faults.faults(config)) == sorted(faults.FAULTS)


def test_shift_of_a_device_from_its_table(tmp_path):
    table = tmp_path / "t.csv"
    table.write_text("instance,gate,sp,class,kind,n_it_per_cm2,dvth_mv\n"
                     "X3,a,0.5,fast_0.5,fast,1e11,57.5\nX6,b,0.05,fast_0.05,fast,1e11,18.65\n")
    assert faults.shift_of(table, "X6") == 18.65
    assert faults.shift_of(table, "X9") is None


def points(*shares):
    return [(None, 0.0, 0.0, share) for share in shares]


@pytest.mark.parametrize("shares", [(2.01, 1.99), (1.99, 2.01)])
def test_one_point_under_twice_the_bound_is_short_in_either_order(shares):
    found = faults.shortfalls("shift_on_nmos", None, 18.65, points(*shares), None)
    assert found == ["shift_on_nmos: least move 1.99 times the bound"]
    assert faults.shortfalls("shift_on_nmos", None, 18.65, points(2.01, 2.02), None) == []


@pytest.mark.parametrize("share, short", [(0.949, True), (0.951, False), (1.049, False),
                                          (1.051, True)])
def test_device_ratio_just_past_either_end_of_its_band_is_short(share, short):
    clean, predicted = 10.0, 2.5
    found = faults.shortfalls("recovery_dropped", clean * predicted * share, clean, points(5.0),
                              predicted)
    if short:
        assert len(found) == 1
        assert found[0].startswith("recovery_dropped: X6 ratio ")
        assert found[0].endswith(" outside 0.95 to 1.05 of the predicted 2.500")
    else:
        assert found == []


def test_fault_without_its_device_row_is_short():
    found = faults.shortfalls("recovery_dropped", None, 10.0, points(5.0), 2.5)
    assert "no X6 row" in found[0]


# predicted ratios from the profile and the solver's own D(T)

PROFILE = ROOT / "profiles" / "automotive_15y.toml"


def predicted(name, profile_path=PROFILE):
    return faults.predicted(name, profiles.load(profile_path), model.load(),
                            cells.load(faults.CELL))


def test_celsius_prediction_against_a_hand_calculation():
    data = tomllib.loads(PROFILE.read_text())
    coefficients = tomllib.loads((ROOT / "coefficients" / "nbti.toml").read_text())
    energy = coefficients["activation_energy_s1"]["value"]
    reference = coefficients["reference_temperature"]["value"]

    def diffusion(temperature, reference_temperature):
        return math.exp(-energy / 8.617333262e-5 * (1 / temperature - 1 / reference_temperature))

    kelvin = sum(share * diffusion(t + 273.15, reference + 273.15) for t, share in data["bins"])
    celsius = sum(share * diffusion(t, reference) for t, share in data["bins"])
    assert celsius / kelvin == pytest.approx(24.96, abs=0.01)
    text, ratio = predicted("celsius_arrhenius")
    assert ratio == pytest.approx((celsius / kelvin) ** 0.25, rel=1e-9)
    assert ratio == pytest.approx(2.235, abs=1e-3)
    assert "24.96" in text and "2.235" in text


def test_inverted_probability_and_dropped_recovery_on_the_default_profile():
    # X6 is stressed when Q is high, P(D) P(RESET_B) = 0.05 x 0.999, and the fault reads D as
    # 0.95; recovery dropped keeps the gated half and takes sqrt(SP) as the multiplier
    assert predicted("inverted_probability")[1] == pytest.approx((0.95 / 0.05) ** 0.5, rel=1e-9)
    assert predicted("recovery_dropped")[1] == pytest.approx((0.04995 * 0.5) ** -0.25,
                                                             rel=1e-9)
    assert predicted("shift_on_nmos")[1] is None


def test_predictions_follow_the_profile(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(PROFILE.read_text().replace("gated = 0.5", "gated = 0.8").replace(
        "D = {probability = 0.05", "D = {probability = 0.2"))
    assert predicted("inverted_probability", path)[1] == pytest.approx((0.8 / 0.2) ** 0.5,
                                                                       rel=1e-9)
    assert predicted("recovery_dropped", path)[1] == pytest.approx((0.2 * 0.999 * 0.2) ** -0.25,
                                                                   rel=1e-9)


@pytest.mark.parametrize("temperature", [0, -40])
def test_celsius_prediction_of_a_bin_at_or_under_0_c_fails(tmp_path, temperature):
    path = tmp_path / "case.toml"
    path.write_text(PROFILE.read_text().replace("[25, 0.2]", f"[{temperature}, 0.2]"))
    with pytest.raises(faults.FaultError, match=f"celsius_arrhenius: .*{temperature}"):
        predicted("celsius_arrhenius", path)
