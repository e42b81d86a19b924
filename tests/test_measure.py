import numpy as np
import pytest

from ifaged.spice.measure import MeasureError, charge, crossings, edge, last_crossing

NS = 1e-9
UA = 1e-6
FC = 1e-15
VDD = 1.8
THRESHOLDS = {"output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0}

# a simulator-like time axis, 1 ps apart over 3 ns
TIME = np.linspace(0.0, 3.0 * NS, 3001)


def wave(corners):
    """piecewise-linear wave through (ns, V) corners, sampled on TIME"""
    times, levels = zip(*corners)
    return np.interp(TIME, np.array(times) * NS, levels)


# an input rising 1.00 to 1.10 ns and an output falling 1.12 to 1.32 ns
INPUT = wave([(0, 0), (1.00, 0), (1.10, VDD), (3, VDD)])
FALLING = wave([(0, VDD), (1.12, VDD), (1.32, 0), (3, 0)])
# an output rising 1.30 to 1.50 ns
RISING = wave([(0, 0), (1.30, 0), (1.50, VDD), (3, VDD)])
# a glitch to 1.2 V (1.10 to 1.16 to 1.22 ns) ahead of the same rise
GLITCH = wave([(0, 0), (1.10, 0), (1.16, 1.2), (1.22, 0), (1.30, 0), (1.50, VDD), (3, VDD)])


# crossings

def test_crossing_of_a_ramp_is_interpolated():
    # 0.9 V is half of the 1.00 to 1.10 ns ramp
    found = crossings(TIME, INPUT, 0.9, rising=True)
    assert found == pytest.approx([1.05 * NS], rel=1e-9)


def test_crossing_sense_is_kept_apart():
    assert crossings(TIME, INPUT, 0.9, rising=False).size == 0
    assert crossings(TIME, FALLING, 0.9, rising=True).size == 0
    assert crossings(TIME, FALLING, 0.9, rising=False) == pytest.approx([1.22 * NS], rel=1e-9)


def test_glitch_crossings_are_all_listed():
    # glitch rises 1.2 V in 60 ps, so 0.9 V at 1.10 + 60 * 0.9 / 1.2 ps = 1.145 ns
    # and falls back through 0.9 V at 1.16 + 60 * 0.3 / 1.2 ps = 1.175 ns
    assert crossings(TIME, GLITCH, 0.9, rising=True) == pytest.approx([1.145 * NS, 1.40 * NS], rel=1e-9)
    assert crossings(TIME, GLITCH, 0.9, rising=False) == pytest.approx([1.175 * NS], rel=1e-9)


def test_wave_that_peaks_just_below_level_does_not_cross():
    assert crossings(TIME, GLITCH, 1.2001, rising=True).size == 1
    assert crossings(TIME, GLITCH, 1.1999, rising=True).size == 2


def test_crossing_window_is_inclusive():
    assert crossings(TIME, INPUT, 0.9, True, start=1.05 * NS).size == 1
    assert crossings(TIME, INPUT, 0.9, True, start=1.0501 * NS).size == 0
    assert crossings(TIME, INPUT, 0.9, True, stop=1.05 * NS).size == 1
    assert crossings(TIME, INPUT, 0.9, True, stop=1.0499 * NS).size == 0


@pytest.mark.parametrize("time, values", [
    (TIME[:-1], INPUT),
    (TIME, INPUT[:-1]),
    (TIME[:1], INPUT[:1]),
])
def test_crossings_need_equal_arrays(time, values):
    with pytest.raises(MeasureError):
        crossings(time, values, 0.9, rising=True)


def test_last_crossing_takes_the_real_edge_after_a_glitch():
    assert last_crossing(TIME, GLITCH, 0.9, rising=True) == pytest.approx(1.40 * NS, rel=1e-9)


def test_last_crossing_fails_with_none_after_start():
    with pytest.raises(MeasureError):
        last_crossing(TIME, INPUT, 0.9, rising=True, start=1.2 * NS)


# delay and transition

def test_delay_between_two_ramps():
    # input 50% at 1.05 ns, output 50% at 1.12 + 0.5 * 0.20 = 1.22 ns
    middle, _ = edge(TIME, FALLING, VDD, False, 1.0 * NS, THRESHOLDS)
    start = last_crossing(TIME, INPUT, 0.5 * VDD, rising=True)
    assert middle - start == pytest.approx(0.17 * NS, rel=1e-9)


def test_rise_transition_20_80():
    # 0.20 ns full ramp, 20% at 1.34 ns and 80% at 1.46 ns
    middle, transition = edge(TIME, RISING, VDD, True, 1.0 * NS, THRESHOLDS)
    assert middle == pytest.approx(1.40 * NS, rel=1e-9)
    assert transition == pytest.approx(0.12 * NS, rel=1e-9)


def test_fall_transition_20_80():
    # 80% at 1.16 ns and 20% at 1.28 ns
    middle, transition = edge(TIME, FALLING, VDD, False, 1.0 * NS, THRESHOLDS)
    assert middle == pytest.approx(1.22 * NS, rel=1e-9)
    assert transition == pytest.approx(0.12 * NS, rel=1e-9)


def test_derate_half_doubles_the_transition():
    _, transition = edge(TIME, RISING, VDD, True, 1.0 * NS, THRESHOLDS, derate=0.5)
    assert transition == pytest.approx(0.24 * NS, rel=1e-9)


def test_other_thresholds_are_used():
    # 40% at 1.38 ns, 30% to 70% is 0.4 of the 0.20 ns ramp
    thresholds = {"output": 40.0, "slew_lower": 30.0, "slew_upper": 70.0}
    middle, transition = edge(TIME, RISING, VDD, True, 1.0 * NS, thresholds)
    assert middle == pytest.approx(1.38 * NS, rel=1e-9)
    assert transition == pytest.approx(0.08 * NS, rel=1e-9)


def test_edge_after_a_glitch_uses_the_real_edge():
    middle, transition = edge(TIME, GLITCH, VDD, True, 1.0 * NS, THRESHOLDS)
    assert middle == pytest.approx(1.40 * NS, rel=1e-9)
    assert transition == pytest.approx(0.12 * NS, rel=1e-9)


@pytest.mark.parametrize("values, rising", [(FALLING, True), (RISING, False)])
def test_edge_in_the_wrong_sense_fails(values, rising):
    with pytest.raises(MeasureError):
        edge(TIME, values, VDD, rising, 1.0 * NS, THRESHOLDS)


def test_edge_before_start_fails():
    with pytest.raises(MeasureError):
        edge(TIME, RISING, VDD, True, 1.6 * NS, THRESHOLDS)


def test_output_must_end_within_10_percent_of_its_rail():
    # 10% of 1.8 V is 0.18 V, so a rise must end above 1.62 V
    inside = wave([(0, 0), (1.30, 0), (1.50, 1.621), (3, 1.621)])
    outside = wave([(0, 0), (1.30, 0), (1.50, 1.619), (3, 1.619)])
    edge(TIME, inside, VDD, True, 1.0 * NS, THRESHOLDS)
    with pytest.raises(MeasureError):
        edge(TIME, outside, VDD, True, 1.0 * NS, THRESHOLDS)


def test_fall_must_end_within_10_percent_of_ground():
    inside = wave([(0, VDD), (1.12, VDD), (1.32, 0.179), (3, 0.179)])
    outside = wave([(0, VDD), (1.12, VDD), (1.32, 0.181), (3, 0.181)])
    edge(TIME, inside, VDD, False, 1.0 * NS, THRESHOLDS)
    with pytest.raises(MeasureError):
        edge(TIME, outside, VDD, False, 1.0 * NS, THRESHOLDS)


def test_swapped_slew_thresholds_fail():
    swapped = {"output": 50.0, "slew_lower": 80.0, "slew_upper": 20.0}
    with pytest.raises(MeasureError):
        edge(TIME, RISING, VDD, True, 1.0 * NS, swapped)


# charge

# unevenly spaced points, as a simulator returns them
POINTS = np.array([0.0, 0.37, 1.0, 1.25, 1.5, 1.9, 2.0, 2.2, 5.0]) * NS
STEADY = np.full(POINTS.shape, 2 * UA)
# triangle of 10 uA peak at 1.5 ns on a 1 ns base
TRIANGLE = np.interp(POINTS, np.array([0.0, 1.0, 1.5, 2.0, 5.0]) * NS, [0, 0, 10 * UA, 0, 0])


def test_charge_of_constant_current():
    # 2 uA for 3 ns
    assert charge(POINTS, STEADY, 1.0 * NS, 4.0 * NS) == pytest.approx(6 * FC, rel=1e-9)


def test_charge_over_the_whole_run():
    assert charge(POINTS, STEADY, 0.0, 5.0 * NS) == pytest.approx(10 * FC, rel=1e-9)


def test_charge_of_a_triangle_is_its_area():
    # 0.5 * 1 ns * 10 uA
    assert charge(POINTS, TRIANGLE, 0.5 * NS, 3.0 * NS) == pytest.approx(5 * FC, rel=1e-9)
    assert charge(POINTS, -TRIANGLE, 0.5 * NS, 3.0 * NS) == pytest.approx(-5 * FC, rel=1e-9)


def test_charge_window_cuts_the_triangle():
    # second half of the triangle
    assert charge(POINTS, TRIANGLE, 1.5 * NS, 3.0 * NS) == pytest.approx(2.5 * FC, rel=1e-9)
    # 5 uA at 1.25 ns, 10 uA at 1.5 ns, 5 uA at 1.75 ns: two 0.25 ns trapezoids of 7.5 uA
    assert charge(POINTS, TRIANGLE, 1.25 * NS, 1.75 * NS) == pytest.approx(3.75 * FC, rel=1e-9)


@pytest.mark.parametrize("start, stop", [
    (-0.001 * NS, 1.0 * NS),
    (1.0 * NS, 5.001 * NS),
    (6.0 * NS, 7.0 * NS),
    (2.0 * NS, 2.0 * NS),
    (3.0 * NS, 2.0 * NS),
])
def test_charge_window_outside_the_run_fails(start, stop):
    with pytest.raises(MeasureError):
        charge(POINTS, STEADY, start, stop)


@pytest.mark.parametrize("time, current", [(POINTS[:-1], STEADY), (POINTS, STEADY[:-1])])
def test_charge_needs_equal_arrays(time, current):
    with pytest.raises(MeasureError):
        charge(time, current, 1.0 * NS, 2.0 * NS)
