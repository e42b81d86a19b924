import argparse
import csv
import json
import math
import sys
from pathlib import Path

from ifaged import cells, corners
from ifaged import workers as processes
from ifaged.char import constraints
from ifaged.char import job as jobs
from ifaged.liberty.table import interpolate
from ifaged.verify import tables as shapes
from ifaged.verify.tables import TableError, check_constraint

BUILD = Path("build")
COMMITTED = Path("constraints")
NS = constraints.NS
PS = constraints.PS
BOUND = constraints.BOUND
# a replayed value must fail this far below itself in one search, twice the resolution
BELOW = 2 * constraints.RESOLUTION
FLOOR_MATCH = shapes.FLOOR_MATCH * NS
TOLERANCES = ("reltol", "trtol", "chgtol")
PARTS = ("off-grid", "replay")
COLUMNS = ["corner", "cell", "arc", "table", "kind", "entry", "index_1_ns", "index_2_ns",
           "table_ns", "bisected_ns", "difference_ps", "search", "trialled", "result",
           "bisections", "trials", "transients", "note"]
# off-grid places as (index_1 interval, fraction, index_2 interval, fraction), -1 being the
# last interval. a 2-D table takes a pair of GRID_PLACES and a 1-D table one of LINE_PLACES,
# in turn by its number among the cell's tables of its shape. no fraction is dyadic, so no
# split of the refinement lands on a point. a pulse-width line counts only the intervals with
# an end above the pulse's own full ramp, because between two entries at their floor the
# bisection can give nothing but the interpolation
GRID_PLACES = (((-1, 0.37, 0, 0.71), (0, 0.63, -1, 0.29)),
               ((-1, 0.71, -1, 0.63), (0, 0.29, 0, 0.37)))
LINE_PLACES = ((-1, 0.37), (0, 0.63), (-1, 0.71), (0, 0.29))


class CheckError(RuntimeError):
    pass


# points and entries
def place(index, interval, fraction):
    if len(index) < 2:
        raise CheckError(f"index {index} has fewer than two points")
    interval %= len(index) - 1
    return index[interval] + fraction * (index[interval + 1] - index[interval])


def check_points(index_1, index_2, number, intervals=None):
    """the off-grid points of table number of its shape; y is None for a 1-D table, whose
    first or last interval is taken from intervals where given"""
    if index_2 is None:
        interval, fraction = LINE_PLACES[number % len(LINE_PLACES)]
        if intervals:
            interval = intervals[interval]
        return [(place(index_1, interval, fraction), None)]
    return [(place(index_1, first, u), place(index_2, second, v))
            for first, u, second, v in GRID_PLACES[number % len(GRID_PLACES)]]


def line_intervals(index, values, ramp):
    """the intervals of a pulse-width line with an end above the pulse's own full ramp; none
    where every entry sits at its floor"""
    above = [value > ramp.full_ramp(slew) + shapes.FLOOR_MATCH
             for slew, value in zip(index, values)]
    return [interval for interval in range(len(index) - 1)
            if above[interval] or above[interval + 1]]


def nearest(index, value):
    return min(range(len(index)), key=lambda position: (abs(index[position] - value), position))


def replayed_entries(record):
    """every entry of a line, the four corners of a grid"""
    last_1 = len(record["index_1"]) - 1
    if record["index_2"] is None:
        return [(position,) for position in range(last_1 + 1)]
    last_2 = len(record["index_2"]) - 1
    return [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2)]


def point_text(x, y):
    return f"{x:.6g} ns" if y is None else f"{x:.6g} ns, {y:.6g} ns"


def entry_text(entry):
    return "" if entry is None else "".join(f"[{position}]" for position in entry)


def constraint_arcs(description):
    return [arc for arc in description.get("arc", []) if arc["timing_type"] in constraints.KINDS]


def find_record(result, arc):
    key = jobs.arc_key(arc)
    found = [record for record in result.get("arcs", [])
             if isinstance(record, dict) and record.get("timing_type") in constraints.KINDS
             and jobs.arc_key(record) == key]
    if not found:
        raise CheckError("no arc record in the job result")
    if len(found) > 1:
        raise CheckError(f"{len(found)} arc records in the job result")
    return found[0]


# searches and their solved values
def table_searches(description, arc, record, table):
    """the searches of the table, those whose histories the job kept and those it pruned; a
    group may keep none, a table must keep one"""
    histories = record.get("histories")
    if not isinstance(histories, dict):
        raise CheckError("no record of the histories run")
    try:
        searches = constraints.searches_for(description, arc, table)
    except constraints.ConstraintError as error:
        raise CheckError(str(error)) from None
    groups = {}
    for search in searches:
        groups.setdefault(search.group(), set()).add(search.history)
    for group, own in groups.items():
        entry = histories.get(group)
        runs = entry.get("runs") if isinstance(entry, dict) else None
        if not isinstance(runs, list) or not all(isinstance(name, str) for name in runs):
            raise CheckError(f"{group}: no list of the histories run")
        if set(runs) - own:
            raise CheckError(f"{group}: histories {sorted(set(runs) - own)} are not its own")
    kept = [search for search in searches if search.history in histories[search.group()]["runs"]]
    if not kept:
        raise CheckError(f"{table}: no search kept")
    return kept, [search for search in searches if search not in kept]


def kept_searches(description, arc, record, table):
    """the searches of the table whose histories the job ran"""
    return table_searches(description, arc, record, table)[0]


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_solved(record):
    """the solved list as points and values in ns by label"""
    found = record.get("solved")
    if not isinstance(found, list) or not found:
        raise CheckError("no solved list")
    solved = {}
    for entry in found:
        if not (isinstance(entry, list) and len(entry) == 4 and isinstance(entry[0], str)
                and all(_number(value) for value in entry[1:])):
            raise CheckError(f"solved entry {entry!r} is not [label, x, y, value]")
        solved.setdefault(entry[0], []).append(tuple(float(value) for value in entry[1:]))
    return solved


def solved_at(solved, label, x, y):
    values = {value for at_x, at_y, value in solved.get(label, ())
              if math.isclose(at_x, x, rel_tol=1e-9) and math.isclose(at_y, y, rel_tol=1e-9)}
    if len(values) != 1:
        raise CheckError(f"{label}: {len(values)} solved values at {point_text(x, y)}")
    return values.pop()


def ranked(solved, labels, x, y):
    """labels by their solved value at a grid point, the most demanding first, ties by label"""
    values = {label: solved_at(solved, label, x, y) for label in labels}
    return sorted(labels, key=lambda label: (values[label], label), reverse=True)


def plan_arc(description, arc, record, number, ramp, replay=True):
    """the off-grid points of the arc's tables, numbered on from number among the tables of
    their shape, then the replayed entries; each with its table value and its kept searches,
    the most demanding at the nearest grid point first. ramp gives a pulse's floor"""
    try:
        check_constraint(jobs.arc_key(arc), record)
    except TableError as error:
        raise CheckError(str(error)) from None
    pulse = constraints.KINDS[arc["timing_type"]] == "pulse"
    if pulse and ramp is None:
        raise CheckError("no full ramp to place the points of a pulse-width line")
    solved = read_solved(record)
    index_1, index_2 = record["index_1"], record["index_2"]
    names = [table for table in constraints.TABLES if table in record["tables"]]
    labels, pruned = {}, {}
    for table in names:
        kept, others = table_searches(description, arc, record, table)
        labels[table] = [search.label() for search in kept]
        pruned[table] = sorted(search.label() for search in others)
    points, entries = [], []
    for table in names:
        values = record["tables"][table]
        intervals = line_intervals(index_1, values, ramp) if pulse else None
        for x, y in check_points(index_1, index_2, number, intervals):
            grid_x = index_1[nearest(index_1, x)]
            grid_y = grid_x if y is None else index_2[nearest(index_2, y)]
            points.append({"part": "off-grid", "table": table, "x": x, "y": y, "entry": None,
                           "table_ns": interpolate(index_1, index_2, values, x, y),
                           "searches": ranked(solved, labels[table], grid_x, grid_y),
                           "pruned": pruned[table], "at_floor": pulse and not intervals})
        number += 1
        if not replay:
            continue
        for entry in replayed_entries(record):
            x = index_1[entry[0]]
            y = None if index_2 is None else index_2[entry[1]]
            value = values[entry[0]] if index_2 is None else values[entry[0]][entry[1]]
            entries.append({"part": "replay", "table": table, "x": x, "y": y,
                            "entry": list(entry), "table_ns": value,
                            "searches": ranked(solved, labels[table], x,
                                               x if y is None else y)})
    return points + entries


def read_result(path, corner, cell):
    try:
        result = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: no readable job result ({error})") from None
    if not isinstance(result, dict) or not isinstance(result.get("arcs"), list):
        raise CheckError(f"{path}: no arcs")
    if (result.get("corner"), result.get("cell")) != (corner, cell):
        raise CheckError(f"{path}: the result is of {result.get('cell')} at "
                         f"{result.get('corner')}")
    for name in TOLERANCES:
        value = result.get(name)
        if not _number(value) or value <= 0:
            raise CheckError(f"{path}: {name} {value!r} is not a simulator tolerance")
    return result


# trials
def off_grid(searcher, searches, item, pulse, pruned=()):
    """the bisected value of the most demanding kept search, and the other searches, kept or
    pruned, failing at the table value plus the bound"""
    x, y = item["x"], item["x"] if item["y"] is None else item["y"]
    worst, *others = searches
    others += list(pruned)
    value = searcher.solve(worst, x, y) / NS
    limit = (item["table_ns"] + BOUND) * NS
    if pulse:
        # a line below its floor here would overlap the pulse's two edges; the bisected value
        # already misses it
        limit = max(limit, searcher.limits(x, x)[0])
    failed = [search.label() for search in others
              if not searcher.passes(search, x, y, limit, searcher.reference(search, x, y))]
    return {"bisected_ns": value, "search": worst.label(), "trialled": len(others),
            "failed": failed}


def replayed(searcher, searches, item, pulse):
    """the searches failing at the committed value, and the first found failing just below
    it; a pulse at its floor has nothing below"""
    x, y = item["x"], item["x"] if item["y"] is None else item["y"]
    value = item["table_ns"] * NS
    floor = searcher.limits(x, x)[0] if pulse else None
    found = {"trialled": len(searches), "failed": [], "search": None, "exempt": False,
             "under_floor": False, "lower_ns": None}
    if pulse and value < floor - FLOOR_MATCH:
        found["under_floor"] = True
        return found
    found["failed"] = [search.label() for search in searches
                       if not searcher.passes(search, x, y, value,
                                              searcher.reference(search, x, y))]
    if pulse and value <= floor + FLOOR_MATCH:
        found["exempt"] = True
        return found
    lower = value - BELOW
    if pulse:
        lower = max(lower, floor)
    found["lower_ns"] = lower / NS
    for search in searches:
        if not searcher.passes(search, x, y, lower, searcher.reference(search, x, y)):
            found["search"] = search.label()
            break
    return found


def tally(searcher, job):
    return {"bisections": searcher.counts.get("bisections", 0),
            "trials": searcher.counts.get("trials", 0),
            "transients": job.counts.get("transients", 0)}


def arc_worker(cell, corner, netlist, run_dir, cache_dir, arc, record, items, tolerances):
    job = jobs.Job(cell, corner, netlist, run_dir, cache_dir, **tolerances)
    kit_tables = set(constraints.kit_index(job, arc)[0])
    if kit_tables != set(record["tables"]):
        raise CheckError(f"the kit has tables {sorted(kit_tables)}, the result "
                         f"{sorted(record['tables'])}")
    kept, pruned = {}, {}
    for table in record["tables"]:
        mine, others = table_searches(job.description, arc, record, table)
        kept.update({(table, search.label()): search for search in mine})
        pruned[table] = sorted(others, key=lambda search: search.label())
    pulse = constraints.KINDS[arc["timing_type"]] == "pulse"
    job.open()
    searcher = constraints.Searcher(job, arc, wide=True)
    where = f"{corner['name']} {job.cell} {jobs.arc_key(arc)}"
    counts = {part: {"bisections": 0, "trials": 0, "transients": 0} for part in PARTS}
    found = []
    for item in items:
        own = sorted(label for table, label in kept if table == item["table"])
        if sorted(item["searches"]) != own:
            raise CheckError(f"{item['table']}: searches {item['searches']} are not the "
                             f"kept ones")
        searches = [kept[(item["table"], label)] for label in item["searches"]]
        others = pruned[item["table"]] if item["part"] == "off-grid" else []
        if item.get("pruned", []) != [search.label() for search in others]:
            raise CheckError(f"{item['table']}: pruned searches {item.get('pruned')} are not "
                             f"the table's own")
        before = tally(searcher, job)
        try:
            if item["part"] == "off-grid":
                outcome = off_grid(searcher, searches, item, pulse, others)
            else:
                outcome = replayed(searcher, searches, item, pulse)
        except constraints.ConstraintError as error:
            outcome = {"error": str(error)}
        after = tally(searcher, job)
        for name in after:
            counts[item["part"]][name] += after[name] - before[name]
        found.append(dict(outcome, **{field: item[field]
                                      for field in ("part", "table", "x", "y")}))
        print(f"constraint check: {where} {item['part']} {item['table']} at "
              f"{point_text(item['x'], item['y'])} done", file=sys.stderr, flush=True)
    return {"items": found, "counts": counts}


def _worker(payload):
    return arc_worker(**payload)


def run_workers(payloads, workers):
    """one spawned worker process a payload; the outcome of each, or the error that failed it,
    one that did not start among them"""
    tasks = [(f"{payload['corner']['name']} {jobs.arc_key(payload['arc'])}", _worker,
              (payload,)) for payload in payloads]
    outcomes = []
    for outcome in processes.run(tasks, max(1, workers), "constraint check"):
        if outcome.ok:
            outcomes.append(outcome.value)
            print(f"constraint check: {outcome.label} done", file=sys.stderr, flush=True)
        else:
            outcomes.append(CheckError(f"worker failed: {outcome.error}"))
    return outcomes


# judgement
def within(table_ns, bisected_ns):
    if not (math.isfinite(table_ns) and math.isfinite(bisected_ns)):
        raise CheckError("a value is not a number")
    return abs(bisected_ns - table_ns) <= BOUND


def worst(rows):
    """the judged off-grid row of the greatest absolute difference, or None"""
    judged = [row for row in rows
              if row["part"] == "off-grid" and row["result"] in ("pass", "MISS")]
    if not judged:
        return None
    return max(judged, key=lambda row: abs(row["difference_ps"]))


def judge_point(row, found):
    value = float(found["bisected_ns"])
    failed = list(found["failed"])
    row.update(bisected_ns=value, search=found["search"], trialled=int(found["trialled"]))
    try:
        close = within(row["table_ns"], value)
    except CheckError as error:
        row["result"], row["note"] = "ERROR", str(error)
        return
    row["difference_ps"] = (value - row["table_ns"]) * 1000.0
    row["result"] = "pass" if close and not failed else "MISS"
    notes = [f"fails at table + {BOUND * 1000:g} ps in {', '.join(failed)}"] if failed else []
    if row.get("at_floor"):
        notes.append("every entry of the line sits at its floor")
    row["note"] = ", ".join(notes)


def judge_entry(row, found):
    failed = list(found["failed"])
    row.update(search=found["search"] or "", trialled=int(found["trialled"]))
    notes = []
    if found["under_floor"]:
        notes.append("the value lies below the pulse's own full ramp")
    if failed:
        notes.append(f"fails at the committed value in {', '.join(failed)}")
    if found["exempt"]:
        notes.append("at its floor, so no shorter pulse is trialled")
    elif found["search"]:
        notes.append(f"fails {BELOW / PS:g} ps below in {found['search']}")
    elif not found["under_floor"]:
        notes.append(f"every search still passes {BELOW / PS:g} ps below, so the value is "
                     f"too large")
    held = not failed and not found["under_floor"] and (found["exempt"] or bool(found["search"]))
    row["result"] = "pass" if held else "MISS"
    row["note"] = ", ".join(notes)


def fill(rows, outcome):
    """the worker's outcome onto the rows of its arc"""
    if isinstance(outcome, Exception):
        for row in rows:
            row["result"], row["note"] = "ERROR", str(outcome)
        return
    try:
        items = outcome["items"]
        counts = outcome["counts"]
        if len(items) != len(rows):
            raise CheckError(f"{len(items)} outcomes for {len(rows)} rows")
        for row, found in zip(rows, items):
            asked = tuple(row[field] for field in ("part", "table", "x", "y"))
            if tuple(found[field] for field in ("part", "table", "x", "y")) != asked:
                raise CheckError(f"an outcome of {found['table']} at "
                                 f"{point_text(found['x'], found['y'])} is not for the row asked")
        for row, found in zip(rows, items):
            row.update(counts[row["part"]])
            if "error" in found:
                row["result"], row["note"] = "ERROR", str(found["error"])
            elif row["part"] == "off-grid":
                judge_point(row, found)
            else:
                judge_entry(row, found)
    except (CheckError, KeyError, TypeError, ValueError) as error:
        for row in rows:
            row["result"], row["note"] = "ERROR", f"unreadable worker outcome ({error})"


def check(cell, corner_names, tables=COMMITTED, build=BUILD, workers=2,
          corners_toml=corners.CORNERS_TOML, replay=True, only=None):
    """the rows of every off-grid point and replayed entry of the cell at the corners, and
    the failures that name no row; only names the arcs to run, which keep their places"""
    description = cells.load(cell)
    name = description["cell"]
    arcs = constraint_arcs(description)
    if not arcs:
        raise CheckError(f"{name}: no constraint arcs to check")
    if not corner_names:
        raise CheckError("no corner to check")
    keys = [jobs.arc_key(arc) for arc in arcs]
    if only is not None and (not only or set(only) - set(keys)):
        raise CheckError(f"{name}: arcs {sorted(set(only) - set(keys))} are not its own")
    tables, build = Path(tables), Path(build)
    rows, failures, payloads, batches = [], [], [], []
    for corner_name in corner_names:
        corner = corners.find_corner(corner_name, corners_toml)
        try:
            result = read_result(tables / corner_name / f"{name}.json", corner_name, name)
            ramp = shapes.kit_ramp(corner)
        except (CheckError, TableError) as error:
            failures.append(f"{corner_name} {name}: ERROR {error}")
            continue
        netlist = build / "netlists" / corner_name / f"{name}.sp"
        numbers = {"line": 0, "grid": 0}
        for arc in arcs:
            key = jobs.arc_key(arc)
            try:
                record = find_record(result, arc)
                shape = "line" if record.get("index_2") is None else "grid"
                number = numbers[shape]
                named = record["tables"] if isinstance(record.get("tables"), dict) else {}
                numbers[shape] += sum(table in named for table in constraints.TABLES)
                if only is not None and key not in only:
                    continue
                items = plan_arc(description, arc, record, number, ramp, replay)
            except CheckError as error:
                failures.append(f"{corner_name} {name} {key}: ERROR {error}")
                continue
            batch = [dict(item, corner=corner_name, cell=name, arc=key, result="ERROR",
                          note="not run") for item in items]
            rows += batch
            batches.append(batch)
            folder = f"{arc['pin']}_{arc['related_pin']}_{arc['timing_type']}"
            payloads.append({
                "cell": cell, "corner": corner, "netlist": str(netlist.resolve()),
                "run_dir": str((build / "runs" / "constraint_check" / corner_name / name
                                / folder).resolve()),
                "cache_dir": str((build / "cache").resolve()), "arc": arc, "record": record,
                "items": items, "tolerances": {key: result[key] for key in TOLERANCES}})
    parts = "off-grid points and replayed entries" if replay else "off-grid points"
    print(f"constraint check: {len(rows)} {parts} of {len(payloads)} arcs in {workers} workers",
          file=sys.stderr, flush=True)
    for batch, outcome in zip(batches, run_workers(payloads, workers)):
        fill(batch, outcome)
    return rows, failures


# output
def row_line(row):
    if row["part"] == "off-grid":
        where = (f"{row['corner']} {row['cell']} {row['arc']} {row['table']} off-grid at "
                 f"{point_text(row['x'], row['y'])}")
    else:
        where = (f"{row['corner']} {row['cell']} {row['arc']} {row['table']} replay of entry "
                 f"{entry_text(row['entry'])} at {point_text(row['x'], row['y'])}")
    if row["result"] == "ERROR":
        return f"{where}: ERROR {row['note']}"
    if row["part"] == "off-grid":
        text = (f"{where}: table {row['table_ns']:.5f} ns, bisected {row['bisected_ns']:.5f} ns "
                f"in {row['search']}, {row['difference_ps']:+.2f} ps, {row['trialled']} more "
                f"trialled at table + {BOUND * 1000:g} ps, {row['result']}")
    else:
        text = (f"{where}: {row['table_ns']:.5f} ns trialled in {row['trialled']} searches, "
                f"{row['result']}")
    return f"{text}, {row['note']}" if row["note"] else text


def passed(rows, failures):
    return bool(rows) and not failures and all(row["result"] == "pass" for row in rows)


def closing_line(rows, failures, replay=True):
    points = [row for row in rows if row["part"] == "off-grid"]
    entries = [row for row in rows if row["part"] == "replay"]
    good = sum(row["result"] == "pass" for row in points)
    text = (f"constraint check: {good} of {len(points)} off-grid points within "
            f"{BOUND * 1000:g} ps")
    found = worst(rows)
    if found is not None:
        text += (f", worst {found['difference_ps']:+.2f} ps at {found['corner']} "
                 f"{found['arc']} {found['table']} {point_text(found['x'], found['y'])}")
    if replay:
        held = sum(row["result"] == "pass" for row in entries)
        text += f", {held} of {len(entries)} replayed entries hold"
    else:
        text += ", replay not run"
    if failures:
        text += f", {len(failures)} failures without a row"
    return text + (", PASS" if passed(rows, failures) else ", FAIL")


def count_lines(rows):
    seen = {}
    for row in rows:
        if "bisections" in row:
            seen[(row["corner"], row["cell"], row["arc"], row["part"])] = row
    return [f"constraint check: {corner} {cell} {arc} {part}: {row['bisections']} bisections, "
            f"{row['trials']} trials, {row['transients']} transients"
            for (corner, cell, arc, part), row in seen.items()]


def _figure(value, form):
    return "" if value is None else format(value, form)


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], row["cell"], row["arc"], row["table"], row["part"],
                             entry_text(row["entry"]), _figure(row["x"], ".9g"),
                             _figure(row["y"], ".9g"), _figure(row["table_ns"], ".6f"),
                             _figure(row.get("bisected_ns"), ".6f"),
                             _figure(row.get("difference_ps"), ".3f"), row.get("search", ""),
                             row.get("trialled", ""), row["result"],
                             row.get("bisections", ""), row.get("trials", ""),
                             row.get("transients", ""), row.get("note", "")])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="constraint tables against a fresh bisection from the wide bracket at "
                    "off-grid points, and a replay of their entries")
    parser.add_argument("--tables", default=str(COMMITTED),
                        help="folder of the constraint tables, CORNER/CELL.json each")
    parser.add_argument("--build", default=str(BUILD),
                        help="folder of the netlists, the cache and the run folders")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--corners", default=str(corners.CORNERS_TOML))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--replay", action=argparse.BooleanOptionalAction, default=True,
                        help="replay the corner entries of every grid and every entry of "
                             "every line (default on)")
    parser.add_argument("--arc", action="append", metavar="KEY",
                        help="check this arc alone, as 'CLK to CLK (min_pulse_width)'; "
                             "repeatable")
    parser.add_argument("--csv", metavar="PATH", help="write every row to PATH")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        rows, failures = check(args.cell, args.corner, args.tables, args.build, args.jobs,
                               args.corners, args.replay, args.arc)
    except (CheckError, cells.CellError, corners.CornerError) as error:
        print(f"constraint check: FAIL, {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(row_line(row))
    for failure in failures:
        print(failure)
    for line in count_lines(rows):
        print(line)
    if args.csv:
        write_csv(rows, args.csv)
        print(f"wrote {args.csv}")
    print(closing_line(rows, failures, args.replay))
    return 0 if passed(rows, failures) else 1


if __name__ == "__main__":
    sys.exit(main())
