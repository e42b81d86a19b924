import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from ifaged import cells
from ifaged.liberty import header as kit
from ifaged.spice import deck as decks
from ifaged.spice.cache import Cache, deck_key, point_key
from ifaged.spice.ngspice import Session

NS = 1e-9
PF = 1e-12

# preamble steps: least settle time each and the full ramp of their edges
SETTLE = 0.6e-9
FAST_RAMP = 20e-12
# output level before the measured edge, as a share of the supply
LEVEL_SHARE = 0.02
# every net that the measured edge swings must start settled to this much delay at the
# output's own 20% to 80% rate: a twentieth of the least delta bound (1 ps), so a fresh and an
# aged run together stay within a tenth of it
SETTLE_DELAY = 0.05e-12
# largest step: the smaller slew over this divisor, and the simulator's relative tolerance,
# truncation error factor and least charge tolerance (reports/step_study.md)
STEP_DIVISOR = 1
RELTOL = decks.RELTOL
TRTOL = decks.TRTOL
CHGTOL = decks.CHGTOL
# bounded retries, by count
TAIL_DOUBLINGS = 5
SETUP_DOUBLINGS = 4
SETTLE_DOUBLINGS = 4
# a transient whose step collapses runs again with half the largest step, this many times
STEP_COLLAPSES = 2
# progress lines on stderr, every so many points
PROGRESS_EVERY = 10
# gate-offset sources of an aged netlist, one in series with each shifted pmos gate
OFFSET = re.compile(r"^(v_\S+_dvth)\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)


class JobError(RuntimeError):
    pass


def internal_nets(netlist, cell):
    """nets of the cell's subcircuit that are not its ports"""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$(.*?)^\.ends",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise JobError(f"{netlist}: no .subckt {cell} with its .ends")
    ports = {port.lower() for port in match.group(1).split()}
    nets = set()
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        terminals = {"x": 4, "m": 4, "v": 2, "r": 2, "c": 2}.get(fields[0][0].lower())
        if terminals is None:
            raise JobError(f"{netlist}: unexpected element '{fields[0]}' in {cell}")
        nets.update(name.lower() for name in fields[1:1 + terminals])
    return sorted(nets - ports - {"0"})


def residual(levels, vdd):
    """what a net may still move before the edge: the lesser of its distance from the nearer
    rail and the geometric extrapolation of its last two moves (levels at -g/2, -g/4, 0)"""
    early, middle, start = levels[:3]
    rail = min(abs(start), abs(start - vdd))
    first, second = middle - early, start - middle
    if first != 0.0 and 0.0 <= second / first < 1.0:
        ratio = second / first
        moving = abs(second) * ratio / (1.0 - ratio)
    else:
        moving = abs(first) + abs(second) if second != 0.0 else 0.0
    return min(rail, moving)


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise JobError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def gate_offsets(netlist, cell):
    """the gate-offset sources of the cell's subcircuit with their shifts in volts, by the name
    that an alter gives them inside the bench's xdut"""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+[^\n]*$(.*?)^\.ends",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise JobError(f"{netlist}: no .subckt {cell} with its .ends")
    found = {}
    for line in match.group(1).splitlines():
        if not re.match(r"v_\S+_dvth\s", line, re.IGNORECASE):
            continue
        parsed = OFFSET.match(line.strip())
        try:
            value = float(parsed.group(2)) if parsed else None
        except ValueError:
            value = None
        if value is None:
            raise JobError(f"{netlist}: unreadable gate offset '{line.strip()}'")
        name = parsed.group(1).lower()
        if name in found:
            raise JobError(f"{netlist}: gate offset {name} given twice")
        found[name] = value
    return found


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


def floating_levels(levels, vdd):
    """nets whose level before the measured edge differs between histories by more than the
    set-up share of the supply at one index corner, per net and history with the least and
    greatest level over the corners in volts. levels holds per history a dict of net levels
    for each corner. A driven net settles to one level under the same inputs, so these are
    held by charge alone"""
    nets = {}
    for history, by_corner in levels.items():
        for number, found in enumerate(by_corner):
            if not found:
                raise JobError(f"history {history}: no net levels at corner {number}")
            for net, level in found.items():
                nets.setdefault(net, {}).setdefault(history, {})[number] = level
    corners = {len(by_corner) for by_corner in levels.values()}
    if len(corners) != 1:
        raise JobError("histories measured at differing numbers of corners")
    count = corners.pop()
    floating = {}
    for net, by_history in sorted(nets.items()):
        if len(by_history) < 2:
            continue
        if any(len(values) != count for values in by_history.values()):
            raise JobError(f"{net}: levels missing at a corner")
        spread = max(max(values[n] for values in by_history.values())
                     - min(values[n] for values in by_history.values())
                     for n in range(count))
        if spread > LEVEL_SHARE * vdd:
            floating[net] = {history: [round(min(values.values()), 4),
                                       round(max(values.values()), 4)]
                             for history, values in sorted(by_history.items())}
    return floating


class Bench:
    """one cell at one corner on a loaded ngspice session: its deck, sources, loads and gate
    offsets, and the cached transients run on it"""

    def __init__(self, cell, corner, netlist, run_dir, cache_dir, reltol=RELTOL, trtol=TRTOL,
                 chgtol=CHGTOL):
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
        self.counts = {"sessions": 0, "transients": 0, "time_points": 0, "setup_reruns": 0,
                       "settle_reruns": 0, "tail_reruns": 0, "step_reruns": 0}
        self.inputs = sorted(n for n, p in self.description["pins"].items()
                             if p["direction"] == "input")
        self.outputs = sorted(n for n, p in self.description["pins"].items()
                              if p["direction"] == "output")
        self.session = None
        self.step_divisor = STEP_DIVISOR
        self.probes = []
        self.reltol = reltol
        self.trtol = trtol
        self.chgtol = chgtol
        # study settings: simulator options after the load and a factor on every set-up step
        self.options = []
        self.hold_factor = 1.0
        # gate offsets of the netlist, and whether runs apply them or hold them at zero
        self.offsets = gate_offsets(self.netlist, self.cell)
        self.aged = True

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
            sources=sources, loads=loads, reltol=decks.tolerance(self.reltol),
            trtol=f"{self.trtol:g}", chgtol=f"{self.chgtol:g}")

    def open(self, shared=None):
        """the deck and a session of its own, or the loaded session of another bench on the
        same deck"""
        self.run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(self.run_dir)
        spiceinit = decks.spiceinit_text()
        (self.run_dir / ".spiceinit").write_text(spiceinit)
        self.deck = self.deck_text()
        (self.run_dir / "cell.sp").write_text(self.deck)
        self.probes = internal_nets(self.netlist, self.cell)
        if shared is not None:
            if shared.deck != self.deck or shared.options != self.options:
                raise JobError(f"{self.cell}: a session is shared by benches of differing decks")
            self.session, self.key, self.link = shared.session, shared.key, shared
            return
        self.session = Session()
        self.loaded = False
        self.link = None
        self.key = deck_key(self.deck + "".join(f"\n{o}" for o in self.options), spiceinit,
                            self.session.version)

    def load(self):
        """the deck is loaded at the first transient, so a part whose points are all known
        from an earlier round loads none"""
        if getattr(self, "link", None) is not None:
            self.link.load()
            return
        if getattr(self, "loaded", True):
            return
        self.session.load(self.deck)
        for option in self.options:
            self.session.checked(option)
        self.counts["sessions"] += 1
        self.loaded = True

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

    def setting(self, sources, loads):
        """the alters of one run: every input source, every output load and every gate offset
        at its absolute value, so that a run after any number of cache hits inherits nothing"""
        given = {}
        for alter in sources:
            found = re.match(r"alter @v(\S+)\[pwl\] = \[", alter)
            if not found:
                raise JobError(f"{self.cell}: '{alter[:40]}' is not the waveform of an input")
            given[found.group(1)] = alter
        if sorted(given) != sorted(pin.lower() for pin in self.inputs):
            raise JobError(f"{self.cell}: a run sets the sources {sorted(given)}, the cell has "
                           f"inputs {sorted(pin.lower() for pin in self.inputs)}")
        if sorted(loads) != sorted(self.outputs):
            raise JobError(f"{self.cell}: a run sets the loads of {sorted(loads)}, the cell has "
                           f"outputs {self.outputs}")
        alters = [given[pin.lower()] for pin in self.inputs]
        alters += [f"alter cload_{pin.lower()} = {loads[pin]:.6e}" for pin in self.outputs]
        alters += [f"alter @v.xdut.{name}[dc] = {value if self.aged else 0.0:.9g}"
                   for name, value in sorted(self.offsets.items())]
        return alters

    def simulate(self, sources, loads, step, stop, vectors, samples=None):
        """vectors of one transient, from the cache when ngspice has run it before; samples
        names nets read only at given times and kept as 'level:NET'. Each run enters the cache
        as it ends"""
        alters = self.setting(sources, loads)
        command = f"tran {step / 10:.6g} {stop:.6g} 0 {step:.6g}"
        nets, times = samples or ([], [])
        sampled = [f"level:{net} " + " ".join(f"{t:.9e}" for t in times) for net in nets]
        key = point_key(self.key, alters + [command] + sorted(vectors) + sampled)
        data = self.cache.get(key)
        if data is not None:
            return data
        self.load()
        for alter in alters:
            self.session.checked(alter)
        self.counts["transients"] += 1
        data = self.session.transient(step / 10, stop, step,
                                      list(vectors) + [f"v(xdut.{net})" for net in nets])
        self.counts["time_points"] += len(data["time"])
        for net in nets:
            wave = data.pop(f"v(xdut.{net})")
            data[f"level:{net}"] = np.append(np.interp(times, data["time"], wave), wave[-1])
        self.cache.put(key, data)
        return data

    def count(self, name):
        self.counts[name] = self.counts.get(name, 0) + 1

    def settle_limit(self, transition):
        """the level a net may still move for SETTLE_DELAY of delay at the output's rate"""
        swing = (self.thresholds["slew_upper"] - self.thresholds["slew_lower"]) / 100.0
        return SETTLE_DELAY * swing * self.vdd / (transition * self.derate)

    def unsettled(self, data, output, marks, transition):
        """nets that the edge swings and that may still move by more than the limit before it,
        as (net, residual, limit), the output first"""
        limit = self.settle_limit(transition)
        levels = {output: np.append(np.interp(marks, data["time"], data[output]),
                                    data[output][-1])}
        for name, value in data.items():
            if name.startswith("level:"):
                levels[name.removeprefix("level:")] = value
        found = []
        for net, value in levels.items():
            start, end = float(value[2]), float(value[-1])
            near_rail = min(abs(start), abs(start - self.vdd)) <= LEVEL_SHARE * self.vdd
            if not near_rail or abs(end - start) < 0.5 * self.vdd:
                continue
            left = residual(value, self.vdd)
            if left > limit:
                found.append((net, left, limit))
        return found

    def out_thresholds(self):
        return {"output": self.thresholds["output"],
                "slew_lower": self.thresholds["slew_lower"],
                "slew_upper": self.thresholds["slew_upper"]}

    @property
    def degrade(self):
        """the kit's pushout of a constraint trial, percent of the undisturbed delay"""
        if not hasattr(self, "_degrade"):
            self._degrade = kit.read_violation_delay_degrade_pct(self.kit_path, self.cell)
        return self._degrade

    @property
    def constraint_load(self):
        """constraint trials drive the least load of the kit's index of the cell's first
        delay arc"""
        arcs = [arc for arc in self.description.get("arc", [])
                if arc["timing_type"] not in cells.CONSTRAINT_TYPES]
        if not arcs:
            raise JobError(f"{self.cell}: no delay arc gives a load for constraint trials")
        return min(self.kit_index(arcs[0])[1]) * PF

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
