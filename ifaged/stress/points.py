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
EDGE = 50e-12
STEP = 2e-9
# each combination is held long enough for nodes that only leakage drives to reach their
# dc level, and a net still moving between the two reads of the hold is an error
HOLD = 1e-3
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


def schedule(description, combinations):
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
        times.append(times[-1] + (HOLD if number - 1 in reads else STEP))
    stop = times[-1] + HOLD
    return steps, times, reads, stop


def pwl(name, steps, times, supply):
    level = steps[0][name]
    points = [(0.0, level)]
    for step, start in zip(steps[1:], times[1:]):
        if step[name] != level:
            points += [(start, level), (start + EDGE, step[name])]
            level = step[name]
    text = " ".join(f"{t:.9e} {v * supply:.6g}" for t, v in points)
    return f"v{name.lower()} {name.lower()} 0 pwl({text})"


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
    steps, times, reads, stop = schedule(description, combinations)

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
        sources="\n".join(pwl(name, steps, times, supply) for name in inputs), loads="")
    (run_dir / "points.sp").write_text(text)

    # one transient through every combination
    started = time.time()
    session = Session()
    session.load(text)
    nets = sorted(netlist.nets)
    names = {net: vector_name(net, netlist.ports) for net in nets}
    data = session.transient(STEP / 20, stop, HOLD / 20, sorted(set(names.values())))
    if progress:
        progress(f"{cell}: {len(combinations)} combinations in one transient, "
                 f"{time.time() - started:.1f} s")

    # read each combination at the end of its hold
    points = []
    outputs = [name for name, pin in description["pins"].items() if pin["direction"] == "output"]
    for combination, read in zip(combinations, reads):
        end = (times[read + 1] if read + 1 < len(times) else stop) - READ_BEFORE
        early = times[read] + SETTLE_READ * (end - times[read])
        volts = {}
        for net in nets:
            wave = data[names[net]]
            value, before = np.interp([end, early], data["time"], wave)
            if abs(value - before) > SETTLED_SHARE * supply:
                raise StressError(f"{netlist.path}: {combination.label()}: net {net} still moves "
                                  f"({before:.4f} to {value:.4f} V over the last "
                                  f"{(end - early) * 1e6:.0f} us of the hold)")
            volts[net] = float(value)
        for name, level in rule.expected_outputs(description, combination.values).items():
            if abs(volts[name] - level * supply) > RAIL_SHARE * supply:
                raise StressError(f"{netlist.path}: {combination.label()}: output {name} reads "
                                  f"{volts[name]:.4f} V where its function gives {level}")
        points.append((combination, volts))
    return netlist, points
