import math

import numpy as np
import pytest

from ifaged.nbti.report import change, exponent
from ifaged.nbti.solver import Result


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_change_takes_the_greatest_class(order):
    value = np.array([1.002, 1.005])[list(order)]
    assert change(value, np.ones(2)) == pytest.approx(0.005)


def test_change_is_relative_to_the_reference():
    assert change(np.array([2.0]), np.array([4.0])) == pytest.approx(0.5)
    assert change(np.array([4.0]), np.array([2.0])) == pytest.approx(1.0)


@pytest.mark.parametrize("value, reference", [([0.0, 1.0], [1e-30, 1.0]), ([1e-30, 1.0], [0.0, 1.0])])
def test_a_class_at_zero_in_one_run_only_is_infinite(value, reference):
    assert change(np.array(value), np.array(reference)) == math.inf


def test_classes_at_zero_in_both_runs_are_left_out():
    assert change(np.array([0.0, 2.0]), np.array([0.0, 2.0])) == 0.0


@pytest.mark.parametrize("value, reference", [([1.0], [1.0, 1.0]), ([], [])])
def test_unlike_runs_fail(value, reference):
    with pytest.raises(ValueError):
        change(np.array(value), np.array(reference))


def test_exponent_of_a_hand_power_law():
    times = list(np.geomspace(1.0, 1e8, 200))
    result = Result(np.zeros(1), len(times), 0.0, times, [np.array([3.0 * t ** 0.25]) for t in times])
    assert exponent(result) == pytest.approx(0.25, rel=1e-9)
