import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from ifaged import runs
from ifaged.nbti import calibrate
from ifaged.nbti import coefficients as model
from ifaged.nbti import solver

YEAR = 365.25 * 86400.0
MONTH = YEAR / 12.0
TEMPERATURE = 105.0
YEARS = 10.0
# signal cycle of the averaging and activity studies, its active (ac) share and the ac
# stress probability; the idle part is dc
CYCLE = 1.0
ACTIVE = 0.05
AC_PROBABILITY = 0.5
# explicit cycles at the start and end of the sub-second studies, whole pattern periods
EXPLICIT = 2000
FINAL = 10
ACTIVITIES = (0.05, 0.1, 0.25, 0.5, 0.75, 0.9, 1.0)
GATED = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 0.9, 0.99)
GATING_GAIN = 0.05
# the paper's Table I exponents and shares of the ten-year degradation
TABLE_EXPONENTS = (0.16, 0.25)
TABLE_SHARES = (0.5, 0.9)


def closed_form_months(share, exponent, years=YEARS):
    """time to a share of the degradation at years, for dVth growing as t^exponent"""
    return years * 12.0 * share ** (1.0 / exponent)


def repeated_phases(pattern, diffusion, seconds, explicit=EXPLICIT, final=FINAL):
    """phases of a repeating pattern of cycles, each cycle a list of (seconds, multipliers);
    the first and last cycles run explicitly and the middle is one phase with the time
    mean of the pattern"""
    period = len(pattern)
    cycle = sum(length for length, _ in pattern[0])
    cycles = int(round(seconds / cycle))
    if explicit % period or final % period or cycles < explicit + final:
        raise ValueError("explicit and final cycles must be whole periods within the mission")
    phases = []

    def add(length, values, label):
        values = np.asarray(values, dtype=float)
        if phases and np.array_equal(phases[-1].multipliers, values):
            phases[-1].tau += diffusion * length
            phases[-1].seconds += length
            return
        phases.append(solver.Phase(diffusion * length, values, length, label,
                                   first_step=solver.CYCLE_FIRST_STEP_SHARE * diffusion * length))

    def explicit_cycle(number):
        for length, values in pattern[number % period]:
            add(length, values, f"cycle {number}")

    for number in range(explicit):
        explicit_cycle(number)
    middle = cycles - explicit - final
    weights = [length for cycle_parts in pattern for length, _ in cycle_parts]
    values = [np.asarray(v, dtype=float) for cycle_parts in pattern for _, v in cycle_parts]
    mean = sum(w * v for w, v in zip(weights, values)) / sum(weights)
    phases.append(solver.Phase(diffusion * middle * cycle, mean, middle * cycle, "averaged",
                               first_step=solver.CYCLE_FIRST_STEP_SHARE * diffusion * cycle))
    for number in range(cycles - final, cycles):
        explicit_cycle(number)
    return phases


def solve(coefficients, phases, classes):
    constant = coefficients.interface_constant(calibrate.chain_profile().supply)
    result = solver.solve(phases, constant, coefficients.species, classes)
    return [coefficients.shift(float(n)) for n in result.peak]


class Delays:
    """the calibration chain's mean delay rise for per-stage shifts"""

    def __init__(self, build, run_dir):
        self.chain, _ = calibrate.open_chain(build, run_dir)
        self.chain.set_shifts(0.0, 0.0)
        self.fresh = self.chain.delays()

    def rises(self, odd, even):
        self.chain.set_shifts(odd, even)
        fall, rise = self.chain.delays()
        mean = (fall + rise) / (self.fresh[0] + self.fresh[1]) - 1.0
        return fall / self.fresh[0] - 1.0, rise / self.fresh[1] - 1.0, mean


def averaging(coefficients, delays, progress):
    """Figures 2 to 4: reference and three shared-waveform estimates"""
    diffusion = coefficients.diffusion_at(TEMPERATURE)
    idle = CYCLE - ACTIVE
    # classes: idle low (the reference's odd stages), idle high (its even stages), alternating
    pattern = [[(ACTIVE, [AC_PROBABILITY] * 3), (idle, [1.0, 0.0, 1.0])],
               [(ACTIVE, [AC_PROBABILITY] * 3), (idle, [1.0, 0.0, 0.0])]]
    phases = repeated_phases(pattern, diffusion, YEARS * YEAR)
    low, high, alternating = solve(coefficients, phases, 3)
    progress(f"paper: averaging study, {len(phases)} phases")
    reference = delays.rises(low, high)
    rows = [("reference, each PMOS its own waveform (input idle low)", low, high, reference)]
    for name, shift in (("idle always high", high), ("idle always low", low),
                        ("alternating idle (Figure 4)", alternating)):
        rows.append((name, shift, shift, delays.rises(shift, shift)))
    return rows


def activity(coefficients, delays, progress):
    """Figure 9: ten-year degradation against the activity factor of the Figure 4 waveform"""
    diffusion = coefficients.diffusion_at(TEMPERATURE)
    rows = []
    for share in ACTIVITIES:
        active, idle = share * CYCLE, (1.0 - share) * CYCLE
        pattern = [[(active, [AC_PROBABILITY]), (idle, [1.0])],
                   [(active, [AC_PROBABILITY]), (idle, [0.0])]]
        if idle == 0:
            pattern = [[(active, [AC_PROBABILITY])]] * 2
        shift, = solve(coefficients, repeated_phases(pattern, diffusion, YEARS * YEAR), 1)
        rows.append((share, shift, delays.rises(shift, shift)))
        progress(f"paper: activity {share:g}, {shift * 1e3:.3f} mV")
    return rows


def gating(coefficients, delays, progress):
    """Figure 8: delay degradation against the share of time power-gated, on daily cycles"""
    profile = calibrate.chain_profile()
    rows = []
    for share in GATED:
        mission = replace(profile, gated=share, years=YEARS)
        phases = solver.mission_phases(mission, [(AC_PROBABILITY, "fast")], coefficients)
        shift, = solve(coefficients, phases, 1)
        rows.append((share, shift, delays.rises(shift, shift)))
        progress(f"paper: gated {share:g}, {shift * 1e3:.3f} mV")
    return rows


def threshold_share(rows, gain=GATING_GAIN):
    """least gated share whose mean delay rise is gain below the ungated one, interpolated"""
    base = rows[0][2][2]
    reductions = [(share, 1.0 - rises[2] / base) for share, _, rises in rows]
    for (left, low), (right, high) in zip(reductions, reductions[1:]):
        if low < gain <= high:
            return left + (gain - low) * (right - left) / (high - low)
    return None


def table_one(coefficients):
    """time to 50% and 90% of the ten-year N_it under DC, from the solver, S = 2 and S = 1"""
    rows = []
    for species in (2, 1):
        chosen = replace(coefficients, species=species)
        tau = chosen.diffusion_at(TEMPERATURE) * YEARS * YEAR
        phases = [solver.Phase(tau, np.array([1.0]), YEARS * YEAR, "dc")]
        result = solver.solve(phases, chosen.interface_constant(calibrate.chain_profile().supply),
                              species, 1, record=True)
        times = np.array(result.times) / chosen.diffusion_at(TEMPERATURE)
        traps = np.array([n[0] for n in result.history])
        months = []
        for share in TABLE_SHARES:
            target = share * traps[-1]
            months.append(float(np.exp(np.interp(np.log(target), np.log(traps),
                                                 np.log(times)))) / MONTH)
        rows.append((species, 1.0 / (2 * (species + 1)), months))
    return rows


def render(coefficients, averaged, activities, gated, table, run, seconds):
    (_, _, _, reference), *estimates = averaged
    lines = [
        "Generated by `make reports/paper.md` (ifaged/nbti/paper.py).",
        "",
        "# Figures of the efficacy paper, recomputed",
        "",
        "On the Efficacy of NBTI Mitigation Techniques used a 65 nm process at 1 V and 105 C. "
        "The project ran sky130 instead: the calibration chain of reports/calibration.md "
        "(eleven extracted inv_1 stages at tt, 105 C and 1.8 V) with the shifts of its own "
        f"solver (S = {coefficients.species}, A = {coefficients.prefactor:.4e} 1/C from the "
        "calibration). The figures are therefore compared in shape, not matched, and none of "
        "them is gated. A delay rise is the chain's mean of the falling and rising input-edge "
        "delays against the fresh chain, and every shift is the greatest of the mission. "
        f"The figures come from one run at commit {run}, which took {seconds:.0f} s.",
        "",
        "## Averaging error (Section III-B, Figures 2 to 4)",
        "",
        f"Each {CYCLE:g} s cycle is {ACTIVE:g} s of AC (stress probability {AC_PROBABILITY:g}) "
        f"and {CYCLE - ACTIVE:g} s of DC for {YEARS:g} years. The first {EXPLICIT} and last "
        f"{FINAL} cycles run explicitly and the rest as their time mean. In the reference the "
        "chain input idles low, so the odd stages' PMOS are stressed in every idle period and "
        "the even stages' never. Each estimate gives every PMOS one shared waveform.",
        "",
        "| Waveform | Odd-stage dVth (mV) | Even-stage dVth (mV) | Falling edge | Rising edge | "
        "Mean delay rise | Error against the reference | Paper |",
        "|---|---|---|---|---|---|---|---|",
    ]
    papers = ["", "about -5%", "about +5%", "under 1%"]
    for (name, odd, even, rises), paper in zip(averaged, papers):
        error = "" if not paper else f"{(rises[2] - reference[2]) * 100:+.3f} points"
        lines.append(f"| {name} | {odd * 1e3:.2f} | {even * 1e3:.2f} | {rises[0] * 100:+.3f}% | "
                     f"{rises[1] * 100:+.3f}% | {rises[2] * 100:+.3f}% | {error} | {paper} |")
    lines += [
        "",
        "The error is the estimate's mean delay rise less the reference's, in points of the "
        "fresh delay.",
        "",
        "## Activity factor (Section V, Figure 9)",
        "",
        f"Every PMOS takes the Figure 4 waveform: in each {CYCLE:g} s cycle an active share "
        f"of AC and an idle rest that alternates between low and high from cycle to cycle. "
        "The paper says the ten-year degradation varies only slightly with the activity "
        "factor. Every activity factor has the same mean stress of 0.5 over two cycles, so "
        "the time-mean middle of the mission is the same for all, and any difference comes "
        "from the explicit first and last cycles.",
        "",
        "| Activity factor | dVth (mV) | Mean delay rise |",
        "|---|---|---|",
    ]
    for share, shift, rises in activities:
        lines.append(f"| {share:g} | {shift * 1e3:.3f} | {rises[2] * 100:+.3f}% |")
    spread = [rises[2] for _, _, rises in activities]
    lines += [
        "",
        f"Over these activity factors the mean delay rise spans {min(spread) * 100:.3f}% to "
        f"{max(spread) * 100:.3f}%.",
        "",
        "## Power gating (Section V, Figure 8)",
        "",
        "Every PMOS is a fast class at stress probability 0.5 while powered and recovers while "
        "gated, on daily cycles of the profile solver, with the gated share of each day as "
        "the power gating factor. The paper says the factor must be over 60% for more than "
        "5% less delay degradation.",
        "",
        "| Gated share | dVth (mV) | Mean delay rise | Reduction against no gating |",
        "|---|---|---|---|",
    ]
    base = gated[0][2][2]
    for share, shift, rises in gated:
        lines.append(f"| {share:g} | {shift * 1e3:.3f} | {rises[2] * 100:+.3f}% | "
                     f"{(1 - rises[2] / base) * 100:.2f}% |")
    found = threshold_share(gated)
    lines += ["", "The least gated share for more than 5% less delay degradation is "
              + (f"{found:.3f} (interpolated between the rows)." if found is not None
                 else "not reached by these rows.")
              + " This is far below the paper's 60%. Here a share of every day is gated in one "
              "stretch and the device recovers in it every day, while the paper gated the "
              "critical paths of a processor with a pattern it does not state.", ""]
    lines += [
        "## Table I",
        "",
        "Time to 50% and 90% of the ten-year degradation. The closed form takes dVth as t^n, "
        "so the time is 120 months x share^(1/n); the solver rows read N_it of a ten-year DC "
        "run at 105 C.",
        "",
        "| Source | Exponent | 50% (months) | 90% (months) |",
        "|---|---|---|---|",
    ]
    for exponent in TABLE_EXPONENTS:
        months = [closed_form_months(share, exponent) for share in TABLE_SHARES]
        lines.append(f"| closed form (paper) | {exponent:g} | {months[0]:.1f} | {months[1]:.1f} |")
    for species, exponent, months in table:
        closed = [closed_form_months(share, exponent) for share in TABLE_SHARES]
        lines.append(f"| closed form | {exponent:.4f} | {closed[0]:.2f} | {closed[1]:.2f} |")
        lines.append(f"| solver, S = {species} | {exponent:.4f} | {months[0]:.2f} | "
                     f"{months[1]:.2f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged.nbti.paper")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    build = Path(args.build).resolve()
    started = time.time()

    def progress(text):
        print(text, file=sys.stderr, flush=True)

    coefficients = model.load()
    if not coefficients.prefactor_calibrated:
        raise SystemExit("paper: the prefactor A is not calibrated (make calibrate)")
    delays = Delays(build, build / "runs" / "paper")
    averaged = averaging(coefficients, delays, progress)
    activities = activity(coefficients, delays, progress)
    gated = gating(coefficients, delays, progress)
    table = table_one(coefficients)
    out.write_text(render(coefficients, averaged, activities, gated, table, runs.commit(),
                          time.time() - started))
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
