"""zero-offset runs of the mission pair: the aged netlist with every gate offset altered to zero
against the fresh netlist, at the slowest point of the kit's index of each delay arc"""
import argparse
import math
import shlex
import sys
import time
from pathlib import Path

from ifaged import cells, corners, workers
from ifaged.char import stimulus
from ifaged.char.bench import JobError, arc_key, gate_offsets
from ifaged.liberty import header as kit

BUILD = Path("build")
NS = 1e-9
PF = 1e-12
PS = 1e-12
# the specification's bound on a zero-offset run against the fresh netlist, in seconds
LIMIT = 0.1e-12
QUANTITIES = ("delay", "transition")
# how a run holds the gate offsets: the fresh netlist has none, the aged one at zero or shifted
OFFSETS = ("absent", "zero", "shifts")
# the two corners of the pair must agree in everything that a run reads
SHARED = ("process", "voltage", "temperature", "kit_lib")


class ZeroOffsetError(RuntimeError):
    pass


# inputs
def netlists(cell, fresh, aged, build=BUILD):
    """the fresh and the aged netlist of a cell; the aged one must hold gate offsets and the
    fresh one none"""
    for name in SHARED:
        if fresh.get(name) != aged.get(name):
            raise ZeroOffsetError(f"{fresh['name']} and {aged['name']} differ in {name}")
    paths = [(Path(build) / "netlists" / corner["name"] / f"{cell}.sp").resolve()
             for corner in (fresh, aged)]
    for path in paths:
        if not path.is_file():
            raise ZeroOffsetError(f"{path}: netlist missing")
    try:
        held = [gate_offsets(path, cell) for path in paths]
    except JobError as error:
        raise ZeroOffsetError(str(error)) from None
    if held[0]:
        raise ZeroOffsetError(f"{paths[0]}: the fresh netlist holds {len(held[0])} gate offsets")
    if not held[1]:
        raise ZeroOffsetError(f"{paths[1]}: no gate offsets in the aged netlist")
    return paths


def slowest_points(job):
    """per delay arc, the greatest slew and load of the kit's index (ns, pF) and the label of
    every plan in every history"""
    where = {}
    for arc in job.description.get("arc", []):
        if arc["timing_type"] in cells.CONSTRAINT_TYPES:
            continue
        index_1, index_2 = job.kit_index(arc)
        if not index_1 or not index_2:
            raise ZeroOffsetError(f"{job.cell} {arc_key(arc)}: empty kit index")
        plans = [plan.label() for plan in stimulus.plans_for(job.description, arc)]
        if not plans:
            raise ZeroOffsetError(f"{job.cell} {arc_key(arc)}: no plans")
        where[arc_key(arc)] = {"slew_ns": max(index_1), "load_pf": max(index_2),
                               "plans": plans}
    if not where:
        raise ZeroOffsetError(f"{job.cell}: no delay arc")
    return where


# runs, one worker process a netlist
def measure(cell, corner, netlist, run_dir, cache_dir, offsets, where):
    """delay and transition in seconds of the given plans at the given point of each arc, at
    the tolerances of the mission pair"""
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL, Job
    if offsets not in OFFSETS:
        raise ZeroOffsetError(f"offsets {offsets!r} is none of {', '.join(OFFSETS)}")
    job = Job(cell, corner, netlist, run_dir, cache_dir, reltol=DELTA_RELTOL,
              trtol=DELTA_TRTOL, chgtol=DELTA_CHGTOL)
    if (offsets == "absent") != (not job.offsets):
        raise ZeroOffsetError(f"{netlist}: {len(job.offsets)} gate offsets where the run "
                              f"holds them {offsets}")
    job.aged = offsets == "shifts"
    job.open()
    arcs = {arc_key(arc): arc for arc in job.description.get("arc", [])}
    unknown = sorted(set(where) - set(arcs))
    if unknown:
        raise ZeroOffsetError(f"{job.cell} has no arc {unknown[0]}")
    found = {}
    for key, place in where.items():
        plans = {plan.label(): plan for plan in stimulus.plans_for(job.description, arcs[key])}
        values = {}
        for label in place["plans"]:
            if label not in plans:
                raise ZeroOffsetError(f"{job.cell} {key} has no plan {label}")
            result = job.arc_point(plans[label], place["slew_ns"] * NS, place["load_pf"] * PF,
                                   {})
            values[label] = {name: result[name] for name in QUANTITIES}
        found[key] = values
        print(f"zero_offset: {job.cell} {job.corner['name']} offsets {offsets}, {key}: "
              f"{len(values)} plans, {job.counts['transients']} transients so far",
              file=sys.stderr, flush=True)
    return {"arcs": found, "transients": job.counts["transients"],
            "cache_hits": job.cache.hits}


# comparison
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value):
        raise ZeroOffsetError(f"{what}: {value!r} is not a number")
    return float(value)


def values_of(run, key, plans, what):
    """the delay and transition of every plan of an arc in one run's result"""
    try:
        found = run["arcs"][key]
        if set(found) != set(plans):
            raise ZeroOffsetError(f"{what} {key}: plans {sorted(found)} where {sorted(plans)} "
                                  f"were due")
        return {label: {name: number(found[label][name], f"{what} {key} {label} {name}")
                        for name in QUANTITIES} for label in plans}
    except (KeyError, TypeError, AttributeError) as error:
        raise ZeroOffsetError(f"{what} {key}: garbled result ({error!r})") from None


def compare(cell, where, fresh, zero):
    """one row per arc and plan with both runs and their differences (zero offset minus fresh
    netlist), and a line for every difference past the limit"""
    rows, misses = [], []
    for key, place in where.items():
        fresh_values = values_of(fresh, key, place["plans"], "fresh netlist")
        zero_values = values_of(zero, key, place["plans"], "zero offset")
        for label in place["plans"]:
            differences = {name: zero_values[label][name] - fresh_values[label][name]
                           for name in QUANTITIES}
            past = [name for name in QUANTITIES if abs(differences[name]) > LIMIT]
            for name in past:
                misses.append(f"{cell} {key} {label} at {place['slew_ns']:g} ns, "
                              f"{place['load_pf']:g} pF: {name} differs by "
                              f"{differences[name] / PS:.4f} ps")
            rows.append({"arc": key, "plan": label, "slew_ns": place["slew_ns"],
                         "load_pf": place["load_pf"], "fresh": fresh_values[label],
                         "zero": zero_values[label], "differences": differences,
                         "miss": bool(past)})
    return rows, misses


def greatest(rows):
    """the largest difference of any row in magnitude, in seconds"""
    return max(abs(value) for row in rows for value in row["differences"].values())


# the whole check
def check(names, fresh, aged, jobs=2, build=BUILD):
    """rows, misses and run counts of every cell; a run that fails, or a netlist or result
    that is missing or garbled, stops the check"""
    from ifaged.char.job import Job
    build = Path(build)
    cache_dir = str((build / "cache").resolve())
    tasks, wheres = [], {}
    for cell in names:
        fresh_netlist, aged_netlist = netlists(cell, fresh, aged, build)
        runs = build / "runs" / "zero_offset" / cell
        try:
            where = slowest_points(Job(cell, aged, aged_netlist, runs / "zero_offset", cache_dir))
        except (JobError, kit.KitError, stimulus.StimulusError) as error:
            raise ZeroOffsetError(f"{cell}: {error}") from None
        wheres[cell] = where
        # the aged netlist runs at the aged corner, so its deck is that of the mission pair
        tasks.append((f"{cell} fresh netlist", measure,
                      (cell, fresh, str(fresh_netlist), str((runs / "fresh_netlist").resolve()),
                       cache_dir, "absent", where)))
        tasks.append((f"{cell} zero offset", measure,
                      (cell, aged, str(aged_netlist), str((runs / "zero_offset").resolve()),
                       cache_dir, "zero", where)))
    outcomes = workers.run(tasks, jobs, prefix="zero_offset")
    failed = [f"{outcome.label}: {outcome.error}" for outcome in outcomes if not outcome.ok]
    if failed:
        raise ZeroOffsetError(f"{len(failed)} of {len(outcomes)} runs failed: "
                              + "; ".join(failed))
    results = {}
    for cell, fresh_outcome, zero_outcome in zip(names, outcomes[0::2], outcomes[1::2]):
        fresh_run, zero_run = fresh_outcome.value, zero_outcome.value
        rows, misses = compare(cell, wheres[cell], fresh_run, zero_run)
        try:
            counts = {label: (int(run["transients"]), int(run["cache_hits"]))
                      for label, run in (("fresh netlist", fresh_run),
                                         ("zero offset", zero_run))}
        except (KeyError, TypeError, ValueError) as error:
            raise ZeroOffsetError(f"{cell}: a run has no counts ({error!r})") from None
        results[cell] = {"rows": rows, "misses": misses, "counts": counts}
    return results


# report
def render(command, commit, fresh, aged, results, seconds):
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL
    lines = [
        f"Generated by `{command}` at {commit}.",
        "",
        "# Zero-offset runs of the mission pair",
        "",
        f"The fresh tables of {fresh['name']} are run on the aged netlist of "
        f"{aged['name']} with every gate-offset source altered to 0 V. At the slowest point "
        f"of the kit's index of each delay arc (greatest slew and load), every plan in every "
        f"history was run on that netlist with its offsets at zero and on the fresh netlist, "
        f"which is the extracted netlist unchanged. Each netlist ran in a worker process of "
        f"its own at the tolerances of the pair (reltol {DELTA_RELTOL:g}, trtol "
        f"{DELTA_TRTOL:g}, chgtol {DELTA_CHGTOL:g}). Delay and transition must agree within "
        f"{LIMIT / PS:g} ps. Delays and transitions are in ns, differences (zero offset minus "
        f"fresh netlist) in ps.",
    ]
    for cell, found in results.items():
        arcs = {}
        for row in found["rows"]:
            arcs.setdefault(row["arc"], []).append(row)
        for key, rows in arcs.items():
            lines += ["", f"## {cell} {key} at {rows[0]['slew_ns']:g} ns, "
                          f"{rows[0]['load_pf']:g} pF", "",
                      "| plan | fresh netlist delay | fresh netlist transition | zero offset "
                      "delay | zero offset transition | delay difference | transition "
                      "difference | result |",
                      "|---|---|---|---|---|---|---|---|"]
            for row in rows:
                lines.append(
                    f"| {row['plan']} | {row['fresh']['delay'] / NS:.6f} | "
                    f"{row['fresh']['transition'] / NS:.6f} | {row['zero']['delay'] / NS:.6f} | "
                    f"{row['zero']['transition'] / NS:.6f} | "
                    f"{row['differences']['delay'] / PS:.4f} | "
                    f"{row['differences']['transition'] / PS:.4f} | "
                    f"{'MISS' if row['miss'] else 'pass'} |")
        counts = found["counts"]
        lines += ["", f"{cell}: {len(found['rows'])} plans, greatest difference "
                      f"{greatest(found['rows']) / PS:.4f} ps, {len(found['misses'])} misses. "
                      f"The fresh netlist ran {counts['fresh netlist'][0]} transients "
                      f"({counts['fresh netlist'][1]} cache hits), the zero offset "
                      f"{counts['zero offset'][0]} ({counts['zero offset'][1]} cache hits)."]
    misses = sum(len(found["misses"]) for found in results.values())
    lines += ["", f"Result: {'FAIL' if misses else 'pass'}, in {seconds:.0f} s of wall time.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="ifaged.verify.zero_offset", description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--aged", required=True)
    parser.add_argument("--corners", default=corners.CORNERS_TOML)
    parser.add_argument("--out", required=True, metavar="MD")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = Path(args.out)
    started = time.time()
    try:
        fresh = corners.find_corner(args.corner, args.corners)
        aged = corners.find_corner(args.aged, args.corners)
        if fresh["age"] != "fresh" or aged["age"] == "fresh":
            raise ZeroOffsetError(f"{args.corner} must be a fresh corner and {args.aged} an "
                                  f"aged one")
        names = [cells.load(cell)["cell"] for cell in args.cells]
        results = check(names, fresh, aged, args.jobs, Path(args.build))
    except (ZeroOffsetError, JobError, cells.CellError, corners.CornerError, kit.KitError,
            ValueError) as error:
        # a report of an earlier run is removed, so a run that stopped leaves no pass behind
        out.unlink(missing_ok=True)
        raise SystemExit(f"zero_offset: {error}")
    except Exception:
        out.unlink(missing_ok=True)
        raise
    from ifaged import runs as run_names
    command = shlex.join(["python", "-m", "ifaged.verify.zero_offset", *argv])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(command, run_names.commit(), fresh, aged, results,
                          time.time() - started))
    print(f"wrote {out}")
    misses = [miss for found in results.values() for miss in found["misses"]]
    for cell, found in results.items():
        print(f"zero_offset: {cell}: {len(found['rows'])} plans, greatest difference "
              f"{greatest(found['rows']) / PS:.4f} ps")
    if misses:
        raise SystemExit(f"zero_offset: FAIL, {len(misses)} past {LIMIT / PS:g} ps: "
                         + "; ".join(misses))
    print("zero_offset: PASS")


if __name__ == "__main__":
    main()
