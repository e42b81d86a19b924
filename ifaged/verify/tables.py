import json
import sys
from pathlib import Path

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TableError(ValueError):
    pass


def check_arc(cell, arc):
    """delay and transition must grow with load, and transitions stay positive"""
    faults = []
    label = f"{cell} {arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"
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
            faults += check_arc(cell, arc)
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
    print(f"tables: every delay and transition of {argv[0]} grows with load")
    return 0


if __name__ == "__main__":
    sys.exit(main())
