"""reports/faults.md: each planted fault of signoff/ifaged.toml applied to a copy of the work
tree, its shift tables and aged netlist of dfrtp_1 remade, and the move of the direct deltas
of the named arc against reports/aged_deltas.csv"""
import argparse
import csv
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ifaged import runs
from ifaged.char.shared import delta_bound
from ifaged.verify import deltas

CELL = "sky130_fd_sc_hd__dfrtp_1"
ARC, SENSE = "CLK to Q (rising_edge)", "rise"
# the output pull-up of the extracted netlist (architecture, Verification)
DEVICE = "X6"
PROFILE = "profiles/automotive_15y.toml"
AGED = "ss_150C_1v60__auto15y"
COPIED = ("ifaged", "profiles", "coefficients", "cells", "corners.toml")
# predicted move of the aged delta (architecture, Verification): text and X6 shift ratio
PREDICTED = {
    "shift_on_nmos": ("pull-up shifts vanish, pull-down ones appear: of the order of the "
                      "delta itself", None),
    "inverted_probability": ("SP of X6 from 0.05 to 0.95, shift ratio (0.95/0.05)^(1/2) = 4.4",
                             (0.95 / 0.05) ** 0.5),
    "recovery_dropped": ("X6 shift grows 0.025^(-1/4) = 2.5 times", 0.025 ** -0.25),
    "celsius_arrhenius": ("every shift grows about 2.1 times", 19.0 ** 0.25),
}
# every check point of the named arc must move by this many bounds
LEAST_MOVE = 2.0
# the scaling laws hold for the ideal similarity solution only, so a measured device ratio
# down to this share of the predicted one meets it
RATIO_SHARE = 0.95


class FaultError(RuntimeError):
    pass


def faults(config):
    data = tomllib.loads(Path(config).read_text())
    found = [Path(entry["patch"]).stem for entry in data.get("fault", []) if "patch" in entry]
    unknown = sorted(set(found) - set(PREDICTED))
    if unknown:
        raise FaultError(f"{config}: no prediction for {', '.join(unknown)}")
    return found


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


def shortfalls(name, shifted, clean, points):
    """what a fault leaves unmet: a point of the arc under LEAST_MOVE bounds, or a device
    ratio under its prediction"""
    found = []
    least = min(share for *_, share in points)
    if least < LEAST_MOVE:
        found.append(f"{name}: least move {least:.2f} times the bound")
    predicted = PREDICTED[name][1]
    if predicted is not None:
        if shifted is None:
            found.append(f"{name}: no {DEVICE} row in the fault's shift table")
        elif shifted / clean < RATIO_SHARE * predicted:
            found.append(f"{name}: {DEVICE} ratio {shifted / clean:.3f} under the predicted "
                         f"{predicted:.3f}")
    return found


def moves(reference, found):
    """per check point of the named arc: reference delta, fault delta, move, move over bound"""
    out = []
    for row in reference:
        if (row["arc"], row["sense"]) != (ARC, SENSE):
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
    clean = shift_of(root / "build" / "shift" / "automotive_15y" / f"{CELL}.csv", DEVICE)
    if clean is None:
        raise FaultError(f"no {DEVICE} in the build's shift table of {CELL}")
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
        text, predicted = PREDICTED[name]
        ratio = "" if shifted is None else f"{shifted / clean:.3f}, {predicted:.3f}"
        shown = "none (NMOS shifted)" if shifted is None else f"{shifted:.2f}"
        for number, (row, delta, move, share) in enumerate(points):
            head = [name, text, shown, ratio] if number == 0 else ["", "", "", ""]
            lines.append("| " + " | ".join(head + [
                f"{row['slew_ns']:.4g}, {row['load_pf']:.4g}", f"{1000 * row['delta_ns']:.2f}",
                f"{1000 * delta:.2f}", f"{1000 * move:+.2f}", f"{share:.1f}"]) + " |")
        short += shortfalls(name, shifted, clean, points)
    lines += ["", f"A fault stands on signoff/pending with its figure when its move at any check "
              f"point of the named arc is under {LEAST_MOVE:g} times the bound, or when its "
              f"{DEVICE} ratio is under {RATIO_SHARE:g} of the predicted one. Such faults of "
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
