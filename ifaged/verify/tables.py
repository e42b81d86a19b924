import argparse
import json
import math
import sys
from pathlib import Path

from ifaged import corners
from ifaged.cells import CONSTRAINT_TYPES
from ifaged.char import job as jobs
from ifaged.liberty import header as kit

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
# a pulse within 1 fs of its own full ramp sits at its floor, in ns
FLOOR_MATCH = 1e-6


class TableError(ValueError):
    pass


class Ramp:
    """the driver's full ramp at an index slew, by the characteriser's own rule"""

    def __init__(self, thresholds, derate):
        self.thresholds = thresholds
        self.derate = derate

    full_ramp = jobs.Job.full_ramp


def kit_ramp(corner):
    """the full ramp of the corner's kit header; a header that cannot be read fails"""
    try:
        header = kit.read_header(kit.kit_lib_path(corner["kit_lib"]))
        return Ramp(jobs.thresholds(header), float(header.slew_derate_from_library))
    except (kit.KitError, jobs.JobError) as error:
        raise TableError(f"{corner['name']}: no kit header for the pulse floor ({error})") \
            from None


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


def pulse_faults(label, arc, ramp):
    """entries of a pulse-width line below the pulse's own full ramp"""
    faults = []
    for name in sorted(arc["tables"]):
        for position, (slew, value) in enumerate(zip(arc["index_1"], arc["tables"][name])):
            floor = ramp.full_ramp(slew)
            if value < floor - FLOOR_MATCH:
                faults.append(f"{label} {name}[{position}] at {slew:.6g} ns = {value:.6g} ns "
                              f"lies below its own full ramp of {floor:.6g} ns")
    return faults


def check_arc(cell, arc, ramp=None):
    """delay and transition must grow with load, and transitions stay positive; a pulse is
    never shorter than its own full ramp"""
    faults = []
    label = f"{cell} {arc.get('related_pin')} to {arc.get('pin')} ({arc.get('timing_type')})"
    if arc.get("timing_type") in CONSTRAINT_TYPES:
        check_constraint(label, arc)
        if arc["timing_type"] == "min_pulse_width":
            if ramp is None:
                raise TableError(f"{label}: no kit header for the pulse floor")
            faults += pulse_faults(label, arc, ramp)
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


def check_folder(folder, corner, ramp):
    files = sorted(Path(folder).glob("*.json"))
    if not files:
        raise TableError(f"{folder}: no characterisation results")
    faults = []
    for path in files:
        try:
            data = json.loads(path.read_text())
            arcs = data["arcs"]
            cell = data["cell"]
            found = data["corner"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise TableError(f"{path}: {error}") from None
        if found != corner:
            raise TableError(f"{path}: the result is of corner {found}, not {corner}")
        for arc in arcs:
            try:
                faults += check_arc(cell, arc, ramp)
            except TableError as error:
                raise TableError(f"{path}: {error}") from None
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="delay tables growing with load, constraint tables fitting their index "
                    "and pulses no shorter than their own full ramp")
    parser.add_argument("--corner", required=True,
                        help="corner of the results, whose kit header gives the full ramp")
    parser.add_argument("--corners", default=str(corners.CORNERS_TOML))
    parser.add_argument("folder", help="folder of the results, CELL.json each")
    args = parser.parse_args(argv)
    try:
        ramp = kit_ramp(corners.find_corner(args.corner, args.corners))
        faults = check_folder(args.folder, args.corner, ramp)
    except (corners.CornerError, TableError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"tables: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"tables: every delay and transition of {args.folder} grows with load, every "
          f"constraint table fits its index and no pulse is shorter than its own full ramp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
