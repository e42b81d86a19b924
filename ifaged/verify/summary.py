import json
import sys
from pathlib import Path

from ifaged.char.grid import SPLIT_NS, SPLIT_PERCENT

_COUNTS = ("sessions", "transients", "cache_hits", "core_seconds", "wall_seconds")


class SummaryError(RuntimeError):
    pass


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
    if data["summary"]["sessions"] < 1:
        raise SummaryError(f"{path}: no ngspice session was loaded")
    for arc in data["arcs"]:
        refinement = arc.get("refinement")
        if refinement is None:
            raise SummaryError(f"{path}: {arc['related_pin']} to {arc['pin']} has no refinement record")
        if refinement["worst_middle_percent"] > 100.0:
            raise SummaryError(f"{path}: refinement record is garbled")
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
                "middle": refinement["worst_middle_percent"],
                "runs": refinement["runs"], **{k: summary[k] for k in _COUNTS}})
    return out


def render(table):
    head = ("| cell | corner | arc | grid | added | worst middle % | points run "
            "| sessions | transients | cache hits | core-s | wall-s |")
    lines = [head, "|" + "---|" * 12]
    for row in table:
        lines.append("| {cell} | {corner} | {arc} | {grid} | {added} | {middle:.2f} | {runs} "
                     "| {sessions} | {transients} | {cache_hits} | {core_seconds} "
                     "| {wall_seconds} |".format(**row))
    lines.append("")
    lines.append(f"A table interval is split where a run at its middle misses by more than "
                 f"{SPLIT_PERCENT:g}% or {SPLIT_NS * 1000:g} ps. The worst middle is the largest "
                 "relative miss left after the last round.")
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
