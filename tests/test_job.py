import numpy as np
import pytest

from ifaged import cells
from ifaged.char import job as jobs
from ifaged.char import stimulus

DESCRIPTION = cells.load("sky130_fd_sc_hd__dfrtp_1")
VDD = 1.8


def bare_job():
    run = object.__new__(jobs.Job)
    run.description = DESCRIPTION
    run.vdd = VDD
    run.derate = 1.0
    run.thresholds = {"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0}
    run.inputs = ["CLK", "D", "RESET_B"]
    run.outputs = ["Q"]
    run.step_divisor = jobs.STEP_DIVISOR
    run.cache = jobs.Cache("/nonexistent")
    run.counts = {"sessions": 1, "transients": 0}
    return run


def clock_plans():
    arc = DESCRIPTION["arc"][0]
    return stimulus.plans_for(DESCRIPTION, arc)


# slowest side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_greatest_delay_and_transition_apart(order):
    run = bare_job()
    values = [{"delay": 2e-10, "transition": 3e-11}, {"delay": 1e-10, "transition": 5e-11}]
    plans = clock_plans()
    answers = {plans[i].label(): values[k] for i, k in zip((0, 1), order)}
    run.arc_point = lambda plan, slew, load, expected: answers[plan.label()]
    delay, transition = run.worst(plans, 1e-11, 1e-15, {})
    assert (delay, transition) == (2e-10, 5e-11)


# state before the measured edge

def flat(level):
    times = np.linspace(0, 4e-9, 401)
    return times, np.full_like(times, level)


@pytest.mark.parametrize("level, fails", [(0.17, False), (0.19, True), (-0.17, False), (-0.19, True)])
def test_state_check_allows_a_tenth_of_the_supply(level, fails):
    run = bare_job()
    plan = [p for p in clock_plans() if p.before == 0][0]
    times, wave = flat(level)
    if fails:
        with pytest.raises(jobs.JobError, match="was not set up"):
            run.check_before(times, wave, 2e-9, plan)
    else:
        run.check_before(times, wave, 2e-9, plan)


# retries

def ramp_wave(times, start, width, rising):
    shape = np.clip((times - start) / width, 0.0, 1.0)
    return VDD * (shape if rising else 1.0 - shape)


class Recorder:
    def __init__(self, run, finish_after, out_width):
        self.run, self.finish_after, self.out_width, self.calls = run, finish_after, out_width, []

    def __call__(self, alters, step, stop, vectors):
        self.calls.append((step, stop))
        times = np.arange(0.0, stop + step / 2, step)
        edge = stop - 1e-9 if len(self.calls) <= self.finish_after else 1e-9
        wave = ramp_wave(times, edge + 3.0e-9, self.out_width, True)
        return f"key{len(self.calls)}", {"time": times, "v(q)": wave}


def rising_plan():
    return [p for p in clock_plans() if p.after == 1][0]


def test_a_short_tail_is_doubled_and_the_run_repeated():
    run = bare_job()
    recorder = Recorder(run, finish_after=2, out_width=1e-10)
    run.simulate = recorder
    result = run.arc_point(rising_plan(), 1e-10, 1e-15, {"tail": 4e-9, "transition": 1e-10})
    stops = [stop for _, stop in recorder.calls]
    steps = [step for step, _ in recorder.calls]
    # two longer runs find the edge; its 60 ps transition then asks for a 3 ps step
    assert stops[1] > stops[0] and stops[2] > stops[1]
    assert len(stops) == 4 and stops[3] == stops[2] and steps[3] < steps[2]
    assert result["transition"] == pytest.approx(0.6e-10, rel=1e-2)


def test_an_output_that_never_finishes_fails_by_count():
    run = bare_job()
    recorder = Recorder(run, finish_after=100, out_width=1e-10)
    run.simulate = recorder
    with pytest.raises(jobs.JobError, match="longer runs"):
        run.arc_point(rising_plan(), 1e-10, 1e-15, {"tail": 4e-9, "transition": 1e-10})
    assert len(recorder.calls) == jobs.TAIL_DOUBLINGS + 1


def test_a_fast_output_reruns_with_a_finer_step():
    run = bare_job()
    # the output swings in 20 ps, so its 20% to 80% time is 12 ps and the step must be 0.6 ps
    recorder = Recorder(run, finish_after=0, out_width=2e-11)
    run.simulate = recorder
    result = run.arc_point(rising_plan(), 1e-10, 1e-15, {"tail": 4e-9, "transition": 1e-10})
    steps = [step for step, _ in recorder.calls]
    assert steps[0] == pytest.approx(1e-10 / 20)
    assert steps[-1] <= result["transition"] / 20 * (1 + 1e-9)
    assert len(steps) >= 2


# pin capacitance

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_capacitance_takes_the_greatest_state_for_rise_and_fall_apart(order):
    run = bare_job()
    run.kit_index = lambda arc: ([0.01, 0.1, 1.5], [0.0005, 0.1])
    values = [{"rise": 2.0e-15, "fall": 1.0e-15}, {"rise": 1.5e-15, "fall": 3.0e-15}]
    answers = iter([values[k] for k in order])
    run.simulate = lambda alters, step, stop, vectors: ("key", next(answers))
    result = run.capacitance("D")
    assert result == {"rise_capacitance": pytest.approx(0.002), "fall_capacitance": pytest.approx(0.003)}


def test_capacitance_with_a_moving_output_fails():
    run = bare_job()
    run.kit_index = lambda arc: ([0.01, 0.1, 1.5], [0.0005, 0.1])

    def moving(alters, step, stop, vectors):
        times = np.linspace(0, stop, 1001)
        return "key", {"time": times, "v(q)": ramp_wave(times, stop / 2, 1e-10, True),
                       "i(vd)": np.zeros_like(times)}

    run.simulate = moving
    with pytest.raises(jobs.JobError, match="no quiet state"):
        run.capacitance("D")


class StepBound:
    """an output whose 20% to 80% time is a fixed multiple of the step"""

    def __init__(self, multiple):
        self.multiple, self.calls = multiple, []

    def __call__(self, alters, step, stop, vectors):
        self.calls.append(step)
        times = np.arange(0.0, stop + step / 2, step)
        width = self.multiple * step / 0.6
        return f"key{len(self.calls)}", {"time": times, "v(q)": ramp_wave(times, 3e-9, width, True)}


@pytest.mark.parametrize("multiple", [15, 19.5])
def test_a_step_that_can_never_meet_the_bound_fails_by_count(multiple):
    run = bare_job()
    run.simulate = StepBound(multiple)
    with pytest.raises(jobs.JobError, match="did not settle"):
        run.arc_point(rising_plan(), 1e-10, 1e-15, {"tail": 4e-9, "transition": 1e-10})
    assert len(run.simulate.calls) == jobs.STEP_REFINEMENTS + 1


def test_a_step_just_inside_the_bound_is_kept():
    run = bare_job()
    run.simulate = StepBound(20.5)
    result = run.arc_point(rising_plan(), 1e-10, 1e-15, {"tail": 4e-9, "transition": 1e-10})
    assert len(run.simulate.calls) == 1
    assert run.simulate.calls[0] <= result["transition"] / 20
