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
# explicit profile cycles before the averaged tail
EXPLICIT_CYCLES = 100
# stress boundary
NEWTON_ITERATIONS = 60
NEWTON_TOLERANCE = 1e-13


class SolverError(RuntimeError):
    pass


@dataclass
class Phase:
    """a stretch of constant temperature and bias; tau is its diffusion time in nm2"""
    tau: float
    multipliers: np.ndarray
    seconds: float = 0.0
    label: str = ""


@dataclass
class Result:
    traps: np.ndarray
    steps: int
    seconds: float
    times: list = field(default_factory=list)
    history: list = field(default_factory=list)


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


def phase_steps(tau, first_share=FIRST_STEP_SHARE, growth=GROWTH):
    steps = []
    size, done = first_share * tau, 0.0
    while done < tau * (1 - 1e-12):
        take = min(size, tau - done)
        steps.append(take)
        done += take
        size *= growth
    return steps


def solve(phases, constant, species, classes, length=None, first_share=FIRST_STEP_SHARE,
          growth=GROWTH, record=False, progress=None):
    """N_it in 1/nm2 of every class after the phases, all classes as columns of one solve"""
    phases = list(phases)
    total = sum(phase.tau for phase in phases)
    if total <= 0:
        raise SolverError("the phases hold no diffusion time")
    grid = Grid(length or DOMAIN_FACTOR * math.sqrt(total))
    profile = np.zeros((grid.widths.size, classes))
    traps = np.zeros(classes)
    result = Result(traps, 0, 0.0)
    started = time.process_time()
    elapsed = 0.0
    for number, phase in enumerate(phases):
        multipliers = np.asarray(phase.multipliers, dtype=float)
        if multipliers.shape != (classes,) or np.any(multipliers < 0) or np.any(multipliers > 1):
            raise SolverError(f"phase {phase.label or number}: multipliers must be {classes} "
                              f"values from 0 to 1")
        for tau in phase_steps(phase.tau, first_share, growth):
            zero, unit = grid.step(profile, tau)
            traps = boundary_traps(grid.widths @ zero, grid.widths @ unit, multipliers,
                                   constant, species)
            boundary = np.zeros(classes)
            stressed = multipliers > 0
            boundary[stressed] = multipliers[stressed] * (constant / traps[stressed]) ** species
            profile = zero + np.outer(unit, boundary)
            result.steps += 1
            if record:
                elapsed += tau
                result.times.append(elapsed)
                result.history.append(traps.copy())
        if progress is not None:
            progress(number + 1, len(phases), result.steps)
    result.traps = traps
    result.seconds = time.process_time() - started
    return result


# mission profile

def low_cycle(probability, cycle):
    """static nodes spend whole cycles low, spread evenly over the mission"""
    return math.floor((cycle + 1) * probability) > math.floor(cycle * probability)


def mission_phases(profile, classes, coefficients, explicit_cycles=EXPLICIT_CYCLES):
    """phases of a mission: explicit cycles, then one phase per cycle averaged over the cycle

    Averaged cycles with equal multipliers merge, so a tail of fast classes is one phase,
    while a static class keeps its pattern of low and high cycles.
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
    pieces = []
    for temperature, share in profile.bins:
        diffusion = coefficients.diffusion_at(temperature)
        powered = share * (1.0 - profile.gated) * cycle_seconds
        gated = share * profile.gated * cycle_seconds
        pieces.append((f"{temperature:g} C powered", diffusion, powered, True))
        if gated > 0:
            pieces.append((f"{temperature:g} C gated", diffusion, gated, False))
    cycle_tau = sum(diffusion * seconds for _, diffusion, seconds, _ in pieces)
    powered_share = sum(diffusion * seconds for _, diffusion, seconds, powered in pieces
                        if powered) / cycle_tau

    def powered_multipliers(cycle):
        low = np.array([1.0 if low_cycle(p, cycle) else 0.0 for p in probabilities])
        return np.where(fast, probabilities, low)

    whole = int(math.floor(total_cycles))
    explicit = min(explicit_cycles, whole)
    phases = []
    zero = np.zeros(len(classes))
    for cycle in range(explicit):
        multipliers = powered_multipliers(cycle)
        for label, diffusion, seconds, powered in pieces:
            phases.append(Phase(diffusion * seconds, multipliers if powered else zero,
                                seconds, f"cycle {cycle} {label}"))

    averaged = None
    for cycle in range(explicit, int(math.ceil(total_cycles))):
        length = min(1.0, total_cycles - cycle)
        multipliers = powered_multipliers(cycle) * powered_share
        if averaged is not None and np.array_equal(averaged.multipliers, multipliers):
            averaged.tau += length * cycle_tau
            averaged.seconds += length * cycle_seconds
            averaged.label = f"averaged cycles {first} to {cycle + length:g}"
            continue
        first = cycle
        averaged = Phase(length * cycle_tau, multipliers, length * cycle_seconds,
                         f"averaged cycles {cycle} to {cycle + length:g}")
        phases.append(averaged)
    return phases
