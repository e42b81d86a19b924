import argparse
import json
import multiprocessing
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
    from ifaged.char import job
    return job.main_worker(**payload)


def _payload(cell, corner, start_index=None, histories=None, reltol=None, known=None,
             trtol=None, chgtol=None):
    return {"cell": cell, "corner": corner,
            "netlist": str((BUILD / "netlists" / corner["name"] / f"{cell}.sp").resolve()),
            "run_dir": str((BUILD / "runs" / corner["name"] / cell).resolve()),
            "cache_dir": str((BUILD / "cache").resolve()),
            "out_path": str((BUILD / "tables" / corner["name"] / f"{cell}.json").resolve()),
            "start_index": start_index, "histories": histories,
            **({"reltol": reltol} if reltol is not None else {}),
            **({"trtol": trtol} if trtol is not None else {}),
            **({"chgtol": chgtol} if chgtol is not None else {}),
            **({"known": known} if known is not None else {})}


def _split(payload):
    """the payloads of a job's parts, each with a run folder and result of its own"""
    from ifaged.char import job
    out = []
    for part in job.parts(cells.load(payload["cell"])):
        run_dir = Path(payload["run_dir"]) / part["name"]
        out_path = run_dir / "result.json"
        out.append(dict(payload, part=part, run_dir=str(run_dir), out_path=str(out_path)))
    return out


def _run(payloads, jobs):
    """the parts of every job, each in its own worker process, merged into the job's result;
    the names of the jobs that failed"""
    from ifaged.char import job
    context = multiprocessing.get_context("spawn")
    failed = []
    split = [(payload, _split(payload)) for payload in payloads]
    # a result left by an earlier command is never merged
    for _, parts in split:
        for part in parts:
            Path(part["out_path"]).unlink(missing_ok=True)
    count = sum(len(parts) for _, parts in split)
    with context.Pool(processes=max(1, min(jobs, count)), maxtasksperchild=1) as pool:
        pending = [(payload, [(part, pool.apply_async(_job, (part,))) for part in parts])
                   for payload, parts in split]
        for payload, handles in pending:
            label = f"{payload['cell']} at {payload['corner']['name']}"
            broken = False
            for part, handle in handles:
                try:
                    handle.get()
                except Exception as error:
                    broken = True
                    print(f"ifaged: {label}, {part['part']['name']} failed: {error}",
                          file=sys.stderr)
            if broken:
                failed.append(label)
                continue
            try:
                results = [json.loads(Path(part["out_path"]).read_text()) for part, _ in handles]
                merged = job.merge(results, cells.load(payload["cell"]))
            except (OSError, ValueError, job.JobError) as error:
                failed.append(label)
                print(f"ifaged: {label}: the parts do not merge: {error}", file=sys.stderr)
                continue
            out_path = Path(payload["out_path"])
            out_path.parent.mkdir(parents=True, exist_ok=True)
            out_path.write_text(json.dumps(merged, indent=1))
            print(f"{payload['corner']['name']} {payload['cell']}: "
                  + ", ".join(f"{k} {v}" for k, v in merged["summary"].items()), file=sys.stderr)
    return failed


def _characterise(args):
    corner = corners.find_corner(args.corner, args.corners)
    names = [cells.load(cell)["cell"] for cell in args.cells]
    started = time.time()
    if args.shared:
        _characterise_shared(args, corner, names)
    else:
        failed = _run([_payload(name, corner) for name in names], args.jobs)
        if failed:
            raise SystemExit(f"ifaged: {len(failed)} jobs failed: {', '.join(failed)}")
    print(f"{args.corner}: {len(names)} cells in {time.time() - started:.1f} s", file=sys.stderr)


def _characterise_shared(args, fresh, names):
    """fresh and aged jobs of a cell refined on one index per arc, the union of both, split
    further where the interpolated aged-minus-fresh delay misses its bound at a middle"""
    from ifaged.char import job, shared
    aged = corners.find_corner(args.shared, args.corners)
    for name in names:
        starts = histories = None
        known = {}
        splits = 0
        for number in range(1, shared.ROUNDS + 1):
            failed = _run([_payload(name, corner, starts, histories, job.DELTA_RELTOL,
                                    known.get(corner["name"]), job.DELTA_TRTOL,
                                    job.DELTA_CHGTOL)
                           for corner in (fresh, aged)], args.jobs)
            if failed:
                raise SystemExit(f"ifaged: {len(failed)} jobs failed: {', '.join(failed)}")
            paths = [BUILD / "tables" / c["name"] / f"{name}.json" for c in (fresh, aged)]
            results = [json.loads(path.read_text()) for path in paths]
            # a later round measures only the points this one has not
            for corner, path in zip((fresh, aged), paths):
                kept = BUILD / "runs" / corner["name"] / name / f"round{number}.json"
                kept.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(path, kept)
                known[corner["name"]] = str(kept.resolve())
            try:
                first, second = (shared.indices(result) for result in results)
                common = shared.union(first, second)
                runs = [shared.histories(result) for result in results]
                agreed = shared.agreed_histories(*runs)
                if first != common or second != common or runs[0] != agreed \
                        or runs[1] != agreed:
                    print(f"{name}: round {number}, fresh and aged indices or set-up histories "
                          f"differ; both rerun on their union", file=sys.stderr)
                    starts, histories = common, agreed
                    continue
                misses = shared.delta_misses(*results)
                residual = []
                if misses:
                    count = sum(len(found) for found in misses.values())
                    try:
                        if number == shared.ROUNDS:
                            raise shared.PointLimit(f"{count} middles still miss after "
                                                    f"{shared.ROUNDS} rounds")
                        starts = shared.split(common, misses, results)
                    except shared.PointLimit as limit:
                        # past its limits the split stops, unless a middle misses the
                        # bound itself, which the libraries would then miss there
                        residual = shared.past_the_bound(misses)
                        if residual:
                            raise shared.SharedError(f"{limit}, and {len(residual)} miss the "
                                                     f"bound itself: {residual[0]}") from None
                        residual = shared.described(misses)
                        print(f"{name}: round {number}, {limit}; the {count} middles left "
                              f"miss 0.8 of the bound and lie within it, so the split stops",
                              file=sys.stderr)
                    else:
                        print(f"{name}: round {number}, the interpolated delay delta misses "
                              f"at {count} middles of {', '.join(sorted(misses))}; both rerun "
                              f"with those intervals split", file=sys.stderr)
                        splits += count
                        continue
            except shared.SharedError as error:
                raise SystemExit(f"ifaged: {name}: {error}")
            for path, result, other in zip(paths, results, (aged, fresh)):
                result["shared_index"] = {"with": other["name"], "rounds": number,
                                          "delta_splits": splits, "within_bound": residual}
                path.write_text(json.dumps(result, indent=1))
            print(f"{name}: {fresh['name']} and {aged['name']} share one index per arc "
                  f"after {number} rounds, {splits} middles split on the delay delta",
                  file=sys.stderr)
            break
        else:
            raise SystemExit(f"ifaged: {name}: no shared index of {fresh['name']} and "
                             f"{aged['name']} after {shared.ROUNDS} rounds")


def _write(args):
    from ifaged.liberty import header as kit
    from ifaged.liberty import writer
    corner = corners.find_corner(args.corner, args.corners)
    header = kit.read_header(kit.kit_lib_path(corner["kit_lib"]))
    entries = []
    for cell in args.cells:
        description = cells.load(cell)
        path = BUILD / "tables" / args.corner / f"{description['cell']}.json"
        if not path.is_file():
            raise SystemExit(f"ifaged: {path} missing (characterise first)")
        entries.append((description, json.loads(path.read_text())))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    writer.write_library(out, corner, header, entries, command=args.command)
    print(f"wrote {out}")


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
    characterise.add_argument("cells", nargs="+")
    characterise.set_defaults(run=_characterise)

    write = commands.add_parser("write", help="Liberty of a corner from its tables")
    write.add_argument("--corner", required=True)
    write.add_argument("--corners", default=corners.CORNERS_TOML)
    write.add_argument("--out", required=True)
    write.add_argument("--command", default="make models")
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
