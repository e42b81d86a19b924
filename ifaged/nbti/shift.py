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
    """N_it in 1/nm2 and dVth in V of every class at the end of the mission"""
    phases = solver.mission_phases(profile, [(p, kind) for _, p, kind in classes], coefficients,
                                   explicit_cycles)
    constant = coefficients.interface_constant(profile.supply)
    result = solver.solve(phases, constant, coefficients.species, len(classes),
                          progress=progress)
    rows = []
    for (name, probability, kind), traps in zip(classes, result.traps):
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


def run(args):
    try:
        profile = profiles.load(args.profile)
        classes = load_classes(args.classes)
        coefficients = model.load(args.coefficients)
    except (profiles.ProfileError, ClassError, model.CoefficientError) as error:
        raise SystemExit(f"ifaged shift: {error}")
    if not coefficients.prefactor_calibrated:
        print(f"ifaged shift: the prefactor A of {coefficients.path} is not calibrated yet",
              file=sys.stderr)

    def progress(done, total, steps):
        if done == total or done % 100 == 0:
            print(f"shift {Path(args.profile).stem}: phase {done} of {total}, {steps} steps",
                  file=sys.stderr, flush=True)

    rows, result, phases = shifts(profile, classes, coefficients, progress=progress)
    write(rows, args.out)
    print(f"wrote {args.out}: {len(rows)} classes, {len(phases)} phases, {result.steps} steps "
          f"in {result.seconds:.1f} s", file=sys.stderr)


def add_parser(commands):
    parser = commands.add_parser("shift", help="threshold shift of device classes for a profile")
    parser.add_argument("--profile", default=str(profiles.DEFAULT))
    parser.add_argument("--classes", required=True)
    parser.add_argument("--coefficients", default=str(model.COEFFICIENTS))
    parser.add_argument("--out", required=True)
    parser.set_defaults(run=run)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged shift")
    commands = parser.add_subparsers(dest="command_name", required=True)
    add_parser(commands)
    args = parser.parse_args(["shift", *(argv if argv is not None else sys.argv[1:])])
    args.run(args)
