import math
from dataclasses import dataclass, field

from ifaged.liberty.table import interpolate

# a table interval is split where a run at its middle misses by more than this
SPLIT_PERCENT = 4.0
SPLIT_NS = 0.0016
# refinement limits, by count
MAX_ROUNDS = 4
MAX_POINTS = 14


class GridError(RuntimeError):
    pass


@dataclass
class Refined:
    index_1: list
    index_2: list
    tables: dict
    summary: dict = field(default_factory=dict)
    # every middle of the final grid with its run, as [index_1, index_2, values]
    middles: list = field(default_factory=list)
    # every run off the final grid, middles and edge middles alike, in the same form
    off_grid: list = field(default_factory=list)


def misses(simulated, interpolated):
    if math.isnan(simulated) or math.isnan(interpolated):
        raise GridError("a run gave no number")
    return abs(interpolated - simulated) > max(SPLIT_PERCENT / 100.0 * abs(simulated), SPLIT_NS)


def refine(index_1, index_2, evaluate, progress=None, rule=misses, strict=True):
    """tables on a grid that gains points until every cell's middle agrees, by the rule
    rule(simulated, interpolated); with strict off, a grid past its limits is returned with
    converged false rather than refused"""
    if len(index_1) < 2 or len(index_2) < 2:
        raise GridError("a grid needs two points or more on each axis")
    points = {}
    planned = set()

    def at(x, y):
        if (x, y) not in points:
            values = evaluate(x, y)
            if any(math.isnan(value) for value in values.values()):
                raise GridError(f"a run at {x:g}, {y:g} gave no number")
            points[(x, y)] = values
            planned.add((x, y))
            if progress is not None:
                progress(len(points), len(planned))
        return points[(x, y)]

    def plan(xs, ys):
        planned.update((x, y) for x in xs for y in ys)
        planned.update(((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)
                       for i in range(len(xs) - 1) for j in range(len(ys) - 1))

    def tables_on(xs, ys):
        names = sorted(at(xs[0], ys[0]))
        return {name: [[at(x, y)[name] for y in ys] for x in xs] for name in names}

    def worst_miss(tables, xs, ys, x, y):
        found = at(x, y)
        worst = 0.0
        missed = False
        for name, values in tables.items():
            guess = interpolate(xs, ys, values, x, y)
            if rule(found[name], guess):
                missed = True
            worst = max(worst, abs(guess - found[name]) / max(abs(found[name]), 1e-12))
        return missed, worst

    xs, ys = sorted(index_1), sorted(index_2)
    rounds = 0
    converged = True
    while True:
        plan(xs, ys)
        tables = tables_on(xs, ys)
        split_x, split_y = set(), set()
        worst = 0.0
        for i in range(len(xs) - 1):
            for j in range(len(ys) - 1):
                mx, my = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
                missed, error = worst_miss(tables, xs, ys, mx, my)
                worst = max(worst, error)
                if not missed:
                    continue
                along_x, _ = worst_miss(tables, xs, ys, mx, ys[j])
                along_y, _ = worst_miss(tables, xs, ys, xs[i], my)
                if along_x or not along_y:
                    split_x.add(mx)
                if along_y or not along_x:
                    split_y.add(my)
        if not split_x and not split_y:
            break
        rounds += 1
        if rounds > MAX_ROUNDS or len(xs) + len(split_x) > MAX_POINTS \
                or len(ys) + len(split_y) > MAX_POINTS:
            if not strict:
                rounds -= 1
                converged = False
                break
            raise GridError(f"grid still misses after {rounds - 1} rounds "
                            f"({len(xs)} by {len(ys)} points, worst {100 * worst:.1f}%)")
        xs = sorted(set(xs) | split_x)
        ys = sorted(set(ys) | split_y)
    middles = [[(xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2,
                at((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)]
               for i in range(len(xs) - 1) for j in range(len(ys) - 1)]
    off_grid = [[x, y, values] for (x, y), values in sorted(points.items())
                if x not in xs or y not in ys]
    return Refined(xs, ys, tables, {
        "rounds": rounds, "points": [len(xs), len(ys)],
        "added": [len(xs) - len(index_1), len(ys) - len(index_2)],
        "runs": len(points), "worst_middle_percent": round(100 * worst, 3),
        "converged": converged}, middles, off_grid)
