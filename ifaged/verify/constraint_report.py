import argparse
import csv
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

from ifaged import cells, corners
from ifaged.char import constraints
from ifaged.liberty import header as kit
from ifaged.liberty import reader
from ifaged.liberty.table import interpolate

NS = constraints.NS
PS = constraints.PS
CLASSES = ("setup", "hold", "recovery", "removal", "min_pulse_width")


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        data = json.loads(Path(path).read_text())
        data["arcs"], data["inputs"]
        return data
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no constraint tables ({error})") from None


def class_of(timing_type):
    return next(name for name in CLASSES if timing_type.startswith(name))


def arc_label(arc):
    return f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"


def cost_rows(data):
    """per table: grid, entries, searches, bisections, trials and core-seconds"""
    rows = []
    for arc in data["arcs"]:
        try:
            search = arc["search"]
            grid = "x".join(str(n) for n in arc["refinement"]["points"])
            for table, counts in sorted(search["tables"].items()):
                fresh = counts.get("fresh_searches", 0) + counts.get("wide_searches", 0)
                runs = counts.get("fresh_runs", 0) + counts.get("wide_runs", 0)
                seeded = counts.get("seeded_searches", 0)
                rows.append({
                    "arc": arc_label(arc), "table": table, "grid": grid,
                    "entries": counts["entries"], "states": counts["states"],
                    "bisections": counts.get("bisections", 0), "trials": counts.get("trials", 0),
                    "fresh": runs / fresh if fresh else None,
                    "seeded": counts.get("seeded_runs", 0) / seeded if seeded else None,
                    "core_seconds": counts.get("core_seconds", 0.0),
                    "converged": arc["refinement"].get("converged", True),
                    "worst_ps": arc["refinement"].get("worst_middle_ps"),
                    "worst_run_ps": arc["refinement"]["worst_run_ps"]})
        except (KeyError, TypeError) as error:
            raise ReportError(f"{data.get('corner')}: {arc_label(arc)} has no search record "
                              f"({error!r})") from None
    return rows


def floating_rows(data):
    """per arc, group and floating net, the least and greatest level over its histories"""
    rows = []
    for arc in data["arcs"]:
        try:
            for group, entry in sorted(arc["histories"].items()):
                for net, by_history in sorted(entry["floating"].items()):
                    if not by_history or any(
                            not isinstance(pair, list) or len(pair) != 2
                            or not all(isinstance(v, (int, float)) for v in pair)
                            for pair in by_history.values()):
                        raise ValueError(f"{net}: levels {by_history!r}")
                    least = min(by_history, key=lambda history: (by_history[history][0], history))
                    most = max(by_history, key=lambda history: (by_history[history][1], history))
                    rows.append({"arc": arc_label(arc), "group": group, "net": net,
                                 "least": by_history[least][0], "least_history": least,
                                 "greatest": by_history[most][1], "greatest_history": most})
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ReportError(f"{data.get('corner')}: {arc_label(arc)} has no record of its "
                              f"floating nets ({error!r})") from None
    return rows


def kit_differences(data, cell):
    """per constraint class, this project's value minus the kit's at every kit grid point of
    the kit's own table of the same corner, in ps"""
    corner = corners.find_corner(data["corner"], corners.CORNERS_TOML)
    found = {name: [] for name in CLASSES}
    theirs = reader.timing_tables(kit.kit_lib_path(corner["kit_lib"]), cell,
                                  reader.CONSTRAINT_TABLES)
    for arc in data["arcs"]:
        key = arc_label(arc)
        if key not in theirs:
            raise ReportError(f"the kit has no {key} of {cell}")
        for table, values in arc["tables"].items():
            if table not in theirs[key]:
                raise ReportError(f"the kit has no {table} of {key}")
            index_1, index_2, rows = theirs[key][table]
            for i, x in enumerate(index_1):
                if index_2 is None:
                    mine = interpolate(arc["index_1"], None, values, x)
                    found[class_of(arc["timing_type"])].append(1000 * (mine - rows[0][i]))
                    continue
                for j, y in enumerate(index_2):
                    mine = interpolate(arc["index_1"], arc["index_2"], values, x, y)
                    found[class_of(arc["timing_type"])].append(1000 * (mine - rows[i][j]))
    return found


# a rebuild under other search rules must give every entry of the kit's grid within this
REBUILD_PS = 1.0


def rebuild_differences(before, after, cell):
    """per arc and table, the kit grid points and the greatest |after - before| over them in
    ps, with the point that gives it; both builds are read at the grid points of the kit's
    own table of the corner"""
    if before.get("corner") != after.get("corner"):
        raise ReportError(f"the builds are of {before.get('corner')} and {after.get('corner')}")
    corner = corners.find_corner(after["corner"], corners.CORNERS_TOML)
    theirs = reader.timing_tables(kit.kit_lib_path(corner["kit_lib"]), cell,
                                  reader.CONSTRAINT_TABLES)
    earlier = {arc_label(arc): arc for arc in before["arcs"]}
    rows = []
    for arc in after["arcs"]:
        key = arc_label(arc)
        if key not in earlier:
            raise ReportError(f"the earlier build has no {key}")
        if key not in theirs:
            raise ReportError(f"the kit has no {key} of {cell}")
        for table, values in sorted(arc["tables"].items()):
            if table not in earlier[key]["tables"]:
                raise ReportError(f"the earlier build has no {table} of {key}")
            if table not in theirs[key]:
                raise ReportError(f"the kit has no {table} of {key}")
            old = earlier[key]
            index_1, index_2, _ = theirs[key][table]
            worst, where = -1.0, None
            for x in index_1:
                for y in (index_2 or [None]):
                    mine = interpolate(arc["index_1"], arc["index_2"], values, x, y)
                    first = interpolate(old["index_1"], old["index_2"], old["tables"][table],
                                        x, y)
                    if not (math.isfinite(mine) and math.isfinite(first)):
                        raise ReportError(f"{key} {table}: no number at {x:g}, {y}")
                    difference = abs(mine - first) * 1000.0
                    if difference > worst:
                        worst, where = difference, (x, y, first, mine)
            rows.append({"arc": key, "table": table,
                         "points": len(index_1) * len(index_2 or [None]), "worst_ps": worst,
                         "where": where, "within": worst <= REBUILD_PS})
    return rows


def totals(data):
    """entries, searches an entry, trials, trials an entry, runs a fresh search and
    core-seconds of a build"""
    rows = cost_rows(data)
    entries = sum(row["entries"] for row in rows)
    if not entries:
        raise ReportError(f"{data.get('corner')}: no entries")
    counts = [arc["search"]["tables"][name] for arc in data["arcs"]
              for name in arc["search"]["tables"]]
    fresh = sum(c.get("fresh_runs", 0) + c.get("wide_runs", 0) for c in counts)
    searches = sum(c.get("fresh_searches", 0) + c.get("wide_searches", 0) for c in counts)
    trials = sum(row["trials"] for row in rows)
    return {"entries": entries,
            "states": sum(row["entries"] * row["states"] for row in rows) / entries,
            "trials": trials, "per_entry": trials / entries,
            "fresh": fresh / searches if searches else None,
            "core_seconds": sum(row["core_seconds"] for row in rows)}


def sweep(corners_toml, cell, netlist, run_dir, cache_dir, step_ps=1.0, steps=5):
    """the data edge of the first stored-0 setup search swept in steps across its bisected
    value at the least slews of tt_025C_1v80, its pushout read apart from the judge"""
    from ifaged.char import job
    corner = corners.find_corner("tt_025C_1v80", corners_toml)
    run = job.Job(cell, corner, netlist, run_dir, cache_dir)
    run.open()
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising"}
    search = next(s for s in constraints.searches_for(run.description, arc, "rise_constraint")
                  if s.stored == 0 and s.history == "edge")
    searcher = constraints.Searcher(run, arc, wide=True)
    x = y = 0.01
    value = searcher.solve(search, x, y)
    reference = searcher.reference(search, x, y)
    rows = []
    for number in range(-steps, steps + 1):
        trial = value + number * step_ps * PS
        data, output, origin, _, _ = searcher.run(search, x, y, trial, reference["settle"],
                                                  reference["tail"])
        times, wave = data["time"], data[output]
        half = run.vdd / 2
        crossing = None
        for i in range(len(wave) - 1, 0, -1):
            if times[i] < origin:
                break
            if wave[i - 1] < half <= wave[i]:
                crossing = times[i - 1] + (half - wave[i - 1]) * (times[i] - times[i - 1]) \
                    / (wave[i] - wave[i - 1])
                break
        rows.append({"step": number, "offset_ps": number * step_ps,
                     "delay": None if crossing is None else crossing - origin,
                     "passed": bool(searcher.passes(search, x, y, trial, reference)),
                     "final": float(wave[-1])})
    return {"value": value, "delay": reference["delay"], "rows": rows}


def per(runs, searches):
    return f"{runs / searches:.1f}" if searches else "none"


def render_rebuild(results, before, cell):
    """the cost of the earlier build beside this one, and every table of this one against the
    earlier one at the kit's grid points"""
    lines = ["", "## Against the earlier build", "",
             f"The earlier build is the record of {before['run']}, read from "
             f"{before['path']}. Both are the job records of the runs that made the tables.", "",
             "| Corner | Build | Entries | Searches an entry | Trials | Trials an entry "
             "| Runs a fresh search | Core-s |", "|---|---|---|---|---|---|---|---|"]
    for corner, data in results.items():
        if corner not in before["results"]:
            raise ReportError(f"the earlier build has no tables of {corner}")
        for name, found in (("earlier", before["results"][corner]), ("this", data)):
            total = totals(found)
            fresh = "none" if total["fresh"] is None else f"{total['fresh']:.1f}"
            lines.append(f"| {corner} | {name} | {total['entries']} | {total['states']:.2f} "
                         f"| {total['trials']} | {total['per_entry']:.1f} | {fresh} "
                         f"| {total['core_seconds']:.0f} |")
    lines += ["", f"Each table of this build against the earlier one at every grid point of the "
              f"kit's own table of the corner, where a rebuild must agree within "
              f"{REBUILD_PS:g} ps.", "",
              "| Corner | Arc | Table | Kit points | Worst difference ps | At ns | Earlier ns "
              "| This ns | Within |", "|---|---|---|---|---|---|---|---|---|"]
    for corner, data in results.items():
        for row in rebuild_differences(before["results"][corner], data, cell):
            x, y, first, mine = row["where"]
            at = f"{x:g}" if y is None else f"{x:g}, {y:g}"
            lines.append(f"| {corner} | {row['arc']} | {row['table']} | {row['points']} "
                         f"| {row['worst_ps']:.3f} | {at} | {first:.6f} | {mine:.6f} "
                         f"| {'yes' if row['within'] else 'NO'} |")
    return lines


def render(results, kit_found, checks, swept, commit, before=None, cell=None):
    lines = ["# Constraints", ""]
    lines.append(
        f"Generated by `make reports/constraints.md` at commit {commit} from the committed "
        f"constraint tables in constraints/ ({', '.join(results)}), the rows of the last "
        f"constraint check and a sweep run by this command. The cost columns are the job "
        f"records of the run that made each file.")
    lines += ["", "## Cost per table", "",
              "| Corner | Arc | Table | Grid | Entries | Searches an entry | Bisections "
              "| Trials | Runs a fresh search | Runs a seeded search | Core-s | Converged "
              "| Worst middle ps | Worst run off the grid ps |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    totals = {}
    for corner, data in results.items():
        for row in cost_rows(data):
            total = totals.setdefault(corner, {"entries": 0, "bisections": 0, "trials": 0,
                                               "core_seconds": 0.0})
            for key in total:
                total[key] += row[key]
            fresh = "" if row["fresh"] is None else f"{row['fresh']:.1f}"
            seeded = "" if row["seeded"] is None else f"{row['seeded']:.1f}"
            lines.append(
                f"| {corner} | {row['arc']} | {row['table']} | {row['grid']} | {row['entries']} "
                f"| {row['states']} | {row['bisections']} | {row['trials']} | {fresh} "
                f"| {seeded} | {row['core_seconds']:.0f} | {'yes' if row['converged'] else 'no'} "
                f"| {row['worst_ps']} | {row['worst_run_ps']} |")
    lines += ["", "The plan's targets are under 1.5 searches an entry, 25 trials an entry and 7 "
              "runs a fresh search, and 5 runs an aged one. A run here is a trial transient of "
              "the bisection, with the far trial of a search's first point.", "",
              "| Corner | Entries | Searches an entry | Bisections | Trials | Runs a fresh search "
              "| Runs a seeded search | Core-s |", "|---|---|---|---|---|---|---|---|"]
    for corner, data in results.items():
        rows = cost_rows(data)
        total = totals[corner]
        states = sum(row["entries"] * row["states"] for row in rows) / total["entries"]
        counts = [arc["search"]["tables"][name] for arc in data["arcs"]
                  for name in arc["search"]["tables"]]
        fresh = sum(c.get("fresh_runs", 0) + c.get("wide_runs", 0) for c in counts)
        fresh_searches = sum(c.get("fresh_searches", 0) + c.get("wide_searches", 0)
                             for c in counts)
        seeded = sum(c.get("seeded_runs", 0) for c in counts)
        seeded_searches = sum(c.get("seeded_searches", 0) for c in counts)
        lines.append(
            f"| {corner} | {total['entries']} | {states:.2f} | {total['bisections']} "
            f"| {total['trials']} | {per(fresh, fresh_searches)} | {per(seeded, seeded_searches)} "
            f"| {total['core_seconds']:.0f} |")

    if before is not None:
        lines += render_rebuild(results, before, cell)

    lines += ["", "## Floating nets", "",
              "Nets whose level before the constrained edge differs between the histories of a "
              "group by more than 2% of the supply at a corner of the table's index, from the "
              "far trials there: the least and the greatest level over the histories and the "
              "corners, with the history that gives each.", "",
              "| Corner | Arc | Group | Net | Least V | History | Greatest V | History |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, data in results.items():
        for row in floating_rows(data):
            lines.append(f"| {corner} | {row['arc']} | {row['group']} | {row['net']} "
                         f"| {row['least']:.3f} | {row['least_history']} "
                         f"| {row['greatest']:.3f} | {row['greatest_history']} |")

    lines += ["", "## Against the kit at tt_025C_1v80", "",
              "This project's table, interpolated at each grid point of the kit's own table, "
              "minus the kit's value. It is not gated: the kit's characterisation criterion "
              "and load are not known here.", "",
              "| Class | Points | Median difference ps | Median absolute difference ps |",
              "|---|---|---|---|"]
    for name, values in kit_found.items():
        if values:
            lines.append(f"| {name} | {len(values)} | {statistics.median(values):+.1f} "
                         f"| {statistics.median(abs(v) for v in values):.1f} |")

    lines += ["", "## Check points", ""]
    if checks:
        lines += ["| Corner | Arc | Table | Kind | Point ns | Table ns | Found ns | Difference ps "
                  "| Result |", "|---|---|---|---|---|---|---|---|---|"]
        for row in checks:
            point = row["index_1_ns"] + ("" if not row.get("index_2_ns")
                                         else f", {row['index_2_ns']}")
            lines.append(f"| {row['corner']} | {row['arc']} | {row['table']} "
                         f"| {row.get('kind', 'off-grid')} | {point} | {row['table_ns']} "
                         f"| {row.get('bisected_ns', '')} | {row.get('difference_ps', '')} "
                         f"| {row['result']} |")
    else:
        lines.append("No check rows were given to this run.")

    lines += ["", "## Second simulation", "",
              f"The data edge of the setup of D (rise_constraint, stored 0, edge history) at "
              f"0.01 ns, 0.01 ns of tt_025C_1v80 was swept in 1 ps steps across its bisected "
              f"value of {swept['value'] / PS:.2f} ps. The undisturbed CLK to Q delay was "
              f"{swept['delay'] / PS:.2f} ps, so the pushout limit is "
              f"{1.1 * swept['delay'] / PS:.2f} ps.", "",
              "| Offset ps | Delay ps | Pushout | Trial |", "|---|---|---|---|"]
    for row in swept["rows"]:
        delay = "none" if row["delay"] is None else f"{row['delay'] / PS:.2f}"
        pushout = "" if row["delay"] is None else f"{row['delay'] / swept['delay'] - 1:.2%}"
        lines.append(f"| {row['offset_ps']:+.0f} | {delay} | {pushout} "
                     f"| {'pass' if row['passed'] else 'fail'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--constraints", default="constraints")
    parser.add_argument("--check", metavar="CSV", help="rows of ifaged.verify.constraints")
    parser.add_argument("--netlist", required=True, help="fresh tt netlist for the sweep")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", action="append", required=True,
                        help="a corner whose committed tables are reported")
    parser.add_argument("--before", metavar="DIR",
                        help="constraint tables of an earlier build, by corner, to compare")
    parser.add_argument("--before-run", metavar="TEXT",
                        help="the run that made the earlier tables")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    # the sweep's job changes into its run folder, so every path is taken absolute first
    out = Path(args.out).resolve()
    earlier = Path(args.before).resolve() if args.before else None
    root = Path.cwd()
    try:
        cell = cells.load(args.cell)["cell"]
        results = {}
        for corner in args.corner:
            results[corner] = read(Path(args.constraints).resolve() / corner / f"{cell}.json")
        if "tt_025C_1v80" not in results:
            raise ReportError("the kit comparison needs the tables of tt_025C_1v80")
        kit_found = kit_differences(results["tt_025C_1v80"], cell)
        before = None
        if args.before:
            if not args.before_run:
                raise ReportError("--before needs --before-run naming the run that made them")
            before = {"run": args.before_run, "path": args.before,
                      "results": {corner: read(earlier / corner / f"{cell}.json")
                                  for corner in args.corner}}
        checks = []
        if args.check:
            with open(args.check, newline="") as handle:
                checks = list(csv.DictReader(handle))
            if not checks:
                raise ReportError(f"{args.check}: no rows")
        run_dir = (Path(args.build) / "runs" / "constraint_sweep").resolve()
        swept = sweep(corners.CORNERS_TOML, cell, Path(args.netlist).resolve(), run_dir,
                      (Path(args.build) / "cache").resolve())
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True, cwd=root).stdout.strip()
        out.write_text(render(results, kit_found, checks, swept, commit, before, cell))
    except (ReportError, reader.ReaderError, kit.KitError, corners.CornerError,
            cells.CellError, constraints.ConstraintError) as error:
        print(f"constraint report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
