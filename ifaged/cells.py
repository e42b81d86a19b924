import itertools
import re
import tomllib
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

_TOP_KEYS = {"cell", "footprint", "ff", "latch", "pins", "arc", "pg_pins"}
_FF_KEYS = {"state", "clocked_on", "next_state", "clear", "preset"}
_LATCH_KEYS = {"state", "enable", "data_in", "clear", "preset"}
_PIN_KEYS = {"direction", "clock", "function"}
_ARC_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "when", "related_output_pin"}
_PG_KEYS = {"pg_type", "related_bias_pin"}
_PG_TYPES = {"primary_power", "primary_ground", "nwell", "pwell"}
DELAY_TYPES = frozenset({"rising_edge", "falling_edge", "clear", "preset", "combinational"})
CONSTRAINT_TYPES = frozenset({"setup_rising", "setup_falling", "hold_rising", "hold_falling",
                              "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                              "min_pulse_width"})
_SENSES = {"positive_unate", "negative_unate", "non_unate"}


class CellError(ValueError):
    pass


def cell_file(name):
    short = name.removeprefix("sky130_fd_sc_hd__")
    path = CELLS / f"{short}.toml"
    if not path.is_file():
        raise CellError(f"no cell description for '{name}' ({path})")
    return path


def load(name_or_path):
    path = Path(name_or_path)
    if not path.suffix == ".toml":
        path = cell_file(str(name_or_path))
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None
    check(data, path)
    return data


def _unknown(keys, allowed, where, path):
    extra = set(keys) - allowed
    if extra:
        raise CellError(f"{path}: unknown key {sorted(extra)[0]} in {where}")


def check(data, path):
    _unknown(data, _TOP_KEYS, "cell", path)
    for key in ("cell", "pins", "pg_pins"):
        if key not in data:
            raise CellError(f"{path}: missing key {key}")
    pins = data["pins"]
    for name, pin in pins.items():
        _unknown(pin, _PIN_KEYS, f"pins.{name}", path)
        if pin.get("direction") not in ("input", "output"):
            raise CellError(f"{path}: pins.{name}.direction must be input or output")
        if pin["direction"] == "output" and "function" not in pin:
            raise CellError(f"{path}: pins.{name} is an output with no function")
    for name, pg in data["pg_pins"].items():
        _unknown(pg, _PG_KEYS, f"pg_pins.{name}", path)
        if pg.get("pg_type") not in _PG_TYPES:
            raise CellError(f"{path}: pg_pins.{name}.pg_type is not one of {sorted(_PG_TYPES)}")
    state = []
    if "ff" in data and "latch" in data:
        raise CellError(f"{path}: a cell has an ff or a latch group, not both")
    for group, keys, needed in (("ff", _FF_KEYS, ("state", "clocked_on", "next_state")),
                                ("latch", _LATCH_KEYS, ("state", "enable", "data_in"))):
        if group not in data:
            continue
        stored = data[group]
        _unknown(stored, keys, group, path)
        for key in needed:
            if key not in stored:
                raise CellError(f"{path}: {group} needs {key}")
        state = list(stored["state"])
        for key in sorted(keys - {"state"}):
            if key in stored:
                _names_known(stored[key], pins, state, f"{group}.{key}", path)
    for name, pin in pins.items():
        if "function" in pin:
            _names_known(pin["function"], pins, state, f"pins.{name}.function", path)
    for number, arc in enumerate(data.get("arc", [])):
        _check_arc(arc, f"arc {number + 1}", pins, path)


def _direction(pins, name):
    return pins[name].get("direction") if name in pins else None


def _check_arc(arc, where, pins, path):
    _unknown(arc, _ARC_KEYS, where, path)
    for key in ("pin", "related_pin", "timing_type"):
        if key not in arc:
            raise CellError(f"{path}: {where} needs {key}")
    timing_type = arc["timing_type"]
    if timing_type not in DELAY_TYPES | CONSTRAINT_TYPES:
        raise CellError(f"{path}: {where} timing_type {timing_type} is not supported")
    if _direction(pins, arc["related_pin"]) != "input":
        raise CellError(f"{path}: {where} related_pin {arc['related_pin']} is not an input")

    # delay arc
    if timing_type in DELAY_TYPES:
        if "timing_sense" not in arc:
            raise CellError(f"{path}: {where} needs timing_sense")
        if _direction(pins, arc["pin"]) != "output":
            raise CellError(f"{path}: {where} pin {arc['pin']} is not an output")
        if arc["timing_sense"] not in _SENSES:
            raise CellError(f"{path}: {where} timing_sense {arc['timing_sense']} is not known")
        if "related_output_pin" in arc:
            raise CellError(f"{path}: {where} related_output_pin is only for constraint arcs, "
                            f"not {timing_type}")
        return

    # constraint arc
    if "timing_sense" in arc:
        raise CellError(f"{path}: {where} timing_sense is not allowed on a {timing_type} arc")
    if _direction(pins, arc["pin"]) != "input":
        raise CellError(f"{path}: {where} pin {arc['pin']} is not an input")
    if timing_type == "min_pulse_width" and arc["related_pin"] != arc["pin"]:
        raise CellError(f"{path}: {where} related_pin {arc['related_pin']} of a min_pulse_width arc "
                        f"must be its pin {arc['pin']}")
    if "related_output_pin" in arc and _direction(pins, arc["related_output_pin"]) != "output":
        raise CellError(f"{path}: {where} related_output_pin {arc['related_output_pin']} is not an output")


def _names_known(expression, pins, state, where, path):
    try:
        names = variables(expression)
    except ValueError as error:
        raise CellError(f"{path}: {where}: {error}") from None
    for name in names:
        if name not in pins and name not in state:
            raise CellError(f"{path}: {where} names unknown pin {name}")


# liberty boolean expressions
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    out = []
    for match in _TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*|+^()":
                raise ValueError(f"unexpected '{symbol}' in '{text}'")
            out.append(("op", symbol))
    return out


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ValueError("empty expression")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            raise ValueError(f"trailing text in '{self.text}'")
        return tree

    def disjunction(self):
        tree = self.exclusive()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.conjunction()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.unary()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                pass
            else:
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        kind, value = self.take()
        if (kind, value) == ("op", "!"):
            tree = ("not", self.unary())
        elif (kind, value) == ("op", "("):
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                raise ValueError(f"unbalanced parentheses in '{self.text}'")
        elif kind == "name":
            tree = ("var", value)
        elif kind == "const":
            tree = ("const", value)
        else:
            raise ValueError(f"unexpected end or operator in '{self.text}'")
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree


def parse(expression):
    return _Parser(expression).parse()


def _names(tree, found):
    if tree[0] == "var":
        if tree[1] not in found:
            found.append(tree[1])
    elif tree[0] != "const":
        for child in tree[1:]:
            _names(child, found)
    return found


def variables(expression):
    return _names(parse(expression), [])


def evaluate(expression, values):
    def walk(tree):
        kind = tree[0]
        if kind == "var":
            if tree[1] not in values:
                raise ValueError(f"no value for {tree[1]}")
            return bool(values[tree[1]])
        if kind == "const":
            return bool(tree[1])
        if kind == "not":
            return not walk(tree[1])
        left, right = walk(tree[1]), walk(tree[2])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]
    return int(walk(parse(expression)))


def assignments(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))
