import os
import time
from pathlib import Path

import numpy as np

from ifaged import cells
from ifaged import netlist as netlists
from ifaged.spice import deck as decks
from ifaged.spice.ngspice import Session
from ifaged.stress import rule
from ifaged.stress.rule import StressError

PROCESS = "tt"
EDGE = 0.5e-9
STEP = 4e-9
# a larger step lets ngspice's least step outgrow the edges, and a long hold then fails to start
MAX_STEP = 5e-5
# each combination is held long enough for nodes that only leakage drives to reach their
# dc level. a net still moving between the two reads of the hold gets the next, longer hold,
# and fails after the last one
HOLDS = (1e-3, 1e-2, 1e-1)
SETTLE_READ = 0.9
SETTLED_SHARE = 1e-3
# outputs must sit this close to the rail their function gives
RAIL_SHARE = 0.1
READ_BEFORE = 1e-12


def _edge_pin(expression, where):
    names = cells.variables(expression)
    if len(names) != 1:
        raise StressError(f"{where} '{expression}' must name exactly one pin")
    name = names[0]
    active = [level for level in (0, 1) if cells.evaluate(expression, {name: level})]
    if len(active) != 1:
        raise StressError(f"{where} '{expression}' is constant")
    return name, active[0]


def _writer(description, inputs, state):
    """input levels that store state: clear and preset off and the next state equal to it"""
    kind, entry = rule.stored(description)
    edge_key = "clocked_on" if kind == "ff" else "enable"
    pin, active = _edge_pin(entry[edge_key], f"{description['cell']}: {kind}.{edge_key}")
    others = [name for name in inputs if name != pin]
    for values in cells.assignments(others):
        known = dict(values, **{pin: active})
        if "clear" in entry and cells.evaluate(entry["clear"], known):
            continue
        if "preset" in entry and cells.evaluate(entry["preset"], known):
            continue
        data = entry["next_state" if kind == "ff" else "data_in"]
        if cells.evaluate(data, known) == state:
            return pin, active, values
    raise StressError(f"{description['cell']}: no input levels store {state}")


def schedule(description, combinations, hold):
    """input levels step by step, each combination's last step held, and the hold of each"""
    inputs = rule.inputs(description)
    group = rule.stored(description)
    steps, reads = [], []
    for combination in combinations:
        levels = {name: combination.values[name] for name in inputs}
        if group is not None:
            state = combination.values[group[1]["state"][0]]
            pin, active, values = _writer(description, inputs, state)
            if group[0] == "ff":
                steps.append(dict(values, **{pin: 1 - active}))
                steps.append(dict(values, **{pin: active}))
            else:
                steps.append(dict(values, **{pin: active}))
                steps.append(dict(values, **{pin: 1 - active}))
            steps.append(dict(values, **{pin: levels[pin]}))
        steps.append(levels)
        reads.append(len(steps) - 1)
    times = [0.0]
    for number in range(1, len(steps)):
        times.append(times[-1] + (hold if number - 1 in reads else STEP))
    stop = times[-1] + hold
    return steps, times, reads, stop


def pwl(name, steps, times, supply, stop):
    level = steps[0][name]
    points = [(0.0, level)]
    for step, start in zip(steps[1:], times[1:]):
        if step[name] != level:
            points += [(start, level), (start + EDGE, step[name])]
            level = step[name]
    points.append((2 * stop, level))
    text = " ".join(f"{t:.9e} {v * supply:.6g}" for t, v in points)
    return f"alter @v{name.lower()}[pwl] = [ {text} ]"


def vector_name(net, ports):
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def operating_points(description, netlist_path, combinations, supply, temperature, run_dir,
                     progress=None):
    """the voltage of every net in every combination, all in one session; a list of
    (combination, volts by net) and the netlist"""
    cell = description["cell"]
    netlist = netlists.read(netlist_path, cell)
    pins = set(description["pins"]) | set(description["pg_pins"])
    if set(netlist.ports) != pins:
        raise StressError(f"{netlist.path}: ports {' '.join(netlist.ports)} differ from the "
                          f"pins of {cell}")

    # deck
    inputs = rule.inputs(description)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    os.chdir(run_dir)
    (run_dir / ".spiceinit").write_text(decks.spiceinit_text())
    text = decks.render(
        "cell.sp", title=f"{cell} operating points", models=decks.model_lines(PROCESS),
        temperature=temperature, vdd=supply, netlist=netlist.path.resolve(),
        ports=" ".join(port.lower() for port in netlist.ports), cell=cell,
        sources="\n".join(f"v{name.lower()} {name.lower()} 0 pwl(0 0 1 0)" for name in inputs),
        loads="", reltol=decks.tolerance(decks.RELTOL), trtol=f"{decks.TRTOL:g}",
        chgtol=f"{decks.CHGTOL:g}")
    (run_dir / "points.sp").write_text(text)
    session = Session()
    session.load(text)
    nets = sorted(netlist.nets)
    names = {net: vector_name(net, netlist.ports) for net in nets}

    # one transient through every combination, held longer while a net still moves
    for number, hold in enumerate(HOLDS):
        started = time.time()
        steps, times, reads, stop = schedule(description, combinations, hold)
        for name in inputs:
            session.command(pwl(name, steps, times, supply, stop))
        data = session.transient(STEP / 20, stop, min(hold / 20, MAX_STEP),
                                  sorted(set(names.values())))
        if progress:
            progress(f"{cell}: {len(combinations)} combinations in one transient, each held "
                     f"{hold * 1e3:g} ms, {time.time() - started:.1f} s")
        try:
            return netlist, _read(description, netlist, combinations, data, names, times, reads,
                                  stop, supply)
        except Unsettled as error:
            if number == len(HOLDS) - 1:
                raise StressError(f"{error} after the longest hold") from None
            if progress:
                progress(f"{cell}: {error}, holding longer")


class Unsettled(StressError):
    pass


def _read(description, netlist, combinations, data, names, times, reads, stop, supply):
    """every net at the end of each hold, with the settling and output checks"""
    points = []
    for combination, read in zip(combinations, reads):
        end = (times[read + 1] if read + 1 < len(times) else stop) - READ_BEFORE
        early = times[read] + SETTLE_READ * (end - times[read])
        volts = {}
        for net, name in names.items():
            value, before = np.interp([end, early], data["time"], data[name])
            if abs(value - before) > SETTLED_SHARE * supply:
                raise Unsettled(f"{netlist.path}: {combination.label()}: net {net} still moves "
                                f"({before:.4f} to {value:.4f} V over the last "
                                f"{(end - early) * 1e6:.0f} us of the hold)")
            volts[net] = float(value)
        for name, level in rule.expected_outputs(description, combination.values).items():
            if abs(volts[name] - level * supply) > RAIL_SHARE * supply:
                raise StressError(f"{netlist.path}: {combination.label()}: output {name} reads "
                                  f"{volts[name]:.4f} V where its function gives {level}")
        points.append((combination, volts))
    return points
