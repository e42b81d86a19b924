import json
import numpy as np
import pytest

from ifaged import cells
from ifaged.char import job as jobs
from ifaged.char import stimulus
from ifaged.spice.cache import Cache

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
    # a fine rule, so the step bound is easy to reach in the retry tests
    run.step_divisor = 20
    run.cache = Cache("/nonexistent")
    run.counts = {"sessions": 1, "transients": 0, "time_points": 0}
    run.probes = []
    run.hold_factor = 1.0
    run.history_record = {}
    run.measured = {}
    run.hints = {}
    run.offsets, run.aged = {}, True
    return run


def clock_plans():
    arc = DESCRIPTION["arc"][0]
    return stimulus.plans_for(DESCRIPTION, arc)


# slowest side state

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_greatest_delay_and_transition_apart(order):
    run = bare_job()
    values = [{"delay": 2e-10, "transition": 3e-11}, {"delay": 1e-10, "transition": 5e-11}]
    plans = clock_plans()[:2]
    answers = {plans[i].label(): values[k] for i, k in zip((0, 1), order)}
    run.arc_point = lambda plan, slew, load, expected: answers[plan.label()]
    delay, transition = run.worst(plans, 1e-11, 1e-15, {})
    assert (delay, transition) == (2e-10, 5e-11)


# state before the measured edge

def flat(level):
    times = np.linspace(0, 4e-9, 401)
    return times, np.full_like(times, level)


@pytest.mark.parametrize("level, fails", [(0.035, False), (0.037, True), (-0.035, False), (-0.037, True)])
def test_state_check_allows_two_percent_of_the_supply(level, fails):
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

    def __call__(self, alters, loads, step, stop, vectors, samples=None):
        self.calls.append((step, stop))
        times = np.arange(0.0, stop + step / 2, step)
        edge = stop - 1e-9 if len(self.calls) <= self.finish_after else 1e-9
        wave = ramp_wave(times, edge + 3.0e-9, self.out_width, True)
        return {"time": times, "v(q)": wave}


def rising_plan():
    # the operating point writes the state, so the edge comes after three set-up steps
    return [p for p in clock_plans() if p.after == 1 and p.history == "dc_D0"][0]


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

class PinModel:
    """a pin that is an ideal capacitor, with a residual current after each ramp"""

    def __init__(self, pin, capacitances, residual=0.0, decay=None):
        self.pin, self.capacitances, self.residual = pin, list(capacitances), residual
        self.decay = decay
        self.calls = []

    def __call__(self, alters, loads, step, stop, vectors, samples=None):
        rise, fall = self.capacitances[min(len(self.calls), len(self.capacitances) - 1)]
        self.calls.append((step, stop))
        text = next(a for a in alters if a.startswith(f"alter @v{self.pin.lower()}[pwl]"))
        numbers = [float(n) for n in text.split("= [")[1].rstrip(" ]").split()]
        corners = list(zip(numbers[0::2], numbers[1::2]))[:-1]
        times = np.union1d(np.linspace(0.0, stop, 100001), [t for t, _ in corners])
        current = np.zeros_like(times)
        ramps = [(a, b) for a, b in zip(corners, corners[1:]) if a[1] != b[1]]
        for number, ((t0, v0), (t1, v1)) in enumerate(ramps):
            capacitance = rise if v1 > v0 else fall
            flow = capacitance * (v1 - v0) / (t1 - t0)
            # the source current flows out of the positive node, so it is -C dv/dt
            current[(times > t0) & (times < t1)] = -flow
            following = ramps[number + 1][0][0] if number + 1 < len(ramps) else stop + 1
            after = (times >= t1) & (times <= following)
            tail = np.exp(-(times[after] - t1) / self.decay) if self.decay else 1.0
            current[after] = -self.residual * flow * tail
        # the stored state is the data level that the last two toggles start from
        level = ramps[-2][0][1]
        return {"time": times, f"i(v{self.pin.lower()})": current,
                "v(q)": np.full_like(times, level)}


def slews_with_middle(middle):
    return lambda arc: ([0.01, middle, 1.5], [0.0005, 0.1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_capacitance_takes_the_greatest_state_for_rise_and_fall_apart(order):
    run = bare_job()
    run.kit_index = slews_with_middle(0.1)
    values = [(2.0e-15, 1.0e-15), (1.5e-15, 3.0e-15)]
    run.simulate = PinModel("D", [values[k] for k in order])
    result = run.capacitance("D")
    assert result == {"rise_capacitance": pytest.approx(0.002, rel=2e-3),
                      "fall_capacitance": pytest.approx(0.003, rel=2e-3)}


@pytest.mark.parametrize("middle", [0.1225, 0.282, 0.651, 1.2])
def test_capacitance_window_follows_the_ramp(middle):
    run = bare_job()
    run.kit_index = slews_with_middle(middle)
    run.simulate = PinModel("D", [(2.0e-15, 2.5e-15)] * 2)
    result = run.capacitance("D")
    # the ramps must not overlap and each window must hold its whole ramp
    assert result["rise_capacitance"] == pytest.approx(0.002, rel=5e-3)
    assert result["fall_capacitance"] == pytest.approx(0.0025, rel=5e-3)


@pytest.mark.parametrize("residual, fails", [(0.0099, False), (0.0101, True)])
def test_capacitance_refuses_a_current_left_at_the_window_end(residual, fails):
    run = bare_job()
    run.kit_index = slews_with_middle(0.1225)
    run.simulate = PinModel("D", [(2.0e-15, 2.0e-15)] * 2, residual=residual)
    if fails:
        with pytest.raises(jobs.JobError, match="D current is .* at the end of its"):
            run.capacitance("D")
    else:
        run.capacitance("D")


def test_capacitance_settling_doubles_until_the_current_settles():
    run = bare_job()
    run.kit_index = slews_with_middle(0.1225)
    # 5% of the ramp current decaying in 0.4 ns: 1.5% is left 0.6 ns after the ramp, 0.2%
    # after 1.2 ns
    run.simulate = PinModel("D", [(2.0e-15, 2.0e-15)] * 4, residual=0.05, decay=0.4e-9)
    result = run.capacitance("D")
    assert run.counts["capacitance_doublings"] == 1
    assert result["rise_capacitance"] == pytest.approx(0.002, rel=0.1)


def test_capacitance_that_never_settles_fails_by_count():
    run = bare_job()
    run.kit_index = slews_with_middle(0.1225)
    model = PinModel("D", [(2.0e-15, 2.0e-15)], residual=0.02)
    run.simulate = model
    with pytest.raises(jobs.JobError, match="after 3 doublings of the settling time"):
        run.capacitance("D")
    assert len(model.calls) == jobs.CAPACITANCE_DOUBLINGS + 1


def test_capacitance_with_a_moving_output_fails():
    run = bare_job()
    run.kit_index = slews_with_middle(0.1)

    def moving(alters, loads, step, stop, vectors, samples=None):
        times = np.linspace(0, stop, 1001)
        return {"time": times, "v(q)": ramp_wave(times, stop / 2, 1e-10, True),
                "i(vd)": np.zeros_like(times)}

    run.simulate = moving
    with pytest.raises(jobs.JobError, match="no quiet state"):
        run.capacitance("D")


class StepBound:
    """an output whose 20% to 80% time is a fixed multiple of the step"""

    def __init__(self, multiple):
        self.multiple, self.calls = multiple, []

    def __call__(self, alters, loads, step, stop, vectors, samples=None):
        self.calls.append(step)
        times = np.arange(0.0, stop + step / 2, step)
        width = self.multiple * step / 0.6
        return {"time": times, "v(q)": ramp_wave(times, 3e-9, width, True)}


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


# cache holds simulator output only

class FakeSession:
    def __init__(self, out_width=1e-10):
        self.out_width, self.transients, self.alters, self.runs = out_width, 0, [], []
        self.loads = 0

    def load(self, deck):
        self.loads += 1

    def checked(self, text):
        self.alters.append(text)

    def transient(self, step, stop, max_step, vectors):
        self.transients += 1
        self.runs.append((stop, max_step))
        times = np.arange(0.0, stop + max_step / 2, max_step)
        return {"time": times, "v(q)": ramp_wave(times, 4e-9, self.out_width, True)}


def cached_job(cache_dir, output_threshold=50.0):
    run = bare_job()
    run.thresholds = dict(run.thresholds, output=output_threshold)
    run.cache = Cache(cache_dir)
    run.key = "deck"
    run.session = FakeSession()
    return run


HINT = {"tail": 4e-9, "transition": 1e-10}


def test_a_changed_threshold_is_measured_again_on_a_hit(tmp_path):
    first = cached_job(tmp_path)
    before = first.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))

    again = cached_job(tmp_path, output_threshold=30.0)
    hit = again.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    fresh = cached_job(tmp_path / "empty", output_threshold=30.0)
    uncached = fresh.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert again.session.transients == 0 and again.cache.hits >= 1
    assert hit["delay"] == pytest.approx(uncached["delay"], rel=1e-12)
    # the output swings in 100 ps, so 30% comes 20 ps before 50%
    assert before["delay"] - hit["delay"] == pytest.approx(0.2 * 1e-10, rel=1e-3)


def test_a_replaced_measurement_is_used_on_a_hit(tmp_path, monkeypatch):
    first = cached_job(tmp_path)
    first.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))

    real = jobs.measure.edge
    monkeypatch.setattr(jobs.measure, "edge", lambda *a, **k: (real(*a, **k)[0] + 1e-11,
                                                               real(*a, **k)[1] * 2))
    again = cached_job(tmp_path)
    hit = again.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    fresh = cached_job(tmp_path / "empty")
    uncached = fresh.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert again.session.transients == 0
    assert (hit["delay"], hit["transition"]) == (uncached["delay"], uncached["transition"])


def test_a_hit_is_judged_again(tmp_path):
    first = cached_job(tmp_path)
    first.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))

    # the stored output now sits at 5% of the supply before the edge
    for path in tmp_path.rglob("*.npz"):
        with np.load(path) as stored:
            vectors = {name: stored[name] for name in stored.files}
        vectors["v(q)"] = np.maximum(vectors["v(q)"], 0.05 * VDD)
        np.savez_compressed(path, **vectors)
    again = cached_job(tmp_path)
    result = again.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    # the stored run was refused and simulated again with longer set-up steps
    assert again.cache.hits == 1 and again.session.transients >= 1
    assert result["settle"] == 2 * jobs.SETTLE


# set-up time before the measured edge

class SlowState:
    """an output that sits off its level before the edge for the first few runs"""

    def __init__(self, unsettled_runs, offset=0.5):
        self.unsettled_runs, self.offset, self.calls = unsettled_runs, offset, []

    def __call__(self, alters, loads, step, stop, vectors, samples=None):
        self.calls.append(stop)
        times = np.arange(0.0, stop + step / 2, step)
        wave = ramp_wave(times, stop - 3.5e-9, 1e-10, True)
        if len(self.calls) <= self.unsettled_runs:
            wave = np.maximum(wave, self.offset)
        return {"time": times, "v(q)": wave}


def test_a_slow_state_gets_longer_setup_steps():
    run = bare_job()
    run.simulate = SlowState(unsettled_runs=2)
    result = run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert result["settle"] == 4 * jobs.SETTLE
    assert len(run.simulate.calls) >= 3
    assert run.simulate.calls[1] > run.simulate.calls[0]


def test_a_state_that_never_settles_fails_by_count():
    run = bare_job()
    run.simulate = SlowState(unsettled_runs=100)
    with pytest.raises(jobs.JobError, match="was not set up"):
        run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert len(run.simulate.calls) == jobs.SETUP_DOUBLINGS + 1


def test_setup_found_at_a_load_is_kept_for_the_next_slew():
    run = bare_job()
    run.simulate = SlowState(unsettled_runs=1)
    plans = [rising_plan()]
    hints = {plans[0].label(): dict(HINT)}
    run.worst(plans, 1e-10, 2e-13, hints)
    run.simulate = SlowState(unsettled_runs=0)
    for load in (2e-13, 1e-15):
        # the stub's edge sits a fixed time before the end of the run
        hints[plans[0].label()]["tail"] = HINT["tail"]
        hints[f"{plans[0].label()} by load"] = {}
        run.worst(plans, 2e-10, load, hints)
    settle = hints[plans[0].label()]["settle"]
    assert settle == {2e-13: 2 * jobs.SETTLE, 1e-15: jobs.SETTLE}


# progress

def test_progress_names_the_job_and_arc_and_leaves_the_tables_alone(capsys):
    run = bare_job()
    run.cell = "sky130_fd_sc_hd__dfrtp_1"
    run.corner = {"name": "tt_025C_1v80"}
    run.kit_index = lambda arc: ([0.01, 0.1, 1.0, 1.5], [0.001, 0.01, 0.1])

    def evaluate(slew, load):
        return {"cell_rise": 0.2 + slew + 3 * load, "rise_transition": 0.05 + slew * 0.1 + 5 * load}

    run.evaluator = lambda arc: evaluate
    arc = DESCRIPTION["arc"][0]
    result = run.arc_tables(arc)
    lines = capsys.readouterr().err.splitlines()
    plain = jobs.grid.refine([0.01, 0.1, 1.0, 1.5], [0.001, 0.01, 0.1], evaluate)
    assert result["tables"] == plain.tables
    # 12 grid points and 6 cell middles, reported every tenth point and at the end
    assert lines == [
        "tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 CLK to Q (rising_edge): 10 of 18 points, 0 transients",
        "tt_025C_1v80 sky130_fd_sc_hd__dfrtp_1 CLK to Q (rising_edge): 18 of 18 points, 0 transients"]


# settling of the nets that the edge swings (review H1)

LIMIT = jobs.SETTLE_DELAY * 0.6 * VDD / 1e-10


@pytest.mark.parametrize("levels, left", [
    ([1.0, 1.0, 1.0, 1.8], 0.0),
    ([0.7, 0.9, 1.0, 1.8], 0.1),
    ([1.0, 1.1, 1.3, 0.0], 0.3),
    ([1.79, 1.81, 1.8, 0.0], 0.0),
    ([1.0, 1.4, 1.6, 0.0], 0.2),
])
def test_residual_is_the_lesser_of_rail_distance_and_extrapolated_move(levels, left):
    assert jobs.residual(np.array(levels), VDD) == pytest.approx(left, abs=1e-12)


def settling_data(distance, end=VDD, start=None):
    """an output that rises cleanly from ground after 2 ns, and a net a_1 that approaches
    distance from ground, moving away from the rail so the rail distance is what is left"""
    times = np.linspace(0.0, 4e-9, 4001)
    start = distance if start is None else start
    return {"time": times, "v(q)": ramp_wave(times, 2e-9, 1e-10 / 0.6, True),
            "level:a_1": np.array([0.0, start / 3, start, end])}


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_a_net_just_past_the_settling_limit_is_found(share, fails):
    run = bare_job()
    found = run.unsettled(settling_data(share * LIMIT), "v(q)", [1e-9, 1.5e-9, 2e-9], 1e-10)
    assert [net for net, _, _ in found] == (["a_1"] if fails else [])
    if fails:
        assert found[0][2] == pytest.approx(LIMIT)


def test_the_limit_follows_the_output_rate():
    run = bare_job()
    assert run.settle_limit(2e-10) == pytest.approx(LIMIT / 2)
    run.derate = 0.5
    assert run.settle_limit(2e-10) == pytest.approx(LIMIT)


@pytest.mark.parametrize("data", [
    settling_data(100 * LIMIT, end=100 * LIMIT),
    settling_data(100 * LIMIT, start=0.5 * VDD),
])
def test_nets_the_edge_leaves_alone_or_that_float_are_not_judged(data):
    assert bare_job().unsettled(data, "v(q)", [1e-9, 1.5e-9, 2e-9], 1e-10) == []


class MovingNet:
    """a clean output edge after the set-up steps, and a net a_1 that the edge swings and that
    sits off its rail before the edge for the first few runs"""

    def __init__(self, unsettled_runs):
        self.unsettled_runs, self.calls = unsettled_runs, []

    def __call__(self, alters, loads, step, stop, vectors, samples=None):
        nets, marks = samples
        self.calls.append(marks[-1])
        times = np.arange(0.0, stop + step / 2, step)
        wave = ramp_wave(times, marks[-1] + 1e-10, 1e-10, True)
        off = 0.01 if len(self.calls) <= self.unsettled_runs else 0.0
        data = {"time": times, "v(q)": wave}
        for net in nets:
            data[f"level:{net}"] = np.array([0.0, off / 3, off, VDD])
        return data


def test_an_unsettled_net_doubles_the_setup_steps():
    run = bare_job()
    run.probes = ["a_1"]
    run.simulate = MovingNet(unsettled_runs=2)
    result = run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert result["settle"] == 4 * jobs.SETTLE
    # two doublings, then the stub's 60 ps edge asks for a finer step at the same set-up
    edges = run.simulate.calls
    assert edges[0] < edges[1] < edges[2] == edges[-1]


def test_a_net_that_never_settles_fails_by_count_naming_it():
    run = bare_job()
    run.probes = ["a_1"]
    run.simulate = MovingNet(unsettled_runs=100)
    with pytest.raises(jobs.JobError, match="a_1 may still move .* after 4 doublings"):
        run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert len(run.simulate.calls) == jobs.SETTLE_DOUBLINGS + 1


def test_long_setup_steps_follow_the_output_and_the_edge():
    run = bare_job()
    run.simulate = MovingNet(unsettled_runs=0)
    plan = [p for p in clock_plans() if p.after == 1 and p.history == "edge"][0]
    alters = []
    real = run.simulate

    def record(alters_in, *rest):
        alters.append(alters_in)
        return real(alters_in, *rest)

    run.simulate = record
    hint = dict(HINT, settle={1e-15: 4 * jobs.SETTLE})
    run.arc_point(plan, 1e-10, 1e-15, hint)
    clock = next(a for a in alters[0] if a.startswith("alter @vclk[pwl]"))
    numbers = [float(n) for n in clock.split("= [")[1].rstrip(" ]").split()][0::2]
    # the clock rises twice in the set-up steps: first where Q goes high, followed by a short
    # step, then where Q goes low again, the last change, followed by a long one
    rises = numbers[1:-1:2][0::2]
    steps = jobs.compress(plan.steps)
    starts = run.starts(len(steps), {n: 4 * jobs.SETTLE for n in (6, len(steps) - 2)})
    assert rises[:2] == pytest.approx([starts[3], starts[6]])
    assert starts[4] - starts[3] == pytest.approx(jobs.SETTLE)
    assert starts[7] - starts[6] == pytest.approx(4 * jobs.SETTLE)


@pytest.mark.parametrize("known, load, found", [
    ({1e-13: 2.4e-9}, 1e-13, 2.4e-9),
    ({1e-14: 1.2e-9, 1e-13: 2.4e-9}, 5e-14, 1.2e-9),
    ({1e-13: 2.4e-9, 1e-14: 1.2e-9}, 5e-13, 2.4e-9),
    ({1e-13: 2.4e-9}, 1e-15, jobs.SETTLE),
])
def test_setup_steps_start_from_the_nearest_smaller_load(known, load, found):
    assert jobs.settle_for(known, load) == found


# internal nets

NETLIST = """* case
.subckt cell A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1
X1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
V_X1_dvth n1__x1 n1 0.01
.ends
"""


def test_internal_nets_are_the_subcircuit_nets_without_ports(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(NETLIST)
    assert jobs.internal_nets(path, "cell") == ["n1", "n1__x1"]


@pytest.mark.parametrize("text, words", [
    (NETLIST.replace(".ends\n", ""), "no .subckt cell with its .ends"),
    (NETLIST.replace("V_X1_dvth", "Q1"), "unexpected element 'Q1'"),
])
def test_internal_nets_of_a_garbled_netlist_fail(tmp_path, text, words):
    path = tmp_path / "cell.sp"
    path.write_text(text)
    with pytest.raises(jobs.JobError, match=words):
        jobs.internal_nets(path, "cell")


# side states and histories pruned by the corners and centre (review H2, P1)

def history_job(delays, transitions=None):
    """a job whose plans give a delay and a transition by history alone, in seconds, the same at
    every point unless given per point (slew ns, load pF) as a dict; a history the dict does not
    name gives the least of them"""
    run = bare_job()
    run.cell = "cell"
    run.kit_index = lambda arc: ([0.01, 0.1, 1.5], [0.0005, 0.01, 0.1])
    least = min(value if not isinstance(value, dict) else min(value.values())
                for value in delays.values())

    def value(table, plan, slew, load, default):
        found = table.get(plan.history, default)
        if isinstance(found, dict):
            found = found.get((round(slew / jobs.NS, 9), round(load / jobs.PF, 9)),
                              found["elsewhere"])
        return found

    run.point = lambda plan, slew, load, hints: {
        "delay": value(delays, plan, slew, load, least),
        "transition": value(transitions or {}, plan, slew, load, 5e-11),
        "levels": {"a_1217_47": 0.5}}
    return run


CLEARED = sorted(["edge", "hold"] + [f"{way}_D{level}{pulse}" for way in ("clear", "dc")
                                     for level in (0, 1) for pulse in ("", "_pulsed")])
CENTRE = (0.1, 0.01)


def test_probe_points_are_the_corners_and_the_centre():
    assert jobs.probe_points(([1.5, 0.01, 0.1, 0.5], [0.2, 0.0005, 0.01])) == [
        (0.01, 0.0005), (0.01, 0.2), (1.5, 0.0005), (1.5, 0.2), (0.5, 0.01)]


@pytest.mark.parametrize("lead, kept", [(0.099e-12, False), (0.101e-12, True)])
def test_a_plan_that_leads_at_the_centre_alone_is_kept_past_the_tie(lead, kept):
    run = history_job({"edge": {CENTRE: 1e-9 + lead, "elsewhere": 1e-9 - 1e-12},
                       "clear_D1": 1e-9})
    arc = DESCRIPTION["arc"][0]
    chosen = run.prune(arc, clock_plans(), {})
    record = run.history_record[jobs.arc_key(arc)]["CLK->Q rise [D=1]"]
    assert record["runs"] == (["clear_D1", "edge"] if kept else ["clear_D1"])
    assert ("CLK->Q rise [D=1] edge" in chosen) == kept
    assert record["spread_ps"] == pytest.approx(1.0 + lead * 1e12, abs=1e-4)


def test_a_plan_that_leads_in_transition_alone_is_kept():
    run = history_job({"edge": 1e-9, "clear_D1": 1.001e-9},
                      {"edge": 5.1e-11, "clear_D1": 5e-11})
    arc = DESCRIPTION["arc"][0]
    run.prune(arc, clock_plans(), {})
    assert run.history_record[jobs.arc_key(arc)]["CLK->Q rise [D=1]"]["runs"] == \
        ["clear_D1", "edge"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_slowest_plan_of_each_edge_is_kept_in_either_order(order):
    values = [1e-9, 1.0005e-9]
    run = history_job({"edge": values[order[0]], "hold": values[order[1]],
                       "dc_D0": 0.99e-9})
    arc = DESCRIPTION["arc"][0]
    chosen = run.prune(arc, clock_plans(), {})
    record = run.history_record[jobs.arc_key(arc)]
    slower = "hold" if order[1] == 1 else "edge"
    assert record["CLK->Q fall [D=0]"]["runs"] == [slower]
    assert record["CLK->Q rise [D=1]"]["runs"] == [slower]
    assert len(chosen) == 2


def test_a_whole_side_state_can_be_pruned():
    arc = DESCRIPTION["arc"][1]
    plans = stimulus.plans_for(DESCRIPTION, arc)
    run = history_job({"edge": 1e-9})
    slow = "RESET_B->Q fall [CLK=1 D=1] hold"
    run.point = lambda plan, slew, load, hints: {
        "delay": 2e-9 if plan.label() == slow else 1e-9, "transition": 5e-11,
        "levels": {"a": 0.5}}
    chosen = run.prune(arc, plans, {})
    record = run.history_record[jobs.arc_key(arc)]
    assert chosen == {slow}
    assert record["RESET_B->Q fall [CLK=0 D=0]"]["runs"] == []
    assert record["RESET_B->Q fall [CLK=1 D=1]"]["runs"] == ["hold"]


@pytest.mark.parametrize("names", [("a", "b", "c"), ("c", "b", "a")])
def test_cover_takes_the_fewest_names_whatever_the_order(names):
    table = {"a": {1: 3.0, 2: 0.0, 3: 0.0}, "b": {1: 0.0, 2: 3.0, 3: 3.0},
             "c": {1: 2.95, 2: 2.95, 3: 0.0}}
    values = {name: table[name] for name in names}
    # c is within the tie of a at the first point and of b at the second
    assert jobs.cover(values, 0.1) == ["b", "c"]
    assert jobs.cover(values, 0.04) == ["a", "b"]


@pytest.mark.parametrize("values, words", [
    ({}, "nothing to choose from"),
    ({"a": {1: 1.0}, "b": {2: 1.0}}, "lacks a value"),
    ({"a": {1: 1.0}, "b": {1: float("nan")}}, "lacks a value"),
    ({"a": {1: 1.0}, "b": {1: None}}, "lacks a value"),
])
def test_cover_of_garbled_values_fails(values, words):
    with pytest.raises(jobs.JobError, match=words):
        jobs.cover(values, 0.1, "case")


def test_probe_points_without_net_levels_fail():
    run = history_job({"edge": 1e-9})
    run.point = lambda plan, slew, load, hints: {"delay": 1e-9, "transition": 5e-11}
    with pytest.raises(jobs.JobError, match="probe points without net levels"):
        run.prune(DESCRIPTION["arc"][0], clock_plans(), {})


# hints and points kept between slews and rounds

@pytest.mark.parametrize("known, load, found", [
    ({1e-13: 0, 1e-14: 0}, 1e-13, 1e-13),
    ({1e-14: 0, 1e-13: 0}, 5e-14, 1e-14),
    ({1e-13: 0, 1e-14: 0}, 1e-15, 1e-14),
])
def test_nearest_load_is_the_same_else_smaller_else_the_least(known, load, found):
    assert jobs.nearest(known, load) == found


def test_a_larger_load_stretches_the_tail_hint():
    run = bare_job()
    seen = []

    def arc_point(plan, slew, load, hint):
        seen.append(dict(hint))
        return {"delay": 1e-10, "transition": 5e-11, "settle": jobs.SETTLE}

    run.arc_point = arc_point
    hints = {}
    plan = rising_plan()
    run.point(plan, 1e-10, 1e-14, hints)
    run.point(plan, 1e-10, 3e-14, hints)
    run.point(plan, 2e-10, 1e-14, hints)
    tail = 1.5 * (1e-10 + 2 * 5e-11) + 0.1e-9
    assert seen[1]["tail"] == pytest.approx(3 * tail)
    # the next slew at the first load: its own tail, longer by the longer ramp
    assert seen[2]["tail"] == pytest.approx(tail + run.full_ramp(2e-10) - run.full_ramp(1e-10))
    assert seen[2]["transition"] == 5e-11


# a transient whose step collapses

class Collapsing:
    """a clean edge after the set-up steps, but the first few runs stop with a collapsed step"""

    def __init__(self, failures, message="doAnalyses: TRAN:  Timestep too small; time = 6e-09"):
        self.failures, self.message, self.steps = failures, message, []

    def __call__(self, alters, loads, step, stop, vectors, samples=None):
        self.steps.append(step)
        if len(self.steps) <= self.failures:
            raise jobs.SpiceError(f"'tran': {self.message}")
        times = np.arange(0.0, stop + step / 2, step)
        return {"time": times, "v(q)": ramp_wave(times, samples[1][-1] + 1e-10, 1e-10, True)}


def test_a_collapsed_step_reruns_with_half_the_step():
    run = bare_job()
    run.simulate = Collapsing(failures=2)
    result = run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    steps = run.simulate.steps
    assert steps[1] == pytest.approx(steps[0] / 2) and steps[2] == pytest.approx(steps[0] / 4)
    assert run.counts["collapse_reruns"] == 2 and result["transition"] > 0


def test_a_step_that_keeps_collapsing_fails_by_count():
    run = bare_job()
    run.simulate = Collapsing(failures=100)
    with pytest.raises(jobs.JobError, match="collapsed in 3 runs"):
        run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert len(run.simulate.steps) == jobs.STEP_COLLAPSES + 1


def test_another_simulator_error_is_not_retried():
    run = bare_job()
    run.simulate = Collapsing(failures=1, message="singular matrix")
    with pytest.raises(jobs.SpiceError, match="singular matrix"):
        run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert len(run.simulate.steps) == 1


def test_time_points_count_the_simulated_steps_and_not_the_hits(tmp_path):
    first = cached_job(tmp_path)
    first.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert first.counts["time_points"] > 0
    # by hand: the fake session steps at the largest step from 0 to the stop of each run
    assert first.counts["time_points"] == sum(
        len(np.arange(0.0, s + m / 2, m)) for s, m in first.session.runs)
    again = cached_job(tmp_path)
    again.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert again.counts["time_points"] == 0 and again.cache.hits >= 1


# parts of a job
def part_result(arcs, pins=None, points=None, start=100.0, wall=10.0, transients=5, reltol=1e-4):
    return {"started_at": start, "cell": "sky130_fd_sc_hd__dfrtp_1", "corner": "ss_150C_1v60",
            "reltol": reltol, "trtol": 0.15, "chgtol": 1e-16, "netlist": "n.sp",
            "units": {"time": "1ns"}, "pins": pins or {}, "arcs": arcs, "points": points or [],
            "summary": {"sessions": 1, "transients": transients, "core_seconds": 2.5,
                        "wall_seconds": wall}}


def arc_entry(related, timing_type, pin="Q"):
    return {"pin": pin, "related_pin": related, "timing_type": timing_type}


DFRTP = {"cell": "sky130_fd_sc_hd__dfrtp_1",
         "pins": {"CLK": {"direction": "input"}, "D": {"direction": "input"},
                  "RESET_B": {"direction": "input"}, "Q": {"direction": "output"}},
         "arc": [arc_entry("CLK", "rising_edge"), arc_entry("RESET_B", "clear")]}
CAPACITANCES = {pin: {"rise_capacitance": 0.002} for pin in ("CLK", "D", "RESET_B")}


def three_parts():
    return [part_result([arc_entry("CLK", "rising_edge")], points=[["b", 2.0, 1.0]],
                        start=100.0, wall=30.0),
            part_result([arc_entry("RESET_B", "clear")], points=[["a", 1.0, 1.0]],
                        start=100.0, wall=50.0, transients=7),
            part_result([], pins=dict(CAPACITANCES), start=130.0, wall=40.0)]


def test_a_job_has_a_part_for_each_arc_and_one_for_the_pins():
    found = jobs.parts(DFRTP)
    assert [p["arcs"] for p in found] == [[0], [1], []]
    assert [p["pins"] for p in found] == [False, False, True]
    assert len({p["name"] for p in found}) == 3


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_parts_merge_in_the_description_order_whatever_order_they_come(order):
    parts = three_parts()
    merged = jobs.merge([parts[k] for k in order], DFRTP)
    assert [a["related_pin"] for a in merged["arcs"]] == ["CLK", "RESET_B"]
    assert merged["pins"] == CAPACITANCES
    assert merged["points"] == [["a", 1.0, 1.0], ["b", 2.0, 1.0]]
    assert merged["summary"]["transients"] == 17
    assert merged["summary"]["core_seconds"] == pytest.approx(7.5)
    # by hand: the first parts start at 100 s, the pins part ends at 130 + 40 s
    assert merged["summary"]["wall_seconds"] == pytest.approx(70.0)
    assert merged["summary"]["parts"] == 3


def test_parts_that_miss_or_repeat_an_arc_or_a_pin_fail():
    clock, clear, pins = three_parts()
    with pytest.raises(jobs.JobError, match="description has"):
        jobs.merge([clock, pins], DFRTP)
    with pytest.raises(jobs.JobError, match="description has"):
        jobs.merge([clock, clock, clear, pins], DFRTP)
    with pytest.raises(jobs.JobError, match="capacitance of"):
        jobs.merge([clock, clear, pins, part_result([], pins={"D": {}})], DFRTP)
    short = dict(pins, pins={k: v for k, v in CAPACITANCES.items() if k != "RESET_B"})
    with pytest.raises(jobs.JobError, match="job needs"):
        jobs.merge([clock, clear, short], DFRTP)
    with pytest.raises(jobs.JobError, match="no parts"):
        jobs.merge([], DFRTP)


def test_one_point_measured_by_two_parts_fails():
    clock, clear, pins = three_parts()
    clear["points"] = [["b", 2.0, 1.0, 7.0]]
    with pytest.raises(jobs.JobError, match="one plan at one point"):
        jobs.merge([clock, clear, pins], DFRTP)


def test_a_part_without_its_start_fails():
    clock, clear, pins = three_parts()
    del pins["started_at"]
    with pytest.raises(jobs.JobError, match="start time"):
        jobs.merge([clock, clear, pins], DFRTP)


def test_parts_run_at_different_tolerances_do_not_merge():
    clock, clear, pins = three_parts()
    clear["reltol"] = 1e-3
    with pytest.raises(jobs.JobError, match="differ in reltol"):
        jobs.merge([clock, clear, pins], DFRTP)


def test_a_part_past_the_cell_arcs_fails_before_any_run():
    run = bare_job()
    run.cell = DESCRIPTION["cell"]
    with pytest.raises(jobs.JobError, match="asks for arcs"):
        run.run({"name": "arc9", "arcs": [9], "pins": False})


def test_the_deck_loads_at_the_first_transient_and_once(tmp_path):
    first = cached_job(tmp_path)
    first.deck, first.options, first.loaded = "deck", [], False
    first.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    first.arc_point(rising_plan(), 2e-10, 1e-15, dict(HINT))
    assert first.session.loads == 1 and first.counts["sessions"] == 2
    # every run a hit: no deck is loaded
    again = cached_job(tmp_path)
    again.deck, again.options, again.loaded = "deck", [], False
    again.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert again.session.loads == 0 and again.cache.hits >= 1


# constraint parts
WITH_CONSTRAINTS = dict(DFRTP, arc=DFRTP["arc"] + [
    {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"},
    {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width"}])


def test_constraint_arcs_are_a_job_of_their_own():
    delays = jobs.parts(WITH_CONSTRAINTS)
    found = jobs.parts(WITH_CONSTRAINTS, "constraints")
    assert [p["arcs"] for p in delays] == [[0], [1], []]
    assert [p["arcs"] for p in found] == [[2], [3]]
    assert not any(p["pins"] for p in found)
    with pytest.raises(jobs.JobError, match="unknown kind"):
        jobs.parts(WITH_CONSTRAINTS, "power")


def test_constraint_parts_merge_without_pins_and_refuse_a_delay_arc():
    setup = part_result([arc_entry("CLK", "setup_rising", pin="D")], start=100.0)
    pulse = part_result([arc_entry("CLK", "min_pulse_width", pin="CLK")], start=120.0)
    merged = jobs.merge([pulse, setup], WITH_CONSTRAINTS, "constraints")
    assert [a["timing_type"] for a in merged["arcs"]] == ["setup_rising", "min_pulse_width"]
    assert merged["pins"] == {}
    clock = part_result([arc_entry("CLK", "rising_edge")])
    with pytest.raises(jobs.JobError, match="description has"):
        jobs.merge([setup, pulse, clock], WITH_CONSTRAINTS, "constraints")
    with pytest.raises(jobs.JobError, match="capacitance of"):
        jobs.merge([setup, pulse, part_result([], pins=dict(CAPACITANCES))],
                   WITH_CONSTRAINTS, "constraints")


# floating nets of the history record (review M7)
def level_job(levels):
    """a job whose plans give one delay and a level of a_805_47 by history and corner"""
    run = history_job({"edge": 1e-9})
    corners = [(0.01, 0.0005), (0.01, 0.1), (1.5, 0.0005), (1.5, 0.1), (0.1, 0.01)]
    run.point = lambda plan, slew, load, hints: {
        "delay": 1e-9, "transition": 5e-11, "levels": {"a_805_47": levels(plan.history, corners.index(
            (round(slew / jobs.NS, 9), round(load / jobs.PF, 9)))), "q_n": 0.0}}
    return run


@pytest.mark.parametrize("share, listed", [(0.0199, False), (0.0201, True)])
def test_delay_record_lists_a_net_past_the_share_between_histories(share, listed):
    vdd = bare_job().vdd
    run = level_job(lambda history, corner: 0.3 + (share * vdd if history == "dc_D1" and
                                                   corner == 2 else 0.0))
    arc = DESCRIPTION["arc"][0]
    run.prune(arc, clock_plans(), {})
    floating = run.history_record[jobs.arc_key(arc)]["CLK->Q rise [D=1]"]["floating"]
    assert ("a_805_47" in floating) == listed and "q_n" not in floating
    if listed:
        assert floating["a_805_47"]["dc_D1"] == [0.3, pytest.approx(0.3 + share * vdd, abs=1e-4)]
        assert floating["a_805_47"]["edge"] == [0.3, 0.3]
        assert len(floating["a_805_47"]) == len(CLEARED)


@pytest.mark.parametrize("first, second", [("edge", "dc_D1"), ("dc_D1", "edge")])
def test_delay_record_spans_the_lowest_and_highest_history_in_either_order(first, second):
    run = level_job(lambda history, corner: {first: -0.14, second: 1.0}.get(history, 0.5))
    arc = DESCRIPTION["arc"][0]
    run.prune(arc, clock_plans(), {})
    floating = run.history_record[jobs.arc_key(arc)]["CLK->Q rise [D=1]"]["floating"]
    assert floating["a_805_47"][first] == [-0.14, -0.14]
    assert floating["a_805_47"][second] == [1.0, 1.0]


def test_floating_levels_refuse_a_corner_without_levels():
    with pytest.raises(jobs.JobError, match="no net levels at corner 1"):
        jobs.floating_levels({"edge": [{"a": 0.1}, {}], "hold": [{"a": 0.1}, {"a": 0.1}]}, 1.8)


# each run cached as it ends

class StoppingSession(FakeSession):
    """a session that stops the part after a set count of transients"""

    def __init__(self, stop_after):
        super().__init__()
        self.stop_after = stop_after

    def transient(self, step, stop, max_step, vectors):
        if self.transients == self.stop_after:
            raise KeyboardInterrupt
        return super().transient(step, stop, max_step, vectors)


SLEWS = (1e-10, 2e-10, 3e-10, 4e-10)


def measure_all(run):
    return [run.arc_point(rising_plan(), slew, 1e-15, dict(HINT)) for slew in SLEWS]


@pytest.mark.parametrize("stop_after", [1, 3])
def test_a_stopped_part_resumes_from_its_last_run(tmp_path, stop_after):
    whole = cached_job(tmp_path / "clean")
    clean = measure_all(whole)
    stopped = cached_job(tmp_path / "cache")
    stopped.session = StoppingSession(stop_after)
    with pytest.raises(KeyboardInterrupt):
        measure_all(stopped)
    resumed = cached_job(tmp_path / "cache")
    found = measure_all(resumed)
    assert resumed.cache.hits == stop_after
    assert resumed.session.transients == whole.session.transients - stop_after
    assert [(r["delay"], r["transition"]) for r in found] == \
        [(r["delay"], r["transition"]) for r in clean]


def test_a_failed_run_is_not_cached(tmp_path):
    run = cached_job(tmp_path)
    run.session = StoppingSession(0)
    run.session.transient = lambda *a: (_ for _ in ()).throw(jobs.SpiceError("'tran': no"))
    with pytest.raises(jobs.SpiceError):
        run.arc_point(rising_plan(), 1e-10, 1e-15, dict(HINT))
    assert list(tmp_path.rglob("*.npz")) == []


def test_every_run_sends_every_alter_after_a_string_of_hits(tmp_path):
    measure_all(cached_job(tmp_path))
    again = cached_job(tmp_path)
    again.arc_point(rising_plan(), SLEWS[0], 1e-15, dict(HINT))
    again.arc_point(rising_plan(), SLEWS[1], 1e-15, dict(HINT))
    assert again.session.alters == []
    again.arc_point(rising_plan(), 5e-10, 1e-15, dict(HINT))
    first = again.session.alters[:4]
    assert [a.split("[")[0] for a in first[:3]] == ["alter @vclk", "alter @vd", "alter @vreset_b"]
    assert first[3] == "alter cload_q = 1.000000e-15"
