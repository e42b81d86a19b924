import pytest

from ifaged.verify import faults


def row(slew, delta, arc=faults.ARC, sense=faults.SENSE):
    return {"arc": arc, "sense": sense, "slew_ns": slew, "load_pf": 0.1, "fresh_ns": 1.0,
            "aged_ns": 1.0 + delta, "delta_ns": delta}


def test_moves_of_the_named_arc_only_in_either_order():
    reference = [row(0.1, 0.010), row(0.1, 0.050, sense="fall"), row(0.5, 0.020)]
    found = [row(0.5, 0.023), row(0.1, 0.005), row(0.1, 0.200, sense="fall")]
    out = faults.moves(reference, found)
    assert [(r["slew_ns"], round(move, 6)) for r, _, move, _ in out] == [(0.1, -0.005),
                                                                        (0.5, 0.003)]
    # 5 ps against a 2 ps bound, 3 ps against a 4 ps bound
    assert [round(share, 6) for *_, share in out] == [2.5, 0.75]
    assert faults.moves(reference[::-1], found[::-1])[0][2] == pytest.approx(0.003)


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
    from pathlib import Path
    config = Path(__file__).resolve().parent.parent / "signoff" / "ifaged.toml"
    assert sorted(faults.faults(config)) == sorted(faults.PREDICTED)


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
    found = faults.shortfalls("shift_on_nmos", None, 18.65, points(*shares))
    assert found == ["shift_on_nmos: least move 1.99 times the bound"]
    assert faults.shortfalls("shift_on_nmos", None, 18.65, points(2.01, 2.02)) == []


def test_device_ratio_just_under_its_share_of_the_prediction_is_short():
    predicted = faults.PREDICTED["recovery_dropped"][1]
    clean = 10.0
    just_in = clean * predicted * faults.RATIO_SHARE * 1.001
    just_out = clean * predicted * faults.RATIO_SHARE * 0.999
    assert faults.shortfalls("recovery_dropped", just_in, clean, points(5.0)) == []
    assert "under the predicted" in faults.shortfalls("recovery_dropped", just_out, clean,
                                                      points(5.0))[0]
    assert "no X6 row" in faults.shortfalls("recovery_dropped", None, clean, points(5.0))[0]


def test_predicted_ratios_are_the_scaling_laws():
    assert faults.PREDICTED["inverted_probability"][1] == pytest.approx(4.359, abs=1e-3)
    assert faults.PREDICTED["recovery_dropped"][1] == pytest.approx(2.515, abs=1e-3)
    assert faults.PREDICTED["celsius_arrhenius"][1] == pytest.approx(2.088, abs=1e-3)
