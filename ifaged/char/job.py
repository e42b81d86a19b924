import json
import math
import resource
import time
from pathlib import Path

import numpy as np

from ifaged.char import constraints, grid, stimulus
from ifaged.char.bench import (CHGTOL, FAST_RAMP, LEVEL_SHARE, NS, PF, PROGRESS_EVERY,  # noqa: F401
                               RELTOL, SETTLE, SETTLE_DELAY, SETTLE_DOUBLINGS, SETUP_DOUBLINGS,
                               STEP_COLLAPSES, STEP_DIVISOR, TAIL_DOUBLINGS, TRTOL, Bench,
                               JobError, arc_key, compress, floating_levels, internal_nets,
                               residual, subckt_ports, thresholds)
from ifaged.spice import deck as decks
from ifaged.spice import measure
from ifaged.spice.cache import deck_key
from ifaged.spice.ngspice import Session, SpiceError

# side states and histories within this of the slowest delay or transition at a probe point
# (seconds) stand for it
TIE = 0.1e-12
# the simulator's relative tolerance, truncation error factor and least charge tolerance of
# a mission pair and its direct delta runs (reports/step_study.md)
DELTA_RELTOL = 1e-4
DELTA_TRTOL = 0.15
DELTA_CHGTOL = 1e-14
# a refined step leaves this margin, as a finer run reads a slightly faster edge
STEP_MARGIN = 0.9
# capacitance toggles: settling after each full ramp, the pin current left at the
# end of a window as a share of its peak, and the step as a share of the ramp
CAPACITANCE_SETTLE = 0.6e-9
CAPACITANCE_TAIL_SHARE = 0.01
CAPACITANCE_STEP_DIVISOR = 20
# bounded retries, by count
STEP_REFINEMENTS = 3
CAPACITANCE_DOUBLINGS = 3
# modules whose bytes make the digest of the constraint search code, from the package folder
PACKAGE = Path(__file__).resolve().parent.parent
SEARCH_CODE = ("char/constraints.py", "char/bench.py", "char/stimulus.py", "char/job.py",
               "char/grid.py", "spice/deck.py", "spice/measure.py", "cells.py",
               "liberty/table.py")


class CurrentUnsettled(JobError):
    pass


class Job(Bench):
    def __init__(self, cell, corner, netlist, run_dir, cache_dir, reltol=RELTOL, trtol=TRTOL,
                 chgtol=CHGTOL):
        super().__init__(cell, corner, netlist, run_dir, cache_dir, reltol, trtol, chgtol)
        # every plan measured, by label, slew and load
        self.measured = {}
        self.history_record = {}
        # expected transition, tail and set-up steps per arc, carried from point to point
        self.hints = {}

    # one arc point
    def arc_point(self, plan, slew, load, expected):
        """delay and transition in seconds of one plan at one index point"""
        steps = compress(plan.steps)
        edge_step = len(steps) - 1
        full = self.full_ramp(slew)
        share = self.thresholds["input"] / 100.0
        out_slew = expected.get("transition", slew)
        tail = expected.get("tail", 1e-9)
        settle = settle_for(expected.get("settle", {}), load)
        step = min(slew, out_slew) / self.step_divisor
        output = f"v({plan.output.lower()})"
        doublings = refinements = setups = settles = collapses = 0
        flop = stimulus.FlipFlop(self.description)
        states = flop.states(steps)
        # long set-up steps only after the last change of the stored state and before the
        # measured edge; the operating point needs none, and an earlier change settles inside
        # the later long steps
        moves = [number for number in range(1, edge_step - 1)
                 if states[number] != states[number - 1]][-1:]
        while True:
            long_gaps = {number: settle * self.hold_factor for number in moves + [edge_step - 1]}
            times = self.starts(len(steps), long_gaps, settle=SETTLE * self.hold_factor)
            edge_start = times[edge_step]
            gap = edge_start - times[edge_step - 1]
            marks = [edge_start - gap / 2, edge_start - gap / 4, edge_start]
            input_middle = edge_start + full * (share if plan.rising_input else 1.0 - share)
            sources = [self.pwl(steps, pin, {edge_step: full}, times) for pin in self.inputs]
            loads = {name: load if name == plan.output else self.constraint_load
                     for name in self.outputs}
            try:
                data = self.simulate(sources, loads, step, edge_start + full + tail, [output],
                                     (self.probes, marks))
            except SpiceError as error:
                if "timestep too small" not in str(error).lower():
                    raise
                collapses += 1
                self.count("collapse_reruns")
                if collapses > STEP_COLLAPSES:
                    raise JobError(f"{plan.label()} at slew {slew:.4g} s, load {load:.4g} F: "
                                   f"the step collapsed in {STEP_COLLAPSES + 1} runs: "
                                   f"{error}") from None
                step /= 2
                continue
            wave, run_times = data[output], data["time"]

            # a state still moving when the edge starts is given longer steps
            if self.level_error(run_times, wave, edge_start, plan) > LEVEL_SHARE * self.vdd:
                setups += 1
                self.count("setup_reruns")
                if setups > SETUP_DOUBLINGS:
                    self.check_before(run_times, wave, edge_start, plan)
                settle *= 2
                continue
            try:
                middle, transition = measure.edge(run_times, wave, self.vdd, plan.rising_output,
                                                  edge_start, self.out_thresholds(), self.derate)
            except measure.MeasureError as error:
                doublings += 1
                self.count("tail_reruns")
                if doublings > TAIL_DOUBLINGS:
                    raise JobError(f"{plan.label()} at slew {slew:.4g} s, load {load:.4g} F: "
                                   f"{error} after {TAIL_DOUBLINGS} longer runs") from None
                tail *= 2
                continue
            moving = self.unsettled(data, output, marks, transition)
            if moving:
                settles += 1
                self.count("settle_reruns")
                if settles > SETTLE_DOUBLINGS:
                    net, left, limit = moving[0]
                    raise JobError(f"{plan.label()} at slew {slew:.4g} s, load {load:.4g} F: "
                                   f"{net} may still move {left * 1e6:.1f} uV before the edge, "
                                   f"over {limit * 1e6:.1f} uV, after {SETTLE_DOUBLINGS} "
                                   f"doublings of the set-up steps")
                settle *= 2
                continue
            if step > transition / self.step_divisor * (1 + 1e-9):
                refinements += 1
                self.count("step_reruns")
                if refinements > STEP_REFINEMENTS:
                    raise JobError(f"{plan.label()} at slew {slew:.4g} s, load {load:.4g} F: "
                                   f"the step did not settle in {STEP_REFINEMENTS} reruns")
                step = STEP_MARGIN * transition / self.step_divisor
                continue
            return {"delay": middle - input_middle, "transition": transition, "settle": settle,
                    "levels": {name.removeprefix("level:"): float(value[2])
                               for name, value in data.items() if name.startswith("level:")}}

    def level_error(self, times, wave, edge_start, plan):
        level = float(wave[max(0, times.searchsorted(edge_start) - 1)])
        return abs(level - plan.before * self.vdd)

    def check_before(self, times, wave, edge_start, plan):
        if self.level_error(times, wave, edge_start, plan) > LEVEL_SHARE * self.vdd:
            level = float(wave[max(0, times.searchsorted(edge_start) - 1)])
            raise JobError(f"{plan.label()}: output at {level:.3f} V before the edge, "
                           f"state {plan.before} was not set up")

    def point(self, plan, slew, load, hints):
        """one plan at one point, once a command; hints carry by load to the next slew"""
        key = (plan.label(), slew, load)
        if key not in self.measured:
            hint = hints.setdefault(plan.label(), {})
            # set-up steps found at a load serve every plan of the arc there and above it
            hint["settle"] = hints.setdefault("settle", {})
            by_load = hints.setdefault(f"{plan.label()} by load", {})
            if by_load:
                near = nearest(by_load, load)
                transition, tail, full = by_load[near]
                # a larger load or a longer ramp moves the edge later
                hint["transition"] = transition
                hint["tail"] = tail * max(1.0, load / near) \
                    + max(0.0, self.full_ramp(slew) - full)
            result = self.arc_point(plan, slew, load, hint)
            by_load[load] = (result["transition"],
                             1.5 * (result["delay"] + 2 * result["transition"]) + 0.1e-9,
                             self.full_ramp(slew))
            hint["settle"][load] = max(hint["settle"].get(load, SETTLE),
                                       result.get("settle", SETTLE))
            self.measured[key] = result
        return self.measured[key]

    def worst(self, plans, slew, load, hints):
        """slowest side state: the greatest delay and the greatest transition"""
        delay = transition = None
        for plan in plans:
            result = self.point(plan, slew, load, hints)
            delay = result["delay"] if delay is None else max(delay, result["delay"])
            transition = (result["transition"] if transition is None
                          else max(transition, result["transition"]))
        return delay, transition

    # side states and histories pruned by the corners and centre of the index
    def prune(self, arc, plans, hints):
        """the plans every entry runs: each plan runs at the probe points, and of each output
        edge the least set, chosen greedily, whose delay and transition lie within TIE of the
        slowest of all plans at every probe point"""
        key = arc_key(arc)
        probes = probe_points(self.kit_index(arc))
        found = {plan.label(): [self.point(plan, x * NS, y * PF, hints) for x, y in probes]
                 for plan in plans}
        kept = set()
        for rising in sorted({plan.rising_output for plan in plans}):
            values = {plan.label(): {(number, column): result[column]
                                     for number, result in enumerate(found[plan.label()])
                                     for column in ("delay", "transition")}
                      for plan in plans if plan.rising_output == rising}
            kept.update(cover(values, TIE, f"{self.cell} {key}"))
        groups = {}
        for plan in plans:
            groups.setdefault(plan.group(), []).append(plan)
        record = {}
        for group, members in groups.items():
            delays = {plan.history: [result["delay"] for result in found[plan.label()]]
                      for plan in members}
            spread = max(max(values[n] for values in delays.values())
                         - min(values[n] for values in delays.values())
                         for n in range(len(probes)))
            levels = {plan.history: [result.get("levels") for result in found[plan.label()]]
                      for plan in members}
            if not all(all(by) for by in levels.values()):
                raise JobError(f"{key} {group}: probe points without net levels")
            record[group] = {"spread_ps": round(spread * 1e12, 4),
                             "slowest": max(delays, key=lambda name: (sum(delays[name]), name)),
                             "runs": sorted(plan.history for plan in members
                                            if plan.label() in kept),
                             "floating": floating_levels(levels, self.vdd)}
        self.history_record[key] = record
        return kept

    # tables
    def evaluator(self, arc, every_history=False, chosen=None):
        """delay and transition of both senses at one index point, in library units; chosen
        names the plans to run where the caller has agreed them"""
        plans = stimulus.plans_for(self.description, arc)
        hints = self.hints.setdefault(arc_key(arc), {})
        if chosen is None and not every_history:
            chosen = self.prune(arc, plans, hints)
        if chosen is not None:
            plans = [plan for plan in plans if plan.label() in chosen]
        senses = {}
        for plan in plans:
            senses.setdefault(plan.rising_output, []).append(plan)

        def evaluate(slew_ns, load_pf):
            values = {}
            for rising, group in senses.items():
                delay, transition = self.worst(group, slew_ns * NS, load_pf * PF, hints)
                edge = "rise" if rising else "fall"
                values[f"cell_{edge}"] = delay / NS
                values[f"{edge}_transition"] = transition / NS
            return values

        return evaluate

    def arc_entry(self, arc, refined):
        return {"pin": arc["pin"], "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                "index_1": refined.index_1, "index_2": refined.index_2,
                "tables": refined.tables, "middles": refined.middles,
                "refinement": refined.summary,
                "histories": self.history_record.get(arc_key(arc), {})}

    def arc_tables(self, arc):
        index = self.kit_index(arc)
        label = f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"
        refined = grid.refine(index[0], index[1], self.evaluator(arc),
                              progress=lambda done, total: self.progress(label, done, total))
        return self.arc_entry(arc, refined)

    def tables_of(self, arc):
        if arc["timing_type"] not in constraints.KINDS:
            return self.arc_tables(arc)
        before = resource.getrusage(resource.RUSAGE_SELF)
        found = constraints.arc_tables(self, arc)
        after = resource.getrusage(resource.RUSAGE_SELF)
        found["search"]["core_seconds"] = round(after.ru_utime + after.ru_stime
                                                - before.ru_utime - before.ru_stime, 2)
        return found

    # pin capacitance
    def capacitance(self, pin):
        """pin capacitance; where the pin current has not settled at a window's end (slow
        internal nodes at a hot, slow corner) the settling time doubles, by count"""
        for doubling in range(CAPACITANCE_DOUBLINGS + 1):
            try:
                return self.capacitance_with(pin, CAPACITANCE_SETTLE * 2 ** doubling)
            except CurrentUnsettled as error:
                last = error
                self.counts["capacitance_doublings"] = \
                    self.counts.get("capacitance_doublings", 0) + 1
        raise JobError(f"{last}, after {CAPACITANCE_DOUBLINGS} doublings of the settling time")

    def capacitance_with(self, pin, settle):
        slews = self.kit_index(self.description["arc"][0])[0]
        slew = slews[len(slews) // 2] * NS
        full = self.full_ramp(slew)
        window = full + settle
        flop = stimulus.FlipFlop(self.description)
        rise = fall = None
        for steps, state in flop.quiet_plans(pin):
            steps = compress(steps)
            last = len(steps) - 1
            times = self.starts(len(steps), {last - 1: window})
            ramps = {last - 1: full, last: full}
            sources = [self.pwl(steps, name, ramps, times) for name in self.inputs]
            loads = {output: 1e-15 for output in self.outputs}
            current = f"i(v{pin.lower()})"
            vectors = [current] + [f"v({o.lower()})" for o in self.outputs]
            first, second = times[last - 1], times[last]
            # the run goes a little past the second window, so its end is inside the data
            data = self.simulate(sources, loads, full / CAPACITANCE_STEP_DIVISOR,
                                 second + 1.1 * window, vectors)
            for output in self.outputs:
                wave = data[f"v({output.lower()})"]
                level = flop.output_level(output, state) * self.vdd
                if max(abs(wave[data["time"] >= first] - level)) > 0.1 * self.vdd:
                    raise JobError(f"{pin} toggle moved {output}: no quiet state")

            # the source current flows out of the positive node, so the pin takes -i
            charges = []
            for start in (first, second):
                self.check_current_settled(pin, data["time"], data[current], start, start + window)
                charges.append(-measure.charge(data["time"], data[current], start, start + window))
            rising_first = steps[last - 1][pin] == 1
            up, down = charges if rising_first else charges[::-1]
            up, down = up / self.vdd, -down / self.vdd
            rise = up if rise is None else max(rise, up)
            fall = down if fall is None else max(fall, down)
        return {"rise_capacitance": rise / PF, "fall_capacitance": fall / PF}

    def check_current_settled(self, pin, times, current, start, stop):
        inside = (times >= start) & (times <= stop)
        peak = float(np.max(np.abs(current[inside]))) if inside.any() else 0.0
        left = abs(float(np.interp(stop, times, current)))
        if peak <= 0.0 or left > CAPACITANCE_TAIL_SHARE * peak:
            raise CurrentUnsettled(f"{pin} current is {left:.3g} A at the end of its "
                           f"{(stop - start) * 1e12:.0f} ps window, against a peak of {peak:.3g} A")

    def run(self, part=None):
        """the tables of every arc and the pin capacitances, or of one part: the arcs of the
        given numbers, and the pins where asked"""
        numbers, pins = part_arcs(self.description, part)
        self.open()
        arcs = [self.tables_of(self.description["arc"][number]) for number in numbers]
        return self.result(arcs, {pin: self.capacitance(pin) for pin in self.inputs}
                           if pins else {})

    def result(self, arcs, pins, core_seconds=None):
        if core_seconds is None:
            usage = resource.getrusage(resource.RUSAGE_SELF)
            core_seconds = usage.ru_utime + usage.ru_stime
        return {
            "started_at": round(self.started, 3),
            "cell": self.cell, "corner": self.corner["name"], "reltol": self.reltol,
            "trtol": self.trtol, "chgtol": self.chgtol,
            "netlist": str(self.netlist),
            "units": {"time": "1ns", "capacitance": "1pf"},
            "pins": pins, "arcs": arcs,
            "points": [[label, slew, load, values["delay"], values["transition"],
                        values.get("settle", SETTLE)]
                       for (label, slew, load), values in sorted(self.measured.items())],
            "summary": dict(self.counts, cache_hits=self.cache.hits,
                            core_seconds=round(core_seconds, 2),
                            wall_seconds=round(time.time() - self.started, 2)),
        }


def part_arcs(description, part):
    """the arc numbers of a part and whether it takes the pin capacitances"""
    every = description.get("arc", [])
    if part is None:
        return list(range(len(every))), True
    numbers = part["arcs"]
    if any(not 0 <= number < len(every) for number in numbers):
        raise JobError(f"{description['cell']}: the part asks for arcs {list(numbers)}, the "
                       f"cell has {len(every)}")
    return list(numbers), bool(part["pins"])


def nearest(known, load):
    """the load of known that is load, else the nearest smaller one, else the least"""
    if load in known:
        return load
    below = [other for other in known if other < load]
    return max(below) if below else min(known)


def probe_points(index):
    """the four corners of an index and its centre"""
    xs, ys = sorted(index[0]), sorted(index[1])
    return [(xs[0], ys[0]), (xs[0], ys[-1]), (xs[-1], ys[0]), (xs[-1], ys[-1]),
            (xs[len(xs) // 2], ys[len(ys) // 2])]


def cover(values, tie, where=""):
    """the names whose values hold, at every element, one within tie of the greatest: the name
    that covers most elements still open first, ties to the greater sum of its values and then
    to the name, so the order of values does not matter"""
    elements = set().union(*(found.keys() for found in values.values())) if values else set()
    if not elements:
        raise JobError(f"{where}: nothing to choose from")
    for name, found in values.items():
        if set(found) != elements or not all(
                isinstance(value, (int, float)) and math.isfinite(value)
                for value in found.values()):
            raise JobError(f"{where}: {name} lacks a value at a probe point")
    best = {element: max(found[element] for found in values.values()) for element in elements}
    covers = {name: {element for element in elements if found[element] >= best[element] - tie}
              for name, found in values.items()}
    kept, left = [], set(elements)
    while left:
        name = max(values, key=lambda n: (len(covers[n] & left), sum(values[n].values()), n))
        kept.append(name)
        left -= covers[name]
    return sorted(kept)


def settle_for(known, load):
    """set-up step for a load: that found there, else that of the nearest smaller load"""
    if load in known:
        return known[load]
    below = [value for other, value in known.items() if other < load]
    return max(below) if below else SETTLE


def is_constraint(arc):
    return arc["timing_type"] in constraints.KINDS


def parts(description, kind="delays"):
    """one part of a job for each arc of the kind and, for delays, one for the pin
    capacitances, each run in a worker process of its own so that the arcs of one cell share
    the cores"""
    if kind not in ("delays", "constraints"):
        raise JobError(f"unknown kind of job {kind!r}")
    wanted = kind == "constraints"
    found = [{"name": f"arc{number}", "arcs": [number], "pins": False}
             for number, arc in enumerate(description.get("arc", []))
             if is_constraint(arc) == wanted]
    return found + ([{"name": "pins", "arcs": [], "pins": True}] if not wanted else [])


def merge(results, description, kind="delays"):
    """the job result of a cell from the results of its parts"""
    if not results:
        raise JobError(f"{description['cell']}: no parts to merge")
    first = results[0]
    for result in results[1:]:
        for key in ("cell", "corner", "reltol", "trtol", "chgtol", "netlist", "units"):
            if result.get(key) != first.get(key):
                raise JobError(f"{first.get('cell')}: parts differ in {key}")
    arcs = [arc for result in results for arc in result["arcs"]]
    wanted = kind == "constraints"
    order = [arc_key(arc) for arc in description.get("arc", []) if is_constraint(arc) == wanted]
    found = sorted(arc_key(arc) for arc in arcs)
    if found != sorted(order):
        raise JobError(f"{first['cell']}: parts give arcs {found}, the description has "
                       f"{sorted(order)}")
    arcs.sort(key=lambda arc: order.index(arc_key(arc)))
    pins = {}
    for result in results:
        if set(pins) & set(result["pins"]):
            raise JobError(f"{first['cell']}: two parts give the capacitance of "
                           f"{sorted(set(pins) & set(result['pins']))}")
        pins.update(result["pins"])
    inputs = sorted(name for name, pin in description.get("pins", {}).items()
                    if pin.get("direction") == "input") if not wanted else []
    if sorted(pins) != inputs:
        raise JobError(f"{first['cell']}: parts give the capacitance of {sorted(pins)}, the "
                       f"job needs {inputs}")
    points = sorted(point for result in results for point in result["points"])
    places = [tuple(point[:3]) for point in points]
    if len(set(places)) != len(places):
        raise JobError(f"{first['cell']}: two parts measured one plan at one point")
    # counts and core-seconds add up; the job's wall time runs from its first part's start
    # to its last part's end
    summary = {}
    for result in results:
        for key, value in result["summary"].items():
            if key != "wall_seconds":
                summary[key] = round(summary.get(key, 0) + value, 2)
    try:
        ends = [r["started_at"] + r["summary"]["wall_seconds"] for r in results]
        starts = [r["started_at"] for r in results]
    except (KeyError, TypeError):
        raise JobError(f"{first['cell']}: a part has no start time or wall time") from None
    summary["wall_seconds"] = round(max(ends) - min(starts), 2)
    summary["parts"] = len(results)
    return dict(first, started_at=min(starts), pins=pins, arcs=arcs, points=points,
                summary=summary)


def constraint_inputs(cell, corner, netlist, reltol, trtol, chgtol, session=None,
                      deck_corner=None):
    """what a constraint table depends on beyond its netlist: the deck key of the job (deck
    text, every included file, .spiceinit, ngspice version), the kit file, the corner row and
    every setting of the search; and, reported apart, the digest of the search's code"""
    import hashlib
    import tempfile
    with tempfile.TemporaryDirectory() as scratch:
        run = Job(cell, deck_corner or corner, netlist, scratch, scratch, reltol=reltol,
                  trtol=trtol, chgtol=chgtol)
        version = (session or Session()).version
        key = deck_key(run.deck_text(), decks.spiceinit_text(), version)
        settings = {name: getattr(constraints, name) for name in (
            "RESOLUTION", "FRESH_HALF", "AGED_HALF", "LINE_HALF", "LINE_MISS", "WIDENINGS",
            "WINDOW", "EXCURSION_SHARE", "QUIET_TAIL", "FINAL_SHARE", "SPLIT", "BOUND",
            "LINE_ROUNDS")}
        settings.update({name: globals()[name] for name in (
            "SETTLE", "FAST_RAMP", "LEVEL_SHARE", "SETTLE_DELAY", "STEP_DIVISOR",
            "SETUP_DOUBLINGS", "TAIL_DOUBLINGS", "STEP_COLLAPSES")})
        settings.update({"MAX_ROUNDS": grid.MAX_ROUNDS, "MAX_POINTS": grid.MAX_POINTS,
                         "degrade_pct": run.degrade, "load": run.constraint_load,
                         "reltol": reltol, "trtol": trtol, "chgtol": chgtol})
        kit_digest = hashlib.sha256(run.kit_path.read_bytes()).hexdigest()
    return {"deck_key": key, "kit_sha256": kit_digest, "corner": dict(corner),
            "settings": settings}, code_digest()


def code_digest(package=PACKAGE):
    """digest of the modules that a constraint search runs"""
    import hashlib
    code = hashlib.sha256()
    for name in SEARCH_CODE:
        try:
            code.update((Path(package) / name).read_bytes())
        except OSError as error:
            raise JobError(f"search code {name} cannot be read ({error})") from None
    return code.hexdigest()


def main_worker(cell, corner, netlist, run_dir, cache_dir, out_path, reltol=RELTOL, trtol=TRTOL,
                chgtol=CHGTOL, part=None, kind="delays"):
    job = Job(cell, corner, netlist, run_dir, cache_dir, reltol=reltol, trtol=trtol,
              chgtol=chgtol)
    return write_results([job.run(part)], out_path)


def write_results(results, out_path):
    """a part's results, one a corner, as the parent reads them"""
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps({"results": results}, indent=1))
    return [result["summary"] for result in results]


def read_results(path, count):
    """the results a part wrote"""
    try:
        results = json.loads(Path(path).read_text())["results"]
        if not isinstance(results, list) or len(results) != count:
            raise ValueError(f"{len(results)} results where {count} were due")
        return results
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise JobError(f"{path}: no results of the part ({error})") from None
