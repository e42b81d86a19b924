import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from ifaged import cells
from ifaged.char import grid, stimulus
from ifaged.liberty import header as kit
from ifaged.spice import deck as decks
from ifaged.spice import measure
from ifaged.spice.cache import Cache, deck_key, point_key
from ifaged.spice.ngspice import Session

NS = 1e-9
PF = 1e-12

# preamble steps: least settle time each and the full ramp of their edges
SETTLE = 0.6e-9
FAST_RAMP = 20e-12
# output level before the measured edge, as a share of the supply
LEVEL_SHARE = 0.02
# largest step: the smaller slew over this divisor (reports/step_study.md)
STEP_DIVISOR = 1
# a refined step leaves this margin, as a finer run reads a slightly faster edge
STEP_MARGIN = 0.9
# capacitance toggles: settling after each full ramp, the pin current left at the
# end of a window as a share of its peak, and the step as a share of the ramp
CAPACITANCE_SETTLE = 0.6e-9
CAPACITANCE_TAIL_SHARE = 0.01
CAPACITANCE_STEP_DIVISOR = 20
# bounded retries, by count
TAIL_DOUBLINGS = 5
STEP_REFINEMENTS = 3
SETUP_DOUBLINGS = 4
CAPACITANCE_DOUBLINGS = 3
# progress lines on stderr, every so many points
PROGRESS_EVERY = 10


class JobError(RuntimeError):
    pass


class CurrentUnsettled(JobError):
    pass


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise JobError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


class Job:
    def __init__(self, cell, corner, netlist, run_dir, cache_dir, start_index=None):
        self.started = time.time()
        # refinement starts from these index values per arc where given, else the kit's
        self.start_index = start_index or {}
        self.description = cells.load(cell)
        self.cell = self.description["cell"]
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        if not self.netlist.is_file():
            raise JobError(f"netlist missing: {self.netlist}")
        self.kit_path = kit.kit_lib_path(corner["kit_lib"])
        self.header = kit.read_header(self.kit_path)
        self.indices = kit.read_cell_indices(self.kit_path, self.cell)
        self.vdd = float(corner["voltage"])
        self.thresholds = thresholds(self.header)
        self.derate = float(self.header.slew_derate_from_library)
        self.run_dir = Path(run_dir)
        self.cache = Cache(cache_dir)
        self.counts = {"sessions": 0, "transients": 0}
        self.inputs = sorted(n for n, p in self.description["pins"].items()
                             if p["direction"] == "input")
        self.outputs = sorted(n for n, p in self.description["pins"].items()
                              if p["direction"] == "output")
        self.session = None
        self.step_divisor = STEP_DIVISOR

    # deck and session
    def deck_text(self):
        ports = subckt_ports(self.netlist, self.cell)
        pins = set(self.description["pins"]) | set(self.description["pg_pins"])
        if set(ports) != pins:
            raise JobError(f"{self.netlist}: ports {ports} differ from the description's pins")
        sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in self.inputs)
        loads = "\n".join(f"cload_{pin.lower()} {pin.lower()} 0 1f" for pin in self.outputs)
        return decks.render(
            "cell.sp", title=f"{self.cell} at {self.corner['name']}",
            models=decks.model_lines(self.corner["process"]),
            temperature=self.corner["temperature"], vdd=self.vdd,
            netlist=self.netlist, ports=" ".join(p.lower() for p in ports), cell=self.cell,
            sources=sources, loads=loads)

    def open(self):
        self.run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_dir)
        spiceinit = decks.spiceinit_text()
        (self.run_dir / ".spiceinit").write_text(spiceinit)
        self.deck = self.deck_text()
        (self.run_dir / "cell.sp").write_text(self.deck)
        self.session = Session()
        self.session.load(self.deck)
        self.counts["sessions"] += 1
        self.key = deck_key(self.deck, spiceinit, self.session.version)

    # waveforms
    @staticmethod
    def starts(count, gaps=None, settle=SETTLE):
        """start time of each step; gaps holds the time after a step where it is not settle"""
        gaps = gaps or {}
        times = [0.0]
        for number in range(1, count):
            times.append(times[-1] + gaps.get(number - 1, settle))
        return times

    def pwl(self, steps, pin, ramps, times):
        level = steps[0][pin]
        points = [(0.0, level)]
        for number, step in enumerate(steps[1:], start=1):
            if step[pin] == level:
                continue
            start = times[number]
            ramp = ramps.get(number, FAST_RAMP)
            points += [(start, level), (start + ramp, step[pin])]
            level = step[pin]
        text = " ".join(f"{t:.9e} {v * self.vdd:.6g}" for t, v in points)
        return f"alter @v{pin.lower()}[pwl] = [ {text} 1 {level * self.vdd:.6g} ]"

    def full_ramp(self, slew):
        lower = self.thresholds["slew_lower"] / 100.0
        upper = self.thresholds["slew_upper"] / 100.0
        return slew * self.derate / (upper - lower)

    def simulate(self, alters, step, stop, vectors):
        """vectors of one transient, from the cache when ngspice has run it before"""
        command = f"tran {step / 10:.6g} {stop:.6g} 0 {step:.6g}"
        key = point_key(self.key, alters + [command] + sorted(vectors))
        data = self.cache.get(key)
        if data is not None:
            return data
        for alter in alters:
            self.session.checked(alter)
        self.counts["transients"] += 1
        data = self.session.transient(step / 10, stop, step, vectors)
        self.cache.put(key, data)
        return data

    # one arc point
    def arc_point(self, plan, slew, load, expected):
        """delay and transition in seconds of one plan at one index point"""
        steps = compress(plan.steps)
        edge_step = len(steps) - 1
        full = self.full_ramp(slew)
        share = self.thresholds["input"] / 100.0
        out_slew = expected.get("transition", slew)
        tail = expected.get("tail", 1e-9)
        settle = expected.get("settle", {}).get(load, SETTLE)
        step = min(slew, out_slew) / self.step_divisor
        output = f"v({plan.output.lower()})"
        doublings = refinements = setups = 0
        while True:
            times = self.starts(len(steps), settle=settle)
            edge_start = times[edge_step]
            input_middle = edge_start + full * (share if plan.rising_input else 1.0 - share)
            alters = [self.pwl(steps, pin, {edge_step: full}, times) for pin in self.inputs]
            alters.append(f"alter cload_{plan.output.lower()} = {load:.6e}")
            data = self.simulate(alters, step, edge_start + full + tail, [output])
            wave, run_times = data[output], data["time"]

            # a state still moving when the edge starts is given longer steps
            if self.level_error(run_times, wave, edge_start, plan) > LEVEL_SHARE * self.vdd:
                setups += 1
                if setups > SETUP_DOUBLINGS:
                    self.check_before(run_times, wave, edge_start, plan)
                settle *= 2
                continue
            try:
                middle, transition = measure.edge(run_times, wave, self.vdd, plan.rising_output,
                                                  edge_start, self.out_thresholds(), self.derate)
            except measure.MeasureError as error:
                doublings += 1
                if doublings > TAIL_DOUBLINGS:
                    raise JobError(f"{plan.label()} at slew {slew:.4g} s, load {load:.4g} F: "
                                   f"{error} after {TAIL_DOUBLINGS} longer runs") from None
                tail *= 2
                continue
            if step > transition / self.step_divisor * (1 + 1e-9):
                refinements += 1
                if refinements > STEP_REFINEMENTS:
                    raise JobError(f"{plan.label()} at slew {slew:.4g} s, load {load:.4g} F: "
                                   f"the step did not settle in {STEP_REFINEMENTS} reruns")
                step = STEP_MARGIN * transition / self.step_divisor
                continue
            return {"delay": middle - input_middle, "transition": transition, "settle": settle}

    def out_thresholds(self):
        return {"output": self.thresholds["output"],
                "slew_lower": self.thresholds["slew_lower"],
                "slew_upper": self.thresholds["slew_upper"]}

    def level_error(self, times, wave, edge_start, plan):
        level = float(wave[max(0, times.searchsorted(edge_start) - 1)])
        return abs(level - plan.before * self.vdd)

    def check_before(self, times, wave, edge_start, plan):
        if self.level_error(times, wave, edge_start, plan) > LEVEL_SHARE * self.vdd:
            level = float(wave[max(0, times.searchsorted(edge_start) - 1)])
            raise JobError(f"{plan.label()}: output at {level:.3f} V before the edge, "
                           f"state {plan.before} was not set up")

    def worst(self, plans, slew, load, hints):
        """slowest side state: the greatest delay and the greatest transition"""
        delay = transition = None
        for plan in plans:
            hint = hints.setdefault(plan.label(), {})
            result = self.arc_point(plan, slew, load, hint)
            hint["transition"] = result["transition"]
            hint["tail"] = 1.5 * (result["delay"] + 2 * result["transition"]) + 0.1e-9
            hint.setdefault("settle", {})[load] = result.get("settle", SETTLE)
            delay = result["delay"] if delay is None else max(delay, result["delay"])
            transition = (result["transition"] if transition is None
                          else max(transition, result["transition"]))
        return delay, transition

    # tables
    def evaluator(self, arc):
        """delay and transition of both senses at one index point, in library units"""
        plans = stimulus.plans_for(self.description, arc)
        senses = {}
        for plan in plans:
            senses.setdefault(plan.rising_output, []).append(plan)
        hints = {}

        def evaluate(slew_ns, load_pf):
            values = {}
            for rising, group in senses.items():
                delay, transition = self.worst(group, slew_ns * NS, load_pf * PF, hints)
                edge = "rise" if rising else "fall"
                values[f"cell_{edge}"] = delay / NS
                values[f"{edge}_transition"] = transition / NS
            return values

        return evaluate

    def arc_tables(self, arc):
        index = self.start_index.get(arc_key(arc)) or self.kit_index(arc)
        label = f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"
        refined = grid.refine(index[0], index[1], self.evaluator(arc),
                              progress=lambda done, total: self.progress(label, done, total))
        return {"pin": arc["pin"], "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                "index_1": refined.index_1, "index_2": refined.index_2,
                "tables": refined.tables, "middles": refined.middles,
                "refinement": refined.summary}

    def kit_index(self, arc):
        for entry in self.indices:
            if (entry["pin"], entry["related_pin"], entry["timing_type"]) == \
                    (arc["pin"], arc["related_pin"], arc["timing_type"]):
                for table in ("cell_rise", "cell_fall"):
                    if table in entry["tables"]:
                        found = entry["tables"][table]
                        return list(found["index_1"]), list(found["index_2"])
        raise JobError(f"{self.kit_path.name} has no {arc['related_pin']} to {arc['pin']} "
                       f"{arc['timing_type']} table for {self.cell}")

    def progress(self, what, done, total):
        if done % PROGRESS_EVERY == 0 or done == total:
            print(f"{self.corner['name']} {self.cell} {what}: {done} of {total} points, "
                  f"{self.counts['transients']} transients", file=sys.stderr, flush=True)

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
            alters = [self.pwl(steps, name, ramps, times) for name in self.inputs]
            for output in self.outputs:
                alters.append(f"alter cload_{output.lower()} = 1e-15")
            current = f"i(v{pin.lower()})"
            vectors = [current] + [f"v({o.lower()})" for o in self.outputs]
            first, second = times[last - 1], times[last]
            # the run goes a little past the second window, so its end is inside the data
            data = self.simulate(alters, full / CAPACITANCE_STEP_DIVISOR, second + 1.1 * window,
                                 vectors)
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

    def run(self):
        self.open()
        try:
            arcs = [self.arc_tables(arc) for arc in self.description.get("arc", [])]
            pins = {pin: self.capacitance(pin) for pin in self.inputs}
        except Exception:
            self.cache.discard()
            raise
        usage = resource.getrusage(resource.RUSAGE_SELF)
        result = {
            "cell": self.cell, "corner": self.corner["name"],
            "netlist": str(self.netlist),
            "units": {"time": "1ns", "capacitance": "1pf"},
            "pins": pins, "arcs": arcs,
            "summary": dict(self.counts, cache_hits=self.cache.hits,
                            core_seconds=round(usage.ru_utime + usage.ru_stime, 2),
                            wall_seconds=round(time.time() - self.started, 2)),
        }
        self.cache.commit()
        return result


def arc_key(arc):
    return f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"


def compress(steps):
    out = [steps[0]]
    for step in steps[1:]:
        if step != out[-1]:
            out.append(step)
    return out


def thresholds(header):
    values = {name: float(getattr(header, name)) for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")}
    for sense in ("rise", "fall"):
        if values[f"input_threshold_pct_{sense}"] != values["input_threshold_pct_rise"] or \
                values[f"output_threshold_pct_{sense}"] != values["output_threshold_pct_rise"]:
            raise JobError("rise and fall thresholds differ; not supported")
    if values["slew_lower_threshold_pct_rise"] != values["slew_lower_threshold_pct_fall"] or \
            values["slew_upper_threshold_pct_rise"] != values["slew_upper_threshold_pct_fall"]:
        raise JobError("rise and fall slew thresholds differ; not supported")
    return {"input": values["input_threshold_pct_rise"],
            "output": values["output_threshold_pct_rise"],
            "slew_lower": values["slew_lower_threshold_pct_rise"],
            "slew_upper": values["slew_upper_threshold_pct_rise"]}


def main_worker(cell, corner, netlist, run_dir, cache_dir, out_path, start_index=None):
    job = Job(cell, corner, netlist, run_dir, cache_dir, start_index)
    result = job.run()
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(result, indent=1))
    return result["summary"]
