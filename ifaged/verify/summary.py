import json
import math
import sys
from pathlib import Path

from ifaged.cells import CONSTRAINT_TYPES
from ifaged.char.grid import SPLIT_NS, SPLIT_PERCENT

_COUNTS = ("sessions", "transients", "cache_hits", "core_seconds", "wall_seconds")


class SummaryError(RuntimeError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_refinement(path, arc):
    label = f"{arc.get('related_pin')} to {arc.get('pin')} ({arc.get('timing_type')})"
    refinement = arc.get("refinement")
    if refinement is None:
        raise SummaryError(f"{path}: {label} has no refinement record")
    if not isinstance(refinement, dict):
        raise SummaryError(f"{path}: {label} refinement record is garbled")
    points, added = refinement.get("points"), refinement.get("added")
    for key, counts in (("points", points), ("added", added)):
        if (not isinstance(counts, list) or len(counts) not in (1, 2)
                or not all(isinstance(count, int) for count in counts)):
            raise SummaryError(f"{path}: {label} refinement {key} is not one count per index")
    if len(points) != len(added):
        raise SummaryError(f"{path}: {label} refinement points and added differ in length")
    if not isinstance(refinement.get("runs"), int):
        raise SummaryError(f"{path}: {label} refinement runs is missing or garbled")

    # constraint arcs give their worst middle in ps, delay arcs in percent
    if arc.get("timing_type") in CONSTRAINT_TYPES:
        worst, limit = refinement.get("worst_middle_ps"), math.inf
        key = "worst_middle_ps"
    else:
        worst, limit = refinement.get("worst_middle_percent"), 100.0
        key = "worst_middle_percent"
    if not _number(worst) or not 0 <= worst <= limit:
        raise SummaryError(f"{path}: {label} refinement {key} is missing or garbled ({worst!r})")


def read_job(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SummaryError(f"{path}: {error}") from None
    for key in ("cell", "corner", "arcs", "pins", "summary"):
        if key not in data:
            raise SummaryError(f"{path}: no {key}")
    for key in _COUNTS:
        if key not in data["summary"]:
            raise SummaryError(f"{path}: summary has no {key}")
    # a job answered wholly from the cache loads no session and runs nothing
    counts = data["summary"]
    if counts["sessions"] < 1 and (counts["transients"] > 0 or counts["cache_hits"] < 1):
        raise SummaryError(f"{path}: no ngspice session was loaded")
    for arc in data["arcs"]:
        _check_refinement(path, arc)
    return data


def rows(folder):
    folder = Path(folder)
    files = sorted(folder.glob("*.json"))
    if not files:
        raise SummaryError(f"{folder}: no characterisation results")
    out = []
    for path in files:
        data = read_job(path)
        summary = data["summary"]
        for arc in data["arcs"]:
            refinement = arc["refinement"]
            out.append({
                "cell": data["cell"], "corner": data["corner"],
                "arc": f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})",
                "grid": "x".join(str(n) for n in refinement["points"]),
                "added": "+".join(str(n) for n in refinement["added"]),
                "middle": refinement.get("worst_middle_percent"),
                "middle_ps": refinement.get("worst_middle_ps"),
                "runs": refinement["runs"], **{k: summary[k] for k in _COUNTS}})
    return out


def _figure(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def render(table):
    head = ("| cell | corner | arc | grid | added | worst middle % | worst middle ps | points run "
            "| sessions | transients | cache hits | core-s | wall-s |")
    lines = [head, "|" + "---|" * 13]
    for row in table:
        lines.append("| {cell} | {corner} | {arc} | {grid} | {added} | {percent} | {ps} | {runs} "
                     "| {sessions} | {transients} | {cache_hits} | {core_seconds} "
                     "| {wall_seconds} |".format(percent=_figure(row["middle"], 2),
                                                 ps=_figure(row["middle_ps"], 1), **row))
    lines.append("")
    lines.append(f"A delay table interval is split where a run at its middle misses by more than "
                 f"{SPLIT_PERCENT:g}% or {SPLIT_NS * 1000:g} ps. The worst middle is the largest "
                 "miss left after the last round, relative for a delay arc and in ps for a "
                 "constraint arc.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m ifaged.verify.summary TABLES_FOLDER [REPORT]", file=sys.stderr)
        return 2
    try:
        text = render(rows(argv[0]))
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if len(argv) == 2:
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
