"""reports/faults.md: each planted fault of signoff/ifaged.toml applied to a copy of the work
tree, its shift tables and aged netlist of dfrtp_1 remade, and the move of the direct deltas
of the named arc against reports/aged_deltas.csv"""
import argparse
import csv
import math
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from ifaged import cells, runs
from ifaged.char.shared import delta_bound
from ifaged.nbti import coefficients as model
from ifaged.nbti import profile as profiles
from ifaged.verify import deltas

CELL = "sky130_fd_sc_hd__dfrtp_1"
ARC, SENSE = "CLK to Q (rising_edge)", "rise"
# the output pull-up of the extracted netlist (architecture, Verification), stressed exactly
# when Q is high
DEVICE = "X6"
PROFILE = "profiles/automotive_15y.toml"
COEFFICIENTS = "coefficients/nbti.toml"
AGED = "ss_150C_1v60__auto15y"
COPIED = ("ifaged", "profiles", "coefficients", "cells", "corners.toml")
FAULTS = ("shift_on_nmos", "inverted_probability", "recovery_dropped", "celsius_arrhenius")
# every check point of the named arc must move by this many bounds
LEAST_MOVE = 2.0
# the scaling laws hold for the ideal similarity solution only, so a measured device ratio
# within this band of the predicted one meets it
RATIO_BAND = (0.95, 1.05)


class FaultError(RuntimeError):
    pass


def faults(config):
    data = tomllib.loads(Path(config).read_text())
    found = [Path(entry["patch"]).stem for entry in data.get("fault", []) if "patch" in entry]
    unknown = sorted(set(found) - set(FAULTS))
    if unknown:
        raise FaultError(f"{config}: no prediction for {', '.join(unknown)}")
    return found


def predicted(name, profile, coefficients, description):
    """text and predicted DEVICE shift ratio of a fault, from the solver's scaling laws, its
    own D(T) and the profile"""
    if name not in FAULTS:
        raise FaultError(f"no prediction for {name}")
    if name == "shift_on_nmos":
        return ("pull-up shifts vanish, pull-down ones appear: of the order of the delta "
                "itself", None)
    species = coefficients.species
    try:
        probabilities = profile.probabilities(description)
        stressed = profiles.stationary(description, probabilities)
    except profiles.ProfileError as error:
        raise FaultError(f"{name}: {error}") from None
    if not stressed:
        raise FaultError(f"{name}: {DEVICE} of {CELL} is never stressed under {profile.path}")

    # N_it grows as (SP K^S)^(1/(S+1)) tau^(1/(2(S+1)))
    if name == "inverted_probability":
        # the fault reads every toggling pin listed for the cell as the probability of its low
        short = description["cell"].removeprefix(profiles.PREFIX)
        listed = profile.pins.get(short, {})
        inverted = dict(probabilities)
        for pin, (probability, toggles) in listed.items():
            if toggles:
                inverted[pin] = 1.0 - probability
        faulted = profiles.stationary(description, inverted)
        ratio = (faulted / stressed) ** (1.0 / (species + 1))
        return (f"SP of {DEVICE} from {stressed:.4g} to {faulted:.4g}, shift ratio "
                f"({faulted:.4g}/{stressed:.4g})^(1/{species + 1}) = {ratio:.3f}", ratio)
    if name == "recovery_dropped":
        # gated time no longer relaxes and the multiplier becomes SP^(1/2). powered and gated
        # time run through the same bins, so the powered share of diffusion time is 1 - gated
        powered = 1.0 - profile.gated
        ratio = (stressed * powered) ** (-1.0 / (2 * (species + 1)))
        return (f"{DEVICE} shift grows ({stressed:.4g} x {powered:.3g})^(-1/{2 * (species + 1)}) "
                f"= {ratio:.3f} times", ratio)

    # celsius_arrhenius: the bins and the reference temperature taken in Celsius as kelvin
    reference = coefficients.reference_kelvin - model.ZERO_CELSIUS
    cold = [temperature for temperature, _ in profile.bins if temperature <= 0]
    if cold or reference <= 0:
        raise FaultError(f"{name}: {profile.path}: {(cold or [reference])[0]:g} C taken as "
                         "kelvin is not above absolute zero, so the fault has no prediction")
    as_kelvin = replace(coefficients, reference_kelvin=reference)
    faulted = math.fsum(share * as_kelvin.diffusion_at(temperature - model.ZERO_CELSIUS)
                        for temperature, share in profile.bins)
    clean = math.fsum(share * coefficients.diffusion_at(temperature)
                      for temperature, share in profile.bins)
    # powered and gated time share the bins, so this is the ratio of the mission's tau
    longer = faulted / clean
    ratio = longer ** (1.0 / (2 * (species + 1)))
    return (f"diffusion time {longer:.2f} times as long, every shift grows "
            f"{longer:.2f}^(1/{2 * (species + 1)}) = {ratio:.3f} times", ratio)


def shift_of(table, device):
    with Path(table).open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row["instance"] == device:
                return float(row["dvth_mv"])
    return None


def run(command, cwd, log):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FaultError(f"{' '.join(command)} failed in {cwd}, see {log}")


def build(name, root, work):
    """the fault's copy with dfrtp_1's shift table, aged netlist and direct deltas"""
    copy = work / name
    for item in COPIED:
        source = root / item
        (shutil.copytree if source.is_dir() else shutil.copyfile)(source, copy / item)
    for path in (Path("build/extracted") / f"{CELL}.spice",
                 Path("build/netlists/ss_150C_1v60") / f"{CELL}.sp"):
        if not (root / path).is_file():
            raise FaultError(f"{root / path} missing: build the sample first")
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(root / path, copy / path)
    patch = root / "tests" / "faults" / f"{name}.patch"
    with patch.open() as handle:
        done = subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=handle,
                              capture_output=True, text=True)
    if done.returncode:
        raise FaultError(f"{patch} does not apply: {done.stdout}{done.stderr}")
    python = sys.executable
    run([python, "-m", "ifaged", "shift", "--profile", PROFILE, "--jobs", "1", CELL], copy,
        work / f"{name}.shift.log")
    run([python, "-m", "ifaged", "netlists", "--corner", AGED, CELL], copy,
        work / f"{name}.netlists.log")
    run([python, "-m", "ifaged.verify.deltas", "--write", "deltas.csv", "--jobs", "1", CELL],
        copy, work / f"{name}.deltas.log")
    return copy


def shortfalls(name, shifted, clean, points, expected):
    """what a fault leaves unmet: a point of the arc under LEAST_MOVE bounds, or a device
    ratio outside RATIO_BAND of its prediction"""
    found = []
    least = min(share for *_, share in points)
    if least < LEAST_MOVE:
        found.append(f"{name}: least move {least:.2f} times the bound")
    if expected is not None:
        low, high = RATIO_BAND
        if shifted is None:
            found.append(f"{name}: no {DEVICE} row in the fault's shift table")
        elif not low * expected <= shifted / clean <= high * expected:
            found.append(f"{name}: {DEVICE} ratio {shifted / clean:.3f} outside {low:g} to "
                         f"{high:g} of the predicted {expected:.3f}")
    return found


def moves(reference, found):
    """per check point of the named arc: reference delta, fault delta, move, move over bound"""
    out = []
    for row in reference:
        if (row["arc"], row["sense"], row.get("table", f"cell_{SENSE}")) != \
                (ARC, SENSE, f"cell_{SENSE}"):
            continue
        match = [other for other in found if deltas._same_point(row, other)]
        if len(match) != 1:
            raise FaultError(f"{len(match)} fault rows for {ARC} {SENSE} at {row['slew_ns']:g} ns")
        move = match[0]["delta_ns"] - row["delta_ns"]
        out.append((row, match[0]["delta_ns"], move, abs(move) / delta_bound(row["delta_ns"])))
    if not out:
        raise FaultError(f"the reference has no {ARC} {SENSE} rows")
    return out


def report(root, config, reference_path, out, jobs):
    root = Path(root).resolve()
    reference = deltas.read_reference(reference_path)
    names = faults(root / config)
    try:
        profile = profiles.load(root / PROFILE)
        coefficients = model.load(root / COEFFICIENTS)
        description = cells.load(CELL)
    except (profiles.ProfileError, model.CoefficientError, cells.CellError) as error:
        raise FaultError(str(error)) from None
    predictions = {name: predicted(name, profile, coefficients, description) for name in names}
    clean = shift_of(root / "build" / "shift" / "automotive_15y" / f"{CELL}.csv", DEVICE)
    if clean is None or not clean > 0:
        raise FaultError(f"no {DEVICE} shift in the build's shift table of {CELL}")
    commit = runs.commit()
    with tempfile.TemporaryDirectory() as temporary:
        work = Path(temporary)
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
            copies = dict(zip(names, pool.map(lambda n: build(n, root, work), names)))
        rows = []
        for name in names:
            copy = copies[name]
            found = deltas.read_reference(copy / "deltas.csv")
            shifted = shift_of(copy / "build" / "shift" / "automotive_15y" / f"{CELL}.csv",
                               DEVICE)
            rows.append((name, shifted, moves(reference, found)))
    lines = [
        f"Generated by `make reports/faults.md` (ifaged/verify/faults.py) at {commit}.",
        "",
        "# Planted faults",
        "",
        f"Each fault of signoff/ifaged.toml was applied to a copy of the work tree; the copy "
        f"remade the shift table and aged netlist of {CELL} with the default profile and ran "
        f"the direct fresh and aged runs of ifaged/verify/deltas.py at the check points. The "
        f"move is the fault's direct delta minus the one in {reference_path}, on the named arc "
        f"{ARC} {SENSE}; the bound is 20% of the reference delta or 1 ps. The {DEVICE} shift "
        f"of the clean build is {clean:.2f} mV. `signoff run` plants the same patches through "
        f"its [[fault]] entries, whose command `make deltas-reference` must fail naming the arc.",
        "",
        f"| fault | predicted move (architecture, Verification) | {DEVICE} shift mV | "
        f"{DEVICE} ratio, predicted | point ns, pF | reference ps | fault ps | move ps | "
        f"move / bound |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    short = []
    for name, shifted, points in rows:
        text, ratio_predicted = predictions[name]
        ratio = "" if shifted is None else f"{shifted / clean:.3f}, {ratio_predicted:.3f}"
        shown = "none (NMOS shifted)" if shifted is None else f"{shifted:.2f}"
        for number, (row, delta, move, share) in enumerate(points):
            head = [name, text, shown, ratio] if number == 0 else ["", "", "", ""]
            lines.append("| " + " | ".join(head + [
                f"{row['slew_ns']:.4g}, {row['load_pf']:.4g}", f"{1000 * row['delta_ns']:.2f}",
                f"{1000 * delta:.2f}", f"{1000 * move:+.2f}", f"{share:.1f}"]) + " |")
        short += shortfalls(name, shifted, clean, points, ratio_predicted)
    lines += ["", f"The predicted ratios follow the solver's scaling laws, its own D(T) and the "
              f"profile's bins, probabilities and gated share. A fault stands on signoff/pending "
              f"with its figure when its move at any check point of the named arc is under "
              f"{LEAST_MOVE:g} times the bound, or when its {DEVICE} ratio lies outside "
              f"{RATIO_BAND[0]:g} to {RATIO_BAND[1]:g} of the predicted one. Such faults of "
              f"this run: " + ("none." if not short else "; ".join(short) + "."), ""]
    Path(out).write_text("\n".join(lines))
    print(f"wrote {out}")
    return short


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/ifaged.toml")
    parser.add_argument("--reference", default="reports/aged_deltas.csv")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="reports/faults.md")
    args = parser.parse_args(argv)
    try:
        short = report(Path.cwd(), args.config, args.reference, args.out, args.jobs)
    except (FaultError, deltas.DeltaError, OSError) as error:
        raise SystemExit(f"faults: {error}")
    if short:
        raise SystemExit("faults: unmet, list on signoff/pending: " + "; ".join(short))


if __name__ == "__main__":
    main()
