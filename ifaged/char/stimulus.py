from dataclasses import dataclass, field

from ifaged import cells


# how a stored state is written; a history's name is one of these with the levels it was
# written with (clear_D1_pulsed)
WAYS = ("edge", "hold", "clear", "preset", "dc")


class StimulusError(ValueError):
    pass


def is_history(word):
    return word.split("_")[0] in WAYS


@dataclass
class Plan:
    """input levels step by step; the last step carries the measured edge"""
    steps: list
    pin: str
    output: str
    before: int
    after: int
    side: dict = field(default_factory=dict)
    history: str = ""

    @property
    def rising_input(self):
        return self.steps[-1][self.pin] == 1

    @property
    def rising_output(self):
        return self.after == 1

    def label(self):
        side = " ".join(f"{name}={value}" for name, value in sorted(self.side.items()))
        sense = "rise" if self.rising_output else "fall"
        label = f"{self.pin}->{self.output} {sense} [{side}]"
        return f"{label} {self.history}" if self.history else label

    def group(self):
        """the plan without its history: one table entry takes the worst of a group"""
        side = " ".join(f"{name}={value}" for name, value in sorted(self.side.items()))
        return f"{self.pin}->{self.output} {'rise' if self.rising_output else 'fall'} [{side}]"


def _pin_and_level(expression, where):
    tree = cells.parse(expression)
    if tree[0] == "var":
        return tree[1], 1
    if tree[0] == "not" and tree[1][0] == "var":
        return tree[1][1], 0
    raise StimulusError(f"{where} '{expression}' must be a pin or its inverse")


class FlipFlop:
    def __init__(self, description):
        self.description = description
        ff = description["ff"]
        self.state, self.state_inverse = ff["state"]
        self.next_state = ff["next_state"]
        self.clock, self.active = _pin_and_level(ff["clocked_on"], "clocked_on")
        self.asynchronous = {}
        for key, value in (("clear", 0), ("preset", 1)):
            if key in ff:
                pin, level = _pin_and_level(ff[key], key)
                self.asynchronous[key] = (pin, level, value)
        self.inputs = sorted(name for name, pin in description["pins"].items()
                             if pin["direction"] == "input")
        special = {self.clock} | {pin for pin, _, _ in self.asynchronous.values()}
        self.data = [name for name in self.inputs if name not in special]

    def idle(self):
        levels = {name: 0 for name in self.inputs}
        levels[self.clock] = 1 - self.active
        for pin, level, _ in self.asynchronous.values():
            levels[pin] = 1 - level
        return levels

    def stored(self, levels, state):
        values = dict(levels)
        values[self.state] = state
        values[self.state_inverse] = 1 - state
        return cells.evaluate(self.next_state, values)

    def data_for(self, target, state=None):
        """first data assignment that stores target, whatever the state if none given"""
        for values in cells.assignments(self.data):
            states = (0, 1) if state is None else (state,)
            if all(self.stored(values, s) == target for s in states):
                return values
        raise StimulusError(f"no data input stores {target} through '{self.next_state}'")

    def states(self, steps):
        """stored state after every step: an asserted asynchronous pin forces it, an active
        clock edge loads the next state; None until one of them has acted"""
        state = None
        found = []
        for number, step in enumerate(steps):
            if number and steps[number - 1][self.clock] != self.active \
                    and step[self.clock] == self.active and state is not None:
                state = self.stored(step, state)
            elif number and steps[number - 1][self.clock] != self.active \
                    and step[self.clock] == self.active:
                loads = {self.stored(step, guess) for guess in (0, 1)}
                state = loads.pop() if len(loads) == 1 else None
            for pin, level, value in self.asynchronous.values():
                if step[pin] == level:
                    state = value
            found.append(state)
        return found

    def output_level(self, pin, state):
        function = self.description["pins"][pin]["function"]
        return cells.evaluate(function, {self.state: state, self.state_inverse: 1 - state})

    def reach(self, state):
        """steps that leave the flop holding state, clock idle"""
        idle = self.idle()
        key = "clear" if state == 0 else "preset"
        if key in self.asynchronous:
            pin, level, _ = self.asynchronous[key]
            first = dict(idle, **{pin: level})
            return [first, dict(idle)]
        loaded = dict(idle, **self.data_for(state))
        clocked = dict(loaded, **{self.clock: self.active})
        return [loaded, clocked, dict(loaded)]

    def capture(self, state, start, values=None):
        loaded = dict(start, **(values if values is not None else self.data_for(state)))
        return [loaded, dict(loaded, **{self.clock: self.active}), dict(loaded)]

    def known_start(self, state):
        """steps from the operating point to state, where every node is set by the start or by
        an edge that toggles the state: an asserted asynchronous pin fixes the operating point"""
        idle = self.idle()
        steps = []
        held = None
        for key in ("clear", "preset"):
            if key in self.asynchronous:
                pin, level, value = self.asynchronous[key]
                steps, held = [dict(idle, **{pin: level}), dict(idle)], value
                break
        if held != state:
            steps += self.capture(state, steps[-1] if steps else idle)
        return steps

    def histories(self, state, held=None):
        """every way of writing state, by name: how it is written (a capturing clock edge, an
        extra holding clock pulse, the asynchronous pin from the other state, the operating
        point with that pin asserted) times the levels of the other inputs while it is written
        (each data assignment that writes it; for the asynchronous pin also the clock stopped
        or pulsing). held names an asynchronous pin that the caller asserts next, into which
        the operating-point write is held rather than released"""
        idle = self.idle()
        every = list(cells.assignments(self.data))
        toggling = [values for values in every if self.stored(values, 1 - state) == state]
        keeping = [values for values in every if self.stored(values, state) == state]
        start = self.known_start(1 - state)
        found = {}
        for values in toggling:
            name = "edge" + _levels(values, toggling)
            found[name] = start + self.capture(state, idle, values)
        edge = start + self.capture(state, idle)
        for values in keeping:
            found["hold" + _levels(values, keeping)] = edge + self.capture(state, idle, values)
        key = "clear" if state == 0 else "preset"
        if key in self.asynchronous:
            pin, level, _ = self.asynchronous[key]
            for values in every:
                asserted = dict(idle, **values, **{pin: level})
                released = dict(idle, **values)
                for pulsed in (False, True):
                    write = [asserted]
                    if pulsed:
                        write += [dict(asserted, **{self.clock: self.active}), asserted]
                    suffix = _levels(values, every) + ("_pulsed" if pulsed else "")
                    found[key + suffix] = self.known_start(1 - state) + write + [released]
                    found["dc" + suffix] = write + ([] if held == pin else [released])
        return found

    def edge_plans(self, output, related):
        if related != self.clock:
            raise StimulusError(f"{related} is not the clock of this flop")
        plans = []
        for before in (0, 1):
            after = 1 - before
            for history, steps in self.histories(before).items():
                for side in cells.assignments(self.data):
                    if self.stored(side, before) != after:
                        continue
                    ready = dict(steps[-1], **side)
                    fire = dict(ready, **{self.clock: self.active})
                    plans.append(Plan(steps + [ready, fire], related, output,
                                      self.output_level(output, before),
                                      self.output_level(output, after), side, history))
        return plans

    def asynchronous_plans(self, output, related, kind):
        if kind not in self.asynchronous:
            raise StimulusError(f"the flop has no {kind} for a {kind} arc")
        pin, level, value = self.asynchronous[kind]
        if pin != related:
            raise StimulusError(f"{kind} of this flop is {pin}, not {related}")
        before = 1 - value
        plans = []
        for history, steps in self.histories(before).items():
            holding = dict(steps[-1], **self.data_for(before, before))
            for clock in (1 - self.active, self.active):
                clocked = dict(holding, **{self.clock: clock})
                for side in cells.assignments(self.data):
                    ready = dict(clocked, **side)
                    fire = dict(ready, **{pin: level})
                    plans.append(Plan(steps + [holding, clocked, ready, fire], related, output,
                                      self.output_level(output, before),
                                      self.output_level(output, value),
                                      dict(side, **{self.clock: clock}), history))
        return plans

    def quiet_plans(self, pin):
        """steps whose last two toggle pin and back while the stored state holds"""
        plans = []
        for state in (0, 1):
            if pin in self.asynchronous_pins() and self.asynchronous_value(pin) != state:
                continue
            steps = self.reach(state)
            base = dict(steps[-1], **self.data_for(state, state))
            other = dict(base, **{pin: 1 - base[pin]})
            plans.append((steps + [base, other, dict(base)], state))
        return plans

    def asynchronous_pins(self):
        return {pin for pin, _, _ in self.asynchronous.values()}

    def asynchronous_value(self, pin):
        for candidate, _, value in self.asynchronous.values():
            if candidate == pin:
                return value
        raise StimulusError(f"{pin} is not asynchronous")


def _levels(values, choices):
    """a history's name suffix for the data levels it is written with, where it has a choice"""
    if len(choices) < 2:
        return ""
    return "".join(f"_{pin}{level}" for pin, level in sorted(values.items()))


def plans_for(description, arc):
    if "ff" not in description:
        raise StimulusError(f"{description['cell']}: only flip-flops are characterised so far")
    flop = FlipFlop(description)
    kind = arc["timing_type"]
    if kind in ("rising_edge", "falling_edge"):
        expected = "rising_edge" if flop.active == 1 else "falling_edge"
        if kind != expected:
            raise StimulusError(f"{arc['related_pin']} arc is {kind} but the flop is {expected}")
        return flop.edge_plans(arc["pin"], arc["related_pin"])
    if kind in ("clear", "preset"):
        return flop.asynchronous_plans(arc["pin"], arc["related_pin"], kind)
    raise StimulusError(f"timing_type {kind} is not characterised yet")
