import argparse
import sys
from pathlib import Path

from ifaged import chain as chains
from ifaged import netlist as netlists
from ifaged.nbti import calibrate
from ifaged.nbti import coefficients as model
from ifaged.nbti import shift


class RerunError(RuntimeError):
    pass


def check(coefficients_path, build):
    """the chain through the whole flow at the file's A: stress step, solver, the age step's
    netlist with the tables' shifts and chain deck; the falling edge must rise by the target
    and the delvto route agree"""
    coefficients = model.load(coefficients_path)
    if not coefficients.prefactor_calibrated:
        raise RerunError(f"{coefficients_path}: prefactor A is not calibrated")
    tables = {}
    for profile in (calibrate.LOW, calibrate.HIGH):
        path = shift.table_path(profile, chains.CELL, build)
        if not path.is_file():
            raise RerunError(f"{path} missing (make builds it with ifaged shift)")
        tables[profile] = shift.read_devices(path)["X1"]["dvth"]
    shifts = (tables[calibrate.LOW], tables[calibrate.HIGH])
    chain, _ = calibrate.open_chain(build, Path(build) / "runs" / "chain", shifts)

    # aged first, so that the shifts are those the age step wrote and no alter has touched
    aged = chain.delays()
    chain.set_shifts(0.0, 0.0)
    fresh = chain.delays()
    chain.set_delvto(tables[calibrate.LOW], tables[calibrate.HIGH])
    delvto = chain.delays()
    rise = aged[0] / fresh[0] - 1.0
    route = delvto[0] / aged[0] - 1.0
    misses = []
    if not abs(rise / calibrate.TARGET - 1.0) <= calibrate.RERUN_SHARE:
        misses.append(f"falling-edge rise {rise * 100:.4f}% is not {calibrate.TARGET * 100:.1f}% "
                      f"within {calibrate.RERUN_SHARE * 100:g}% of it")
    if not abs(route) <= calibrate.DELVTO_SHARE:
        misses.append(f"the delvto route moves the aged falling-edge delay by {route * 100:+.3f}%, "
                      f"over {calibrate.DELVTO_SHARE * 100:g}%")
    return {"fresh": fresh, "aged": aged, "delvto": delvto, "rise": rise, "route": route,
            "shift": tables[calibrate.LOW]}, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged.verify.chain")
    parser.add_argument("--coefficients", default=str(model.COEFFICIENTS))
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        found, misses = check(args.coefficients, Path(args.build).resolve())
    except (RerunError, chains.ChainError, calibrate.CalibrationError, model.CoefficientError,
            shift.ClassError, netlists.NetlistError) as error:
        raise SystemExit(f"chain: {error}")
    print(f"chain: {found['shift'] * 1e3:.4f} mV on the stressed PMOS, falling input edge "
          f"{found['fresh'][0] * 1e12:.3f} to {found['aged'][0] * 1e12:.3f} ps "
          f"({found['rise'] * 100:+.4f}%), delvto route {found['route'] * 100:+.3f}%")
    for miss in misses:
        print(f"chain: {miss}", file=sys.stderr)
    if misses:
        raise SystemExit(f"chain: {len(misses)} misses")


if __name__ == "__main__":
    main()
