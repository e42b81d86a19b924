import math
import resource
import sys
from dataclasses import dataclass, field

import numpy as np

from ifaged import cells
from ifaged.char import grid, stimulus
from ifaged.char import bench
from ifaged.liberty.table import interpolate
from ifaged.spice import measure
from ifaged.spice.ngspice import SpiceError

NS = 1e-9
PS = 1e-12

KINDS = {"setup_rising": "lead", "setup_falling": "lead",
         "recovery_rising": "lead", "recovery_falling": "lead",
         "hold_rising": "lag", "hold_falling": "lag",
         "removal_rising": "lag", "removal_falling": "lag",
         "min_pulse_width": "pulse"}
TABLES = ("rise_constraint", "fall_constraint")

# search: resolution, the half bracket of a fresh search around its neighbour, the least half
# bracket of an aged search, and the widenings allowed, each doubling the step outward
RESOLUTION = 0.5 * PS
FRESH_HALF = 16 * PS
AGED_HALF = 4 * PS
WIDENINGS = 8
# a fresh search seeded along its row or column: the least half bracket, and the factor on
# the last miss of a seed along the same line
LINE_HALF = 4 * PS
LINE_MISS = 1.5
# the related edge sits this long after the set-up window opens, beyond the two full ramps, so
# that a far constrained edge is settled history and every bracket fits in the run
WINDOW = 1.0 * NS
# a trial that expects no output edge fails on an excursion past this share of the supply,
# watched for this long after its last input edge
EXCURSION_SHARE = 0.1
QUIET_TAIL = 2.0 * NS
# an expected edge must end within this share of the supply of its rail
FINAL_SHARE = 0.1
# constraint interval split and bound (architecture, Verification), and the load on the output
SPLIT = 0.006
BOUND = 0.008
# a pulse-width line bends where the pulse's own ramp takes over, and each round only halves
# the interval holding the bend, so a line gets more rounds than a table
LINE_ROUNDS = 8


class ConstraintError(RuntimeError):
    pass


@dataclass
class Search:
    """one bisected quantity: the constrained edge of one table in one side state, stored
    value and history, with the output it must give"""
    table: str
    kind: str
    pin: str
    related: str
    output: str
    steps: list
    side: dict
    stored: int
    expect: str
    target: int
    history: str = ""
    level: int = 1
    capture: int = 0
    extra: dict = field(default_factory=dict)

    def group(self):
        side = " ".join(f"{name}={value}" for name, value in sorted(self.side.items()))
        return f"{self.pin} {self.table} [{side}] stored={self.stored}"

    def label(self):
        return f"{self.group()} {self.history}" if self.history else self.group()


def output_of(description, arc):
    outputs = sorted(name for name, pin in description["pins"].items()
                     if pin["direction"] == "output")
    name = arc.get("related_output_pin") or outputs[0]
    if name not in outputs:
        raise ConstraintError(f"{description['cell']}: {name} is not an output")
    return name


def searches_for(description, arc, table):
    """every search of one constraint table, over the side states and stored values that its
    condition allows and the histories that write the stored value"""
    if "ff" not in description:
        raise ConstraintError(f"{description['cell']}: constraints of flip-flops only so far")
    flop = stimulus.FlipFlop(description)
    kind = KINDS.get(arc["timing_type"])
    if kind is None:
        raise ConstraintError(f"{arc['timing_type']} is not a constraint")
    if table not in TABLES:
        raise ConstraintError(f"{table} is not a constraint table")
    pin, related = arc["pin"], arc["related_pin"]
    output = output_of(description, arc)
    level = 1 if table == "rise_constraint" else 0
    found = []
    timing = arc["timing_type"]

    if kind == "pulse":
        if pin != related:
            raise ConstraintError(f"min_pulse_width of {pin} names related_pin {related}")
        if pin == flop.clock:
            return _clock_pulses(flop, pin, output, table, level)
        if pin in flop.asynchronous_pins():
            return _asynchronous_pulses(flop, pin, output, table, level)
        raise ConstraintError(f"min_pulse_width of {pin}: neither the clock nor asynchronous")

    edge = 1 if timing.endswith("_rising") else 0
    if related != flop.clock or edge != flop.active:
        raise ConstraintError(f"{timing} of {pin} must be related to the active {flop.clock} edge")

    if timing.startswith(("setup", "hold")):
        if pin not in flop.data:
            raise ConstraintError(f"{timing} of {pin}: not a data pin of the flop")
        others = [name for name in flop.data if name != pin]
        for side in cells.assignments(others):
            for stored in (0, 1):
                new = flop.stored(dict(side, **{pin: level}), stored)
                old = flop.stored(dict(side, **{pin: 1 - level}), stored)
                if new == old:
                    continue
                wanted = new if timing.startswith("setup") else old
                expect = "edge" if wanted != stored else "quiet"
                for history, steps in flop.histories(stored).items():
                    ready = dict(steps[-1], **side, **{pin: 1 - level})
                    found.append(Search(table, kind, pin, related, output, steps + [ready],
                                        side, stored, expect,
                                        flop.output_level(output, wanted), history, level))
        return found

    # recovery and removal of an asynchronous pin, released against the clock
    if pin not in flop.asynchronous_pins():
        raise ConstraintError(f"{timing} of {pin}: not an asynchronous pin")
    asserted = next(lv for p, lv, _ in flop.asynchronous.values() if p == pin)
    if level == asserted:
        raise ConstraintError(f"{timing} {table} of {pin}: the constrained edge asserts the pin")
    forced = flop.asynchronous_value(pin)
    for side in cells.assignments(flop.data):
        captured = flop.stored(side, forced)
        if captured == forced:
            continue
        wanted = captured if timing.startswith("recovery") else forced
        expect = "edge" if wanted != forced else "quiet"
        for history, steps in flop.histories(forced, held=pin).items():
            ready = dict(steps[-1], **side, **{pin: asserted})
            found.append(Search(table, kind, pin, related, output, steps + [ready], side,
                                forced, expect, flop.output_level(output, wanted), history,
                                level))
    return found


def _clock_pulses(flop, pin, output, table, level):
    """a pulse of the clock at level; the edge into the active level captures"""
    found = []
    idle = flop.idle()
    for side in cells.assignments(flop.data):
        for stored in (0, 1):
            new = flop.stored(side, stored)
            if new == stored:
                continue
            for history, steps in flop.histories(stored).items():
                if level == flop.active:
                    ready = dict(steps[-1], **side)
                    capture = 0
                else:
                    # the clock waits at its active level with the stored value captured
                    holding = dict(idle, **flop.data_for(stored, stored))
                    clocked = dict(holding, **{pin: flop.active})
                    steps = steps + [holding, clocked]
                    ready = dict(clocked, **side)
                    capture = 1
                found.append(Search(table, "pulse", pin, pin, output, steps + [ready], side,
                                    stored, "edge", flop.output_level(output, new), history,
                                    level, capture))
    return found


def _asynchronous_pulses(flop, pin, output, table, level):
    """a pulse of an asynchronous pin at its asserted level, in each clock level and data"""
    asserted = next(lv for p, lv, _ in flop.asynchronous.values() if p == pin)
    if level != asserted:
        raise ConstraintError(f"min_pulse_width {table} of {pin}: the pulse must assert it")
    forced = flop.asynchronous_value(pin)
    stored = 1 - forced
    found = []
    idle = flop.idle()
    for history, steps in flop.histories(stored).items():
        holding = dict(idle, **flop.data_for(stored, stored))
        for clock in (1 - flop.active, flop.active):
            clocked = dict(holding, **{flop.clock: clock})
            for side in cells.assignments(flop.data):
                ready = dict(clocked, **side)
                found.append(Search(table, "pulse", pin, pin, output,
                                    steps + [holding, clocked, ready],
                                    dict(side, **{flop.clock: clock}), stored, "edge",
                                    flop.output_level(output, forced), history, level))
    return found



def judge(times, wave, vdd, expect, target, origin, opening, delay, limit, thresholds):
    """a trial passes on its one expected output: a full edge to target at most limit times
    the undisturbed delay after origin, or no excursion from target past the share"""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.shape != wave.shape or times.size < 2:
        raise ConstraintError("a trial needs a wave of two points or more")
    if expect == "quiet":
        inside = times >= opening
        if not inside.any():
            raise ConstraintError("the run ends before the trial window")
        return bool(np.max(np.abs(wave[inside] - target * vdd)) <= EXCURSION_SHARE * vdd)
    if expect != "edge":
        raise ConstraintError(f"unknown expected output {expect!r}")
    if delay is None or not delay > 0:
        raise ConstraintError("an expected edge needs the undisturbed delay")
    if abs(float(wave[-1]) - target * vdd) > FINAL_SHARE * vdd:
        return False
    middle = thresholds["output"] / 100.0 * vdd
    found = measure.crossings(times, wave, middle, target == 1, origin)
    if found.size == 0:
        return False
    return bool(found[-1] - origin <= limit * delay)


class Searcher:
    """bisection of the searches of one constraint arc on a job's session"""

    def __init__(self, job, arc, seeds=None, wide=False):
        self.job = job
        self.arc = arc
        self.kind = KINDS[arc["timing_type"]]
        # fresh values of the same searches by label and point, for an aged job. The mission
        # pair hands over the fresh searcher's own dict while it is still empty, so it is
        # kept as given
        self.seeds = {} if seeds is None else seeds
        # every search starts from the wide bracket (the constraint check)
        self.wide = wide
        self.solved = {}
        self.references = {}
        # the miss of the last seed along each row or column, by label and line
        self.misses = {}
        self.runs = {"fresh": [], "seeded": [], "wide": []}
        self.counts = {"bisections": 0, "trials": 0, "references": 0, "widenings": 0}
        self.tables = {}

    def count(self, search, name, amount=1):
        """a count of the arc and of the search's table"""
        self.counts[name] = self.counts.get(name, 0) + amount
        table = self.tables.setdefault(search.table, {})
        table[name] = table.get(name, 0) + amount

    def ramps(self, x, y):
        related = self.job.full_ramp(x * NS)
        constrained = related if self.kind == "pulse" else self.job.full_ramp(y * NS)
        return related, constrained

    def limits(self, x, y):
        """least and greatest value the run's window holds, and the far value"""
        related, constrained = self.ramps(x, y)
        span = WINDOW + related + constrained
        if self.kind == "lead":
            return -span, span - constrained / 2, span - constrained / 2
        if self.kind == "lag":
            return constrained / 2 - span, span, span
        return related, span, span

    def timeline(self, search, x, y, value, settle):
        """per input pin its edges (start, level, ramp) in time order, its first level, the
        time the output delay counts from, the last input edge's end, and the window's opening
        with the set-up step before it"""
        job = self.job
        steps = bench.compress(search.steps)
        states = stimulus.FlipFlop(job.description).states(steps)
        moves = [n for n in range(1, len(steps)) if states[n] != states[n - 1]][-1:]
        gap = settle * job.hold_factor
        gaps = {n: gap for n in moves + [len(steps) - 1]}
        times = job.starts(len(steps), gaps, settle=bench.SETTLE * job.hold_factor)
        opening = times[-1] + gap
        changes = {pin: [] for pin in job.inputs}
        for number in range(1, len(steps)):
            for pin in job.inputs:
                if steps[number][pin] != steps[number - 1][pin]:
                    changes[pin].append((times[number], steps[number][pin], bench.FAST_RAMP))
        related, constrained = self.ramps(x, y)
        middle = opening + WINDOW + related + constrained
        if self.kind == "pulse":
            first, second = middle, middle + value
            changes[search.pin] += [(first - related / 2, search.level, related),
                                    (second - related / 2, 1 - search.level, related)]
            origin = second if search.capture else first
            final = second + related / 2
        else:
            flip = 1 - steps[-1][search.related]
            when = middle - value if self.kind == "lead" else middle + value
            changes[search.related].append((middle - related / 2, flip, related))
            changes[search.pin].append((when - constrained / 2, search.level, constrained))
            origin = middle
            final = max(middle + related / 2, when + constrained / 2)
        for edges in changes.values():
            edges.sort()
        return steps[0], changes, origin, final, opening, gap

    def pwl(self, pin, level, edges):
        points = [(0.0, level)]
        for start, new, ramp in edges:
            if new == level:
                raise ConstraintError(f"{pin} steps to the level it holds at {start:.4g} s")
            if start < points[-1][0] - 1e-18:
                raise ConstraintError(f"edges of {pin} overlap at {start:.4g} s")
            if start > points[-1][0]:
                points.append((start, level))
            points.append((start + ramp, new))
            level = new
        text = " ".join(f"{t:.12e} {v * self.job.vdd:.6g}" for t, v in points)
        return f"alter @v{pin.lower()}[pwl] = [ {text} 1 {level * self.job.vdd:.6g} ]"

    def where(self, search, x, y):
        point = f"{x:g} ns" if self.kind == "pulse" else f"{x:g} ns, {y:g} ns"
        return (f"{self.job.cell} {self.arc['related_pin']} to {self.arc['pin']} "
                f"({self.arc['timing_type']}) {search.label()} at {point}")

    def run(self, search, x, y, value, settle, tail):
        job = self.job
        first, changes, origin, final, opening, gap = self.timeline(search, x, y, value, settle)
        sources = [self.pwl(pin, first[pin], changes[pin]) for pin in job.inputs]
        loads = {name: job.constraint_load for name in job.outputs}
        step = (x if self.kind == "pulse" else min(x, y)) * NS / job.step_divisor
        marks = [opening - gap / 2, opening - gap / 4, opening]
        output = f"v({search.output.lower()})"
        for collapse in range(bench.STEP_COLLAPSES + 1):
            try:
                data = job.simulate(sources, loads, step, final + tail, [output], (job.probes, marks))
                break
            except SpiceError as error:
                if "timestep too small" not in str(error).lower() \
                        or collapse == bench.STEP_COLLAPSES:
                    raise ConstraintError(f"{self.where(search, x, y)} at {value / PS:.2f} "
                                          f"ps: {error}") from None
                step /= 2
        self.count(search, "trials")
        return data, output, origin, opening, marks

    def reference(self, search, x, y):
        """the far trial: it must pass; it gives the undisturbed delay of an expected edge and
        the set-up step after which every net the edge swings has settled"""
        # the undisturbed delay depends on the related edge alone, and a search that expects
        # no edge needs its far trial once, for the set-up step
        key = (search.label(), x) if search.expect == "edge" else (search.label(),)
        if key in self.references:
            return self.references[key]
        job = self.job
        far = self.limits(x, y)[2]
        settle = bench.SETTLE
        tail = 1e-9 if search.expect == "edge" else QUIET_TAIL
        before_level = (1 - search.target) if search.expect == "edge" else search.target
        found = None
        for _ in range(bench.SETUP_DOUBLINGS + bench.TAIL_DOUBLINGS + 1):
            data, output, origin, opening, marks = self.run(search, x, y, far, settle, tail)
            self.count(search, "references")
            times, wave = data["time"], data[output]
            before = float(np.interp(opening, times, wave))
            if abs(before - before_level * job.vdd) > bench.LEVEL_SHARE * job.vdd:
                settle *= 2
                continue
            if search.expect == "quiet":
                inside = times >= opening
                if np.max(np.abs(wave[inside] - search.target * job.vdd)) \
                        > EXCURSION_SHARE * job.vdd:
                    raise ConstraintError(f"{self.where(search, x, y)}: the output moves with "
                                          f"the constrained edge far away")
                found = {"delay": None, "settle": settle, "tail": tail}
                break
            try:
                middle, transition = measure.edge(times, wave, job.vdd, search.target == 1,
                                                  origin, job.out_thresholds(), job.derate)
            except measure.MeasureError:
                tail *= 2
                continue
            if job.unsettled(data, output, marks, transition):
                settle *= 2
                continue
            delay = middle - origin
            found = {"delay": delay, "transition": transition, "settle": settle,
                     "tail": 1.5 * (delay + 2 * transition) + 0.1e-9}
            break
        if found is not None:
            found["levels"] = {name.removeprefix("level:"): float(value[2])
                               for name, value in data.items() if name.startswith("level:")}
        if found is None:
            raise ConstraintError(f"{self.where(search, x, y)}: the far trial gave no settled "
                                  f"start and full edge")
        self.references[key] = found
        return found

    def passes(self, search, x, y, value, reference):
        data, output, origin, opening, _ = self.run(search, x, y, value, reference["settle"],
                                                    reference["tail"])
        return judge(data["time"], data[output], self.job.vdd, search.expect, search.target,
                     origin, opening, reference["delay"], 1.0 + self.job.degrade / 100.0,
                     self.job.out_thresholds())

    def bisect(self, search, x, y, low, high):
        """least passing value, to RESOLUTION, from the bracket [low, high] widened outward by
        doubling steps until its upper end passes and its lower end fails; the value and the
        trials it took"""
        floor, ceiling, _ = self.limits(x, y)
        reference = self.reference(search, x, y)
        results = {}

        def trial(value):
            value = min(max(value, floor), ceiling)
            if value not in results:
                results[value] = self.passes(search, x, y, value, reference)
            return value, results[value]

        self.count(search, "bisections")
        low, high = max(low, floor), min(high, ceiling)
        width = max(high - low, RESOLUTION)
        widened = 0
        high, good = trial(high)
        while not good:
            if high >= ceiling or widened == WIDENINGS:
                raise ConstraintError(f"{self.where(search, x, y)}: no passing trial up to "
                                      f"{high / PS:.1f} ps after {widened} widenings")
            low, width, widened = high, 2 * width, widened + 1
            high, good = trial(high + width)
        low, good = trial(min(low, high - RESOLUTION))
        while good and low > floor:
            if widened == WIDENINGS:
                raise ConstraintError(f"{self.where(search, x, y)}: every trial passes down to "
                                      f"{low / PS:.1f} ps after {widened} widenings")
            high, width, widened = low, 2 * width, widened + 1
            low, good = trial(low - width)
        self.count(search, "widenings", widened)
        if good and self.kind != "pulse":
            raise ConstraintError(f"{self.where(search, x, y)}: every trial passes down to the "
                                  f"window's end at {low / PS:.1f} ps")
        if good:
            # the floor passes: a pulse is never shorter than its own two ramps
            return low, len(results) + 1
        while high - low > RESOLUTION:
            middle, good = trial((low + high) / 2)
            if good:
                high = middle
            else:
                low = middle
        # the far trial counts as a run of the first search at a point
        return high, len(results) + 1

    @staticmethod
    def nearest(solved, x, y):
        if not solved:
            return None
        return min(solved, key=lambda p: (abs(math.log(p[0] / x))
                                          + abs(math.log(p[1] / y)), p))

    @staticmethod
    def between(solved, x, y):
        """the bilinear value at (x, y) of the four closest solved points around it, where
        they form a grid cell"""
        xs = sorted({p[0] for p in solved})
        ys = sorted({p[1] for p in solved})
        lower = [v for v in xs if v < x]
        upper = [v for v in xs if v > x]
        left = [v for v in ys if v < y]
        right = [v for v in ys if v > y]
        if x in xs:
            lower = upper = [x]
        if y in ys:
            left = right = [y]
        if not (lower and upper and left and right):
            return None
        x0, x1, y0, y1 = max(lower), min(upper), max(left), min(right)
        corners = [(a, b) for a in (x0, x1) for b in (y0, y1)]
        if any(corner not in solved for corner in corners):
            return None
        u = 0.0 if x1 == x0 else (x - x0) / (x1 - x0)
        v = 0.0 if y1 == y0 else (y - y0) / (y1 - y0)
        return ((1 - u) * (1 - v) * solved[(x0, y0)] + (1 - u) * v * solved[(x0, y1)]
                + u * (1 - v) * solved[(x1, y0)] + u * v * solved[(x1, y1)])

    @staticmethod
    def along(solved, x, y, pulse=False):
        """the value at (x, y) on the straight line through the two nearest solved points of
        its row (same x), else of its column (same y), with the line's name; a pulse-width
        line is one row of its own"""
        if pulse:
            lines = [(("line",), x, {a: value for (a, _), value in solved.items()})]
        else:
            lines = [(("row", x), y, {b: value for (a, b), value in solved.items() if a == x}),
                     (("column", y), x, {a: value for (a, b), value in solved.items()
                                         if b == y})]
        for name, at, line in lines:
            ends = sorted((abs(place - at), place) for place in line if place != at)[:2]
            if len(ends) < 2:
                continue
            (_, first), (_, second) = ends
            slope = (line[second] - line[first]) / (second - first)
            return line[first] + slope * (at - first), name
        return None

    def solve(self, search, x, y, hint=None):
        """the constraint of one search at one point, in seconds; hint is the value of a
        close search at the same point (another history)"""
        label = search.label()
        mine = self.solved.setdefault(label, {})
        if (x, y) in mine:
            self.count(search, "reused")
            return mine[(x, y)]
        fresh = self.seeds.get(label, {})
        near = self.nearest(mine, x, y)
        line = None if self.wide else self.along(mine, x, y, self.kind == "pulse")
        if not self.wide and (x, y) in fresh:
            # the fresh value here, moved by the ageing of the neighbour already solved. A
            # history that the fresh job ran only at the pruning points has no value here,
            # and a corner 1.4 ns away is no seed, so such a search starts as a fresh one does
            change = mine[near] - fresh[near] if near in fresh else 0.0
            base = fresh[(x, y)]
            half = max(AGED_HALF, abs(change) / 2)
            low, high = base + change - half, base + change + half
            how, seed = "seeded", None
        elif not self.wide and hint is not None:
            low, high = hint - AGED_HALF, hint + AGED_HALF
            how, seed = "fresh", "hint"
        elif line is not None:
            guess, name = line
            miss = self.misses.get((label, name))
            half = FRESH_HALF if miss is None else max(LINE_HALF, LINE_MISS * miss)
            low, high = guess - half, guess + half
            how, seed = "fresh", "line"
        elif not self.wide and self.between(mine, x, y) is not None:
            guess = self.between(mine, x, y)
            low, high = guess - FRESH_HALF / 2, guess + FRESH_HALF / 2
            how, seed = "fresh", "cell"
        elif not self.wide and near is not None:
            low, high = mine[near] - FRESH_HALF, mine[near] + FRESH_HALF
            how, seed = "fresh", "nearest"
        else:
            related, constrained = self.ramps(x, y)
            floor = self.limits(x, y)[0]
            if self.kind == "pulse":
                low, high = floor, floor + 0.5 * NS
            else:
                half = (related + constrained) / 2 + 0.25 * NS
                low, high = -half, half
            how, seed = "wide", None
        before = resource.getrusage(resource.RUSAGE_SELF)
        value, runs = self.bisect(search, x, y, low, high)
        after = resource.getrusage(resource.RUSAGE_SELF)
        if seed == "line":
            self.misses[(label, name)] = abs(value - guess)
        self.runs[how].append(runs)
        self.count(search, f"{how}_runs", runs)
        self.count(search, f"{how}_searches")
        if seed is not None:
            # fresh searches by their seed
            self.count(search, f"{seed}_runs", runs)
            self.count(search, f"{seed}_searches")
        self.count(search, "core_seconds", after.ru_utime + after.ru_stime
                   - before.ru_utime - before.ru_stime)
        mine[(x, y)] = value
        return value


def kit_tables(job, arc):
    """the kit's constraint tables of the arc with their index, in ns"""
    for entry in job.indices:
        if (entry["pin"], entry["related_pin"], entry["timing_type"]) == \
                (arc["pin"], arc["related_pin"], arc["timing_type"]):
            found = {name: table for name, table in entry["tables"].items() if name in TABLES}
            if found:
                return found
    raise ConstraintError(f"{job.kit_path.name} has no {arc['timing_type']} table of "
                          f"{arc['pin']} against {arc['related_pin']} for {job.cell}")


def kit_index(job, arc):
    tables = kit_tables(job, arc)
    indices = {(tuple(t["index_1"]), tuple(t.get("index_2") or ())) for t in tables.values()}
    if len(indices) != 1:
        raise ConstraintError(f"{job.kit_path.name}: the {arc['timing_type']} tables of "
                              f"{arc['pin']} have differing indices")
    index_1, index_2 = indices.pop()
    return sorted(tables), list(index_1), list(index_2) or None


def prepare(job, arc, seeds=None):
    """the tables, start index, searcher and searches of one constraint arc"""
    names, index_1, index_2 = kit_index(job, arc)
    searcher = Searcher(job, arc, seeds)
    searches = {name: searches_for(job.description, arc, name) for name in names}
    return names, index_1, index_2, searcher, searches


def evaluator(searcher, names, chosen, prefix=""):
    """the most demanding value of each table at one point, in ns"""
    def evaluate(x, y=None):
        return {f"{prefix}{name}": max(searcher.solve(search, x, y if y is not None else x) / NS
                                       for search in chosen[name])
                for name in names}
    return evaluate


def refine(job, arc, index_1, index_2, evaluate):
    label = f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"
    progress = (lambda done, total: job.progress(label, done, total))
    if index_2 is None:
        return refine_line(index_1, evaluate, progress, strict=False)
    return grid.refine(index_1, index_2, evaluate, progress, rule=missed, strict=False)


def entry(arc, refined, index_2, searcher, names, chosen, record):
    """the record of one constraint arc from its refined tables"""
    runs = searcher.runs
    return {"pin": arc["pin"], "related_pin": arc["related_pin"],
            "timing_type": arc["timing_type"],
            **({"related_output_pin": arc["related_output_pin"]}
               if arc.get("related_output_pin") else {}),
            "index_1": refined.index_1, "index_2": refined.index_2,
            "tables": refined.tables, "middles": refined.middles,
            "refinement": dict(refined.summary,
                               worst_middle_ps=worst_ps(refined, index_2, refined.middles),
                               worst_run_ps=worst_ps(refined, index_2, refined.off_grid)),
            "histories": record,
            "search": dict(searcher.counts, **{f"{how}_runs": sum(found)
                                               for how, found in runs.items()},
                           **{f"{how}_searches": len(found) for how, found in runs.items()},
                           entries=sum(table_entries(table) for table in refined.tables.values()),
                           states=sum(len(found) for found in chosen.values()),
                           tables={name: dict(searcher.tables.get(name, {}),
                                              entries=table_entries(refined.tables[name]),
                                              states=len(chosen[name]))
                                   for name in names}),
            "solved": [[label_, x, y, value / NS] for label_, points in
                       sorted(searcher.solved.items()) for (x, y), value in sorted(points.items())]}


def arc_tables(job, arc):
    """the constraint tables of one arc on an index refined to SPLIT at every middle"""
    names, index_1, index_2, searcher, searches = prepare(job, arc)
    chosen, record = choose_histories(job, searcher, searches, index_1, index_2,
                                      bench.arc_key(arc))
    refined = refine(job, arc, index_1, index_2, evaluator(searcher, names, chosen))
    return entry(arc, refined, index_2, searcher, names, chosen, record)


def table_entries(values):
    return sum(len(row) if isinstance(row, list) else 1 for row in values)


def missed(simulated, interpolated):
    if math.isnan(simulated) or math.isnan(interpolated):
        raise grid.GridError("a run gave no number")
    return abs(interpolated - simulated) > SPLIT


def worst_ps(refined, index_2, runs):
    """the greatest miss of the final tables' interpolation at the given runs, in ps"""
    worst = 0.0
    for entry in runs:
        x, y, values = entry if index_2 is not None else (entry[0], None, entry[1])
        for name, value in values.items():
            guess = interpolate(refined.index_1, refined.index_2, refined.tables[name], x, y)
            worst = max(worst, abs(guess - value))
    return round(worst * 1000.0, 3)


def refine_line(index, evaluate, progress=None, strict=True):
    """a 1-D table whose intervals split until every middle's run lies within SPLIT of the
    interpolation"""
    if len(index) < 2:
        raise grid.GridError("a line needs two points or more")
    points = {}

    def at(x):
        if x not in points:
            points[x] = evaluate(x)
            if progress is not None:
                progress(len(points), len(points))
        return points[x]

    xs = sorted(index)
    rounds = 0
    converged = True
    while True:
        names = sorted(at(xs[0]))
        tables = {name: [at(x)[name] for x in xs] for name in names}
        split = set()
        for low, high in zip(xs, xs[1:]):
            middle = (low + high) / 2
            for name in names:
                guess = interpolate(xs, None, tables[name], middle)
                if missed(at(middle)[name], guess):
                    split.add(middle)
        if not split:
            break
        rounds += 1
        if rounds > LINE_ROUNDS or len(xs) + len(split) > grid.MAX_POINTS:
            if not strict:
                rounds -= 1
                converged = False
                break
            raise grid.GridError(f"line still misses after {rounds - 1} rounds "
                                 f"({len(xs)} points)")
        xs = sorted(set(xs) | split)
    middles = [[(low + high) / 2, at((low + high) / 2)] for low, high in zip(xs, xs[1:])]
    off_grid = [[x, values] for x, values in sorted(points.items()) if x not in xs]
    return grid.Refined(xs, None, tables, {"rounds": rounds, "points": [len(xs)],
                                           "added": [len(xs) - len(index)],
                                           "runs": len(points), "converged": converged},
                         middles, off_grid)


def index_corners(index_1, index_2):
    """the corners of a grid, the two ends of a line with y None"""
    xs = sorted(index_1)
    ys = sorted(index_2) if index_2 else None
    return [(x, y) for x in (xs[0], xs[-1]) for y in ((ys[0], ys[-1]) if ys else (None,))]


def pruning_points(index_1, index_2):
    """the corners of the index and its centre, each once"""
    xs = sorted(index_1)
    centre = (xs[len(xs) // 2], sorted(index_2)[len(index_2) // 2] if index_2 else None)
    points = index_corners(index_1, index_2)
    return points + ([centre] if centre not in points else [])


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def keep_searches(values, points):
    """the searches a table runs beyond its pruning points: a greedy cover of the points,
    where a search covers a point at which it lies within RESOLUTION of the greatest value.
    values holds per label its value at each point, in seconds"""
    if not values:
        raise ConstraintError("no searches to prune")
    for label, found in values.items():
        if not isinstance(found, (list, tuple)) or len(found) != len(points) \
                or not all(_number(value) for value in found):
            raise ConstraintError(f"{label}: values {found!r} at the {len(points)} pruning "
                                  f"points")
    greatest = [max(found[number] for found in values.values())
                for number in range(len(points))]
    covers = {label: {number for number, value in enumerate(found)
                      if value >= greatest[number] - RESOLUTION}
              for label, found in values.items()}
    open_points = set(range(len(points)))
    kept = []
    while open_points:
        best = max(covers, key=lambda label: (len(covers[label] & open_points),
                                              sum(values[label]), label))
        kept.append(best)
        open_points -= covers[best]
    return sorted(kept)


def choose_histories(job, searcher, searches, index_1, index_2, key):
    """per table, the searches every entry runs: each search of the table is solved at the
    pruning points, and those that keep the table within RESOLUTION of its most demanding
    value there are kept; the record gives each group's kept histories"""
    corners = index_corners(index_1, index_2)
    points = pruning_points(index_1, index_2)
    chosen, record = {}, {}
    for name, found in searches.items():
        groups = {}
        for search in found:
            groups.setdefault(search.group(), []).append(search)
        values = {}
        for members in groups.values():
            for x, y in points:
                hint = None
                for search in members:
                    hint = searcher.solve(search, x, x if y is None else y, hint)
                    values.setdefault(search.label(), []).append(hint)
        kept = set(keep_searches(values, points))
        chosen[name] = [search for search in found if search.label() in kept]
        for group, members in groups.items():
            own = {search.history: values[search.label()] for search in members}
            spread = max(max(series[n] for series in own.values())
                         - min(series[n] for series in own.values())
                         for n in range(len(points)))
            slowest = max(own, key=lambda history: (sum(own[history]), history))
            runs = sorted(search.history for search in members if search.label() in kept)
            record[group] = {"spread_ps": round(spread / PS, 4), "slowest": slowest,
                             "runs": runs,
                             "values_ps": {history: [round(value / PS, 4) for value in series]
                                           for history, series in sorted(own.items())},
                             "floating": floating_nets(searcher, members, corners, job.vdd)}
        print(f"{job.corner['name']} {job.cell} {key} {name}: {len(kept)} of {len(found)} "
              f"searches kept at {len(points)} points, {job.counts['transients']} transients",
              file=sys.stderr, flush=True)
    return chosen, record


def floating_nets(searcher, members, corners, vdd):
    """the nets held by charge alone before the constrained edge, from the far trials of each
    history at the corners of the index (job.floating_levels)"""
    levels = {}
    for search in members:
        for x, y in corners:
            y = x if y is None else y
            reference = searcher.reference(search, x, y)
            if not reference.get("levels"):
                raise ConstraintError(f"{search.label()} at {x:g} ns, {y:g} ns: the far trial "
                                      f"read no net levels")
            levels.setdefault(search.history, []).append(reference["levels"])
    return bench.floating_levels(levels, vdd)
