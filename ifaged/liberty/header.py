import math
import os
import pathlib
import re
from dataclasses import dataclass

from liberty.parser import parse_liberty

from ifaged.cells import CONSTRAINT_TYPES


class KitError(Exception):
    pass


THRESHOLDS = tuple(f"{kind}_pct_{edge}"
                   for kind in ("input_threshold", "output_threshold",
                                "slew_lower_threshold", "slew_upper_threshold")
                   for edge in ("rise", "fall"))
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") + CONSTRAINT_TABLES

UNIT_SUFFIXES = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
                 "leakage_power_unit": "W", "pulling_resistance_unit": "ohm"}
_UNIT = re.compile(r"(1|10|100)([kmunpfa]?)(s|V|A|W|ohm)")
_CELL_START = re.compile(r"^[ \t]*cell\s*\(", re.MULTILINE)
_BRACE_TOKENS = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.DOTALL)


@dataclass
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass
class DriverWaveform:
    template: str
    name: str
    index_1: list
    index_2: list
    values: list


@dataclass
class Header:
    path: pathlib.Path
    library: str
    technology: str
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    voltage_map: dict
    operating_conditions: OperatingConditions
    default_operating_conditions: str
    driver_model: str
    defaults: dict
    driver_waveforms: list
    templates: dict

    @property
    def driver_waveform_names(self):
        return [waveform.name for waveform in self.driver_waveforms]


def pdk_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    return pathlib.Path(root) / os.environ.get("PDK", "sky130A")


def kit_lib_path(kit_lib):
    path = pdk_dir() / "libs.ref/sky130_fd_sc_hd/lib" / f"{kit_lib}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty file not found: {path}")
    return path


def _read_text(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read kit Liberty file {path}: {error}") from None

    # a plain count is cheap on a 10 MB file and catches truncation outside the parsed slices
    opened, closed = text.count("{"), text.count("}")
    if opened != closed:
        raise KitError(f"unbalanced braces in {path}: {opened} opening, {closed} closing")
    return text


def _closing_brace(text, start, path, what):
    # position just past the brace closing the one at text[start]; strings and comments are skipped
    depth = 0
    for match in _BRACE_TOKENS.finditer(text, start):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise KitError(f"unbalanced braces in {what} of {path}")


def _header_text(text, path):
    first_cell = _CELL_START.search(text)
    header = text[:first_cell.start()] if first_cell else text[:text.rfind("}")]
    depth = 0
    for match in _BRACE_TOKENS.finditer(header):
        depth += {"{": 1, "}": -1}.get(match.group(), 0)
        if depth < 0:
            break
    if depth != 1:
        raise KitError(f"unbalanced braces in the library header of {path}")
    return header


def _cell_text(text, path, cell):
    start = re.search(r'^[ \t]*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.MULTILINE)
    if start is None:
        raise KitError(f'cell "{cell}" not found in {path}')
    end = _closing_brace(text, start.end() - 1, path, f'cell "{cell}"')

    # a brace lost inside the cell makes the scan stop at the library's own closing brace
    if not text[end:].strip():
        raise KitError(f'unbalanced braces in cell "{cell}" of {path}: the library is not closed after it')
    return text[start.start():end]


_SIMPLE_ATTRIBUTE = re.compile(r"^[ \t]*[A-Za-z_]\w*[ \t]*:[^;{}]*$", re.MULTILINE)


def _check_semicolons(text, path):
    # liberty-parser takes a simple attribute with no semicolon, so a dropped one is caught here
    missing = _SIMPLE_ATTRIBUTE.search(text)
    if missing:
        raise KitError(f"simple attribute without a semicolon in {path}: {missing.group().strip()}")


def _parse(text, path):
    _check_semicolons(text, path)
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"cannot parse {path}: {error}") from None


def _plain(value):
    # EscapedString and friends carry the text in .value
    return getattr(value, "value", value)


def _numbers(attribute):
    if attribute is None:
        return None
    text = ",".join(str(_plain(part)) for part in attribute)
    return [float(field) for field in text.replace("\\", "").split(",") if field.strip()]


def _required(group, name, path, where="library"):
    value = group.get_attribute(name)
    if value is None:
        raise KitError(f"{where} attribute {name} missing in {path}")
    return _plain(value)


def _float(group, name, path, where="library"):
    value = _required(group, name, path, where)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{where} attribute {name} is not a number in {path}: {value!r}") from None


def _unit(library, name, path):
    value = str(_required(library, name, path))
    match = _UNIT.fullmatch(value)
    if match is None or match.group(3) != UNIT_SUFFIXES[name]:
        raise KitError(f"library attribute {name} has no valid unit in {path}: {value!r}")
    return value


def read_header(path):
    path = pathlib.Path(path)
    library = _parse(_header_text(_read_text(path), path) + "}\n", path)
    if not library.args:
        raise KitError(f"library name missing in {path}")

    technology = library.get_attribute("technology")
    if not technology:
        raise KitError(f"library attribute technology missing in {path}")
    load_unit = library.get_attribute("capacitive_load_unit")
    if not load_unit or len(load_unit) != 2:
        raise KitError(f"library attribute capacitive_load_unit missing in {path}")
    if not isinstance(load_unit[0], (int, float)) or str(_plain(load_unit[1])).lower() not in ("pf", "ff"):
        raise KitError(f"library attribute capacitive_load_unit has no valid unit in {path}: {load_unit}")

    # voltage map
    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        try:
            name, value = entry
            voltage_map[str(_plain(name))] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"garbled voltage_map {entry} in {path}") from None
    if not voltage_map:
        raise KitError(f"library attribute voltage_map missing in {path}")

    # operating conditions
    default_conditions = str(_required(library, "default_operating_conditions", path))
    groups = library.get_groups("operating_conditions", default_conditions)
    if not groups:
        raise KitError(f'operating_conditions ("{default_conditions}") missing in {path}')
    where = f'operating_conditions ("{default_conditions}")'
    conditions = OperatingConditions(
        default_conditions, *(_float(groups[0], name, path, where)
                              for name in ("process", "voltage", "temperature")),
        str(_required(groups[0], "tree_type", path, where)))

    # driver waveforms
    waveforms = []
    for group in library.get_groups("normalized_driver_waveform"):
        where = "normalized_driver_waveform"
        waveforms.append(DriverWaveform(
            str(_plain(group.args[0])) if group.args else None,
            str(_required(group, "driver_waveform_name", path, where)),
            _numbers(_required(group, "index_1", path, where)),
            _numbers(_required(group, "index_2", path, where)),
            [_numbers([row]) for row in _required(group, "values", path, where)]))
    if not waveforms:
        raise KitError(f"library group normalized_driver_waveform missing in {path}")

    # templates
    templates = {}
    for group in library.groups:
        if group.group_name not in ("lu_table_template", "power_lut_template"):
            continue
        variables, indices = [], []
        for axis in (1, 2, 3):
            variable = group.get_attribute(f"variable_{axis}")
            if variable is None:
                break
            variables.append(str(_plain(variable)))
            indices.append(_numbers(_required(group, f"index_{axis}", path, f"template {group.args}")))
        templates[str(_plain(group.args[0]))] = {
            "kind": group.group_name, "variables": variables, "indices": indices}
    if not any(entry["kind"] == "lu_table_template" for entry in templates.values()):
        raise KitError(f"library group lu_table_template missing in {path}")

    defaults = {attribute.name: float(attribute.value) for attribute in library.attributes
                if attribute.name.startswith("default_") and isinstance(attribute.value, (int, float))}

    return Header(
        path=path,
        library=str(_plain(library.args[0])),
        technology=str(_plain(technology[0] if isinstance(technology, list) else technology)),
        delay_model=str(_required(library, "delay_model", path)),
        **{name: _unit(library, name, path) for name in UNIT_SUFFIXES},
        capacitive_load_unit=(float(load_unit[0]), str(_plain(load_unit[1]))),
        **{name: _float(library, name, path) for name in THRESHOLDS},
        slew_derate_from_library=_float(library, "slew_derate_from_library", path),
        nom_process=_float(library, "nom_process", path),
        nom_temperature=_float(library, "nom_temperature", path),
        nom_voltage=_float(library, "nom_voltage", path),
        voltage_map=voltage_map,
        operating_conditions=conditions,
        default_operating_conditions=default_conditions,
        driver_model=str(_required(library, "driver_model", path)),
        defaults=defaults,
        driver_waveforms=waveforms,
        templates=templates)


def _table_indices(group):
    # template and index values only, so no kit table value leaves this module
    entry = {"template": str(_plain(group.args[0])) if group.args else None,
             "index_1": _numbers(group.get_attribute("index_1"))}
    index_2 = group.get_attribute("index_2")
    if index_2 is not None:
        entry["index_2"] = _numbers(index_2)
    return entry


def _cell_group(path, cell):
    path = pathlib.Path(path)
    text = _read_text(path)
    library = _parse(_header_text(text, path) + _cell_text(text, path, cell) + "\n}\n", path)
    cell_group = library.get_groups("cell")[0]
    if cell_group.get_groups("cell"):
        raise KitError(f'unbalanced braces in cell "{cell}" of {path}: it holds another cell')
    return cell_group


def _text_attribute(group, name):
    value = group.get_attribute(name)
    return None if value is None else str(_plain(value))


def read_cell_indices(path, cell):
    records = []
    for pin in _cell_group(path, cell).get_groups("pin"):
        name = str(_plain(pin.args[0]))
        direction = pin.get_attribute("direction")
        if direction is None:
            raise KitError(f'pin {name} of cell "{cell}" has no direction in {path}')
        power = []
        for group in pin.get_groups("internal_power"):
            related = _text_attribute(group, "related_pin")
            for table in group.groups:
                power.append({"related_pin": related,
                              "table": table.group_name,
                              "template": str(_plain(table.args[0])) if table.args else None,
                              "index_1": _numbers(table.get_attribute("index_1"))})
        base = {"pin": name, "direction": str(_plain(direction)), "internal_power": power}

        timings = pin.get_groups("timing")
        if not timings:
            records.append({**base, "related_pin": None, "timing_type": None, "timing_sense": None,
                            "when": None, "related_output_pin": None, "tables": {}})
        for timing in timings:
            fields = {key: _text_attribute(timing, key)
                      for key in ("related_pin", "timing_type", "timing_sense", "when", "related_output_pin")}
            tables = {table.group_name: _table_indices(table) for table in timing.groups
                      if table.group_name in TIMING_TABLES}
            records.append({**base, **fields, "tables": tables})
    return records


def read_violation_delay_degrade_pct(path, cell):
    found = {}
    for pin in _cell_group(path, cell).get_groups("pin"):
        name = str(_plain(pin.args[0]))
        for timing in pin.get_groups("timing"):
            timing_type = _text_attribute(timing, "timing_type")
            if timing_type not in CONSTRAINT_TYPES and not any(
                    table.group_name in CONSTRAINT_TABLES for table in timing.groups):
                continue
            label = f'{_text_attribute(timing, "related_pin")} to {name} ({timing_type})'
            where = f'timing group {label} of cell "{cell}" in {path}'
            value = timing.get_attribute("violation_delay_degrade_pct")
            if value is None:
                raise KitError(f"violation_delay_degrade_pct missing in the {where}")
            try:
                value = float(_plain(value))
            except (TypeError, ValueError):
                raise KitError(f"violation_delay_degrade_pct {_plain(value)} is not a number "
                               f"in the {where}") from None
            if not (math.isfinite(value) and value > 0):
                raise KitError(f"violation_delay_degrade_pct {value:g} is not positive in the {where}")
            found.setdefault(value, label)
    if not found:
        raise KitError(f'cell "{cell}" has no constraint timing group in {path}')
    if len(found) > 1:
        values = ", ".join(f"{value:g} ({label})" for value, label in found.items())
        raise KitError(f'violation_delay_degrade_pct differs between the constraint timing groups of '
                       f'cell "{cell}" in {path}: {values}')
    return next(iter(found))
