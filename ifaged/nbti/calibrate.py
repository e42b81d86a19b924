import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ifaged import chain as chains
from ifaged import runs
from ifaged.nbti import coefficients as model
from ifaged.nbti import profile as profiles
from ifaged.nbti import shift

REPOSITORY = Path(__file__).resolve().parents[2]
LOW = REPOSITORY / "profiles" / "chain_input_low.toml"
HIGH = REPOSITORY / "profiles" / "chain_input_high.toml"
PROCESS = "tt"
# the assumed ten-year delay rise of the falling input edge (internal-node-control slides,
# Background, Analytical Models)
TARGET = 0.100
# bisection on the stressed devices' shift: bracket, tolerance on the rise and count
BRACKET = (0.0, 0.5)
TOLERANCE = 1e-5
BISECTIONS = 40
# the rerun through the whole flow and the model's own delvto route
RERUN_SHARE = 0.002
DELVTO_SHARE = 0.005


class CalibrationError(RuntimeError):
    pass


def chain_profile():
    profile = profiles.load(LOW)
    if len(profile.bins) != 1 or profile.gated != 0:
        raise CalibrationError(f"{LOW}: the chain runs at one temperature with no gating")
    return profile


def stress_tables(coefficients_path, build, jobs=2):
    """shift tables of inv_1 with its input held low and high, from the stress step and the
    solver with the given coefficient file"""
    tables = {}
    for profile in (LOW, HIGH):
        done = subprocess.run(
            [sys.executable, "-m", "ifaged", "shift", "--profile", str(profile),
             "--coefficients", str(coefficients_path), "--build", str(build), "--jobs",
             str(jobs), chains.CELL], capture_output=True, text=True,
            env=dict(os.environ, PYTHONPATH=str(REPOSITORY)))
        if done.returncode != 0:
            raise CalibrationError(f"ifaged shift --profile {profile} failed: "
                                   f"{done.stderr.strip().splitlines()[-1:]}")
        path = shift.table_path(profile, chains.CELL, build)
        tables[profile.stem] = shift.read_devices(path)["X1"]
    low, high = tables[LOW.stem], tables[HIGH.stem]
    if (low["sp"], low["kind"], high["sp"], high["kind"]) != (1.0, "static", 0.0, "static"):
        raise CalibrationError(f"the chain's PMOS should be static at SP 1 and 0, the stress "
                               f"step gave {low['sp']} {low['kind']} and {high['sp']} "
                               f"{high['kind']}")
    return low["dvth"], high["dvth"]


def open_chain(build, run_dir, shifts=(0.0, 0.0)):
    """the chain on inv_1 aged by the age step with the shifts of the odd and even stages"""
    profile = chain_profile()
    extracted = Path(build) / "extracted" / f"{chains.CELL}.spice"
    if not extracted.is_file():
        raise CalibrationError(f"{extracted} missing (run signoff extract first)")
    netlist = chains.aged_netlist(extracted, Path(run_dir) / f"{chains.CELL}.sp", *shifts)
    temperature, _ = profile.bins[0]
    return chains.Chain(netlist, PROCESS, temperature, profile.supply, run_dir), profile


def prefactor_for(coefficients, table_shift, target_shift):
    """A that moves the ten-year shift from table_shift to target_shift, as N_it scales with
    A^(S/(S+1))"""
    if not table_shift > 0 or not target_shift > 0:
        raise CalibrationError(f"shifts must be positive ({table_shift}, {target_shift} V)")
    exponent = (coefficients.species + 1) / coefficients.species
    return coefficients.prefactor * (target_shift / table_shift) ** exponent


_PREFACTOR = re.compile(r"(\[prefactor\]\n)(.*?)(?=\n\[|\Z)", re.DOTALL)


def write_prefactor(path, value, source):
    path = Path(path)
    text = path.read_text()
    match = _PREFACTOR.search(text)
    if not match:
        raise CalibrationError(f"{path}: no [prefactor] table")
    body = f'value = {value:.6e}\nunit = "1/C"\ncalibrated = true\nsource = "{source}"\n'
    path.write_text(text[:match.start(2)] + body + text[match.end(2):])
    model.load(path)


def calibrate(coefficients_path, build, run_dir, progress=print):
    coefficients = model.load(coefficients_path)
    table_low, table_high = stress_tables(coefficients_path, build)
    progress(f"calibrate: stress step and solver give {table_low * 1e3:.6g} mV on the stressed "
             f"PMOS and {table_high * 1e3:.6g} mV on the relaxed one at A = "
             f"{coefficients.prefactor:.6g} 1/C")
    chain, profile = open_chain(build, run_dir)
    chain.set_shifts(0.0, 0.0)
    fresh = chain.delays()

    def rise_at(value):
        chain.set_shifts(value, 0.0)
        fall, _ = chain.delays()
        rise = fall / fresh[0] - 1.0
        progress(f"calibrate: {value * 1e3:.5f} mV gives a falling-edge rise of "
                 f"{rise * 100:.4f}%")
        return rise

    found, count = chains.bisect(rise_at, TARGET, *BRACKET, TOLERANCE, BISECTIONS)
    chain.set_shifts(found, 0.0)
    aged = chain.delays()
    chain.set_shifts(0.0, 0.0)
    chain.set_delvto(found, 0.0)
    delvto = chain.delays()
    chain.set_delvto(0.0, 0.0)
    return {"fresh": fresh, "aged": aged, "delvto": delvto, "shift": found,
            "bisections": count, "table_shift": table_low, "relaxed_shift": table_high,
            "prefactor_before": coefficients.prefactor,
            "prefactor": prefactor_for(coefficients, table_low, found),
            "species": coefficients.species, "profile": profile, "runs": chain.runs}


def render(result, run):
    profile = result["profile"]
    temperature, _ = profile.bins[0]
    (fresh_fall, fresh_rise), (aged_fall, aged_rise) = result["fresh"], result["aged"]
    delvto_fall, delvto_rise = result["delvto"]
    lines = [
        "Generated by `make calibrate` (ifaged/nbti/calibrate.py).",
        "",
        "# Calibration of the prefactor A",
        "",
        f"The chain is {chains.STAGES} extracted sky130_fd_sc_hd__inv_1 stages, each loaded by "
        f"the next and the last by one more inv_1, at {PROCESS}, {temperature:g} C and "
        f"{profile.supply:g} V. Its input is held low for {profile.years:g} years with no "
        f"gating (profiles/chain_input_low.toml, and profiles/chain_input_high.toml for the "
        f"stages whose input is high). The stress step gives the PMOS of the odd stages SP = 1 "
        f"and of the even stages and the extra load SP = 0, both static. The input edges are "
        f"{chains.RAMP * 1e12:g} ps ramps, and a delay runs from the input's 50% to the 50% of "
        f"stage {chains.STAGES}. The internal-node-control slides (Background, Analytical "
        f"Models) assume a 10% delay rise after ten years of static stress, and A is chosen so "
        f"that the falling input edge, which passes through every stressed PMOS, rises by "
        f"{TARGET * 100:.1f}%. The figures come from one run at commit {run}.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| fresh delay, falling input edge | {fresh_fall * 1e12:.3f} ps |",
        f"| fresh delay, rising input edge | {fresh_rise * 1e12:.3f} ps |",
        f"| shift of the stressed PMOS found by bisection | {result['shift'] * 1e3:.4f} mV |",
        f"| aged delay, falling input edge | {aged_fall * 1e12:.3f} ps "
        f"({(aged_fall / fresh_fall - 1) * 100:+.4f}%) |",
        f"| aged delay, rising input edge | {aged_rise * 1e12:.3f} ps "
        f"({(aged_rise / fresh_rise - 1) * 100:+.4f}%) |",
        f"| bisection runs (limit {BISECTIONS}) | {result['bisections']} |",
        f"| shift of the stressed PMOS from the solver at the previous A | "
        f"{result['table_shift'] * 1e3:.6g} mV |",
        f"| previous A | {result['prefactor_before']:.6e} 1/C |",
        f"| calibrated A, previous A x (found / solver shift)^((S+1)/S), S = "
        f"{result['species']} | {result['prefactor']:.6e} 1/C |",
        "",
        "## Second route",
        "",
        "The same shift was given to the stressed PMOS through the model's own delvto instance "
        "parameter (lowered by the shift from the kit's value) in place of the gate-offset "
        f"source. The delays must agree within {DELVTO_SHARE * 100:g}%.",
        "",
        "| Edge | Gate-offset source | delvto | Difference |",
        "|---|---|---|---|",
        f"| falling input | {aged_fall * 1e12:.3f} ps | {delvto_fall * 1e12:.3f} ps | "
        f"{(delvto_fall / aged_fall - 1) * 100:+.3f}% |",
        f"| rising input | {aged_rise * 1e12:.3f} ps | {delvto_rise * 1e12:.3f} ps | "
        f"{(delvto_rise / aged_rise - 1) * 100:+.3f}% |",
        "",
    ]
    return "\n".join(lines)


def run(args):
    # the chain's session works in its run folder, so every path is taken absolute first
    build = Path(args.build).resolve()
    report = Path(args.report).resolve()
    coefficients_path = Path(args.coefficients).resolve()

    def progress(text):
        print(text, file=sys.stderr, flush=True)

    try:
        result = calibrate(coefficients_path, build, build / "runs" / "calibrate", progress)
    except (CalibrationError, chains.ChainError, model.CoefficientError,
            profiles.ProfileError, shift.ClassError) as error:
        raise SystemExit(f"ifaged calibrate: {error}")
    found = runs.commit()
    report.write_text(render(result, found))
    print(f"wrote {args.report}", file=sys.stderr)
    if args.write:
        source = (f"calibrated so that the falling input edge of the {chains.STAGES}-stage inv_1 "
                  f"chain, input held low for ten years at 105 C and 1.8 V, rises by 10.0%, "
                  f"the assumption of the internal-node-control slides (Background, Analytical "
                  f"Models); make calibrate at commit {found}, reports/calibration.md")
        write_prefactor(coefficients_path, result["prefactor"], source)
        print(f"wrote A = {result['prefactor']:.6e} 1/C into {args.coefficients}",
              file=sys.stderr)


def add_parser(commands):
    parser = commands.add_parser("calibrate", help="fix the prefactor A on the inv_1 chain")
    parser.add_argument("--coefficients", default=str(model.COEFFICIENTS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--report", default="reports/calibration.md")
    parser.add_argument("--write", action="store_true",
                        help="write the calibrated A into the coefficient file")
    parser.set_defaults(run=run)
    return parser
