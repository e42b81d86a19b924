import argparse
import hashlib
import json
import math
import shutil
import sys
import time
from pathlib import Path

from ifaged import cells, corners
from ifaged.liberty.header import KitError

BUILD = Path("build")


def _netlists(args):
    from ifaged import netlist as netlists
    from ifaged.nbti import shift
    corner = corners.find_corner(args.corner, args.corners)
    for cell in args.cells:
        name = cells.load(cell)["cell"]
        source = BUILD / "extracted" / f"{name}.spice"
        if not source.is_file():
            raise SystemExit(f"ifaged: {source} missing (run signoff extract first)")
        target = BUILD / "netlists" / args.corner / f"{name}.sp"
        target.parent.mkdir(parents=True, exist_ok=True)
        if corner["age"] == "fresh":
            shutil.copyfile(source, target)
            print(f"wrote {target}")
            continue

        # aged: every pmos gate behind its shift from the profile's table
        table_path = BUILD / "shift" / corner["age"] / f"{name}.csv"
        if not table_path.is_file():
            raise SystemExit(f"ifaged: {table_path} missing (run ifaged shift first)")
        try:
            table = shift.read_devices(table_path)
            extracted = netlists.read(source, name)
            for device in extracted.pmos():
                row = table.get(device.instance)
                if row is not None and row["gate"] != device.gate:
                    raise netlists.NetlistError(
                        f"{table_path}: {device.instance} has gate {row['gate']} in the table "
                        f"and {device.gate} in {source}")
            text = netlists.age(extracted, {k: row["dvth"] for k, row in table.items()})
        except (shift.ClassError, netlists.NetlistError) as error:
            raise SystemExit(f"ifaged: {error}")
        target.write_text(text)
        print(f"wrote {target} ({len(table)} PMOS shifts from {table_path})")


def _job(payload):
    if "aged" in payload:
        from ifaged.char import pair
        return pair.main_worker(**payload)
    from ifaged.char import job
    return job.main_worker(**payload)


OUTPUTS = {"delays": "tables", "constraints": "constraints"}


def _payload(cell, corner, kind="delays", aged=None, **tolerances):
    """one job: a corner alone, or a fresh corner with its aged partner on the aged netlist"""
    netlist = (aged or corner)["name"]
    return {"cell": cell, "corner": corner,
            **({"aged": aged} if aged is not None else {}),
            "netlist": str((BUILD / "netlists" / netlist / f"{cell}.sp").resolve()),
            "run_dir": str((BUILD / "runs" / corner["name"] / cell).resolve()),
            "cache_dir": str((BUILD / "cache").resolve()),
            "out_path": str((BUILD / OUTPUTS[kind] / corner["name"] / f"{cell}.json").resolve()),
            "kind": kind, **tolerances}


def _tolerances(shared):
    """reltol, trtol and chgtol of a corner's jobs: the pair's own where the corner shares its
    index with an aged partner"""
    from ifaged.char import job
    if shared:
        return {"reltol": job.DELTA_RELTOL, "trtol": job.DELTA_TRTOL,
                "chgtol": job.DELTA_CHGTOL}
    return {"reltol": job.RELTOL, "trtol": job.TRTOL, "chgtol": job.CHGTOL}


def _split(payload):
    """the payloads of a job's parts, each with a run folder and result of its own"""
    from ifaged.char import job
    out = []
    for part in job.parts(cells.load(payload["cell"]), payload["kind"]):
        run_dir = Path(payload["run_dir"]) / part["name"]
        out_path = run_dir / "result.json"
        out.append(dict(payload, part=part, run_dir=str(run_dir), out_path=str(out_path)))
    return out


def _run(payloads, jobs, target=None):
    """the parts of every job, each in a worker process of its own, merged into the job's
    results (a pair's fresh and aged one each); the names of the jobs that failed. A part that
    fails or whose worker dies fails its job by name while the other parts go on. target runs
    one part (_job unless given)"""
    from ifaged import workers
    from ifaged.char import job
    split = [(payload, _split(payload)) for payload in payloads]
    # a result left by an earlier command is never merged
    for _, parts in split:
        for part in parts:
            Path(part["out_path"]).unlink(missing_ok=True)
    tasks = [(f"{payload['cell']} at {payload['corner']['name']}"
              + (f" and {payload['aged']['name']}" if "aged" in payload else "")
              + f", {part['part']['name']}", target or _job, (part,))
             for payload, parts in split for part in parts]
    outcomes = iter(workers.run(tasks, jobs))
    failed = []
    session = None
    for payload, parts in split:
        corners_of = [payload["corner"]] + ([payload["aged"]] if "aged" in payload else [])
        label = " and ".join(f"{payload['cell']} at {corner['name']}" for corner in corners_of)
        done = [next(outcomes) for _ in parts]
        if not all(outcome.ok for outcome in done):
            failed.append(label)
            continue
        try:
            found = [job.read_results(part["out_path"], len(corners_of)) for part in parts]
            description = cells.load(payload["cell"])
            merged = [job.merge([results[number] for results in found], description,
                                payload["kind"])
                      for number in range(len(corners_of))]
        except (OSError, ValueError, job.JobError) as error:
            failed.append(label)
            print(f"ifaged: {label}: the parts do not merge: {error}", file=sys.stderr)
            continue
        if len(merged) == 2:
            _share(merged, corners_of)
        for corner, result in zip(corners_of, merged):
            if payload["kind"] == "constraints":
                if session is None:
                    from ifaged.spice.ngspice import Session
                    session = Session()
                result = _stamp(result, payload, corner, session)
            out_path = BUILD / OUTPUTS[payload["kind"]] / corner["name"] / f"{payload['cell']}.json"
            out_path.parent.mkdir(parents=True, exist_ok=True)
            out_path.write_text(json.dumps(result, indent=1))
            print(f"{corner['name']} {payload['cell']}: "
                  + ", ".join(f"{k} {v}" for k, v in result["summary"].items()), file=sys.stderr)
    return failed


def _share(results, corners_of):
    """the record of a pair's shared index: its partner, and the delta rounds and splits of
    its arcs"""
    arcs = [arc.get("refinement", {}) for arc in results[0]["arcs"]]
    rounds = max([entry.get("delta_rounds", 1) for entry in arcs] or [1])
    splits = sum(entry.get("delta_splits", 0) for entry in arcs)
    within = [line for entry in arcs for line in entry.get("within_bound", [])]
    past = [line for entry in arcs for line in entry.get("past_bound", [])]
    for result, other in zip(results, corners_of[::-1]):
        result["shared_index"] = {"with": other["name"], "one_job": True, "rounds": rounds,
                                  "delta_splits": splits, "within_bound": within,
                                  "past_bound": past}


def _characterise(args):
    corner = corners.find_corner(args.corner, args.corners)
    names = [cells.load(cell)["cell"] for cell in args.cells]
    started = time.time()
    aged = corners.find_corner(args.shared, args.corners) if args.shared else None
    if aged is not None and (corner["age"] != "fresh" or aged["age"] == "fresh"):
        raise SystemExit(f"ifaged: --shared pairs a fresh corner with an aged one, not "
                         f"{corner['name']} with {aged['name']}")
    failed = _run([_payload(name, corner, kind=args.kind, aged=aged,
                            **_tolerances(aged is not None)) for name in names], args.jobs)
    if failed:
        raise SystemExit(f"ifaged: {len(failed)} jobs failed: {', '.join(failed)}")
    print(f"{args.corner}: {len(names)} cells in {time.time() - started:.1f} s", file=sys.stderr)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _built_from(cell, corner, partner=None):
    """the netlist and deck corner of a corner's tables, and the gate offsets its runs hold:
    a pair runs on the aged netlist and deck, its fresh half with every offset at zero"""
    if partner is None:
        return BUILD / "netlists" / corner["name"] / f"{cell}.sp", corner, None
    aged = corner if corner["age"] != "fresh" else partner
    offsets = "shifts" if corner is aged else "zero"
    return BUILD / "netlists" / aged["name"] / f"{cell}.sp", aged, offsets


def _stamp(result, payload, corner=None, session=None):
    """constraint tables name what they were built from, so that a stale file is refused"""
    from ifaged.char import job
    cell = payload["cell"]
    corner = corner or payload["corner"]
    partner = None
    if "aged" in payload:
        partner = payload["aged"] if corner is payload["corner"] else payload["corner"]
    netlist, deck_corner, offsets = _built_from(cell, corner, partner)
    inputs, code = job.constraint_inputs(cell, corner, netlist, result["reltol"],
                                         result["trtol"], result["chgtol"], session,
                                         deck_corner=deck_corner)
    result["netlist"] = str(netlist)
    result["inputs"] = {"netlist_sha256": digest(netlist),
                        "description_sha256": digest(cells.cell_file(cell)), **inputs,
                        **({"gate_offsets": offsets} if offsets else {}),
                        "code_sha256": code, "generated_by": "make constraints"}
    return result


def _constraint_arcs(args, corner, description, session=None):
    """the constraint arcs of a cell from its committed tables, refused where anything they
    were built from differs from what is now built; arcs whose grid did not converge are left
    out, named"""
    from ifaged.char import constraints, job
    cell = description["cell"]
    if not args.constraints:
        raise SystemExit(f"ifaged: {cell} has constraint arcs and no --constraints folder")
    path = Path(args.constraints) / f"{cell}.json"
    try:
        found = json.loads(path.read_text())
        inputs = found["inputs"]
        arcs = found["arcs"]
        if (found["cell"], found["corner"]) != (cell, corner["name"]):
            raise ValueError(f"tables of {found['cell']} at {found['corner']}")
        shared = "shared_index" in found
        if shared and not isinstance(found["shared_index"]["with"], str):
            raise ValueError("a shared_index that names no partner")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"ifaged: {path}: no constraint tables of {cell} at "
                         f"{corner['name']} ({error})") from None

    # tolerances as characterise would choose them for this corner now
    wanted = _tolerances(shared)
    for name, value in wanted.items():
        built = found.get(name)
        if isinstance(built, bool) or not isinstance(built, (int, float)) \
                or not math.isfinite(built):
            raise SystemExit(f"ifaged: {path}: {name} is missing or not a number ({built!r})")
        if built != value:
            kind = "of a shared index" if shared else "of a corner alone"
            raise SystemExit(f"ifaged: {path}: built with {name} {built!r}, and the {name} "
                             f"{kind} is now {value!r}; run make constraints")

    partner = None
    if shared:
        try:
            partner = corners.find_corner(found["shared_index"]["with"], args.corners)
        except corners.CornerError as error:
            raise SystemExit(f"ifaged: {path}: {error}") from None
    netlist, deck_corner, offsets = _built_from(cell, corner, partner)
    now, code = job.constraint_inputs(cell, corner, netlist, session=session,
                                      deck_corner=deck_corner, **wanted)
    now.update({"netlist_sha256": digest(netlist),
                "description_sha256": digest(cells.cell_file(cell)),
                "gate_offsets": offsets})
    for name in ("netlist_sha256", "description_sha256", "deck_key", "kit_sha256", "corner",
                 "settings", "gate_offsets"):
        if inputs.get(name) != now[name]:
            raise SystemExit(f"ifaged: {path}: built with another {name} than the one now "
                             f"in force; run make constraints")
    if inputs.get("code_sha256") != code:
        print(f"ifaged: note: {path} was built by other search code than this tree's; the "
              f"constraint check decides whether its values still hold", file=sys.stderr)
    _check_partner(path, found)
    kept = []
    for arc in arcs:
        if arc["timing_type"] not in cells.CONSTRAINT_TYPES:
            continue
        refinement = arc.get("refinement", {})
        worst = refinement.get("worst_run_ps")
        if not isinstance(worst, (int, float)) or isinstance(worst, bool) \
                or not math.isfinite(worst) or worst < 0:
            raise SystemExit(f"ifaged: {path}: {job.arc_key(arc)} has no worst_run_ps in its "
                             f"refinement record ({worst!r})")
        # every run off the final grid counts, edge middles of a split along the other axis
        # among them, as they can miss past the bound where each cell middle agrees
        if worst > 1000 * constraints.BOUND:
            print(f"ifaged: {cell} {job.arc_key(arc)} at {corner['name']} is left out: a run "
                  f"off its grid misses the table by {worst} ps, past "
                  f"{1000 * constraints.BOUND:g} ps", file=sys.stderr)
            continue
        if refinement.get("converged") is False:
            print(f"ifaged: note: {cell} {job.arc_key(arc)} at {corner['name']} stopped "
                  f"splitting at its limits with its worst run off the grid {worst} ps, within "
                  f"{1000 * constraints.BOUND:g} ps", file=sys.stderr)
        kept.append(arc)
    return kept


def _check_partner(path, found):
    """the fresh and aged tables of a shared index must have the same index for every arc"""
    partner = found.get("shared_index", {}).get("with")
    if partner is None:
        return
    other = path.parent.parent / partner / path.name
    try:
        theirs = {job_key(arc): (arc["index_1"], arc.get("index_2"))
                  for arc in json.loads(other.read_text())["arcs"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"ifaged: {path}: its partner {other} of the shared index cannot be "
                         f"read ({error})") from None
    mine = {job_key(arc): (arc["index_1"], arc.get("index_2")) for arc in found["arcs"]}
    if mine != theirs:
        raise SystemExit(f"ifaged: {path} and {other} do not share one index per arc")


def job_key(arc):
    return f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"


def _write(args):
    from ifaged.liberty import header as kit
    from ifaged.liberty import writer
    corner = corners.find_corner(args.corner, args.corners)
    header = kit.read_header(kit.kit_lib_path(corner["kit_lib"]))
    entries = []
    session = None
    for cell in args.cells:
        description = cells.load(cell)
        path = BUILD / "tables" / args.corner / f"{description['cell']}.json"
        if not path.is_file():
            raise SystemExit(f"ifaged: {path} missing (characterise first)")
        tables = json.loads(path.read_text())
        if corner["age"] != "fresh":
            description, tables = _delta_misses_left_out(description, tables, corner, path)
        if args.without_constraints:
            for arc in description["arc"]:
                if arc["timing_type"] in cells.CONSTRAINT_TYPES:
                    print(f"ifaged: {description['cell']} {job_key(arc)} at {corner['name']} is "
                          f"left out: no constraint tables at this corner", file=sys.stderr)
            description = dict(description, arc=[
                arc for arc in description["arc"]
                if arc["timing_type"] not in cells.CONSTRAINT_TYPES])
        elif any(arc["timing_type"] in cells.CONSTRAINT_TYPES for arc in description["arc"]):
            if session is None:
                from ifaged.spice.ngspice import Session
                session = Session()
            kept = _constraint_arcs(args, corner, description, session)
            tables["arcs"] = tables["arcs"] + kept
            written = {job_key(arc) for arc in kept}
            description = dict(description, arc=[
                arc for arc in description["arc"]
                if arc["timing_type"] not in cells.CONSTRAINT_TYPES or job_key(arc) in written])
        entries.append((description, tables))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    writer.write_library(out, corner, header, entries, command=args.command)
    print(f"wrote {out}")


def _delta_misses_left_out(description, tables, corner, path):
    """an aged arc whose delta still misses its bound after the split is left out, named with
    its worst middle"""
    from ifaged.char import shared
    try:
        missed = {job_key(arc): arc["refinement"].get("past_bound", [])
                  for arc in tables["arcs"] if "refinement" in arc}
    except (KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"ifaged: {path}: garbled refinement record ({error!r})") from None
    out = {key for key, lines in missed.items() if lines}
    for key in sorted(out):
        print(f"ifaged: {description['cell']} {key} at {corner['name']} is left out: its "
              f"aged-minus-fresh delta misses the bound of {shared.DELTA_PERCENT:g}% or "
              f"{1000 * shared.DELTA_NS:g} ps at {len(missed[key])} middles after the split, "
              f"first {missed[key][0]}", file=sys.stderr)
    return (dict(description, arc=[arc for arc in description["arc"]
                                   if job_key(arc) not in out]),
            dict(tables, arcs=[arc for arc in tables["arcs"] if job_key(arc) not in out]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged")
    commands = parser.add_subparsers(dest="command_name", required=True)

    netlists = commands.add_parser("netlists", help="write the netlists of a corner")
    netlists.add_argument("--corner", required=True)
    netlists.add_argument("--corners", default=corners.CORNERS_TOML)
    netlists.add_argument("cells", nargs="+")
    netlists.set_defaults(run=_netlists)

    characterise = commands.add_parser("characterise", help="tables of cells at a corner")
    characterise.add_argument("--corner", required=True)
    characterise.add_argument("--corners", default=corners.CORNERS_TOML)
    characterise.add_argument("--jobs", type=int, default=2)
    characterise.add_argument("--shared", metavar="AGED_CORNER",
                              help="characterise this aged corner too, on one index per arc")
    characterise.add_argument("--constraints", dest="kind", action="store_const",
                              const="constraints", default="delays",
                              help="the constraint arcs alone, into build/constraints")
    characterise.add_argument("cells", nargs="+")
    characterise.set_defaults(run=_characterise)

    write = commands.add_parser("write", help="Liberty of a corner from its tables")
    write.add_argument("--corner", required=True)
    write.add_argument("--corners", default=corners.CORNERS_TOML)
    write.add_argument("--out", required=True)
    write.add_argument("--command", default="make models")
    tables = write.add_mutually_exclusive_group()
    tables.add_argument("--constraints", metavar="DIR",
                        help="the constraint tables of the corner's cells, CELL.json each")
    tables.add_argument("--without-constraints", action="store_true",
                        help="leave every constraint arc out, naming each")
    write.add_argument("cells", nargs="+")
    write.set_defaults(run=_write)

    from ifaged.nbti import calibrate, shift
    shift.add_parser(commands)
    calibrate.add_parser(commands)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (cells.CellError, corners.CornerError, KitError) as error:
        raise SystemExit(f"ifaged: {error}")


if __name__ == "__main__":
    main()
