import argparse
import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from ifaged import runs
from ifaged.nbti import coefficients as model
from ifaged.nbti import profile as profiles
from ifaged.nbti import shift, solver

YEAR = profiles.DAYS_A_YEAR * 86400.0


def dc(coefficients, years, multipliers=(1.0,), **options):
    tau = coefficients.diffusion_at(105.0) * years * YEAR
    return solver.solve([solver.Phase(tau, np.array(multipliers))],
                        coefficients.interface_constant(1.8), coefficients.species,
                        len(multipliers), record=True, **options)


def similarity(coefficients, years):
    species = coefficients.species
    b = -species / (2.0 * (species + 1))
    power = species * coefficients.interface_constant(1.8) ** species \
        * math.sqrt(coefficients.diffusion_at(105.0) * years * YEAR) \
        * math.gamma(b + 1) / math.gamma(b + 1.5)
    return power ** (1.0 / (species + 1))


def exponent(result):
    times = np.array(result.times)
    traps = np.array([n[0] for n in result.history])
    late = times >= times[-1] / 1e4
    return float(np.polyfit(np.log(times[late]), np.log(traps[late]), 1)[0])


def change(value, reference):
    """greatest relative change of any class; a class at zero in only one run is infinite"""
    value, reference = np.asarray(value, dtype=float), np.asarray(reference, dtype=float)
    if value.shape != reference.shape or value.size == 0:
        raise ValueError("runs of different classes cannot be compared")
    either = (value > 0) | (reference > 0)
    if np.any(either & ((value == 0) | (reference == 0))):
        return math.inf
    if not either.any():
        return 0.0
    return float(np.max(np.abs(value[either] / reference[either] - 1.0)))


def figures(coefficients, profile, classes):
    rows = []

    def add(name, bound, value):
        rows.append((name, bound, value))
        print(f"solver report: {name}: {value}", file=sys.stderr, flush=True)

    for species in (1, 2):
        variant = coefficients.with_species(species)
        target = 1.0 / (2 * (species + 1))
        slope = exponent(dc(variant, 15))
        add(f"DC exponent over the last four decades of 15 years, S = {species}",
            f"{target:.4f} within 3%", f"{slope:.5f} ({100 * (slope / target - 1):+.3f}%)")
        ten = dc(variant, 10, (1.0, 0.5))
        exact = similarity(variant, 10)
        add(f"DC N_it at 10 years against the similarity solution, S = {species}",
            "within 1%", f"{100 * (ten.traps[0] / exact - 1):+.3f}%")
        ratio = ten.traps[1] / ten.traps[0]
        add(f"fast AC at SP = 0.5 over DC at 10 years, S = {species}",
            f"{0.5 ** (1 / (species + 1)):.4f} within 1%", f"{ratio:.5f}")

    tau = coefficients.diffusion_at(105.0) * 10 * YEAR
    relaxed = solver.solve([solver.Phase(tau, np.array([1.0])), solver.Phase(tau, np.array([0.0]))],
                           coefficients.interface_constant(1.8), coefficients.species, 1,
                           record=True)
    traps = np.array([n[0] for n in relaxed.history])
    times = np.array(relaxed.times)
    stressed = traps[times <= tau][-1]
    recovery = np.concatenate(([stressed], traps[times > tau]))
    falls = bool(np.all(np.diff(recovery) < 0))
    add("10 years of recovery after 10 years of DC stress", "falls at every step, above 0",
        f"{'falls at every step' if falls else 'does not fall at every step'}, "
        f"ends at {recovery[-1] / stressed:.4f} of the stressed value")

    base = dc(coefficients, 15)
    fine = dc(coefficients, 15, step_scale=0.5, growth=math.sqrt(solver.GROWTH))
    add("halving every step, 15 years of DC", "under 1%",
        f"{100 * change(fine.traps, base.traps):.3f}%")

    probabilities = [(p, kind) for _, p, kind in classes]
    constant = coefficients.interface_constant(profile.supply)

    def run(mission, explicit_cycles=solver.EXPLICIT_CYCLES, **options):
        phases = solver.mission_phases(mission, probabilities, coefficients, explicit_cycles)
        return solver.solve(phases, constant, coefficients.species, len(classes), **options), phases

    started = time.process_time()
    fifteen, phases = run(profile)
    seconds = time.process_time() - started
    halved, _ = run(profile, step_scale=0.5, growth=math.sqrt(solver.GROWTH))
    add("halving every step, 15 years of the default profile", "under 1%",
        f"{100 * change(halved.traps, fifteen.traps):.3f}%")
    tail, _ = run(profile, 100)
    doubled, _ = run(profile, 200)
    add("averaged tail after 200 explicit cycles against 100, 15 years", "under 1%",
        f"{100 * change(doubled.traps, tail.traps):.4f}%")
    add("averaged tail after 100 explicit cycles against every cycle explicit, 15 years",
        "under 1%", f"{100 * change(tail.traps, fifteen.traps):.3f}%")
    year = replace(profile, years=1.0)
    explicit, _ = run(year)
    averaged, _ = run(year, 100)
    add("averaged tail after 100 explicit cycles against every cycle explicit, 1 year",
        "under 1%", f"{100 * change(averaged.traps, explicit.traps):.3f}%")

    ratio = coefficients.diffusion_at(150.0) / coefficients.diffusion_at(105.0)
    add("D(150 C) / D(105 C)", "1.76 within 0.1% (hand value in kelvin)", f"{ratio:.5f}")
    timing = {"steps": fifteen.steps, "phases": len(phases), "seconds": seconds}
    return rows, fifteen, timing


def render(rows, fifteen, timing, classes, coefficients, profile_path, classes_path, commit):
    lines = [
        "Generated by `make reports/solver.md` (ifaged/nbti/report.py).",
        "",
        "# Threshold shift solver",
        "",
        "The solver integrates the reduced reaction-diffusion system of On the Efficacy of NBTI "
        "Mitigation Techniques (Section III-A) by backward Euler in diffusion time on "
        f"{solver.CELLS} geometric finite volumes, with steps growing by {solver.GROWTH:g}. A "
        "single phase starts with a step of "
        f"{solver.FIRST_STEP_SHARE:g} of its length. A profile cycle is a powered phase (every "
        "bin) and a gated phase, each starting at "
        f"{solver.CYCLE_FIRST_STEP_SHARE:g} of that part of one cycle, and neighbours of equal "
        f"stress merge. Every cycle runs explicitly up to {solver.EXPLICIT_CYCLES} cycles. The "
        "averaged tail of longer missions, each cycle one phase averaged by diffusion time, is "
        "checked here by forcing it after 100 cycles. The figures below come from one run of the "
        f"report at commit {commit}, with the coefficients of coefficients/nbti.toml "
        f"(S = {coefficients.species}).",
        "",
        "## Checks",
        "",
        "| Figure | Bound | Value |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {bound} | {value} |" for name, bound, value in rows]
    lines += [
        "",
        "## Default profile",
        "",
        f"The fifteen-year solve of {profile_path} with the classes of {classes_path}, all at "
        f"once, took {timing['steps']} steps in {timing['phases']} phases and "
        f"{timing['seconds']:.1f} core-seconds.",
        "",
    ]
    if not coefficients.prefactor_calibrated:
        lines += ["The prefactor A of coefficients/nbti.toml is not calibrated yet, so the shifts "
                  "below show the solver's relative results only, not sky130 values.", ""]
    lines += ["The shift tables take the greatest N_it of the mission, which for a static class "
              "is reached at the end of its last stressed cycle.", "",
              "| Class | SP | Kind | N_it at the end (1/cm2) | Greatest N_it (1/cm2) | "
              "dVth (mV) |", "|---|---|---|---|---|---|"]
    for (name, probability, kind), traps, peak in zip(classes, fifteen.traps, fifteen.peak):
        lines.append(f"| {name} | {probability:g} | {kind} | {traps * 1e14:.4g} | "
                     f"{peak * 1e14:.4g} | {coefficients.shift(float(peak)) * 1e3:.4g} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged.nbti.report")
    parser.add_argument("--profile", default=str(profiles.DEFAULT))
    parser.add_argument("--classes", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    coefficients = model.load()
    profile = profiles.load(args.profile)
    classes = shift.load_classes(args.classes)
    rows, fifteen, timing = figures(coefficients, profile, classes)
    commit = runs.commit(("ifaged", "coefficients"))
    here = Path.cwd()
    text = render(rows, fifteen, timing, classes, coefficients,
                  os.path.relpath(args.profile, here), os.path.relpath(args.classes, here), commit)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
