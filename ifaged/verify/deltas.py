"""aged-minus-fresh delay: the two libraries' interpolated difference against direct fresh and
aged runs between the grid (architecture, Verification), and direct deltas against the
committed reference that the planted faults must break"""
import argparse
import csv
import math
import multiprocessing
import sys
from pathlib import Path

from ifaged import cells, corners
from ifaged.char.shared import DELAY_TABLES, delta_bound
from ifaged.liberty import header as kit
from ifaged.liberty import reader
from ifaged.liberty.table import interpolate

BUILD = Path("build")
COLUMNS = ["arc", "sense", "slew_ns", "load_pf", "fresh_ns", "aged_ns", "delta_ns", "run"]
# check points as (slew interval, fraction, load interval, fraction) on the kit's index of
# each arc; -1 is the last interval. no fraction is a dyadic one, so no split lands on them
PLACES = [(1, 0.3, 1, 0.6), (3, 0.6, 3, 0.3), (-1, 0.45, 2, 0.45), (2, 0.45, -1, 0.45),
          (-1, 0.6, -1, 0.3)]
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


def off_grid(value, index):
    span = index[-1] - index[0]
    return all(abs(value - mark) > ON_GRID * span for mark in index)


def sense(table):
    return "rise" if table == "cell_rise" else "fall"


# direct runs, one worker process per corner
def direct_worker(cell, corner, netlist, run_dir, cache_dir, where):
    """delay of every delay table of the cell's arcs at the given points, in ns"""
    from ifaged.char.job import Job, arc_key
    job = Job(cell, corner, netlist, run_dir, cache_dir)
    job.open()
    found = {}
    for arc in job.description.get("arc", []):
        key = arc_key(arc)
        evaluate = job.evaluator(arc)
        found[key] = [[x, y, {name: value for name, value in evaluate(x, y).items()
                              if name in DELAY_TABLES}] for x, y in where[key]]
    job.cache.commit()
    return found, job.counts["transients"]


def direct(cell, fresh, aged, where, jobs=2, build=BUILD):
    payloads = []
    for corner in (fresh, aged):
        netlist = (build / "netlists" / corner["name"] / f"{cell}.sp").resolve()
        if not netlist.is_file():
            raise DeltaError(f"{netlist}: netlist missing")
        payloads.append({"cell": cell, "corner": corner, "netlist": str(netlist),
                         "run_dir": str((build / "runs" / "deltas" / corner["name"] / cell)
                                        .resolve()),
                         "cache_dir": str((build / "cache").resolve()), "where": where})
    context = multiprocessing.get_context("spawn")
    with context.Pool(processes=max(1, min(jobs, 2)), maxtasksperchild=1) as pool:
        handles = [pool.apply_async(_worker, (payload,)) for payload in payloads]
        results = []
        for payload, handle in zip(payloads, handles):
            try:
                results.append(handle.get())
            except Exception as error:
                raise DeltaError(f"{cell} at {payload['corner']['name']}: direct runs failed: "
                                 f"{error}") from None
    (first, fresh_count), (second, aged_count) = results
    print(f"deltas: {cell}: {fresh_count} fresh and {aged_count} aged transients run, cached "
          f"points aside",
          file=sys.stderr)
    return rows(first, second)


def _worker(payload):
    return direct_worker(**payload)


def rows(fresh_runs, aged_runs):
    """one row per arc, delay table and point, in ns"""
    out = []
    for key in sorted(fresh_runs):
        if key not in aged_runs or len(aged_runs[key]) != len(fresh_runs[key]):
            raise DeltaError(f"{key}: fresh and aged runs differ in their points")
        for (x, y, fresh), (ax, ay, aged) in zip(fresh_runs[key], aged_runs[key]):
            if (x, y) != (ax, ay):
                raise DeltaError(f"{key}: fresh and aged runs differ in their points")
            for table in DELAY_TABLES:
                if (table in fresh) != (table in aged):
                    raise DeltaError(f"{key}: {table} in one run only")
                if table not in fresh:
                    continue
                for value in (fresh[table], aged[table]):
                    if not math.isfinite(value):
                        raise DeltaError(f"{key} {table} at {x:g} ns, {y:g} pF: no number")
                out.append({"arc": key, "sense": sense(table), "slew_ns": x, "load_pf": y,
                            "fresh_ns": fresh[table], "aged_ns": aged[table],
                            "delta_ns": aged[table] - fresh[table]})
    return out


# checks
def miss(found, wanted):
    """the direct delta found misses the wanted one by more than its bound"""
    if not (math.isfinite(found) and math.isfinite(wanted)):
        raise DeltaError("a delta is not a number")
    return abs(found - wanted) > delta_bound(wanted)


def against_libraries(runs, fresh_lib, aged_lib, cell):
    """each direct delta against the libraries' interpolated difference; lines and misses"""
    fresh_tables = reader.timing_tables(fresh_lib, cell)
    aged_tables = reader.timing_tables(aged_lib, cell)
    lines, misses = [], []
    for row in runs:
        table = "cell_rise" if row["sense"] == "rise" else "cell_fall"
        label = f"{cell} {row['arc']} {row['sense']} at {row['slew_ns']:.6g} ns, " \
                f"{row['load_pf']:.6g} pF"
        guesses = []
        for path, tables in ((fresh_lib, fresh_tables), (aged_lib, aged_tables)):
            if row["arc"] not in tables or table not in tables[row["arc"]]:
                raise DeltaError(f"{path}: {cell} has no {row['arc']} {table}")
            index_1, index_2, values = tables[row["arc"]][table]
            if not (off_grid(row["slew_ns"], index_1) and off_grid(row["load_pf"], index_2)):
                raise DeltaError(f"{path}: {label} lies on the grid")
            guesses.append(interpolate(index_1, index_2, values, row["slew_ns"], row["load_pf"]))
        interpolated = guesses[1] - guesses[0]
        missed = miss(interpolated, row["delta_ns"])
        lines.append(line(row, f"libraries {1000 * interpolated:.3f} ps, direct "
                          f"{1000 * row['delta_ns']:.3f} ps", delta_bound(row["delta_ns"]),
                          missed))
        if missed:
            misses.append(label)
    return lines, misses


def line(row, figures, bound, missed):
    # the cell-prefixed label of a miss is what the fault entries look for, so a passing
    # point is printed without it
    return (f"  {row['arc']}, {row['sense']}, {row['slew_ns']:.6g} ns, {row['load_pf']:.6g} pF: "
            f"{figures}, bound {1000 * bound:.3f} ps, {'MISS' if missed else 'pass'}")


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise DeltaError(f"{path}: reference missing")
    with path.open(newline="") as handle:
        table = list(csv.reader(handle))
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
        if not math.isclose(row["aged_ns"] - row["fresh_ns"], row["delta_ns"],
                            rel_tol=1e-4, abs_tol=1e-6):
            raise DeltaError(f"{path}: line {number} delta is not aged minus fresh")
        out.append(row)
    if not out:
        raise DeltaError(f"{path}: no rows")
    return out


def _same_point(row, other):
    return (row["arc"], row["sense"]) == (other["arc"], other["sense"]) and \
        math.isclose(row["slew_ns"], other["slew_ns"], rel_tol=1e-6) and \
        math.isclose(row["load_pf"], other["load_pf"], rel_tol=1e-6)


def against_reference(runs, reference, cell, path):
    """each direct delta against the committed one at the same point; lines and misses"""
    lines, misses = [], []
    for row in runs:
        label = f"{cell} {row['arc']} {row['sense']} at {row['slew_ns']:.6g} ns, " \
                f"{row['load_pf']:.6g} pF"
        matches = [other for other in reference if _same_point(row, other)]
        if len(matches) != 1:
            raise DeltaError(f"{path}: {len(matches)} rows for {label}")
        wanted = matches[0]["delta_ns"]
        missed = miss(row["delta_ns"], wanted)
        lines.append(line(row, f"direct {1000 * row['delta_ns']:.3f} ps, reference "
                          f"{1000 * wanted:.3f} ps", delta_bound(wanted), missed))
        if missed:
            misses.append(label)
    extra = [other for other in reference if not any(_same_point(row, other) for row in runs)]
    if extra:
        raise DeltaError(f"{path}: {len(extra)} rows match no check point, first "
                         f"{extra[0]['arc']} {extra[0]['sense']}")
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
            writer.writerow([row["arc"], row["sense"], f"{row['slew_ns']:.9g}",
                             f"{row['load_pf']:.9g}", fresh, aged,
                             f"{float(aged) - float(fresh):.6f}", run])


def check_points(cell, corner):
    """the fixed check points of each arc, on the kit's index of the corner"""
    from ifaged.char.job import arc_key
    description = cells.load(cell)
    path = kit.kit_lib_path(corner["kit_lib"])
    records = kit.read_cell_indices(path, description["cell"])
    where = {}
    for arc in description.get("arc", []):
        for entry in records:
            if (entry["pin"], entry["related_pin"], entry["timing_type"]) == \
                    (arc["pin"], arc["related_pin"], arc["timing_type"]) and entry["tables"]:
                table = next(iter(entry["tables"].values()))
                where[arc_key(arc)] = points(table["index_1"], table["index_2"])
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
        runs = direct(cell, fresh, aged, check_points(cell, fresh), args.jobs)
        misses = []
        if args.libs:
            lines, found = against_libraries(
                runs, Path(args.libs) / f"ifaged_hd__{fresh['name']}.lib",
                Path(args.libs) / f"ifaged_hd__{aged['name']}.lib", cell)
            print("\n".join(lines))
            print(f"deltas: libraries against direct runs: {len(runs) - len(found)} of "
                  f"{len(runs)} within 20% or 1 ps")
            misses += found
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
