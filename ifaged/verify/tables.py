import json
import math
import sys
from pathlib import Path

from ifaged.cells import CONSTRAINT_TYPES

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class TableError(ValueError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _index(label, arc, axis):
    index = arc.get(axis)
    if (not isinstance(index, list) or len(index) < 2 or not all(_number(point) for point in index)
            or any(high <= low for low, high in zip(index, index[1:]))):
        raise TableError(f"{label}: {axis} is missing, garbled or not increasing")
    return index


def check_constraint(label, arc):
    """a constraint table is 1-D or 2-D and may be negative, so only its shape is checked"""
    index_1 = _index(label, arc, "index_1")
    index_2 = None if arc.get("index_2") is None else _index(label, arc, "index_2")
    if arc["timing_type"] == "min_pulse_width" and index_2 is not None:
        raise TableError(f"{label}: a min_pulse_width table has no index_2")
    tables = arc.get("tables")
    if not isinstance(tables, dict) or not any(name in tables for name in CONSTRAINT_TABLES):
        raise TableError(f"{label}: no rise_constraint or fall_constraint table")
    for name, values in tables.items():
        if name not in CONSTRAINT_TABLES:
            raise TableError(f"{label} {name}: not a table of a constraint arc")
        rows = [values] if index_2 is None else values
        if (not isinstance(values, list) or len(values) != len(index_1)
                or (index_2 is not None and any(not isinstance(row, list) or len(row) != len(index_2)
                                                for row in rows))):
            raise TableError(f"{label} {name}: size does not match its index")
        for row in rows:
            for value in row:
                if not _number(value):
                    raise TableError(f"{label} {name}: value {value!r} is not a number")


def check_arc(cell, arc):
    """delay and transition must grow with load, and transitions stay positive"""
    faults = []
    label = f"{cell} {arc.get('related_pin')} to {arc.get('pin')} ({arc.get('timing_type')})"
    if arc.get("timing_type") in CONSTRAINT_TYPES:
        check_constraint(label, arc)
        return faults
    if not isinstance(arc.get("tables"), dict):
        raise TableError(f"{label}: no tables")
    for name, values in arc["tables"].items():
        if name not in DELAY_TABLES:
            continue
        if len(values) != len(arc["index_1"]) or any(len(row) != len(arc["index_2"]) for row in values):
            raise TableError(f"{label} {name}: size does not match its index")
        for i, row in enumerate(values):
            for j in range(len(row)):
                if name.endswith("transition") and not row[j] > 0:
                    faults.append(f"{label} {name}[{i}][{j}] = {row[j]:.6g} is not positive")
                if j and not row[j] > row[j - 1]:
                    faults.append(f"{label} {name}[{i}][{j}] = {row[j]:.6g} does not grow "
                                  f"with load from {row[j - 1]:.6g}")
    return faults


def check_folder(folder):
    files = sorted(Path(folder).glob("*.json"))
    if not files:
        raise TableError(f"{folder}: no characterisation results")
    faults = []
    for path in files:
        try:
            data = json.loads(path.read_text())
            arcs = data["arcs"]
            cell = data["cell"]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise TableError(f"{path}: {error}") from None
        for arc in arcs:
            try:
                faults += check_arc(cell, arc)
            except TableError as error:
                raise TableError(f"{path}: {error}") from None
    return faults


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m ifaged.verify.tables TABLES_FOLDER", file=sys.stderr)
        return 2
    try:
        faults = check_folder(argv[0])
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"tables: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"tables: every delay and transition of {argv[0]} grows with load, "
          f"and every constraint table fits its index")
    return 0


if __name__ == "__main__":
    sys.exit(main())
