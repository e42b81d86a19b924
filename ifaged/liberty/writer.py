import functools
import math
import pathlib
import re

import numpy as np

from ifaged.cells import CONSTRAINT_TYPES

from .header import THRESHOLDS, KitError, pdk_dir

DELAY_TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
CONSTRAINT_TABLES = ("fall_constraint", "rise_constraint")
TRANSITION_TABLES = ("fall_transition", "rise_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
STATE_GROUPS = {
    "ff": ("clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state", "preset"),
    "latch": ("clear", "clear_preset_var1", "clear_preset_var2", "data_in", "enable", "preset"),
}


def _lef_path():
    return pdk_dir() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


@functools.lru_cache(maxsize=2)
def _lef_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitError(f"cannot read kit LEF {path}: {error}") from None


def cell_area(cell):
    path = _lef_path()
    name = re.escape(cell)
    macro = re.search(rf"^MACRO\s+{name}\s*$(.*?)^END\s+{name}\s*$", _lef_text(path), re.MULTILINE | re.DOTALL)
    if macro is None:
        raise KitError(f"MACRO {cell} not found in {path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if size is None:
        raise KitError(f"MACRO {cell} has no SIZE in {path}")
    return float(size.group(1)) * float(size.group(2))


def _number(value):
    return f"{value:.10g}"


def _numbers(values):
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ValueError(f"{where}: {key} missing")
    return mapping[key]


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _arc_key(arc):
    return (arc.get("pin"), arc.get("related_pin"), arc.get("timing_type"), arc.get("when"))


def _arc_label(cell, arc):
    when = f" when {arc['when']}" if arc.get("when") else ""
    return f"cell {cell} arc {arc.get('related_pin')} -> {arc.get('pin')} ({arc.get('timing_type')}{when})"


def _check_arc(label, arc):
    index_1, index_2 = arc.get("index_1"), arc.get("index_2")
    for axis, index in (("index_1", index_1), ("index_2", index_2)):
        if index is None and axis == "index_2":
            continue
        if (not isinstance(index, list) or len(index) < 2 or not all(_finite(point) for point in index)
                or any(high <= low for low, high in zip(index, index[1:]))):
            raise ValueError(f"{label}: {axis} must be at least two finite, strictly increasing numbers")

    constraint = arc.get("timing_type") in CONSTRAINT_TYPES
    if arc.get("timing_type") == "min_pulse_width" and index_2 is not None:
        raise ValueError(f"{label}: a min_pulse_width table has one index, so index_2 must be absent")

    tables = arc.get("tables")
    if not tables:
        raise ValueError(f"{label}: no tables")
    for name, values in tables.items():
        where = f"{label} table {name}"
        if name not in DELAY_TABLES + CONSTRAINT_TABLES:
            raise ValueError(f"{where}: unknown table")
        if (name in CONSTRAINT_TABLES) != constraint:
            raise ValueError(f"{where}: not a table of a {arc.get('timing_type')} arc")
        rows = [values] if index_2 is None else values
        if not isinstance(values, list) or len(values) != len(index_1):
            count = len(values) if isinstance(values, list) else "no"
            raise ValueError(f"{where}: {count} {'values' if index_2 is None else 'rows'} "
                             f"for {len(index_1)} points of index_1")
        for row in rows:
            if index_2 is not None and (not isinstance(row, list) or len(row) != len(index_2)):
                raise ValueError(f"{where}: a row does not have the {len(index_2)} points of index_2")
            for value in row:
                if not _finite(value):
                    raise ValueError(f"{where}: value {value!r} is missing or not a finite number")
                if name in TRANSITION_TABLES and value <= 0:
                    raise ValueError(f"{where}: transition {value} is not positive")


def _template_name(header, table, sizes):
    variables = (CONSTRAINT_VARIABLES if table in CONSTRAINT_TABLES else DELAY_VARIABLES)[:len(sizes)]
    candidates = [(name, [len(index) for index in entry["indices"]])
                  for name, entry in header.templates.items()
                  if entry["kind"] == "lu_table_template" and tuple(entry["variables"]) == variables]
    if not candidates:
        raise KitError(f"no lu_table_template over {', '.join(variables)} in {header.path}")
    for name, kit_sizes in candidates:
        if kit_sizes == list(sizes):
            return name, variables

    # derive the name from a kit template by swapping its sizes (del_1_7_7 -> del_1_9_8,
    # constraint_3_0_1 -> constraint_4_0_1); sizes are matched as whole fields, so 3 never matches 30
    name, kit_sizes = candidates[0]
    fields, old = name.split("_"), [str(size) for size in kit_sizes]
    for start in range(1, len(fields) - len(old) + 1):
        if fields[start:start + len(old)] == old:
            derived = "_".join(fields[:start] + [str(size) for size in sizes] + fields[start + len(old):])
            break
    else:
        derived = None
    if derived is None or derived in header.templates:
        raise KitError(f"cannot derive a template name for {table} {sizes} from {name} in {header.path}")
    return derived, variables


def _write_template(put, name, variables, sizes):
    put(1, f'lu_table_template ("{name}") {{')
    for axis, variable in enumerate(variables, 1):
        put(2, f'variable_{axis} : "{variable}";')
    for axis, size in enumerate(sizes, 1):
        put(2, f'index_{axis} ({_numbers(range(1, size + 1))});')
    put(1, "}")


def _check_cell(corner, header, description, tables):
    cell = _field(description, "cell", "cell description")
    where = f"tables of cell {cell}"
    if _field(tables, "cell", where) != cell:
        raise ValueError(f"{where}: tables are for cell {tables['cell']}")
    if _field(tables, "corner", where) != corner["name"]:
        raise ValueError(f"{where}: tables are for corner {tables['corner']}, not {corner['name']}")
    units = _field(tables, "units", where)
    load = f"{header.capacitive_load_unit[0]:g}{header.capacitive_load_unit[1]}"
    for key, expected in (("time", header.time_unit), ("capacitance", load)):
        if str(_field(units, key, where)).lower() != expected.lower():
            raise ValueError(f"{where}: {key} unit {units[key]} differs from the library unit {expected}")

    pins = _field(description, "pins", f"cell {cell}")
    arcs = {}
    for arc in _field(tables, "arcs", where):
        label = _arc_label(cell, arc)
        for key in ("pin", "related_pin"):
            if arc.get(key) not in pins:
                raise ValueError(f"{label}: unknown pin {arc.get(key)}")
        if _arc_key(arc) in arcs:
            raise ValueError(f"{label}: arc given twice")
        _check_arc(label, arc)
        arcs[_arc_key(arc)] = arc

    matched = []
    for arc in description.get("arc", []):
        label = _arc_label(cell, arc)
        for key in ("pin", "related_pin"):
            if _field(arc, key, label) not in pins:
                raise ValueError(f"{label}: unknown pin {arc.get(key)}")
        if "related_output_pin" in arc and arc["related_output_pin"] not in pins:
            raise ValueError(f"{label}: unknown pin {arc['related_output_pin']}")
        _field(arc, "timing_type", label)
        result = arcs.pop(_arc_key(arc), None)
        if result is None:
            raise ValueError(f"{label}: no tables for this arc")
        if result.get("timing_sense", arc.get("timing_sense")) != arc.get("timing_sense"):
            raise ValueError(f"{label}: timing_sense {result['timing_sense']} differs from the cell description")
        if result.get("related_output_pin") != arc.get("related_output_pin"):
            raise ValueError(f"{label}: related_output_pin {result.get('related_output_pin')} differs from "
                             f"{arc.get('related_output_pin')} of the cell description")
        matched.append((arc, result))
    if arcs:
        raise ValueError(f"{_arc_label(cell, next(iter(arcs.values())))}: not in the cell description")
    return cell, pins, matched


def ramp_values(header, waveform):
    """the straight ramp the characteriser drives, in the waveform's own index"""
    lower = header.slew_lower_threshold_pct_rise / 100.0
    upper = header.slew_upper_threshold_pct_rise / 100.0
    scale = header.slew_derate_from_library / (upper - lower)
    values = [[slew * scale * voltage for voltage in waveform.index_2] for slew in waveform.index_1]
    for row, kit_row in zip(values, waveform.values):
        for value, kit_value in zip(row, kit_row):
            if abs(value - kit_value) > 1e-6 * max(abs(kit_value), 1e-3):
                raise KitError(f"driver waveform {waveform.name} of {header.path} is not the straight "
                               f"ramp the characteriser drives ({kit_value} against {value:.10g})")
    return values


def _input_slews(pins, arcs):
    # a pin read by no delay arc takes its limit from the constraint indices that read its
    # transition: index_1 where it is the related pin, index_2 where it is constrained
    delay, constraint = {}, {}
    for arc, result in arcs:
        reads = [(arc["related_pin"], result["index_1"])]
        slews = delay
        if arc["timing_type"] in CONSTRAINT_TYPES:
            slews = constraint
            if result.get("index_2") is not None:
                reads.append((arc["pin"], result["index_2"]))
        for name, index in reads:
            if pins[name].get("direction") in ("input", "inout"):
                slews[name] = min(slews.get(name, math.inf), max(index))
    return {**constraint, **delay}


def _output_load_limit(cell, name, arcs, slew_limit):
    # worst transition over every arc and row, on the union of the load grids
    rows = []
    for arc, result in arcs:
        if arc["pin"] != name or arc["timing_type"] in CONSTRAINT_TYPES:
            continue
        label = _arc_label(cell, arc)
        needed = [f"{edge}_transition" for edge in ("fall", "rise") if f"cell_{edge}" in result["tables"]]
        for table in needed or TRANSITION_TABLES:
            if table not in result["tables"]:
                raise ValueError(f"{label}: table {table} missing")
        if result.get("index_2") is None:
            raise ValueError(f"{label}: no index_2, so the load limit of {name} cannot be found")
        for table in TRANSITION_TABLES:
            rows += [(result["index_2"], row) for row in result["tables"].get(table, [])]
    if not rows:
        return None
    first = max(index[0] for index, _ in rows)
    last = min(index[-1] for index, _ in rows)
    if first > last:
        raise ValueError(f"cell {cell} pin {name}: the arcs share no load range")
    loads = sorted({point for index, _ in rows for point in index if first <= point <= last})
    worst = [max(float(np.interp(load, index, row)) for index, row in rows) for load in loads]

    # every row is linear between these loads, so the chord never passes the true crossing
    if worst[0] > slew_limit:
        raise ValueError(f"cell {cell} pin {name}: transition {_number(worst[0])} at the first load "
                         f"{_number(loads[0])} is over the max_transition {_number(slew_limit)}")
    for number, value in enumerate(worst):
        if value == slew_limit:
            return loads[number]
        if value > slew_limit:
            low, high = loads[number - 1], loads[number]
            return low + (slew_limit - worst[number - 1]) / (value - worst[number - 1]) * (high - low)
    return loads[-1]


def _write_cell(put, header, templates, description, tables, pins, arcs, slew_limit):
    cell = description["cell"]
    put(1, f'cell ("{cell}") {{')
    put(2, f"area : {_number(cell_area(cell))};")
    put(2, f'cell_footprint : "{_field(description, "footprint", f"cell {cell}")}";')
    if len(header.driver_waveforms) != 1:
        raise KitError(f"{header.path}: expected one driver waveform, found {len(header.driver_waveforms)}")
    put(2, f'driver_waveform_fall : "{header.driver_waveforms[0].name}";')
    put(2, f'driver_waveform_rise : "{header.driver_waveforms[0].name}";')

    for group, attributes in STATE_GROUPS.items():
        if group not in description:
            continue
        state = description[group]
        names = ", ".join(f'"{name}"' for name in _field(state, "state", f"cell {cell} [{group}]"))
        put(2, f"{group} ({names}) {{")
        for attribute in attributes:
            if attribute in state:
                put(3, f'{attribute} : "{state[attribute]}";')
        put(2, "}")

    # power pins
    supplies = {}
    for name, pg_pin in sorted(_field(description, "pg_pins", f"cell {cell}").items()):
        pg_type = _field(pg_pin, "pg_type", f"cell {cell} pg_pin {name}")
        if name not in header.voltage_map:
            raise ValueError(f"cell {cell} pg_pin {name} is not in the voltage_map of {header.path}")
        supplies.setdefault(pg_type, []).append(name)
        put(2, f'pg_pin ("{name}") {{')
        put(3, f'pg_type : "{pg_type}";')
        if pg_type in ("pwell", "nwell"):
            put(3, 'physical_connection : "device_layer";')
        if "related_bias_pin" in pg_pin:
            put(3, f'related_bias_pin : "{pg_pin["related_bias_pin"]}";')
        put(3, f'voltage_name : "{name}";')
        put(2, "}")
    rails = []
    for pg_type in ("primary_power", "primary_ground"):
        if len(supplies.get(pg_type, [])) != 1:
            raise ValueError(f"cell {cell} needs exactly one {pg_type} pg_pin")
        rails.append(supplies[pg_type][0])

    # signal pins
    for name, pin in sorted(pins.items()):
        where = f"cell {cell} pin {name}"
        direction = _field(pin, "direction", where)
        put(2, f'pin ("{name}") {{')
        put(3, f'direction : "{direction}";')
        if pin.get("clock"):
            put(3, 'clock : "true";')
        if "function" in pin:
            put(3, f'function : "{pin["function"]}";')
        put(3, f'related_power_pin : "{rails[0]}";')
        put(3, f'related_ground_pin : "{rails[1]}";')
        if direction in ("input", "inout"):
            measured = _field(_field(tables, "pins", f"tables of cell {cell}"), name, f"tables of cell {cell} pins")
            rise, fall = (_field(measured, key, f"tables of {where}")
                          for key in ("rise_capacitance", "fall_capacitance"))
            if not (_finite(rise) and _finite(fall) and rise > 0 and fall > 0):
                raise ValueError(f"tables of {where}: capacitance {rise}, {fall} is not a positive number")
            put(3, f"capacitance : {_number((rise + fall) / 2)};")
            put(3, f"rise_capacitance : {_number(rise)};")
            put(3, f"fall_capacitance : {_number(fall)};")
            slews = _input_slews(pins, arcs)
            if name in slews:
                put(3, f"max_transition : {_number(slews[name])};")

        # an input is limited to its last index_1 point, and an output to the load at which its worst
        # transition reaches the smallest input limit of the library, so within these limits no table
        # of this cell or of a cell it drives is read beyond its last point
        if direction == "output":
            load_limit = _output_load_limit(cell, name, arcs, slew_limit)
            if load_limit is not None:
                put(3, f"max_capacitance : {_number(load_limit)};")
            put(3, f"max_transition : {_number(slew_limit)};")

        for arc, result in arcs:
            if arc["pin"] != name:
                continue
            put(3, "timing () {")
            put(4, f'related_pin : "{arc["related_pin"]}";')
            if arc.get("related_output_pin"):
                put(4, f'related_output_pin : "{arc["related_output_pin"]}";')
            if arc.get("timing_sense"):
                put(4, f'timing_sense : "{arc["timing_sense"]}";')
            put(4, f'timing_type : "{arc["timing_type"]}";')
            if arc.get("when"):
                put(4, f'when : "{arc["when"]}";')
            indices = [result["index_1"]] + ([result["index_2"]] if result.get("index_2") is not None else [])
            sizes = tuple(len(index) for index in indices)
            for table in DELAY_TABLES + CONSTRAINT_TABLES:
                if table not in result["tables"]:
                    continue
                template, variables = _template_name(header, table, sizes)
                templates[template] = (variables, sizes)
                values = result["tables"][table]
                rows = [values] if len(sizes) == 1 else values
                put(4, f'{table} ("{template}") {{')
                for axis, index in enumerate(indices, 1):
                    put(5, f"index_{axis} ({_numbers(index)});")
                put(5, "values (" + ", \\\n".join(
                    ("" if number == 0 else "    " * 6) + _numbers(row)
                    for number, row in enumerate(rows)) + ");")
                put(4, "}")
            put(3, "}")
        put(2, "}")
    put(1, "}")


def _emitter(lines):
    def put(depth, text):
        lines.append("    " * depth + text)
    return put


def write_library(path, corner, header, cells, command="make models"):
    for key in ("name", "library", "voltage", "temperature", "kit_lib"):
        _field(corner, key, "corner")
    for key in ("voltage", "temperature"):
        if not _finite(corner[key]):
            raise ValueError(f"corner {corner['name']}: {key} {corner[key]!r} is not a number")
    if header.library != corner["kit_lib"]:
        raise ValueError(f"header is from {header.library}, corner {corner['name']} needs {corner['kit_lib']}")

    checked = []
    names = set()
    for description, tables in cells:
        cell, pins, arcs = _check_cell(corner, header, description, tables)
        if cell in names:
            raise ValueError(f"cell {cell} given twice")
        names.add(cell)
        checked.append((description, tables, pins, arcs))

    # library slew limit
    if "default_max_transition" not in header.defaults:
        raise KitError(f"default_max_transition missing in {header.path}")
    slew_limit = min([header.defaults["default_max_transition"]]
                     + [slew for *_, pins, arcs in checked for slew in _input_slews(pins, arcs).values()])

    # cells first, so the templates they use are known
    templates = {}
    cell_lines = []
    for description, tables, pins, arcs in checked:
        _write_cell(_emitter(cell_lines), header, templates, description, tables, pins, arcs, slew_limit)

    # library header
    lines = [f"/* generated by {command}; do not edit */"]
    put = _emitter(lines)
    put(0, f'library ("{corner["library"]}") {{')
    put(1, "define (driver_model, library, string);")
    put(1, f'technology ("{header.technology}");')
    put(1, f'delay_model : "{header.delay_model}";')
    for unit in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        put(1, f'{unit} : "{getattr(header, unit)}";')
    put(1, f'capacitive_load_unit ({_number(header.capacitive_load_unit[0])}, "{header.capacitive_load_unit[1]}");')
    for name, value in header.defaults.items():
        # no power is written, so the leakage defaults stay out
        if "leakage" not in name:
            put(1, f"{name} : {_number(value)};")
    for name in THRESHOLDS:
        put(1, f"{name} : {_number(getattr(header, name))};")
    put(1, f"slew_derate_from_library : {_number(header.slew_derate_from_library)};")
    put(1, "nom_process : 1;")
    put(1, f"nom_temperature : {_number(corner['temperature'])};")
    put(1, f"nom_voltage : {_number(corner['voltage'])};")

    # operating point
    put(1, f'operating_conditions ("{corner["name"]}") {{')
    put(2, "process : 1;")
    put(2, f"temperature : {_number(corner['temperature'])};")
    put(2, f"voltage : {_number(corner['voltage'])};")
    put(2, 'tree_type : "balanced_tree";')
    put(1, "}")
    put(1, f'default_operating_conditions : "{corner["name"]}";')
    for name, value in header.voltage_map.items():
        put(1, f'voltage_map ("{name}", {_number(0 if value == 0 else corner["voltage"])});')

    # templates and driver waveform
    for waveform in header.driver_waveforms:
        kit = header.templates.get(waveform.template)
        if kit is None:
            raise KitError(f"driver waveform template {waveform.template} missing in {header.path}")
        templates[waveform.template] = (kit["variables"], [len(index) for index in kit["indices"]])
    for name, (variables, sizes) in sorted(templates.items()):
        _write_template(put, name, variables, sizes)
    for waveform in header.driver_waveforms:
        put(1, f'normalized_driver_waveform ("{waveform.template}") {{')
        put(2, f'driver_waveform_name : "{waveform.name}";')
        put(2, f"index_1 ({_numbers(waveform.index_1)});")
        put(2, f"index_2 ({_numbers(waveform.index_2)});")
        put(2, "values (" + ", \\\n".join(
            ("" if number == 0 else "    " * 3) + _numbers(row)
            for number, row in enumerate(ramp_values(header, waveform))) + ");")
        put(1, "}")
    put(1, f'driver_model : "{header.driver_model}";')

    text = "\n".join(lines + cell_lines + ["}", ""])
    pathlib.Path(path).write_text(text)
