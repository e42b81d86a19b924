import argparse
import json
import multiprocessing
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ifaged import cells, corners, workers
from ifaged.char.shared import DELAY_TABLES, delta_bound

BUILD = Path("build")
# halving the step may move a delay or transition by this much at the chosen rule
MOVE_PERCENT = 0.5
# the direct aged-minus-fresh delay at each arc's slowest grid corner, at the chosen settings
# and with each tightened in turn: a tightening may move it by this share of its bound
DELTA_SHARE = 0.1
VARIANTS = ("chosen", "step halved", "reltol / 10", "hold doubled")
# relative tolerance, truncation error factor and least charge tolerance (C) tried for the
# delta jobs; of those whose tightenings all pass, the one whose runs take the fewest time
# points is chosen
CANDIDATES = ((1e-3, 0.15, 1e-16), (3e-4, 0.15, 1e-16), (1e-4, 1.0, 1e-16),
              (1e-4, 0.15, 1e-14), (1e-4, 0.15, 1e-16))


class StudyError(RuntimeError):
    pass


def grid_and_middles(index_1, index_2):
    points = [(x, y) for x in index_1 for y in index_2]
    points += [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
               for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    return points


def run_divisor(cell, corner, netlist, divisor, run_dir, cache_dir):
    """every arc of a cell at its grid points and cell middles, at one step rule"""
    from ifaged.char import job as jobs
    started = time.time()
    run = jobs.Job(cell, corner, netlist, run_dir, cache_dir)
    run.step_divisor = divisor
    run.open()
    values = []
    for arc in run.description.get("arc", []):
        label = f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"
        index_1, index_2 = run.kit_index(arc)
        evaluate = run.evaluator(arc)
        points = grid_and_middles(index_1, index_2)
        for number, (slew, load) in enumerate(points, start=1):
            for table, value in evaluate(slew, load).items():
                values.append({"arc": label, "table": table, "slew": slew, "load": load,
                               "value": value})
            run.progress(f"{label} at 1/{divisor} of the slew", number, len(points))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return {"divisor": divisor, "values": values, "transients": run.counts["transients"],
            "core_seconds": usage.ru_utime + usage.ru_stime,
            "wall_seconds": time.time() - started}


def run_variant(cell, corner, netlist, variant, reltol, trtol, chgtol, run_dir, cache_dir):
    """delay tables of every arc at the slowest corner of its grid, every history, at a
    candidate tolerance with one setting tightened"""
    from ifaged.char import job as jobs
    started = time.time()
    run = jobs.Job(cell, corner, netlist, run_dir, cache_dir, reltol=reltol, trtol=trtol,
                   chgtol=chgtol)
    if variant == "step halved":
        run.step_divisor = 2 * jobs.STEP_DIVISOR
    elif variant == "reltol / 10":
        run.options = [f"option reltol={reltol / 10:g}"]
    elif variant == "hold doubled":
        run.hold_factor = 2.0
    elif variant != "chosen":
        raise StudyError(f"unknown variant {variant}")
    run.open()
    values = {}
    for arc in run.description.get("arc", []):
        index_1, index_2 = run.kit_index(arc)
        point = (max(index_1), max(index_2))
        found = run.evaluator(arc, every_history=True)(*point)
        values[jobs.arc_key(arc)] = dict({table: found[table] for table in DELAY_TABLES
                                          if table in found}, point=list(point))
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return {"variant": variant, "reltol": reltol, "trtol": trtol, "chgtol": chgtol,
            "corner": corner["name"], "values": values,
            "transients": run.counts["transients"], "time_points": run.counts["time_points"],
            "core_seconds": usage.ru_utime + usage.ru_stime,
            "wall_seconds": time.time() - started}


def _worker(payload):
    if "variant" in payload:
        return run_variant(**payload)
    return run_divisor(**payload)


def delta_moves(results, fresh, aged):
    """per arc and delay table: the delta, its bound and the move of each tightening, of one
    candidate tolerance"""
    found = {(r["variant"], r["corner"]): r["values"] for r in results}
    for variant in VARIANTS:
        for corner in (fresh, aged):
            if (variant, corner) not in found:
                raise StudyError(f"no {variant} run at {corner}")
    rows = []
    chosen = found[("chosen", fresh)]
    for arc in sorted(chosen):
        for table in DELAY_TABLES:
            if table not in chosen[arc]:
                continue

            def delta(variant):
                try:
                    return found[(variant, aged)][arc][table] - found[(variant, fresh)][arc][table]
                except KeyError:
                    raise StudyError(f"the {variant} runs have no {arc} {table}") from None

            base = delta("chosen")
            bound = delta_bound(base)
            moves = {variant: delta(variant) - base for variant in VARIANTS[1:]}
            rows.append({"arc": arc, "table": table, "point": chosen[arc]["point"],
                         "delta": base, "bound": bound, "moves": moves,
                         "passed": all(abs(m) < DELTA_SHARE * bound for m in moves.values())})
    if not rows:
        raise StudyError("no delay table was run")
    return rows


def candidate_runs(results, candidate):
    return [r for r in results
            if (r.get("reltol"), r.get("trtol"), r.get("chgtol")) == tuple(candidate)]


def time_points(runs):
    """time points of a candidate's runs at its own settings, the cost it would bring"""
    chosen = [r for r in runs if r["variant"] == "chosen"]
    try:
        return sum(int(r["time_points"]) for r in chosen)
    except (KeyError, TypeError, ValueError):
        raise StudyError("a chosen run has no count of time points") from None


def choose_tolerance(results, fresh, aged):
    """rows of every candidate (reltol, trtol, chgtol), and of those whose tightenings all
    pass the one whose runs take the fewest time points, the earlier in CANDIDATES on a tie"""
    by_candidate = {}
    for candidate in CANDIDATES:
        runs = candidate_runs(results, candidate)
        if not runs:
            raise StudyError("no runs at reltol {:g}, trtol {:g}, chgtol {:g}".format(*candidate))
        by_candidate[candidate] = delta_moves(runs, fresh, aged)
    passing = [candidate for candidate in CANDIDATES
               if all(row["passed"] for row in by_candidate[candidate])]
    chosen = min(passing, key=lambda c: time_points(candidate_runs(results, c)), default=None)
    return by_candidate, chosen


def render_deltas(by_candidate, chosen, results, fresh, aged, cell):
    from ifaged.char import job as jobs
    lines = [
        "## Aged-minus-fresh delay",
        "",
        f"The direct aged-minus-fresh delay of {cell} ({aged} less {fresh}) was run at the "
        f"slowest corner of each arc's kit grid, in every set-up history, with a step of "
        f"1/{jobs.STEP_DIVISOR} of the smaller slew and set-up steps by the settling rule, at "
        f"each candidate setting of the relative tolerance (reltol), the truncation error "
        f"factor (trtol) and the least charge tolerance (chgtol, C), and with each setting "
        f"tightened in turn: the step halved, reltol divided by ten, every set-up step doubled. "
        f"ngspice holds the truncation error of a step to trtol times reltol times the greater "
        f"of a charge and chgtol, so reltol divided by ten tightens the step control tenfold as "
        f"well as the Newton tolerance. A tightening passes when it moves the delta by less "
        f"than {DELTA_SHARE:g} of its bound (20% or 1 ps). Of the candidates whose tightenings "
        f"all pass, the one whose runs at its own settings take the fewest time points is the "
        f"setting of the fresh and aged jobs of a shared index and of the delta check's direct "
        f"runs. Delays are in ns, the delta, its bound and the moves in ps; time points are "
        f"those of the candidate's fresh and aged runs at its own settings, core-s those of its "
        f"eight runs.",
        "",
        "| reltol | trtol | chgtol | arc | table | slew, load | delta | bound | step halved "
        "| reltol / 10 | hold doubled | passes | transients | time points | core-s |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for candidate, rows in by_candidate.items():
        reltol, trtol, chgtol = candidate
        runs = candidate_runs(results, candidate)
        cost = sum(r["transients"] for r in runs)
        points = time_points(runs)
        seconds = sum(r.get("core_seconds", 0.0) for r in runs)
        for number, row in enumerate(rows):
            moves = [f"{1000 * row['moves'][v]:+.3f}" for v in VARIANTS[1:]]
            lines.append(f"| {reltol:g} | {trtol:g} | {chgtol:g} | {row['arc']} | "
                         f"{row['table']} | {row['point'][0]:g}, "
                         f"{row['point'][1]:g} | {1000 * row['delta']:.3f} | "
                         f"{1000 * row['bound']:.3f} | " + " | ".join(moves)
                         + f" | {'yes' if row['passed'] else 'no'} | "
                         + (f"{cost} | {points} | {seconds:.0f} |" if number == 0
                            else " | | |"))
    lines.append("")
    failed = []
    if chosen is None:
        lines.append("No candidate passes, so no tolerance serves the delta check.")
        failed.append("no candidate")
    elif chosen != (jobs.DELTA_RELTOL, jobs.DELTA_TRTOL, jobs.DELTA_CHGTOL):
        lines.append("The study chooses reltol {:g}, trtol {:g} and chgtol {:g}, but "
                     "ifaged/char/job.py uses DELTA_RELTOL = {:g}, DELTA_TRTOL = {:g} and "
                     "DELTA_CHGTOL = {:g}.".format(*chosen, jobs.DELTA_RELTOL, jobs.DELTA_TRTOL,
                                                   jobs.DELTA_CHGTOL))
        failed.append("DELTA_RELTOL")
    else:
        lines.append("The passing candidate with the fewest time points is reltol {:g}, trtol "
                     "{:g} and chgtol {:g}, which ifaged/char/job.py uses as DELTA_RELTOL, "
                     "DELTA_TRTOL and DELTA_CHGTOL. The value tables of a corner without an "
                     "aged partner keep reltol {:g}, trtol {:g} and chgtol {:g}.".format(
                         *chosen, jobs.RELTOL, jobs.TRTOL, jobs.CHGTOL))
    lines.append("")
    return "\n".join(lines), failed


def largest_move(coarse, fine):
    """greatest relative change from the finer run, with where it was seen"""
    finer = {(v["arc"], v["table"], v["slew"], v["load"]): v["value"] for v in fine["values"]}
    worst = {"delay": (0.0, None), "transition": (0.0, None)}
    for entry in coarse["values"]:
        key = (entry["arc"], entry["table"], entry["slew"], entry["load"])
        if key not in finer:
            raise StudyError(f"1/{fine['divisor']} run has no {key}")
        reference = finer[key]
        if reference == 0:
            raise StudyError(f"{key} is zero at 1/{fine['divisor']}, so no relative move")
        move = 100.0 * abs(entry["value"] - reference) / abs(reference)
        kind = "transition" if entry["table"].endswith("transition") else "delay"
        if worst[kind][1] is None or move > worst[kind][0]:
            worst[kind] = (move, key)
    if len(finer) != len(coarse["values"]):
        raise StudyError(f"runs at 1/{coarse['divisor']} and 1/{fine['divisor']} hold other points")
    return worst


def choose(results):
    """the coarsest rule whose halving moves nothing by more than MOVE_PERCENT"""
    by_divisor = {r["divisor"]: r for r in results}
    rows = []
    for divisor in sorted(by_divisor):
        if 2 * divisor not in by_divisor:
            continue
        worst = largest_move(by_divisor[divisor], by_divisor[2 * divisor])
        passed = all(move <= MOVE_PERCENT for move, _ in worst.values())
        rows.append((divisor, worst, passed))
    if not rows:
        raise StudyError("no rule was run beside its halving")
    chosen = next((divisor for divisor, _, passed in rows if passed), None)
    return rows, chosen


def _where(key):
    arc, table, slew, load = key
    return f"{arc} {table}, {slew:g} ns, {load:g} pF"


def render(results, rows, chosen, cell, corner, commit, cores, deltas=""):
    by_divisor = {r["divisor"]: r for r in results}
    lines = [
        "Generated by `make reports/step_study.md` (ifaged/char/study.py).",
        "",
        "# Transient step study",
        "",
        f"The largest transient step is the smaller of the input slew and the expected output "
        f"slew divided by a divisor. Each rule below was run on {cell} at {corner} at every grid "
        f"point and grid-cell middle of the kit's index, in every side state, and compared with "
        f"the run at twice the divisor. A rule passes when halving its step moves no delay or "
        f"transition by more than {MOVE_PERCENT}%. The figures come from one run at commit "
        f"{commit}, one worker process per rule, on a machine with {cores} cores.",
        "",
        "| divisor | transients | core-s | core-s per transient | worst delay move % | at "
        "| worst transition move % | at | halving passes | worst move against the finest run % |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    passed_by = {divisor: (worst, passed) for divisor, worst, passed in rows}
    finest = max(by_divisor)
    for divisor in sorted(by_divisor):
        result = by_divisor[divisor]
        cost = f"{result['core_seconds']:.0f}"
        each = f"{result['core_seconds'] / max(result['transients'], 1):.3f}"
        if divisor in passed_by:
            worst, passed = passed_by[divisor]
            delay, transition = worst["delay"], worst["transition"]
            columns = [f"{delay[0]:.3f}", _where(delay[1]), f"{transition[0]:.3f}",
                      _where(transition[1]), "yes" if passed else "no"]
        else:
            columns = ["", "", "", "", "(no halving run)"]
        if divisor == finest:
            columns.append("(finest run)")
        else:
            against = largest_move(result, by_divisor[finest])
            columns.append(f"{max(move for move, _ in against.values()):.3f}")
        lines.append(f"| {divisor} | {result['transients']} | {cost} | {each} | "
                     + " | ".join(columns) + " |")
    lines.append("")
    if chosen is None:
        lines.append("No rule passed, so the rule was not changed.")
    else:
        lines.append(f"The coarsest rule that passes is a divisor of {chosen}, which "
                     f"ifaged/char/job.py uses as STEP_DIVISOR. The study covers this cell and "
                     f"corner only. The halving test of tests/test_characterise.py guards the rule "
                     f"at two grid corners in every CI run.")
    lines.append("")
    return "\n".join(lines) + ("\n" + deltas if deltas else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged.char.study")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--corners", default=corners.CORNERS_TOML)
    parser.add_argument("--divisors", type=int, nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", required=True)
    parser.add_argument("--delta", nargs=2, metavar=("FRESH", "AGED"),
                        help="also run the delta study on these mission corners")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    corner = corners.find_corner(args.corner, args.corners)
    cell = cells.load(args.cell)["cell"]
    netlist = (BUILD / "netlists" / args.corner / f"{cell}.sp").resolve()
    if not netlist.is_file():
        raise SystemExit(f"ifaged.char.study: {netlist} missing (make the netlist first)")
    folder = (BUILD / "study" / args.corner / cell).resolve()
    # every rule starts from an empty cache, so its core-seconds are those of real runs
    shutil.rmtree(folder, ignore_errors=True)
    payloads = [{"cell": cell, "corner": corner, "netlist": str(netlist), "divisor": divisor,
                 "run_dir": str(folder / f"runs_{divisor}"),
                 "cache_dir": str(folder / f"cache_{divisor}")}
                for divisor in sorted(set(args.divisors), reverse=True)]
    if args.delta:
        for name in args.delta:
            mission = corners.find_corner(name, args.corners)
            path = (BUILD / "netlists" / name / f"{cell}.sp").resolve()
            if not path.is_file():
                raise SystemExit(f"ifaged.char.study: {path} missing (make the netlist first)")
            for reltol, trtol, chgtol in CANDIDATES:
                for variant in VARIANTS:
                    tag = f"{name}_{reltol:g}_{trtol:g}_{chgtol:g}_" + \
                        variant.replace(" / ", "_").replace(" ", "_")
                    payloads.append({"cell": cell, "corner": mission, "netlist": str(path),
                                     "variant": variant, "reltol": reltol, "trtol": trtol,
                                     "chgtol": chgtol,
                                     "run_dir": str(folder / f"runs_{tag}"),
                                     "cache_dir": str(folder / f"cache_{tag}")})
    # one payload a worker process, as libngspice allows one session in each
    tasks = [(f"{cell} at {payload['corner']['name']}, "
              + (f"divisor {payload['divisor']}" if "divisor" in payload else
                 f"{payload['variant']} at reltol {payload['reltol']:g}, trtol "
                 f"{payload['trtol']:g}, chgtol {payload['chgtol']:g}"),
              _worker, (payload,)) for payload in payloads]
    try:
        everything = workers.values(workers.run(tasks, args.jobs, "ifaged.char.study"))
    except workers.WorkerError as error:
        raise SystemExit(f"ifaged.char.study: {error}") from None
    (folder / "results.json").write_text(json.dumps(everything))
    results = [r for r in everything if "divisor" in r]
    deltas, failed = "", []
    if args.delta:
        variants = [r for r in everything if "variant" in r]
        by_candidate, chosen = choose_tolerance(variants, *args.delta)
        deltas, failed = render_deltas(by_candidate, chosen, variants, *args.delta, cell)

    rows, chosen = choose(results)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "ifaged"]).returncode != 0:
        commit += " with uncommitted changes to ifaged/"
    Path(args.out).write_text(render(results, rows, chosen, cell, args.corner, commit,
                                     multiprocessing.cpu_count(), deltas))
    print(f"wrote {args.out}; chosen divisor {chosen}", file=sys.stderr)
    if chosen is None or failed:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
