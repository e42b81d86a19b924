import re
from dataclasses import dataclass
from pathlib import Path

SHIFT_SUFFIX = "_dvth"
_GATE_FIELD = re.compile(r"(\s*\S+\s+\S+\s+)(\S+)(.*)", re.DOTALL)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    instance: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict
    line: int

    @property
    def pmos(self):
        return "pfet" in self.model.lower()

    @property
    def width(self):
        return self.parameters["w"]

    @property
    def length(self):
        return self.parameters["l"]


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: list
    devices: list
    shifts: dict
    nets: set
    lines: list

    def pmos(self):
        return [device for device in self.devices if device.pmos]

    def device(self, instance):
        for device in self.devices:
            if device.instance == instance:
                return device
        raise NetlistError(f"{self.path}: no device {instance}")


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower()
    if suffix and suffix[0] not in scale:
        raise ValueError(text)
    return float(match.group(1)) * (scale[suffix[0]] if suffix else 1.0)


def _joined(text):
    """logical lines with their first and last physical line numbers, continuations joined"""
    joined = []
    card = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        # ngspice continues the last card over blank and comment lines, and so does the reader
        if line.startswith("+") and card is not None:
            first, _, body = joined[card]
            joined[card] = (first, number, body + " " + line[1:].strip())
            continue
        if line and not line.startswith("*"):
            card = len(joined)
        joined.append((number, number, line))
    return joined


def read(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None
    name, ports, devices, shifts, nets = None, None, [], {}, set()
    closed = False
    for number, _, line in _joined(text):
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        match = _SUBCKT.match(line)
        if match:
            if name is not None:
                raise NetlistError(f"{path}:{number}: a second .subckt; one cell a file")
            name, ports = match.group(1), match.group(2).split()
            nets.update(ports)
            continue
        if lower.startswith(".ends"):
            closed = True
            continue
        if name is None or closed:
            raise NetlistError(f"{path}:{number}: '{line}' lies outside the .subckt")
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x":
            positional = [f for f in fields[1:] if "=" not in f]
            if len(positional) != 5:
                raise NetlistError(f"{path}:{number}: {fields[0]} is not a four-terminal device")
            parameters = {}
            for item in (f for f in fields[1:] if "=" in f):
                key, _, value = item.partition("=")
                try:
                    parameters[key.lower()] = _number(value)
                except ValueError:
                    raise NetlistError(f"{path}:{number}: {fields[0]} {key}={value} "
                                       "is not a number") from None
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"{path}:{number}: {fields[0]} has no {key}")
            devices.append(Device(fields[0], *positional, parameters, number))
            nets.update(positional[:4])
        elif kind == "c" or kind == "r":
            if len(fields) != 4:
                raise NetlistError(f"{path}:{number}: {fields[0]} is not a two-terminal element")
            nets.update(fields[1:3])
        elif kind == "v":
            if len(fields) != 4 or not fields[0].lower().endswith(SHIFT_SUFFIX):
                raise NetlistError(f"{path}:{number}: {fields[0]} is not a threshold shift source")
            try:
                shifts[fields[0][2:-len(SHIFT_SUFFIX)]] = (fields[1], fields[2], _number(fields[3]))
            except ValueError:
                raise NetlistError(f"{path}:{number}: {fields[0]} value {fields[3]} "
                                   "is not a number") from None
            nets.update(fields[1:3])
        else:
            raise NetlistError(f"{path}:{number}: unexpected line '{line}'")
    if name is None:
        raise NetlistError(f"{path}: no .subckt")
    if not closed:
        raise NetlistError(f"{path}: .subckt {name} is never closed by .ends")
    if cell is not None and name != cell:
        raise NetlistError(f"{path}: holds .subckt {name}, not {cell}")
    if not any(device.pmos for device in devices):
        raise NetlistError(f"{path}: {name} has no PMOS device")
    return Netlist(path, name, ports, devices, shifts, nets, text.splitlines(keepends=True))


def shifted_gate(device):
    return f"{device.gate}__{device.instance.lower()}"


def source_name(device):
    return f"V_{device.instance}{SHIFT_SUFFIX}"


def age(netlist, shifts):
    """netlist text with each PMOS gate behind a DC source of its shift in volts; shifts maps
    every PMOS instance to its shift"""
    if netlist.shifts:
        raise NetlistError(f"{netlist.path}: already carries threshold shift sources")
    pmos = {device.instance: device for device in netlist.pmos()}
    missing = sorted(set(pmos) - set(shifts))
    if missing:
        raise NetlistError(f"{netlist.path}: no shift for PMOS {', '.join(missing)}")
    unknown = sorted(set(shifts) - set(pmos))
    if unknown:
        raise NetlistError(f"{netlist.path}: shift for {', '.join(unknown)}, "
                           "which is not a PMOS of the cell")
    # the source goes after the device's last physical line, so a '+' line stays with it
    last = {first: end for first, end, _ in _joined("".join(netlist.lines))}
    by_line = {device.line: device for device in pmos.values()}
    by_end = {last[device.line]: device for device in pmos.values()}
    out = []
    for number, raw in enumerate(netlist.lines, start=1):
        device = by_line.get(number)
        if device is None:
            out.append(raw)
        else:
            gate = shifted_gate(device)
            if gate in netlist.nets:
                raise NetlistError(f"{netlist.path}: net {gate} exists already")
            match = _GATE_FIELD.match(raw)
            if not match or match.group(2) != device.gate:
                raise NetlistError(f"{netlist.path}:{number}: gate of {device.instance} "
                                   "is not its third field")
            out.append(match.group(1) + gate + match.group(3))
        device = by_end.get(number)
        if device is None:
            continue
        gate = shifted_gate(device)
        if not raw.endswith("\n"):
            out.append("\n")
        out.append(f"{source_name(device)} {gate} {device.gate} "
                   f"{shifts[device.instance]:.6g}\n")
    return "".join(out)
