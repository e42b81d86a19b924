import math
from dataclasses import dataclass

from ifaged import cells
from ifaged.nbti import profile as profiles

# a pmos is stressed when its source-gate voltage, from the higher diffusion, reaches this
# share of the supply; a pmos gate net inside the band is an error
STRESS_SHARE = 0.5
GATE_BAND = (0.3, 0.7)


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


def combinations(description, profile):
    """every assignment of the input pins and the stored state, with its probability"""
    probabilities = profile.probabilities(description)
    names = inputs(description)
    group = stored(description)
    states = [None]
    if group is not None:
        one = profiles.stationary(description, probabilities)
        states = [(0, 1.0 - one), (1, one)]
    result = []
    for values in cells.assignments(names):
        weight = math.prod(probabilities[name] if values[name] else 1.0 - probabilities[name]
                           for name in names)
        for state in states:
            entry = dict(values)
            share = 1.0
            if state is not None:
                entry[group[1]["state"][0]] = state[0]
                share = state[1]
            result.append(Combination(entry, weight * share))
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


def device_stress(devices, points, supply, fast, where=""):
    """SP and fast or static of every pmos; points pairs each Combination with its net
    voltages, fast names the variables (pins and state) that toggle fast"""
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
