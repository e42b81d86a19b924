import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ifaged import cells

REPOSITORY = Path(__file__).resolve().parents[2]
DEFAULT = REPOSITORY / "profiles" / "automotive_15y.toml"
PREFIX = "sky130_fd_sc_hd__"

# a pin with fewer toggles than this in one profile cycle is treated as static
FAST_TOGGLES = 100
DAYS_A_YEAR = 365.25
ABSOLUTE_ZERO = -273.15
SHARE_TOLERANCE = 1e-9

_NUMBERS = ("years", "supply", "cycle_hours", "gated")
_TOP_KEYS = _NUMBERS + ("bins", "default_pin", "clock")
_PIN_KEYS = ("probability", "toggles")


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Profile:
    path: Path
    years: float
    supply: float
    cycle_hours: float
    gated: float
    bins: list
    default_pin: tuple
    clock: tuple
    pins: dict = field(default_factory=dict)

    @property
    def mission_seconds(self):
        return self.years * DAYS_A_YEAR * 24 * 3600

    @property
    def cycle_seconds(self):
        return self.cycle_hours * 3600

    def is_fast(self, toggles):
        return toggles * self.cycle_seconds >= FAST_TOGGLES

    def pin(self, description, name):
        cell = description["cell"].removeprefix(PREFIX)
        pin = description["pins"].get(name)
        if pin is None or pin["direction"] != "input":
            raise ProfileError(f"{self.path}: {cell} has no input pin {name}")
        listed = self.pins.get(cell, {})
        if name in listed:
            return listed[name]
        if pin.get("clock"):
            return self.clock
        return self.default_pin

    def probabilities(self, description):
        return {name: self.pin(description, name)[0]
                for name, pin in description["pins"].items() if pin["direction"] == "input"}


def _fail(path, key, message):
    raise ProfileError(f"{path}: {key}: {message}")


def _table(value, path, key, required, optional=()):
    if not isinstance(value, dict):
        _fail(path, key, f"{value!r} is not a table")
    for name in value:
        if name not in required and name not in optional:
            _fail(path, f"{key}.{name}" if key else name, "unknown key")
    for name in required:
        if name not in value:
            _fail(path, f"{key}.{name}" if key else name, "missing")
    return value


def _number(value, path, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, key, f"{value!r} is not a number")
    return float(value)


def _pin(value, path, key):
    entry = _table(value, path, key, _PIN_KEYS)
    probability = _number(entry["probability"], path, f"{key}.probability")
    if not 0 <= probability <= 1:
        _fail(path, f"{key}.probability", f"{entry['probability']!r} is outside 0 to 1")
    toggles = _number(entry["toggles"], path, f"{key}.toggles")
    if toggles < 0:
        _fail(path, f"{key}.toggles", f"{entry['toggles']!r} is negative")
    return probability, toggles


def _bins(value, path):
    if not isinstance(value, list):
        _fail(path, "bins", f"{value!r} is not a list")
    if not value:
        _fail(path, "bins", "no temperature bins")
    bins = []
    for number, pair in enumerate(value):
        key = f"bins[{number}]"
        if not isinstance(pair, list) or len(pair) != 2:
            _fail(path, key, f"{pair!r} is not a pair of temperature and share")
        temperature = _number(pair[0], path, f"{key}.temperature")
        share = _number(pair[1], path, f"{key}.share")
        if temperature <= ABSOLUTE_ZERO:
            _fail(path, f"{key}.temperature", f"{pair[0]!r} C is not above absolute zero")
        if not 0 < share <= 1:
            _fail(path, f"{key}.share", f"{pair[1]!r} is outside (0, 1]")
        bins.append((temperature, share))
    total = math.fsum(share for _, share in bins)
    if abs(total - 1) > SHARE_TOLERANCE:
        _fail(path, "bins", f"shares sum to {total:.12g}, not 1")
    return bins


def _description(name):
    return cells.load(cells.cell_file(name))


def _cell_pins(cell, value, path):
    key = f"pins.{cell}"
    if not isinstance(value, dict):
        _fail(path, key, f"{value!r} is not a table")
    try:
        description = _description(cell)
    except cells.CellError as error:
        _fail(path, key, str(error))
    pins = {}
    for name, entry in value.items():
        pin = description["pins"].get(name)
        if pin is None:
            _fail(path, f"{key}.{name}", f"{cell} has no pin {name}")
        if pin["direction"] != "input":
            _fail(path, f"{key}.{name}", f"{name} is an {pin['direction']}, not an input")
        pins[name] = _pin(entry, path, f"{key}.{name}")
    return description, pins


def load(path=DEFAULT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ProfileError(f"{path}: cannot be read as TOML ({error})") from None
    _table(data, path, "", _TOP_KEYS, ("pins",))

    # numbers
    years, supply, cycle_hours, gated = (_number(data[key], path, key) for key in _NUMBERS)
    for key, value in (("years", years), ("supply", supply), ("cycle_hours", cycle_hours)):
        if value <= 0:
            _fail(path, key, f"{data[key]!r} is not positive")
    if not 0 <= gated < 1:
        _fail(path, "gated", f"{data['gated']!r} is outside [0, 1)")
    bins = _bins(data["bins"], path)
    default_pin = _pin(data["default_pin"], path, "default_pin")
    clock = _pin(data["clock"], path, "clock")

    # listed pins
    listed = data.get("pins", {})
    if not isinstance(listed, dict):
        _fail(path, "pins", f"{listed!r} is not a table")
    descriptions = {}
    pins = {}
    for cell, value in listed.items():
        short = cell.removeprefix(PREFIX)
        if short in pins:
            _fail(path, f"pins.{cell}", f"{short} is listed twice")
        descriptions[short], pins[short] = _cell_pins(cell, value, path)

    profile = Profile(path, years, supply, cycle_hours, gated, bins, default_pin, clock, pins)

    # stored state
    for cell, description in descriptions.items():
        try:
            stationary(description, profile.probabilities(description))
        except ProfileError as error:
            _fail(path, f"pins.{cell}", str(error))
    return profile


def check_cells(profile, names):
    values = {}
    for name in names:
        try:
            description = _description(name)
            values[name] = stationary(description, profile.probabilities(description))
        except (cells.CellError, ProfileError) as error:
            raise ProfileError(f"{profile.path}: {error}") from None
    return values


# stored state

def _next_value(kind, group, values):
    if "clear" in group and cells.evaluate(group["clear"], values):
        return 0
    if "preset" in group and cells.evaluate(group["preset"], values):
        return 1
    if kind == "ff":
        return cells.evaluate(group["next_state"], values)
    if cells.evaluate(group["enable"], values):
        return cells.evaluate(group["data_in"], values)
    return values[group["state"][0]]


def _changes(kind, group, inputs, probabilities):
    state = list(group["state"])
    rise = fall = 0.0
    for values in cells.assignments(inputs):
        weight = math.prod(probabilities[name] if values[name] else 1 - probabilities[name]
                           for name in inputs)
        if weight == 0:
            continue
        for stored in (0, 1):
            values[state[0]] = stored
            if len(state) > 1:
                values[state[1]] = 1 - stored
            following = _next_value(kind, group, values)
            if stored == 0 and following == 1:
                rise += weight
            elif stored == 1 and following == 0:
                fall += weight
    return rise, fall


def stationary(description, probabilities):
    cell = description["cell"].removeprefix(PREFIX)
    if "ff" in description:
        kind, keys = "ff", ("next_state", "clear", "preset")
    elif "latch" in description:
        kind, keys = "latch", ("enable", "data_in", "clear", "preset")
    else:
        return None
    group = description[kind]
    state = list(group["state"])
    inputs = []
    for key in keys:
        if key in group:
            inputs += [name for name in cells.variables(group[key])
                       if name not in state and name not in inputs]
    for name in inputs:
        if name not in probabilities:
            raise ProfileError(f"{cell}: no probability for pin {name}")

    rise, fall = _changes(kind, group, inputs, probabilities)
    if rise + fall > 0:
        return rise / (rise + fall)

    # name only the fixed pins that would let the state be written if they toggled
    fixed = [name for name in inputs if probabilities[name] in (0, 1)]
    blamed = [name for name in fixed
              if sum(_changes(kind, group, inputs, probabilities | {name: 0.5})) > 0]
    named = ", ".join(f"{name} at probability {probabilities[name]:g}"
                      for name in blamed or fixed or inputs)
    raise ProfileError(f"{cell}: the stored state is never written ({named}), "
                       "so its probability is undetermined")
