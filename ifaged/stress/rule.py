import math
from dataclasses import dataclass

from ifaged import cells
from ifaged.nbti import profile as profiles

# a pmos is stressed when its source-gate voltage, from the higher diffusion, reaches this
# share of the supply; a pmos gate net inside the band is an error
STRESS_SHARE = 0.5
GATE_BAND = (0.3, 0.7)
STATE_SLACK = 1e-9


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Combination:
    values: dict
    weight: float

    def label(self):
        return " ".join(f"{name}={value}" for name, value in self.values.items())


def stressed(drain, gate, source, supply):
    return max(drain, source) - gate >= STRESS_SHARE * supply


def check_gate(net, volts, supply, where=""):
    share = volts / supply
    if GATE_BAND[0] < share < GATE_BAND[1]:
        raise StressError(f"{where}PMOS gate net {net} reads {volts:.4f} V, "
                          f"{share:.3f} of the supply, between {GATE_BAND[0]} and {GATE_BAND[1]}")


def stored(description):
    """kind and group of the cell's stored state, or None for a combinational cell"""
    for kind in ("ff", "latch"):
        if kind in description:
            return kind, description[kind]
    return None


def inputs(description):
    return [name for name, pin in description["pins"].items() if pin["direction"] == "input"]


def forced(description, values):
    """the state that clear, preset or an open latch force on these inputs, else None"""
    group = stored(description)
    if group is None:
        return None
    name = group[1]["state"][0]
    low, high = (expected_state(description, dict(values, **{name: level})) for level in (0, 1))
    return low if low == high else None


def combinations(description, profile):
    """every assignment of the input pins, each with every stored state the inputs leave
    free, and its probability

    Inputs that force the state (clear, preset, an open latch) give one combination with the
    forced state. Elsewhere the state is 1 with the probability that leaves the stationary
    P(state = 1) of the profile as the marginal, so the clear pin is not counted twice."""
    probabilities = profile.probabilities(description)
    names = inputs(description)
    group = stored(description)
    assignments = []
    for values in cells.assignments(names):
        weight = math.prod(probabilities[name] if values[name] else 1.0 - probabilities[name]
                           for name in names)
        assignments.append((values, weight, forced(description, values)))
    if group is None:
        return [Combination(values, weight) for values, weight, _ in assignments]

    state = group[1]["state"][0]
    one = profiles.stationary(description, probabilities)
    free = math.fsum(weight for _, weight, level in assignments if level is None)
    forced_one = math.fsum(weight for _, weight, level in assignments if level == 1)
    held = (one - forced_one) / free if free > 0 else 0.0
    if not -STATE_SLACK <= held <= 1.0 + STATE_SLACK:
        raise StressError(f"{description['cell']}: stationary P({state} = 1) of {one:.6g} "
                          f"cannot be met with {forced_one:.6g} forced to 1 and {free:.6g} free")
    held = min(max(held, 0.0), 1.0)
    result = []
    for values, weight, level in assignments:
        if level is not None:
            result.append(Combination(dict(values, **{state: level}), weight))
            continue
        for stored_level, share in ((0, 1.0 - held), (1, held)):
            result.append(Combination(dict(values, **{state: stored_level}), weight * share))
    return result


def rates(description, profile):
    """toggles per second of every input pin and of the stored state"""
    names = inputs(description)
    toggles = {name: profile.pin(description, name)[1] for name in names}
    group = stored(description)
    if group is not None:
        kind, entry = group
        edges = cells.variables(entry["clocked_on" if kind == "ff" else "enable"])
        data_key = "next_state" if kind == "ff" else "data_in"
        deciding = [name for name in cells.variables(entry[data_key])
                    if name in toggles and name not in edges]
        # the state moves at most once per active edge and once per toggle of a pin that
        # decides it. clear, preset and a transparent latch force the state in their own
        # combinations, so their pins change a device alone
        data = math.fsum(toggles[name] for name in deciding)
        edge = min(toggles[name] for name in edges) / 2.0
        toggles[entry["state"][0]] = min(edge, data)
    return toggles


@dataclass(frozen=True)
class DeviceStress:
    instance: str
    gate: str
    sp: float
    kind: str


def device_stress(devices, points, supply, fast, state=None, where=""):
    """SP and fast or static of every pmos; points pairs each Combination with its net
    voltages, fast names the variables (pins and state) that toggle fast, state names the
    stored state variable"""
    def inputs_of(values):
        return tuple(sorted((k, v) for k, v in values.items() if k != state))

    # inputs that force the state hold one combination, which a pin flipped into them reaches
    forcing = {}
    for combination, _ in points:
        forcing.setdefault(inputs_of(combination.values), []).append(combination)
    result = []
    for device in devices:
        flags = []
        for combination, volts in points:
            for net in (device.drain, device.gate, device.source):
                if net not in volts:
                    raise StressError(f"{where}no voltage for net {net} of {device.instance}")
            check_gate(device.gate, volts[device.gate], supply,
                       f"{where}{combination.label()}: ")
            flags.append(stressed(volts[device.drain], volts[device.gate], volts[device.source],
                                  supply))
        sp = math.fsum(c.weight for (c, _), flag in zip(points, flags) if flag)
        kind = "static"
        keyed = {tuple(sorted(c.values.items())): flag for (c, _), flag in zip(points, flags)}
        for (combination, _), flag in zip(points, flags):
            for name in fast:
                if name not in combination.values:
                    continue
                other = dict(combination.values, **{name: 1 - combination.values[name]})
                partner = keyed.get(tuple(sorted(other.items())))
                if partner is None and name != state:
                    reached = forcing.get(inputs_of(other), [])
                    if len(reached) == 1:
                        partner = keyed[tuple(sorted(reached[0].values.items()))]
                if partner is not None and partner != flag:
                    kind = "fast"
        result.append(DeviceStress(device.instance, device.gate, min(sp, 1.0), kind))
    return result


def expected_state(description, values):
    """stored value a combination leaves, from clear, preset and a transparent latch"""
    group = stored(description)
    if group is None:
        return None
    kind, entry = group
    state = entry["state"]
    known = dict(values)
    if len(state) > 1:
        known[state[1]] = 1 - values[state[0]]
    if "clear" in entry and cells.evaluate(entry["clear"], known):
        return 0
    if "preset" in entry and cells.evaluate(entry["preset"], known):
        return 1
    if kind == "latch" and cells.evaluate(entry["enable"], known):
        return cells.evaluate(entry["data_in"], known)
    return values[state[0]]


def expected_outputs(description, values):
    group = stored(description)
    known = dict(values)
    if group is not None:
        state = group[1]["state"]
        known[state[0]] = expected_state(description, values)
        if len(state) > 1:
            known[state[1]] = 1 - known[state[0]]
    return {name: cells.evaluate(pin["function"], known)
            for name, pin in description["pins"].items() if pin["direction"] == "output"}
