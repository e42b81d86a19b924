from pathlib import Path

import pytest

from ifaged import cells
from ifaged.char.stimulus import FlipFlop, StimulusError, plans_for

CASES = Path(__file__).parent / "cases" / "cells"


@pytest.fixture(scope="module")
def dfrtp():
    return cells.load("dfrtp_1")


@pytest.fixture(scope="module")
def dff():
    return cells.load(CASES / "nokit_dff.toml")


@pytest.fixture(scope="module")
def edff():
    return cells.load(CASES / "nokit_edff.toml")


def arc_to(description, related_pin):
    found = [arc for arc in description["arc"]
             if arc["related_pin"] == related_pin and "timing_sense" in arc]
    assert len(found) == 1
    return found[0]


def changed(first, second):
    return {name for name in first if first[name] != second[name]}


def walk(steps, clear=None):
    """stored value after every step: D is captured on CLK 0 to 1, clear wins while low"""
    # the simulator may settle either way, so the state starts unknown (None)
    state = None
    history = []
    for number, step in enumerate(steps):
        if number and steps[number - 1]["CLK"] == 0 and step["CLK"] == 1:
            assert changed(steps[number - 1], step) == {"CLK"}, "data moves with the clock"
            state = step["D"]
        if clear is not None and step[clear] == 0:
            state = 0
        history.append(state)
    return history


def toggles(steps, clear=None):
    """steps after which the stored value changes from a known one"""
    history = walk(steps, clear)
    return [n for n in range(1, len(history))
            if history[n - 1] is not None and history[n] != history[n - 1]]


def check_plan(plan, clear=None):
    assert changed(plan.steps[-2], plan.steps[-1]) == {plan.pin}
    history = walk(plan.steps, clear)
    assert history[-2] == plan.before
    assert history[-1] == plan.after
    assert plan.after == 1 - plan.before


# clock arc

def test_clock_arc_gives_one_plan_per_output_sense_and_history(dfrtp):
    plans = plans_for(dfrtp, arc_to(dfrtp, "CLK"))
    rising = [plan for plan in plans if plan.rising_output]
    falling = [plan for plan in plans if not plan.rising_output]
    # Q low can be written by a clock edge, a holding pulse after it, the clear pulse or the
    # operating point with clear asserted, the last two with D at either level and the clock
    # stopped or pulsing; Q high by the first two only
    assert sorted(plan.history for plan in rising) == sorted(CLEARED)
    assert sorted(plan.history for plan in falling) == ["edge", "hold"]
    assert {plan.group() for plan in rising} == {"CLK->Q rise [D=1]"}
    assert {plan.group() for plan in falling} == {"CLK->Q fall [D=0]"}
    assert all(plan.side == {"D": 1} for plan in rising)
    assert all(plan.side == {"D": 0} for plan in falling)
    assert len({plan.label() for plan in plans}) == len(plans)
    for plan in plans:
        assert (plan.pin, plan.output) == ("CLK", "Q")
        assert plan.rising_input
        assert plan.steps[-1]["D"] == plan.side["D"]


def test_clock_arc_plans_store_before_and_after(dfrtp):
    for plan in plans_for(dfrtp, arc_to(dfrtp, "CLK")):
        check_plan(plan, clear="RESET_B")


def test_clock_arc_keeps_reset_released_at_the_edge(dfrtp):
    for plan in plans_for(dfrtp, arc_to(dfrtp, "CLK")):
        assert plan.steps[-2]["RESET_B"] == plan.steps[-1]["RESET_B"] == 1


# clear arc

def test_clear_arc_covers_clock_data_and_history(dfrtp):
    plans = plans_for(dfrtp, arc_to(dfrtp, "RESET_B"))
    assert len(plans) == 8
    assert sorted((plan.side["CLK"], plan.side["D"], plan.history) for plan in plans) == [
        (clock, data, history) for clock in (0, 1) for data in (0, 1)
        for history in ("edge", "hold")]
    for plan in plans:
        assert (plan.pin, plan.output) == ("RESET_B", "Q")
        assert not plan.rising_input
        assert not plan.rising_output
        assert (plan.steps[-1]["CLK"], plan.steps[-1]["D"]) == (plan.side["CLK"], plan.side["D"])


def test_clear_arc_plans_store_before_and_after(dfrtp):
    for plan in plans_for(dfrtp, arc_to(dfrtp, "RESET_B")):
        check_plan(plan, clear="RESET_B")


# histories of the stored state (review H2)

@pytest.mark.parametrize("state", [0, 1])
def test_every_history_ends_in_its_state_with_the_clock_idle(dfrtp, state):
    flop = FlipFlop(dfrtp)
    for name, steps in flop.histories(state).items():
        assert walk(steps, clear="RESET_B")[-1] == state, name
        assert steps[-1]["CLK"] == 0 and steps[-1]["RESET_B"] == 1, name
        # clear held at the operating point fixes every node before the first event
        assert steps[0]["RESET_B"] == 0, name


def test_edge_history_writes_the_state_with_a_toggling_clock_edge(dfrtp):
    for state in (0, 1):
        steps = FlipFlop(dfrtp).histories(state)["edge"]
        last = toggles(steps, clear="RESET_B")[-1]
        assert steps[last - 1]["CLK"] == 0 and steps[last]["CLK"] == 1


def test_hold_history_adds_a_clock_pulse_that_keeps_the_state(dfrtp):
    for state in (0, 1):
        histories = FlipFlop(dfrtp).histories(state)
        edge, hold = histories["edge"], histories["hold"]
        assert hold[:len(edge)] == edge
        extra = hold[len(edge) - 1:]
        assert any(a["CLK"] == 0 and b["CLK"] == 1 for a, b in zip(extra, extra[1:]))
        assert toggles(hold, clear="RESET_B") == toggles(edge, clear="RESET_B")


CLEARED = ["edge", "hold"] + [f"{way}_D{level}{pulse}" for way in ("clear", "dc")
                               for level in (0, 1) for pulse in ("", "_pulsed")]


def test_history_set_is_the_product_of_the_write_and_the_other_inputs(dfrtp):
    flop = FlipFlop(dfrtp)
    assert sorted(flop.histories(0)) == sorted(CLEARED)
    assert set(flop.histories(1)) == {"edge", "hold"}


@pytest.mark.parametrize("way", ["clear", "dc"])
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("pulsed", [False, True])
def test_clear_writes_hold_their_data_level_and_clock(dfrtp, way, level, pulsed):
    name = f"{way}_D{level}" + ("_pulsed" if pulsed else "")
    steps = FlipFlop(dfrtp).histories(0)[name]
    first = [n for n, step in enumerate(steps) if step["RESET_B"] == 0][-1]
    start = first
    while start and steps[start - 1]["RESET_B"] == 0:
        start -= 1
    asserted = steps[start:first + 1]
    # the data level holds from the clear's assertion to the end, and the clock pulses inside
    # the clear only when the name says so
    assert all(step["D"] == level for step in steps[start:])
    clocks = [step["CLK"] for step in asserted]
    assert clocks == ([0, 1, 0] if pulsed else [0])
    assert steps[-1]["RESET_B"] == 1
    toggled = toggles(steps, clear="RESET_B")
    if way == "dc":
        assert start == 0 and toggled == []
    else:
        # the clear pulse writes low from a stored high
        assert steps[toggled[-1]]["RESET_B"] == 0 and start > 0


def test_operating_point_write_is_held_into_an_asserting_caller(dfrtp):
    flop = FlipFlop(dfrtp)
    released, held = flop.histories(0), flop.histories(0, held="RESET_B")
    for name in CLEARED:
        if name.startswith("dc"):
            assert held[name] == released[name][:-1]
            assert all(step["RESET_B"] == 0 for step in held[name])
        else:
            assert held[name] == released[name]


def test_every_data_level_that_keeps_the_state_is_a_hold_history(edff):
    # with DE low any D keeps the state, so the holding pulse runs with each; DE high with D
    # at the state keeps it too
    flop = FlipFlop(edff)
    for state in (0, 1):
        holds = {name for name in flop.histories(state) if name.startswith("hold")}
        keeping = [values for values in cells.assignments(flop.data)
                   if flop.stored(values, state) == state]
        assert len(holds) == len(keeping) == 3
        edges = {name for name in flop.histories(state) if name.startswith("edge")}
        assert edges == {"edge"}


def test_flop_without_clear_has_edge_and_hold_histories_only(dff):
    for state in (0, 1):
        histories = FlipFlop(dff).histories(state)
        assert set(histories) == {"edge", "hold"}
        # the first capture settles whatever the operating point gave, the second toggles
        assert toggles(histories["edge"])[-1] == len(histories["edge"]) - 2


@pytest.mark.parametrize("state", [0, 1])
def test_states_follow_the_flop(dfrtp, state):
    flop = FlipFlop(dfrtp)
    for steps in flop.histories(state).values():
        assert flop.states(steps) == walk(steps, clear="RESET_B")


def test_states_are_unknown_until_the_flop_has_been_written(dff):
    flop = FlipFlop(dff)
    idle = flop.idle()
    steps = [idle, dict(idle, D=1), dict(idle, D=1, CLK=1)]
    assert flop.states(steps) == [None, None, 1]


# quiet plans

@pytest.mark.parametrize("pin, states", [("CLK", [0, 1]), ("D", [0, 1]), ("RESET_B", [0])])
def test_quiet_plans_hold_the_state(dfrtp, pin, states):
    plans = FlipFlop(dfrtp).quiet_plans(pin)
    assert [state for _, state in plans] == states
    for steps, state in plans:
        assert changed(steps[-3], steps[-2]) == {pin}
        assert steps[-1] == steps[-3]
        history = walk(steps, clear="RESET_B")
        assert history[-4:] == [state] * 4


# flop with no clear

def test_flop_without_clear_loads_its_clock_arc(dff):
    plans = plans_for(dff, arc_to(dff, "CLK"))
    assert sorted((plan.before, plan.after, plan.side["D"], plan.history) for plan in plans) == [
        (0, 1, 1, "edge"), (0, 1, 1, "hold"), (1, 0, 0, "edge"), (1, 0, 0, "hold")]
    for plan in plans:
        check_plan(plan)


def test_flop_without_clear_reaches_its_state_through_a_clock_edge(dff):
    for plan in plans_for(dff, arc_to(dff, "CLK")):
        history = walk(plan.steps)
        first = history.index(plan.before)
        assert plan.steps[first - 1]["CLK"] == 0 and plan.steps[first]["CLK"] == 1
        assert first < len(plan.steps) - 1


@pytest.mark.parametrize("pin", ["CLK", "D"])
def test_flop_without_clear_quiet_plans_hold_the_state(dff, pin):
    plans = FlipFlop(dff).quiet_plans(pin)
    assert [state for _, state in plans] == [0, 1]
    for steps, state in plans:
        assert changed(steps[-3], steps[-2]) == {pin}
        assert walk(steps)[-4:] == [state] * 4


# refused arcs

def test_clock_arc_on_a_data_pin_fails(dfrtp):
    with pytest.raises(StimulusError):
        plans_for(dfrtp, dict(arc_to(dfrtp, "CLK"), related_pin="D"))


def test_falling_edge_arc_on_a_rising_flop_fails(dfrtp):
    with pytest.raises(StimulusError):
        plans_for(dfrtp, dict(arc_to(dfrtp, "CLK"), timing_type="falling_edge"))


def test_combinational_arc_fails(dfrtp):
    with pytest.raises(StimulusError):
        plans_for(dfrtp, dict(arc_to(dfrtp, "CLK"), timing_type="combinational"))


def test_clear_arc_on_the_clock_fails(dfrtp):
    with pytest.raises(StimulusError):
        plans_for(dfrtp, dict(arc_to(dfrtp, "RESET_B"), related_pin="CLK"))


def test_cell_with_no_flop_fails(dfrtp):
    description = {key: value for key, value in dfrtp.items() if key != "ff"}
    with pytest.raises(StimulusError):
        plans_for(description, arc_to(dfrtp, "CLK"))


def test_clock_that_is_not_a_pin_fails(dff):
    description = dict(dff, ff=dict(dff["ff"], clocked_on="CLK&D"))
    with pytest.raises(StimulusError):
        plans_for(description, arc_to(dff, "CLK"))


def test_state_that_no_data_can_store_fails(dff):
    description = dict(dff, ff=dict(dff["ff"], next_state="1"))
    with pytest.raises(StimulusError):
        plans_for(description, arc_to(dff, "CLK"))


def test_clear_arc_on_a_flop_without_clear_fails():
    description = cells.load(CASES / "nokit_dff_clear_arc.toml")
    with pytest.raises(StimulusError):
        plans_for(description, arc_to(description, "D"))
