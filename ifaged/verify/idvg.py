import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ifaged import cells, corners, workers
from ifaged import netlist as netlists
from ifaged.nbti import shift
from ifaged.spice import deck as decks
from ifaged.spice.ngspice import Session

# constant-current criterion per square, drain bias and the shift tolerance. a series source
# shifts exactly, so the limit is also held to a share of the shift with a floor for the
# reading, and a small shift that is lost, mis-signed or swapped still fails
CURRENT_PER_SQUARE = 100e-9
DRAIN_VOLTS = 0.05
TOLERANCE = 2e-3
TOLERANCE_SHARE = 0.01
TOLERANCE_FLOOR = 1e-6
SWEEP_STEP = 1e-3
# a second route, the model's own delvto, moves the constant-current gate voltage by a little
# less than its value, so it only has to land within this share of the shift
DELVTO_SHARE = 0.25


class IdvgError(RuntimeError):
    pass


def _device(name, device, gate, drain_volts):
    parameters = " ".join(f"{key}={value:.9g}" for key, value in device.parameters.items())
    return (f"vd_{name} d_{name} 0 {drain_volts:.6g}\n"
            f"x{name} d_{name} {gate} s s {device.model} {parameters}")


def deck_text(netlist, corner):
    """every pmos twice on one gate sweep: behind its shift source as in the netlist, and bare"""
    supply = float(corner["voltage"])
    lines = []
    for device in netlist.pmos():
        key = device.instance.lower()
        shifted = netlist.shifts.get(device.instance)
        if shifted is None:
            lines.append(_device(f"{key}_aged", device, "g", supply - DRAIN_VOLTS))
        else:
            lines.append(_device(f"{key}_aged", device, f"gate_{key}", supply - DRAIN_VOLTS))
            lines.append(f"v_{key}_dvth gate_{key} g {shifted[2]!r}")
        lines.append(_device(f"{key}_fresh", device, "g", supply - DRAIN_VOLTS))
    title = f"{netlist.cell} Id-Vg of every PMOS at {corner['name']}"
    return decks.render("idvg.sp", title=title,
                        models=decks.model_lines(corner["process"]),
                        temperature=corner["temperature"], supply=supply,
                        devices="\n".join(lines))


def gate_at(gate, current, target, where=""):
    """gate voltage where |Id| falls through target, by log interpolation on the one crossing"""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gate.shape != current.shape or gate.size < 2:
        raise IdvgError(f"{where}sweep and current differ in length or are empty")
    above = current >= target
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise IdvgError(f"{where}|Id| crosses {target:.4g} A {crossings.size} times over the sweep "
                        f"({current.min():.3g} to {current.max():.3g} A)")
    index = crossings[0]
    low, high = np.log(current[index]), np.log(current[index + 1])
    share = (np.log(target) - low) / (high - low)
    return float(gate[index] + share * (gate[index + 1] - gate[index]))


def measure(session, netlist, supply):
    session.command("destroy all")
    session.checked(f"dc vg 0 {supply:.6g} {SWEEP_STEP:g}")
    gate = session.vector("v-sweep")
    measured = {}
    for device in netlist.pmos():
        key = device.instance.lower()
        target = CURRENT_PER_SQUARE * device.width / device.length
        where = f"{netlist.path}: {device.instance}: "
        aged = gate_at(gate, session.vector(f"vd_{key}_aged#branch"), target, where + "aged: ")
        fresh = gate_at(gate, session.vector(f"vd_{key}_fresh#branch"), target, where + "fresh: ")
        # the aged device needs dVth more gate drive, so a lower gate for a pmos
        measured[device.instance] = fresh - aged
    return measured


def compare(measured, table, path=""):
    """rows of instance, table shift, measured shift and error, all in volts, and the misses"""
    rows, misses = [], []
    for instance in sorted(set(measured) | set(table), key=_order):
        if instance not in table:
            misses.append(f"{path}: {instance} is a PMOS of the netlist with no row in the table")
            continue
        if instance not in measured:
            misses.append(f"{path}: {instance} of the table is not a PMOS of the netlist")
            continue
        expected = table[instance]["dvth"]
        error = measured[instance] - expected
        rows.append((instance, expected, measured[instance], error))
        if not abs(error) <= limit(expected):
            misses.append(f"{path}: {instance} shifts by {measured[instance] * 1e3:.4f} mV, "
                          f"the table gives {expected * 1e3:.4f} mV (error "
                          f"{error * 1e3:+.4f} mV, limit {limit(expected) * 1e3:.4g} mV)")
    return rows, misses


def limit(shift_volts):
    return min(TOLERANCE, max(TOLERANCE_FLOOR, TOLERANCE_SHARE * abs(shift_volts)))


def _order(instance):
    digits = "".join(c for c in instance if c.isdigit())
    return (int(digits) if digits else -1, instance)


def _session(run_dir, text):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    (run_dir / ".spiceinit").write_text(decks.spiceinit_text())
    (run_dir / "idvg.sp").write_text(text)
    session = Session()
    session.load(text)
    return session


def check_cell(netlist_path, table_path, corner, run_dir):
    try:
        netlist = netlists.read(netlist_path)
        table = shift.read_devices(table_path)
    except (netlists.NetlistError, shift.ClassError) as error:
        raise IdvgError(str(error)) from None
    session = _session(run_dir, deck_text(netlist, corner))
    measured = measure(session, netlist, float(corner["voltage"]))
    return compare(measured, table, str(netlist_path))


def delvto_shift(netlist_path, instance, shift_volts, corner, run_dir):
    """constant-current shift of one fresh device with the model's delvto lowered by
    shift_volts, which raises a pmos threshold magnitude"""
    netlist = netlists.read(netlist_path)
    device = netlist.device(instance)
    bare = netlists.Netlist(netlist.path, netlist.cell, netlist.ports, [device], {}, netlist.nets,
                            netlist.lines)
    session = _session(run_dir, deck_text(bare, corner))
    supply = float(corner["voltage"])
    key = instance.lower()
    parameter = f"@m.x{key}_aged.m{device.model}[delvto]"
    session.command(f"let delvto_kit = {parameter}")
    base = float(session.vector("delvto_kit")[0])
    before = measure(session, bare, supply)[instance]
    if abs(before) > 1e-9:
        raise IdvgError(f"{netlist_path}: {instance}: two bare copies differ by {before:.3g} V")
    session.command(f"alter {parameter} = {base - shift_volts!r}")
    return measure(session, bare, supply)[instance]


def _job(payload):
    return check_cell(**payload)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged.verify.idvg")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--corners", default=corners.CORNERS_TOML)
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    corner = corners.find_corner(args.corner, args.corners)
    if corner["age"] == "fresh":
        raise SystemExit(f"idvg: {args.corner} is a fresh corner and carries no shifts")
    build = Path(args.build).resolve()
    payloads = []
    for cell in args.cells:
        name = cells.load(cell)["cell"]
        payloads.append({
            "netlist_path": str(build / "netlists" / args.corner / f"{name}.sp"),
            "table_path": str(build / "shift" / corner["age"] / f"{name}.csv"),
            "corner": corner, "run_dir": str(build / "runs" / "idvg" / args.corner / name)})
    tasks = [(f"{Path(p['netlist_path']).stem} at {args.corner}", _job, (p,)) for p in payloads]
    misses, count = [], 0
    for payload, outcome in zip(payloads, workers.run(tasks, max(1, args.jobs), "idvg")):
        if not outcome.ok:
            misses.append(f"{payload['netlist_path']}: check did not run ({outcome.error})")
            continue
        rows, found = outcome.value
        count += len(rows)
        misses += found
        worst = max((abs(row[3]) for row in rows), default=float("nan"))
        print(f"idvg {Path(payload['netlist_path']).stem}: {len(rows)} PMOS, largest error "
              f"{worst * 1e6:.3f} uV", file=sys.stderr)
    for miss in misses:
        print(f"idvg: {miss}", file=sys.stderr)
    if misses:
        raise SystemExit(f"idvg: {len(misses)} misses")
    print(f"idvg {args.corner}: {count} PMOS shifts within {TOLERANCE * 1e3:g} mV and "
          f"{TOLERANCE_SHARE:.0%} (at least {TOLERANCE_FLOOR * 1e6:g} uV)")


if __name__ == "__main__":
    main()
