import math
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import lapack

# space: geometric finite volumes from the interface out to DOMAIN_FACTOR diffusion lengths
FIRST_CELL_NM = 1e-3
CELLS = 200
DOMAIN_FACTOR = 20.0
# time: backward Euler in diffusion time, restarting small at every phase
FIRST_STEP_SHARE = 1e-6
GROWTH = 1.1
# a profile cycle is a powered and a gated phase; their first steps may be coarser, as they
# start from a developed profile (a share of that part of one cycle, merged phases too)
CYCLE_FIRST_STEP_SHARE = 1e-2
# profile cycles run explicitly up to this count; a longer mission gets an averaged tail
# between its first cycles and its last FINAL_CYCLES
EXPLICIT_CYCLES = 20000
FINAL_CYCLES = 10
MAX_PHASES = 100000
CYCLE_SLACK = 1e-9
# stress boundary
NEWTON_ITERATIONS = 60
NEWTON_TOLERANCE = 1e-13


class SolverError(RuntimeError):
    pass


@dataclass
class Phase:
    """a stretch of constant bias; tau is its diffusion time in nm2, so temperature only sets
    how fast tau runs"""
    tau: float
    multipliers: np.ndarray
    seconds: float = 0.0
    label: str = ""
    first_share: float = FIRST_STEP_SHARE
    first_step: float = 0.0

    def first(self):
        """first step in nm2: a set step, else a share of the phase"""
        return self.first_step or self.first_share * self.tau


@dataclass
class Result:
    traps: np.ndarray
    steps: int
    seconds: float
    times: list = field(default_factory=list)
    history: list = field(default_factory=list)
    peak: np.ndarray = None


class Grid:
    def __init__(self, length, cells=CELLS, first=FIRST_CELL_NM):
        if not length > cells * first:
            raise SolverError(f"domain of {length:.4g} nm is too short for {cells} cells")
        low, high = 1.0 + 1e-12, 2.0
        while first * (high ** cells - 1) / (high - 1) < length:
            high *= 2
        for _ in range(200):
            ratio = 0.5 * (low + high)
            if first * (ratio ** cells - 1) / (ratio - 1) < length:
                low = ratio
            else:
                high = ratio
        widths = first * ratio ** np.arange(cells)
        self.widths = widths * (length / widths.sum())
        self.length = length
        centres = np.cumsum(self.widths) - self.widths / 2
        # conductance of every face, the outer two to the boundary values half a cell away
        faces = np.concatenate(([2.0 / self.widths[0]], 1.0 / np.diff(centres),
                                [2.0 / self.widths[-1]]))
        self.boundary = faces[0]
        self.coupling = faces[:-1] + faces[1:]
        self.off = -faces[1:-1]

    def step(self, profile, tau):
        """one backward Euler step: the profile with the boundary at zero, and the
        response to a unit boundary value"""
        scale = self.widths / tau
        right = np.zeros((self.widths.size, profile.shape[1] + 1))
        np.multiply(profile, scale[:, None], out=right[:, :-1])
        right[0, -1] = self.boundary
        _, _, _, solution, info = lapack.dgtsv(self.off, scale + self.coupling, self.off, right,
                                               overwrite_b=True)
        if info != 0:
            raise SolverError(f"tridiagonal solve failed (info {info})")
        return solution[:, :-1], solution[:, -1]


def boundary_traps(zero, unit, multipliers, constant, species):
    """N_it of each column with the stress boundary m (K / N_it)^S, by Newton on N_it

    N_it = S (a + c m K^S N_it^-S) has one root, because the left side rises and the
    right side falls with N_it, and Newton from below approaches it monotonically.
    """
    base = species * zero
    pull = species * unit * multipliers * constant ** species
    traps = base.copy()
    stressed = multipliers > 0
    if not stressed.any():
        return traps
    guess = np.maximum(base[stressed], pull[stressed] ** (1.0 / (species + 1)))
    pull = pull[stressed]
    constant_part = base[stressed]
    for _ in range(NEWTON_ITERATIONS):
        error = guess - constant_part - pull * guess ** -species
        slope = 1.0 + species * pull * guess ** (-species - 1)
        change = error / slope
        guess = guess - change
        if np.all(np.abs(change) <= NEWTON_TOLERANCE * guess):
            traps[stressed] = guess
            return traps
    raise SolverError(f"stress boundary did not converge in {NEWTON_ITERATIONS} Newton steps")


def phase_steps(tau, first, growth=GROWTH):
    steps = []
    size, done = first, 0.0
    if not size > 0:
        raise SolverError("a phase needs a positive first step")
    while done < tau * (1 - 1e-12):
        take = min(size, tau - done)
        steps.append(take)
        done += take
        size *= growth
    return steps


def solve(phases, constant, species, classes, length=None, step_scale=1.0, growth=GROWTH,
          record=False, progress=None):
    """N_it in 1/nm2 of every class after the phases, all classes as columns of one solve"""
    phases = list(phases)
    total = sum(phase.tau for phase in phases)
    if total <= 0:
        raise SolverError("the phases hold no diffusion time")
    grid = Grid(length or DOMAIN_FACTOR * math.sqrt(total))
    profile = np.zeros((grid.widths.size, classes))
    traps = np.zeros(classes)
    peak = np.zeros(classes)
    result = Result(traps, 0, 0.0)
    started = time.process_time()
    elapsed = 0.0
    for number, phase in enumerate(phases):
        multipliers = np.asarray(phase.multipliers, dtype=float)
        if multipliers.shape != (classes,) or np.any(multipliers < 0) or np.any(multipliers > 1):
            raise SolverError(f"phase {phase.label or number}: multipliers must be {classes} "
                              f"values from 0 to 1")
        for tau in phase_steps(phase.tau, phase.first() * step_scale, growth):
            zero, unit = grid.step(profile, tau)
            traps = boundary_traps(grid.widths @ zero, grid.widths @ unit, multipliers,
                                   constant, species)
            boundary = np.zeros(classes)
            stressed = multipliers > 0
            boundary[stressed] = multipliers[stressed] * (constant / traps[stressed]) ** species
            profile = zero + np.outer(unit, boundary)
            np.maximum(peak, traps, out=peak)
            result.steps += 1
            if record:
                elapsed += tau
                result.times.append(elapsed)
                result.history.append(traps.copy())
        if progress is not None:
            progress(number + 1, len(phases), result.steps)
    result.traps = traps
    result.peak = peak
    result.seconds = time.process_time() - started
    return result


# mission profile

def low_cycle(probability, cycle):
    """static nodes spend whole cycles low, spread evenly over the mission from its first
    cycle, so any probability above 0 gives at least one"""
    # a product a rounding error above a whole number counts as that number, so that 0.001
    # and 1 - 0.999 pick the same cycles
    return (math.ceil((cycle + 1) * probability - CYCLE_SLACK)
            > math.ceil(cycle * probability - CYCLE_SLACK))


def stressed_cycle(probability, cycle):
    # above one half, the pattern is the complement of the rare level, so two devices on
    # opposite levels of one pin are never stressed in the same cycle
    if probability <= 0.5:
        return low_cycle(probability, cycle)
    return not low_cycle(1.0 - probability, cycle)


def mission_phases(profile, classes, coefficients, explicit_cycles=EXPLICIT_CYCLES,
                   final_cycles=FINAL_CYCLES):
    """phases of a mission, cycle by cycle

    A cycle runs its powered time (every bin) and then its gated time. Neighbouring phases
    with equal multipliers are one phase in diffusion time, so they merge. Where the mission
    has more cycles than explicit_cycles, the cycles between the first explicit_cycles and
    the last final_cycles are each one phase averaged over the cycle by diffusion time.
    """
    cycle_seconds = profile.cycle_seconds
    total_cycles = profile.mission_seconds / cycle_seconds
    probabilities = np.array([probability for probability, _ in classes], dtype=float)
    fast = np.array([kind == "fast" for _, kind in classes])
    if np.any((probabilities < 0) | (probabilities > 1)):
        raise SolverError("a class probability lies outside 0 to 1")
    unknown = [kind for _, kind in classes if kind not in ("fast", "static")]
    if unknown:
        raise SolverError(f"class kind {unknown[0]!r} is neither fast nor static")

    # powered bins first, then gated bins
    pieces = []
    for powered in (True, False):
        for temperature, share in profile.bins:
            time_share = (1.0 - profile.gated) if powered else profile.gated
            seconds = share * time_share * cycle_seconds
            if seconds > 0:
                pieces.append((coefficients.diffusion_at(temperature), seconds, powered))
    cycle_tau = sum(diffusion * seconds for diffusion, seconds, _ in pieces)
    powered_share = sum(diffusion * seconds for diffusion, seconds, powered in pieces
                        if powered) / cycle_tau
    zero = np.zeros(len(classes))
    phases = []

    def multipliers(cycle):
        static = [1.0 if stressed_cycle(p, cycle) else 0.0 for p in probabilities]
        return np.where(fast, probabilities, np.array(static))

    powered_tau = powered_share * cycle_tau
    first_steps = {True: CYCLE_FIRST_STEP_SHARE * powered_tau,
                   False: CYCLE_FIRST_STEP_SHARE * (cycle_tau - powered_tau),
                   None: CYCLE_FIRST_STEP_SHARE * cycle_tau}

    def add(tau, values, seconds, label, kind):
        # a merged phase keeps the first step of the part of a cycle it started with
        if phases and np.array_equal(phases[-1].multipliers, values):
            phases[-1].tau += tau
            phases[-1].seconds += seconds
            return
        phases.append(Phase(tau, values, seconds, label, first_step=first_steps[kind]))

    def explicit(cycle, seconds):
        stress = multipliers(cycle)
        for diffusion, length, powered in pieces:
            used = min(length, seconds)
            if used <= 0:
                break
            add(diffusion * used, stress if powered else zero, used,
                f"cycle {cycle} {'powered' if powered else 'gated'}", powered)
            seconds -= used

    # a tail cycle is averaged only between neighbours of the same stress, so the cycles in
    # which a static class changes level stay explicit
    cycles = int(math.ceil(total_cycles))
    tail = cycles > explicit_cycles
    previous, current = None, multipliers(0)
    for cycle in range(cycles):
        following = multipliers(cycle + 1)
        seconds = min(1.0, total_cycles - cycle) * cycle_seconds
        steady = np.array_equal(previous, current) and np.array_equal(current, following)
        if tail and steady and explicit_cycles <= cycle < cycles - final_cycles:
            add(cycle_tau, current * powered_share, seconds, f"cycle {cycle} averaged", None)
        else:
            explicit(cycle, seconds)
        if len(phases) > MAX_PHASES:
            raise SolverError(f"the mission needs more than {MAX_PHASES} phases "
                              f"({cycles} cycles); lower explicit_cycles or lengthen the cycle")
        previous, current = current, following
    return phases
