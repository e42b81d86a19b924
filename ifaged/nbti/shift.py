import argparse
import csv
import sys
import tomllib
from pathlib import Path

from ifaged.nbti import coefficients as model
from ifaged.nbti import profile as profiles
from ifaged.nbti import solver

_CLASS_KEYS = {"name", "probability", "kind"}


class ClassError(ValueError):
    pass


def load_classes(path):
    """device classes: a name, the stress probability SP and fast or static"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ClassError(f"{path}: {error}") from None
    if set(data) != {"class"} or not isinstance(data["class"], list) or not data["class"]:
        raise ClassError(f"{path}: expected a list of [[class]] tables and nothing else")
    classes, names = [], set()
    for number, entry in enumerate(data["class"], start=1):
        where = f"{path}: class {number}"
        if not isinstance(entry, dict) or set(entry) != _CLASS_KEYS:
            raise ClassError(f"{where}: needs exactly the keys {sorted(_CLASS_KEYS)}")
        name, probability, kind = entry["name"], entry["probability"], entry["kind"]
        if not isinstance(name, str) or not name or name in names:
            raise ClassError(f"{where}: name {name!r} is empty or repeated")
        if isinstance(probability, bool) or not isinstance(probability, (int, float)) \
                or not 0.0 <= probability <= 1.0:
            raise ClassError(f"{where} ({name}): probability {probability!r} is not from 0 to 1")
        if kind not in ("fast", "static"):
            raise ClassError(f"{where} ({name}): kind {kind!r} is neither fast nor static")
        names.add(name)
        classes.append((name, float(probability), kind))
    return classes


def shifts(profile, classes, coefficients, explicit_cycles=solver.EXPLICIT_CYCLES,
           progress=None):
    """N_it in 1/nm2 and dVth in V of every class, the greatest it reaches in the mission"""
    phases = solver.mission_phases(profile, [(p, kind) for _, p, kind in classes], coefficients,
                                   explicit_cycles)
    constant = coefficients.interface_constant(profile.supply)
    result = solver.solve(phases, constant, coefficients.species, len(classes),
                          progress=progress)
    # a static class recovers after its last stressed cycle, so the library takes the
    # greatest N_it of the mission, not the value at its end
    rows = []
    for (name, probability, kind), traps in zip(classes, result.peak):
        rows.append({"class": name, "sp": probability, "kind": kind, "n_it": float(traps),
                     "dvth": coefficients.shift(float(traps))})
    return rows, result, phases


def write(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["class", "sp", "kind", "n_it_per_cm2", "dvth_mv"])
        for row in rows:
            # 1 per nm2 is 1e14 per cm2
            out.writerow([row["class"], f"{row['sp']:.6g}", row["kind"],
                          f"{row['n_it'] * 1e14:.6e}", f"{row['dvth'] * 1e3:.6e}"])


# per device

DEVICE_COLUMNS = ["instance", "gate", "sp", "class", "kind", "n_it_per_cm2", "dvth_mv"]
SP_DIGITS = 9


def device_classes(devices):
    """distinct classes of (SP, kind), SP to nine digits, in order of first use"""
    classes, names = [], {}
    for device in devices:
        key = (round(device.sp, SP_DIGITS), device.kind)
        if key not in names:
            names[key] = f"{device.kind}_{key[0]:.{SP_DIGITS}g}"
            classes.append((names[key], key[0], device.kind))
    return classes, names


def write_devices(devices, rows, names, path):
    by_class = {row["class"]: row for row in rows}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(DEVICE_COLUMNS)
        for device in devices:
            name = names[(round(device.sp, SP_DIGITS), device.kind)]
            row = by_class[name]
            out.writerow([device.instance, device.gate, f"{device.sp:.9g}", name, device.kind,
                          f"{row['n_it'] * 1e14:.6e}", f"{row['dvth'] * 1e3:.6e}"])


def read_devices(path):
    """rows of a device table, dVth in volts, keyed by instance"""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != DEVICE_COLUMNS:
                raise ClassError(f"{path}: columns {reader.fieldnames} are not {DEVICE_COLUMNS}")
            rows = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ClassError(f"{path}: cannot be read ({error})") from None
    table = {}
    for number, row in enumerate(rows, start=2):
        where = f"{path}:{number}"
        if None in row or any(value is None or value == "" for value in row.values()):
            raise ClassError(f"{where}: a field is missing or extra")
        try:
            sp, traps, dvth = float(row["sp"]), float(row["n_it_per_cm2"]), float(row["dvth_mv"])
        except ValueError:
            raise ClassError(f"{where}: sp, n_it_per_cm2 or dvth_mv is not a number") from None
        if not 0.0 <= sp <= 1.0 or row["kind"] not in ("fast", "static") or traps < 0 \
                or dvth < 0:
            raise ClassError(f"{where}: sp, kind, n_it_per_cm2 or dvth_mv is out of range")
        if row["instance"] in table:
            raise ClassError(f"{where}: instance {row['instance']} repeated")
        table[row["instance"]] = {"gate": row["gate"], "sp": sp, "class": row["class"],
                                  "kind": row["kind"], "n_it": traps / 1e14,
                                  "dvth": dvth * 1e-3}
    if not table:
        raise ClassError(f"{path}: no rows")
    return table


def table_path(profile_path, cell, build=Path("build")):
    return Path(build) / "shift" / Path(profile_path).stem / f"{cell}.csv"


def _stress_job(payload):
    from ifaged.stress import cell
    return cell.worker(**payload)


def run_cells(args, profile, coefficients):
    from ifaged import cells, workers

    build = Path(args.build)
    payloads = []
    for name in args.cells:
        full = cells.load(name)["cell"]
        netlist = build / "extracted" / f"{full}.spice"
        if not netlist.is_file():
            raise SystemExit(f"ifaged shift: {netlist} missing (run signoff extract first)")
        payloads.append({"name": full, "profile_path": str(profile.path),
                         "netlist_path": str(netlist.resolve()),
                         "run_dir": str((build / "runs" / "stress" / full).resolve())})
    outcomes = workers.run([(f"stress of {p['name']}", _stress_job, (p,)) for p in payloads],
                           max(1, args.jobs), "ifaged shift")
    failed = [p["name"] for p, outcome in zip(payloads, outcomes) if not outcome.ok]
    if failed:
        raise SystemExit(f"ifaged shift: stress failed for {' '.join(failed)}")
    results = [outcome.value for outcome in outcomes]

    devices = [device for result in results for device in result["devices"]]
    classes, names = device_classes(devices)
    print(f"shift {Path(args.profile).stem}: {len(devices)} PMOS devices of {len(results)} "
          f"cells in {len(classes)} classes", file=sys.stderr, flush=True)
    rows, result, phases = shifts(profile, classes, coefficients, progress=_progress(args))
    for entry in results:
        out = table_path(args.profile, entry["cell"], build)
        write_devices(entry["devices"], rows, names, out)
        print(f"wrote {out}", file=sys.stderr)
    print(f"shift {Path(args.profile).stem}: {len(phases)} phases, {result.steps} steps "
          f"in {result.seconds:.1f} s", file=sys.stderr)


def _progress(args):
    def progress(done, total, steps):
        if done == total or done % 100 == 0:
            print(f"shift {Path(args.profile).stem}: phase {done} of {total}, {steps} steps",
                  file=sys.stderr, flush=True)
    return progress


def run(args):
    try:
        profile = profiles.load(args.profile)
        classes = load_classes(args.classes) if args.classes else None
        coefficients = model.load(args.coefficients)
    except (profiles.ProfileError, ClassError, model.CoefficientError) as error:
        raise SystemExit(f"ifaged shift: {error}")
    if not coefficients.prefactor_calibrated:
        print(f"ifaged shift: the prefactor A of {coefficients.path} is not calibrated yet",
              file=sys.stderr)
    if args.cells:
        if args.classes or args.out:
            raise SystemExit("ifaged shift: give cells or --classes with --out, not both")
        try:
            run_cells(args, profile, coefficients)
        except model.CoefficientError as error:
            raise SystemExit(f"ifaged shift: {profile.path}: {error}")
        except (ClassError, ValueError, solver.SolverError) as error:
            raise SystemExit(f"ifaged shift: {error}")
        return
    if not (args.classes and args.out):
        raise SystemExit("ifaged shift: give cells, or --classes with --out")

    try:
        rows, result, phases = shifts(profile, classes, coefficients, progress=_progress(args))
    except (model.CoefficientError, solver.SolverError) as error:
        raise SystemExit(f"ifaged shift: {profile.path}: {error}")
    write(rows, args.out)
    print(f"wrote {args.out}: {len(rows)} classes, {len(phases)} phases, {result.steps} steps "
          f"in {result.seconds:.1f} s", file=sys.stderr)


def add_parser(commands):
    parser = commands.add_parser("shift", help="threshold shift of every pmos of cells, or of "
                                 "device classes, for a profile")
    parser.add_argument("--profile", default=str(profiles.DEFAULT))
    parser.add_argument("--classes")
    parser.add_argument("--coefficients", default=str(model.COEFFICIENTS))
    parser.add_argument("--out")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cells", nargs="*")
    parser.set_defaults(run=run)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged shift")
    commands = parser.add_subparsers(dest="command_name", required=True)
    add_parser(commands)
    args = parser.parse_args(["shift", *(argv if argv is not None else sys.argv[1:])])
    args.run(args)
