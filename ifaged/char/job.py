import json
import os
import re
import resource
import time
from pathlib import Path

from ifaged import cells
from ifaged.char import grid, stimulus
from ifaged.liberty import header as kit
from ifaged.spice import deck as decks
from ifaged.spice import measure
from ifaged.spice.cache import Cache, deck_key, point_key
from ifaged.spice.ngspice import Session

NS = 1e-9
PF = 1e-12

# preamble steps: settle time each and the full ramp of their edges
SETTLE = 0.6e-9
FAST_RAMP = 20e-12
# largest step as a share of the smaller slew
STEP_DIVISOR = 20
# a refined step leaves this margin, as a finer run reads a slightly faster edge
STEP_MARGIN = 0.9
# bounded retries, by count
TAIL_DOUBLINGS = 5
STEP_REFINEMENTS = 3


class JobError(RuntimeError):
    pass


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise JobError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


class Job:
    def __init__(self, cell, corner, netlist, run_dir, cache_dir):
        self.started = time.time()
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
    def pwl(self, steps, pin, ramps):
        level = steps[0][pin]
        points = [(0.0, level)]
        for number, step in enumerate(steps[1:], start=1):
            if step[pin] == level:
                continue
            start = number * SETTLE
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
        command = f"tran {step / 10:.6g} {stop:.6g} 0 {step:.6g}"
        key = point_key(self.key, alters + [command] + sorted(vectors))
        cached = self.cache.get(key)
        if cached is not None:
            return key, cached
        for alter in alters:
            self.session.checked(alter)
        self.counts["transients"] += 1
        return key, self.session.transient(step / 10, stop, step, vectors)

    # one arc point
    def arc_point(self, plan, slew, load, expected):
        """delay and transition in seconds of one plan at one index point"""
        steps = compress(plan.steps)
        edge_step = len(steps) - 1
        full = self.full_ramp(slew)
        edge_start = edge_step * SETTLE
        share = self.thresholds["input"] / 100.0
        input_middle = edge_start + full * (share if plan.rising_input else 1.0 - share)
        alters = [self.pwl(steps, pin, {edge_step: full}) for pin in self.inputs]
        alters.append(f"alter cload_{plan.output.lower()} = {load:.6e}")
        out_slew = expected.get("transition", slew)
        tail = expected.get("tail", 1e-9)
        step = min(slew, out_slew) / self.step_divisor
        output = f"v({plan.output.lower()})"
        # every attempt's key maps to the final result, as the retries are deterministic
        keys = []
        doublings = refinements = 0
        while True:
            key, data = self.simulate(alters, step, edge_start + full + tail, [output])
            keys.append(key)
            if "delay" in data:
                for earlier in keys[:-1]:
                    self.cache.put(earlier, data)
                return data
            wave, times = data[output], data["time"]
            self.check_before(times, wave, edge_start, plan)
            try:
                middle, transition = measure.edge(times, wave, self.vdd, plan.rising_output,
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
            result = {"delay": middle - input_middle, "transition": transition}
            for attempt in keys:
                self.cache.put(attempt, result)
            return result

    def out_thresholds(self):
        return {"output": self.thresholds["output"],
                "slew_lower": self.thresholds["slew_lower"],
                "slew_upper": self.thresholds["slew_upper"]}

    def check_before(self, times, wave, edge_start, plan):
        level = float(wave[max(0, times.searchsorted(edge_start) - 1)])
        if abs(level - plan.before * self.vdd) > 0.1 * self.vdd:
            raise JobError(f"{plan.label()}: output at {level:.3f} V before the edge, "
                           f"state {plan.before} was not set up")

    def worst(self, plans, slew, load, hints):
        """slowest side state: the greatest delay and the greatest transition"""
        delay = transition = None
        for plan in plans:
            result = self.arc_point(plan, slew, load, hints.get(plan.label(), {}))
            hints[plan.label()] = {"transition": result["transition"],
                                   "tail": 1.5 * (result["delay"] + 2 * result["transition"]) + 0.1e-9}
            delay = result["delay"] if delay is None else max(delay, result["delay"])
            transition = (result["transition"] if transition is None
                          else max(transition, result["transition"]))
        return delay, transition

    # tables
    def arc_tables(self, arc):
        index = self.kit_index(arc)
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

        refined = grid.refine(index[0], index[1], evaluate)
        return {"pin": arc["pin"], "related_pin": arc["related_pin"],
                "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                "index_1": refined.index_1, "index_2": refined.index_2,
                "tables": refined.tables, "refinement": refined.summary}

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

    # pin capacitance
    def capacitance(self, pin):
        slews = self.kit_index(self.description["arc"][0])[0]
        slew = slews[len(slews) // 2] * NS
        full = self.full_ramp(slew)
        flop = stimulus.FlipFlop(self.description)
        rise = fall = None
        for steps, state in flop.quiet_plans(pin):
            steps = compress(steps)
            last = len(steps) - 1
            ramps = {last - 1: full, last: full}
            alters = [self.pwl(steps, name, ramps) for name in self.inputs]
            for output in self.outputs:
                alters.append(f"alter cload_{output.lower()} = 1e-15")
            current = f"i(v{pin.lower()})"
            vectors = [current] + [f"v({o.lower()})" for o in self.outputs]
            first, second = (last - 1) * SETTLE, last * SETTLE
            key, data = self.simulate(alters, full / self.step_divisor, (last + 1) * SETTLE,
                                      vectors)
            if "rise" not in data:
                for output in self.outputs:
                    wave = data[f"v({output.lower()})"]
                    level = flop.output_level(output, state) * self.vdd
                    if max(abs(wave[data["time"] >= first] - level)) > 0.1 * self.vdd:
                        raise JobError(f"{pin} toggle moved {output}: no quiet state")
                # the source current flows out of the positive node, so the pin takes -i
                charges = [-measure.charge(data["time"], data[current], start, start + SETTLE)
                           for start in (first, second)]
                rising_first = steps[last - 1][pin] == 1
                up, down = charges if rising_first else charges[::-1]
                data = {"rise": up / self.vdd, "fall": -down / self.vdd}
                self.cache.put(key, data)
            rise = data["rise"] if rise is None else max(rise, data["rise"])
            fall = data["fall"] if fall is None else max(fall, data["fall"])
        return {"rise_capacitance": rise / PF, "fall_capacitance": fall / PF}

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


def main_worker(cell, corner, netlist, run_dir, cache_dir, out_path):
    job = Job(cell, corner, netlist, run_dir, cache_dir)
    result = job.run()
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(result, indent=1))
    return result["summary"]
