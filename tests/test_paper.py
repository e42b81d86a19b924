import numpy as np
import pytest

from ifaged.nbti import paper


# Table I of the efficacy paper: dVth as t^n reaches a share of its ten-year value at
# 120 months x share^(1/n)
@pytest.mark.parametrize("share, exponent, months", [
    (0.5, 0.16, 1.6), (0.9, 0.16, 62.1), (0.5, 0.25, 7.5), (0.9, 0.25, 78.7)])
def test_table_one_closed_form(share, exponent, months):
    hand = 120.0 * share ** (1.0 / exponent)
    assert round(hand, 1) == months
    assert paper.closed_form_months(share, exponent) == pytest.approx(hand, rel=1e-12)


def test_repeated_phases_keep_time_and_mean():
    pattern = [[(0.05, [0.5, 0.5]), (0.95, [1.0, 0.0])],
               [(0.05, [0.5, 0.5]), (0.95, [0.0, 1.0])]]
    phases = paper.repeated_phases(pattern, 2.0, 1000.0, explicit=10, final=4)
    assert sum(p.seconds for p in phases) == pytest.approx(1000.0)
    assert sum(p.tau for p in phases) == pytest.approx(2000.0)
    middle, = [p for p in phases if p.label == "averaged"]
    # the mean equals the first final phase, so the two merge
    assert np.allclose(middle.multipliers, [0.05 * 0.5 + 0.95 * 0.5] * 2)
    assert middle.seconds == pytest.approx(986.0 + 0.05)
    assert len(phases) == 2 * 10 + 1 + 2 * 4 - 1


def test_repeated_phases_need_whole_periods():
    pattern = [[(1.0, [1.0])], [(1.0, [0.0])]]
    with pytest.raises(ValueError, match="whole periods"):
        paper.repeated_phases(pattern, 1.0, 100.0, explicit=11, final=4)


def rows(reductions):
    base = 0.1
    return [(share, 0.0, (0.0, 0.0, base * (1 - reduction))) for share, reduction in reductions]


def test_gating_threshold_is_interpolated():
    found = paper.threshold_share(rows([(0.0, 0.0), (0.2, 0.03), (0.4, 0.07)]))
    assert found == pytest.approx(0.3)


@pytest.mark.parametrize("reductions", [[(0.0, 0.0), (0.5, 0.04), (0.9, 0.049)],
                                        [(0.0, 0.0), (0.9, 0.049), (0.99, 0.02)]])
def test_gating_threshold_not_reached(reductions):
    assert paper.threshold_share(rows(reductions)) is None
