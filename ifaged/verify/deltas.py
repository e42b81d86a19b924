"""aged-minus-fresh delay and transition: the two libraries' interpolated difference against
direct fresh and aged runs between the grid (architecture, Verification), and direct deltas
against the committed reference that the planted faults must break"""
import argparse
import csv
import json
import math
import sys
from pathlib import Path

from ifaged import cells, corners, workers
from ifaged.char import stimulus
from ifaged.char.shared import DELAY_TABLES, delta_bound
from ifaged.liberty import header as kit
from ifaged.liberty import reader
from ifaged.liberty.table import interpolate

BUILD = Path("build")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
# each sense's delay and transition, in the order the evaluator gives them
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall",
          "fall_transition": "fall"}
COLUMNS = ["arc", "sense", "table", "slew_ns", "load_pf", "fresh_ns", "aged_ns", "delta_ns",
           "run"]
# the header of a reference written before transitions were checked
DELAY_COLUMNS = ["arc", "sense", "slew_ns", "load_pf", "fresh_ns", "aged_ns", "delta_ns", "run"]
# reference points as (slew interval, fraction, load interval, fraction) on the kit's index of
# each arc; -1 is the last interval. no fraction is a dyadic one, so no split lands on them
PLACES = [(1, 0.3, 1, 0.6), (3, 0.6, 3, 0.3), (-1, 0.45, 2, 0.45), (2, 0.45, -1, 0.45),
          (-1, 0.6, -1, 0.3)]
# further reference points (ns, pF) of dfrtp_1 at the mission corner: log-uniform draws over the
# grid (seed 20261220), kit grid points where table deltas missed their direct runs, and a
# RESET_B to Q fall_transition point of an outside draw in the last slew interval
FIXED = {
    "CLK to Q (rising_edge)": [(0.0414, 0.34866), (0.0281727, 0.375376), (0.629961, 0.375376)],
    "RESET_B to Q (clear)": [(0.0166, 0.09286), (0.0687, 0.32581), (0.0375, 0.2332),
                             (0.01, 0.124514), (0.01, 0.375376), (3.1547, 0.22498)],
}
# accuracy points: point k of an arc lies in slew interval k and load interval k, each taken
# modulo its count, at these fractions, alternating; neither is dyadic
FRACTIONS = ((0.3, 0.6), (0.6, 0.3))
# a point this close to an index value, as a share of the axis, counts as on the grid
ON_GRID = 1e-6


class DeltaError(RuntimeError):
    pass


def place(index, interval, fraction):
    if len(index) < 2:
        raise DeltaError(f"index {index} has fewer than two points")
    interval = interval % (len(index) - 1)
    return index[interval] + fraction * (index[interval + 1] - index[interval])


def points(index_1, index_2, places=PLACES):
    return [(place(index_1, a, u), place(index_2, b, v)) for a, u, b, v in places]


def accuracy_points(index_1, index_2):
    """one point in every interval of each axis of a library's own index"""
    if len(index_1) < 2 or len(index_2) < 2:
        raise DeltaError("an index has fewer than two points")
    count = max(len(index_1), len(index_2)) - 1
    found = []
    for k in range(count):
        u, v = FRACTIONS[k % len(FRACTIONS)]
        found.append((place(index_1, k % (len(index_1) - 1), u),
                      place(index_2, k % (len(index_2) - 1), v)))
    return found


def left_out(path):
    """the arcs that the aged tables record with a delta past its bound after the split, which
    the write leaves out of the aged library, with their misses"""
    try:
        data = json.loads(Path(path).read_text())
        return {f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})":
                arc["refinement"]["past_bound"]
                for arc in data["arcs"] if arc["refinement"].get("past_bound")}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DeltaError(f"{path}: no readable record of the aged tables ({error!r})") from None


def library_points(fresh_lib, aged_lib, cell, omitted=()):
    """accuracy points of each arc on the index that the two libraries share; an arc of
    omitted, left out of the aged library, has none"""
    fresh_tables = reader.timing_tables(fresh_lib, cell)
    aged_tables = reader.timing_tables(aged_lib, cell)
    where = {}
    for arc in sorted(fresh_tables):
        if arc not in aged_tables and arc in omitted:
            continue
        if arc in aged_tables and arc in omitted:
            raise DeltaError(f"{aged_lib}: {cell} {arc} is in the library, though its tables "
                             f"record a delta past the bound")
        if arc not in aged_tables:
            raise DeltaError(f"{aged_lib}: {cell} has no {arc}")
        # constraint arcs carry no delay table and have no delta to check
        delays = [any(table in tables for table in DELAY_TABLES)
                  for tables in (fresh_tables[arc], aged_tables[arc])]
        if not any(delays):
            continue
        if not all(delays):
            raise DeltaError(f"{cell} {arc}: delay tables in one of the two libraries only")
        indices = set()
        for tables in (fresh_tables[arc], aged_tables[arc]):
            for table in TABLES:
                if table in tables:
                    index_1, index_2, _ = tables[table]
                    indices.add((tuple(index_1), tuple(index_2)))
        if len(indices) != 1:
            raise DeltaError(f"{cell} {arc}: the fresh and aged delay and transition tables do "
                             f"not share one index")
        index_1, index_2 = indices.pop()
        where[arc] = accuracy_points(list(index_1), list(index_2))
    return where


def off_grid(value, index):
    span = index[-1] - index[0]
    return all(abs(value - mark) > ON_GRID * span for mark in index)


def label(cell, row):
    # a delay keeps the label that the fault entries look for; a transition puts its word
    # before the sense, so its miss never reads as one of the delay
    what = row["sense"] if row["table"] in DELAY_TABLES else f"transition {row['sense']}"
    return f"{cell} {row['arc']} {what} at {row['slew_ns']:.6g} ns, {row['load_pf']:.6g} pF"


# direct runs, one worker process per corner
def direct_worker(cell, corner, netlist, run_dir, cache_dir, where):
    """delay and transition of every sense of the arcs in where at their points, in ns, in every
    set-up history at the delta settings of a shared index"""
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL, Job, arc_key
    job = Job(cell, corner, netlist, run_dir, cache_dir, reltol=DELTA_RELTOL, trtol=DELTA_TRTOL,
              chgtol=DELTA_CHGTOL)
    job.open()
    found = {}
    for arc in job.description.get("arc", []):
        key = arc_key(arc)
        if key not in where:
            continue
        evaluate = job.evaluator(arc, every_history=True)
        found[key] = [[x, y, {name: value for name, value in evaluate(x, y).items()
                              if name in TABLES}] for x, y in where[key]]
    return found, job.counts["transients"]


def direct(cell, fresh, aged, where, jobs=2, build=BUILD):
    """direct runs of each corner, arc and batch of points in a worker process of its own;
    where is one mapping of arcs to points, or a list of them run apart, so that a batch
    runs the same decks whatever else is checked beside it"""
    batches = [where] if isinstance(where, dict) else list(where)
    payloads = []
    for corner in (fresh, aged):
        netlist = (build / "netlists" / corner["name"] / f"{cell}.sp").resolve()
        if not netlist.is_file():
            raise DeltaError(f"{netlist}: netlist missing")
        for batch, places in enumerate(batches):
            for number, arc in enumerate(sorted(places)):
                run_dir = build / "runs" / "deltas" / corner["name"] / cell / f"{batch}_{number}"
                payloads.append({"cell": cell, "corner": corner, "netlist": str(netlist),
                                 "run_dir": str(run_dir.resolve()),
                                 "cache_dir": str((build / "cache").resolve()),
                                 "where": {arc: places[arc]}})
    found = {fresh["name"]: {}, aged["name"]: {}}
    counts = {fresh["name"]: 0, aged["name"]: 0}
    tasks = [(f"deltas: {cell} at {payload['corner']['name']}, {Path(payload['run_dir']).name}",
              _worker, (payload,)) for payload in payloads]
    outcomes = workers.run(tasks, max(1, jobs))
    for payload, outcome in zip(payloads, outcomes):
        name = payload["corner"]["name"]
        if not outcome.ok:
            raise DeltaError(f"{cell} at {name}: direct runs failed: {outcome.error}")
        runs, transients = outcome.value
        for key, values in runs.items():
            found[name].setdefault(key, []).extend(values)
        counts[name] += transients
    print(f"deltas: {cell}: {counts[fresh['name']]} fresh and {counts[aged['name']]} aged "
          f"transients run, cached points aside", file=sys.stderr)
    return rows(found[fresh["name"]], found[aged["name"]])


def _worker(payload):
    return direct_worker(**payload)


def rows(fresh_runs, aged_runs):
    """one row per arc, table and point, in ns; a sense's delay comes with its transition"""
    out = []
    for key in sorted(fresh_runs):
        if key not in aged_runs or len(aged_runs[key]) != len(fresh_runs[key]):
            raise DeltaError(f"{key}: fresh and aged runs differ in their points")
        for (x, y, fresh), (ax, ay, aged) in zip(fresh_runs[key], aged_runs[key]):
            if (x, y) != (ax, ay):
                raise DeltaError(f"{key}: fresh and aged runs differ in their points")
            for values in (fresh, aged):
                unknown = sorted(set(values) - set(TABLES))
                if unknown:
                    raise DeltaError(f"{key} at {x:g} ns, {y:g} pF: unknown table {unknown[0]}")
                for delay, transition in zip(DELAY_TABLES, TRANSITION_TABLES):
                    if (delay in values) != (transition in values):
                        raise DeltaError(f"{key} at {x:g} ns, {y:g} pF: {delay} and "
                                         f"{transition} not both run")
            for table in TABLES:
                if (table in fresh) != (table in aged):
                    raise DeltaError(f"{key}: {table} in one run only")
                if table not in fresh:
                    continue
                for value in (fresh[table], aged[table]):
                    if not math.isfinite(value):
                        raise DeltaError(f"{key} {table} at {x:g} ns, {y:g} pF: no number")
                out.append({"arc": key, "sense": SENSES[table], "table": table, "slew_ns": x,
                            "load_pf": y, "fresh_ns": fresh[table], "aged_ns": aged[table],
                            "delta_ns": aged[table] - fresh[table]})
    return out


# checks
def miss(found, wanted):
    """the direct delta found misses the wanted one by more than its bound"""
    if not (math.isfinite(found) and math.isfinite(wanted)):
        raise DeltaError("a delta is not a number")
    return abs(found - wanted) > delta_bound(wanted)


def against_libraries(runs, fresh_lib, aged_lib, cell, on_grid=()):
    """each direct delta against the libraries' interpolated difference; lines and misses.
    A point on a library's grid fails unless it is one of on_grid (arc, slew, load)"""
    fresh_tables = reader.timing_tables(fresh_lib, cell)
    aged_tables = reader.timing_tables(aged_lib, cell)
    lines, misses = [], []
    for row in runs:
        table = row["table"]
        if SENSES.get(table) != row["sense"]:
            raise DeltaError(f"{cell} {row['arc']}: {table!r} is not a {row['sense']} table")
        name = label(cell, row)
        guesses = []
        for path, tables in ((fresh_lib, fresh_tables), (aged_lib, aged_tables)):
            if row["arc"] not in tables or table not in tables[row["arc"]]:
                raise DeltaError(f"{path}: {cell} has no {row['arc']} {table}")
            index_1, index_2, values = tables[row["arc"]][table]
            allowed = any(_same_place(row, place) for place in on_grid)
            if not allowed and not (off_grid(row["slew_ns"], index_1)
                                    and off_grid(row["load_pf"], index_2)):
                raise DeltaError(f"{path}: {table} of {name} lies on the grid")
            guesses.append(interpolate(index_1, index_2, values, row["slew_ns"], row["load_pf"]))
        interpolated = guesses[1] - guesses[0]
        row["library_ns"] = interpolated
        missed = miss(interpolated, row["delta_ns"])
        lines.append(line(row, f"libraries {1000 * interpolated:.3f} ps, direct "
                          f"{1000 * row['delta_ns']:.3f} ps", delta_bound(row["delta_ns"]),
                          missed))
        if missed:
            misses.append(name)
    return lines, misses


def line(row, figures, bound, missed):
    # the cell-prefixed label of a miss is what the fault entries look for, so a passing
    # point is printed without it
    return (f"  {row['arc']}, {row['table']}, {row['slew_ns']:.6g} ns, {row['load_pf']:.6g} pF: "
            f"{figures}, bound {1000 * bound:.3f} ps, {'MISS' if missed else 'pass'}")


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise DeltaError(f"{path}: reference missing")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
    if table and table[0] == DELAY_COLUMNS:
        raise DeltaError(f"{path}: a reference of delays alone, without the table column; "
                         f"write it again with make reports/aged_deltas.csv")
    if not table or table[0] != COLUMNS:
        raise DeltaError(f"{path}: header is not {','.join(COLUMNS)}")
    out = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DeltaError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            for name in ("slew_ns", "load_pf", "fresh_ns", "aged_ns", "delta_ns"):
                row[name] = float(row[name])
                if not math.isfinite(row[name]):
                    raise ValueError
        except ValueError:
            raise DeltaError(f"{path}: line {number} {name} is not a number") from None
        if row["sense"] not in ("rise", "fall"):
            raise DeltaError(f"{path}: line {number} sense {row['sense']!r} is not rise or fall")
        if row["table"] not in TABLES:
            raise DeltaError(f"{path}: line {number} table {row['table']!r} is not one of "
                             f"{', '.join(TABLES)}")
        if SENSES[row["table"]] != row["sense"]:
            raise DeltaError(f"{path}: line {number} table {row['table']} is not of sense "
                             f"{row['sense']}")
        if not math.isclose(row["aged_ns"] - row["fresh_ns"], row["delta_ns"],
                            rel_tol=1e-4, abs_tol=1e-6):
            raise DeltaError(f"{path}: line {number} delta is not aged minus fresh")
        out.append(row)
    if not out:
        raise DeltaError(f"{path}: no rows")
    return out


def _same_place(row, place):
    arc, x, y = place
    return row["arc"] == arc and math.isclose(row["slew_ns"], x, rel_tol=1e-6) and \
        math.isclose(row["load_pf"], y, rel_tol=1e-6)


def _same_point(row, other):
    # a row without a table, as the faults report's tests build them, matches on the sense
    return (row["arc"], row["sense"], row.get("table")) == \
        (other["arc"], other["sense"], other.get("table")) and \
        math.isclose(row["slew_ns"], other["slew_ns"], rel_tol=1e-6) and \
        math.isclose(row["load_pf"], other["load_pf"], rel_tol=1e-6)


def against_reference(runs, reference, cell, path):
    """each direct delta against the committed one at the same point; lines and misses"""
    lines, misses = [], []
    for row in runs:
        name = label(cell, row)
        matches = [other for other in reference if _same_point(row, other)]
        if len(matches) != 1:
            raise DeltaError(f"{path}: {len(matches)} rows for {name}")
        wanted = matches[0]["delta_ns"]
        missed = miss(row["delta_ns"], wanted)
        lines.append(line(row, f"direct {1000 * row['delta_ns']:.3f} ps, reference "
                          f"{1000 * wanted:.3f} ps", delta_bound(wanted), missed))
        if missed:
            misses.append(name)
    extra = [other for other in reference if not any(_same_point(row, other) for row in runs)]
    if extra:
        raise DeltaError(f"{path}: {len(extra)} rows match no check point, first "
                         f"{extra[0]['arc']} {extra[0]['table']}")
    return lines, misses


def write_reference(runs, path, run):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in runs:
            # the delta is that of the written values, so a reader's difference agrees
            fresh, aged = f"{row['fresh_ns']:.6f}", f"{row['aged_ns']:.6f}"
            writer.writerow([row["arc"], row["sense"], row["table"], f"{row['slew_ns']:.9g}",
                             f"{row['load_pf']:.9g}", fresh, aged,
                             f"{float(aged) - float(fresh):.6f}", run])


def cost(build, cell, corners_used):
    """counts of the jobs behind the libraries: transients, core-seconds, rounds, and the
    factor that the set-up histories add to the measured points"""
    out = []
    for corner in corners_used:
        path = Path(build) / "tables" / corner / f"{cell}.json"
        try:
            data = json.loads(path.read_text())
            summary = data["summary"]
            measured = len(data["points"])
            groups = {(label.rsplit(" ", 1)[0] if stimulus.is_history(label.rsplit(" ", 1)[-1])
                       else label,
                       slew, load) for label, slew, load, *_ in data["points"]}
            histories = {f"{arc['related_pin']} to {arc['pin']} {group}": entry
                         for arc in data["arcs"] for group, entry in arc["histories"].items()}
            out.append({"corner": corner, "measured": measured, "single": len(groups),
                        "sessions": summary["sessions"],
                        "rounds": data["shared_index"]["rounds"],
                        "splits": data["shared_index"]["delta_splits"],
                        "factor": measured / len(groups), "histories": histories})
        except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError) as error:
            raise DeltaError(f"{path}: no job record ({error!r})") from None
    return out


def render_report(runs, fixed_places, jobs, misses, cell, commit, omitted=None):
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL
    lines = [
        f"Generated by `make reports/aged_deltas.md` (ifaged/verify/deltas.py) at {commit}.",
        "",
        "# Aged-minus-fresh delay and transition",
        "",
        f"The direct aged-minus-fresh delay and transition of {cell} were run at every check "
        f"point, fresh and aged each in worker processes of their own, in every set-up "
        f"history, and compared with the difference of the two mission libraries interpolated "
        f"there. The bound is 20% of the direct delta or 1 ps, for the delay tables (cell_rise, "
        f"cell_fall) and the transition tables (rise_transition, fall_transition) alike. "
        f"Accuracy points lie one in every interval of each axis of the libraries' own refined "
        f"index, at 0.3 and 0.6 of the interval, alternating. Reference points are fixed: five "
        f"fractions of the kit's ss_100C_1v60 intervals, four log-uniform draws over the grid "
        f"(seed 20261220), four kit grid points, where the library value is the table entry "
        f"itself, and one RESET_B to Q point of an outside draw in the last slew interval. The "
        f"planted faults are judged on the reference points (reports/aged_deltas.csv). Delays "
        f"and transitions are in ns, deltas in ps.",
        "",
        "## Method",
        "",
        "| Item | Before | Now |",
        "|---|---|---|",
        "| state before the measured edge | output within 2% of the supply | every net the "
        "edge swings left with at most 0.05 ps of delay to move, at the output's own 20% to "
        "80% rate (rail distance or geometric extrapolation of its last moves) |",
        "| set-up steps | every step the same length | long steps only after the last "
        "change of the stored state and before the edge |",
        "| history of the stored state | as it came: the operating point, or a clock edge "
        "that might not toggle | a side state: capturing clock edge, holding pulse, clear "
        "pulse, operating point with clear asserted; every one where their spread at the "
        "index corners passes 0.1 ps, else the slowest there |",
        "| fresh and aged tables | two jobs, each on its own netlist, agreeing histories and "
        "indices between rounds | one job on the aged netlist, its gate offsets at zero for the "
        "fresh run and at their shifts for the aged one; each group keeps the histories either "
        "age keeps, and both tables refine on one grid |",
        "| delta split | delay tables | delay and transition tables, delay misses first |",
        "| simulator tolerances of the pair (reltol, trtol, chgtol) | 1e-3, 0.15, 1e-16 | "
        f"{DELTA_RELTOL:g}, {DELTA_TRTOL:g}, {DELTA_CHGTOL:g} (reports/step_study.md) |",
        "| check points | five fixed points an arc | an accuracy point in every interval of "
        "each axis, and thirteen to fifteen reference points an arc |",
        "",
        "## Points",
        "",
        "| arc | table | slew | load | set | fresh | aged | direct delta | library delta "
        "| bound | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in runs:
        fixed = any(_same_place(row, place) for place in fixed_places)
        library = row.get("library_ns")
        bound = delta_bound(row["delta_ns"])
        verdict = "" if library is None else ("MISS" if miss(library, row["delta_ns"])
                                              else "pass")
        lines.append(
            f"| {row['arc']} | {row['table']} | {row['slew_ns']:.6g} | {row['load_pf']:.6g} | "
            f"{'reference' if fixed else 'accuracy'} | {row['fresh_ns']:.6f} | "
            f"{row['aged_ns']:.6f} | {1000 * row['delta_ns']:.3f} | "
            + ("" if library is None else f"{1000 * library:.3f}")
            + f" | {1000 * bound:.3f} | {verdict} |")
    omitted = omitted or {}
    judged = [row for row in runs if row["arc"] not in omitted]
    lines += ["", f"Misses: {len(misses)} of {len(judged)} points judged against the libraries"
              + (": " + "; ".join(misses) if misses else "") + "."]
    for arc, found in sorted(omitted.items()):
        lines += ["", f"{arc} is left out of the aged library, as its delta misses the bound at "
                  f"{len(found)} middles of the shared grid after the split (first: {found[0]}). "
                  f"Its points above have no library delta, and its reference points are judged "
                  f"against reports/aged_deltas.csv alone."]
    lines += ["",
              "## Cost", "",
              "| library | plan points measured | points of one history a group | factor "
              "| rounds | middles split on the delta |",
              "|---|---|---|---|---|---|"]
    for job in jobs:
        lines.append(f"| ifaged_hd__{job['corner']} | {job['measured']} | {job['single']} | "
                     f"{job['factor']:.2f} | {job['rounds']} | {job['splits']} |")
    lines += ["", "| arc and group | spread of the histories at the probe points, ps | "
              "histories run at every entry |", "|---|---|---|"]
    for name, entry in jobs[0]["histories"].items():
        lines.append(f"| {name} | {entry['spread_ps']:.3f} | "
                     f"{', '.join(entry['runs']) or 'none'} |")
    lines += ["", "The probe points are the four corners and the centre of the kit's index, "
              "where every side state and history runs. The spread is that of the fresh "
              "tables, and both ages run the plans that either keeps. A plan point is one side "
              "state in one history at one index point, and the factor is what the side states "
              "and histories multiply the points by. The "
              "transients and core-seconds of these jobs, in a clean build on two cores, are "
              "in reports/ci_time.md beside those of the jobs before the method change.", ""]
    return "\n".join(lines)


def check_points(cell, corner):
    """the fixed reference points of each arc: on the kit's index of the corner, and FIXED"""
    from ifaged.char.job import arc_key
    description = cells.load(cell)
    path = kit.kit_lib_path(corner["kit_lib"])
    records = kit.read_cell_indices(path, description["cell"])
    where = {}
    for arc in description.get("arc", []):
        if arc["timing_type"] in cells.CONSTRAINT_TYPES:
            continue
        for entry in records:
            if (entry["pin"], entry["related_pin"], entry["timing_type"]) == \
                    (arc["pin"], arc["related_pin"], arc["timing_type"]) and entry["tables"]:
                table = next(iter(entry["tables"].values()))
                key = arc_key(arc)
                where[key] = points(table["index_1"], table["index_2"]) + FIXED.get(key, [])
                break
        else:
            raise DeltaError(f"{path.name} has no {arc_key(arc)} table for {description['cell']}")
    return where


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_150C_1v60")
    parser.add_argument("--aged", default="ss_150C_1v60__auto15y")
    parser.add_argument("--corners", default=corners.CORNERS_TOML)
    parser.add_argument("--libs", metavar="DIR",
                        help="check the libraries ifaged_hd__CORNER.lib in DIR")
    parser.add_argument("--against", metavar="CSV", help="check direct deltas against CSV")
    parser.add_argument("--write", metavar="CSV", help="write the direct deltas to CSV")
    parser.add_argument("--report", metavar="MD", help="write the points and the job costs to MD")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    if not (args.libs or args.against or args.write):
        parser.error("give --libs, --against or --write")
    try:
        fresh = corners.find_corner(args.corner, args.corners)
        aged = corners.find_corner(args.aged, args.corners)
        cell = cells.load(args.cell)["cell"]
        reference = read_reference(args.against) if args.against else None
        fixed = check_points(cell, fresh)
        # the reference points run apart from the accuracy points, so the runs of the
        # reference alone find them in the cache
        where = [{arc: list(places) for arc, places in fixed.items()}]
        if args.libs:
            fresh_lib = Path(args.libs) / f"ifaged_hd__{fresh['name']}.lib"
            aged_lib = Path(args.libs) / f"ifaged_hd__{aged['name']}.lib"
            omitted = left_out(BUILD / "tables" / aged["name"] / f"{cell}.json")
            for arc, lines in sorted(omitted.items()):
                print(f"deltas: {cell} {arc} is left out of {aged_lib.name}, its delta past the "
                      f"bound at {len(lines)} middles after the split (signoff/pending); its "
                      f"reference points are run against reports/aged_deltas.csv alone")
            accuracy = library_points(fresh_lib, aged_lib, cell, omitted)
            if set(accuracy) | set(omitted) != set(fixed):
                raise DeltaError(f"{fresh_lib}: arcs {sorted(accuracy)} are not those of "
                                 f"{cell}'s description")
            where.append(accuracy)
        runs = direct(cell, fresh, aged, where, args.jobs)
        every = runs
        fixed_places = [(arc, x, y) for arc, places in fixed.items() for x, y in places]
        at_reference = [row for row in runs if any(_same_place(row, p) for p in fixed_places)]
        misses = []
        if args.libs:
            lines, found = against_libraries([row for row in runs if row["arc"] not in omitted],
                                             fresh_lib, aged_lib, cell, fixed_places)
            print("\n".join(lines))
            judged = [row for row in runs if row["arc"] not in omitted]
            near = [row for row in at_reference if row["arc"] not in omitted]
            print(f"deltas: libraries against direct runs: {len(judged) - len(found)} of "
                  f"{len(judged)} within 20% or 1 ps ({len(judged) - len(near)} at "
                  f"accuracy points of the libraries' index, {len(near)} at reference "
                  f"points)")
            misses += found
        if args.report:
            if not args.libs:
                raise DeltaError("--report needs --libs")
            from ifaged import runs as run_names
            Path(args.report).write_text(render_report(
                every, fixed_places, cost(BUILD, cell, (fresh["name"], aged["name"])), misses,
                cell, run_names.commit(), omitted))
            print(f"wrote {args.report}")
        runs = at_reference
        if reference is not None:
            lines, found = against_reference(runs, reference, cell, args.against)
            print("\n".join(lines))
            print(f"deltas: direct runs against {args.against}: {len(runs) - len(found)} of "
                  f"{len(runs)} within 20% or 1 ps")
            misses += found
    except (DeltaError, reader.ReaderError, kit.KitError, corners.CornerError) as error:
        raise SystemExit(f"deltas: {error}")
    if misses:
        raise SystemExit(f"deltas: FAIL, {len(misses)} misses: " + "; ".join(misses))
    if args.write:
        from ifaged import runs as run_names
        write_reference(runs, args.write, run_names.commit())
        print(f"wrote {args.write}")
    print("deltas: PASS")


if __name__ == "__main__":
    main()
