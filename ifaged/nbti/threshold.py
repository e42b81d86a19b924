import argparse
import os
import tempfile
from pathlib import Path

import numpy as np

from ifaged.spice import deck as decks
from ifaged.spice.ngspice import Session

# constant-current criterion, per square of the device
CURRENT_PER_SQUARE = 100e-9
DRAIN_VOLTS = 0.05
SUPPLY = 1.8

DECK = """* pfet_01v8_hvt constant-current threshold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{models}
.temp {temperature}
vs s 0 {supply}
vd d 0 {drain}
vg g 0 {supply}
xp d g s s sky130_fd_pr__pfet_01v8_hvt w={width} l={length}
.end
"""


class ThresholdError(RuntimeError):
    pass


def gate_at_current(gate, current, target):
    """source-gate voltage where the drain current magnitude reaches target"""
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    order = np.argsort(gate)
    gate, current = gate[order], current[order]
    if np.any(np.diff(current) > 0):
        raise ThresholdError("drain current does not fall as the gate rises")
    if not (current[-1] <= target <= current[0]):
        raise ThresholdError(f"{target:.3g} A lies outside the swept currents "
                             f"{current[-1]:.3g} to {current[0]:.3g} A")
    return SUPPLY - float(np.interp(target, current[::-1], gate[::-1]))


def extract(process="tt", temperature=105.0, width=1.0, length=0.15, steps=(1e-3,)):
    """|Vgs| of a pfet_01v8_hvt at CURRENT_PER_SQUARE x W/L and |Vds| = DRAIN_VOLTS, one value
    for each sweep step, all in one loaded session"""
    text = DECK.format(models=decks.model_lines(process), temperature=temperature,
                       supply=SUPPLY, drain=SUPPLY - DRAIN_VOLTS, width=width, length=length)
    folder = Path(tempfile.mkdtemp(prefix="ifaged_threshold_"))
    os.chdir(folder)
    (folder / ".spiceinit").write_text(decks.spiceinit_text())
    session = Session()
    session.load(text)
    values = []
    for step in steps:
        session.command("destroy all")
        session.checked(f"dc vg 0 {SUPPLY} {step}")
        gate = session.vector("v-sweep")
        current = session.vector("vd#branch")
        values.append(gate_at_current(gate, current, CURRENT_PER_SQUARE * width / length))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ifaged.nbti.threshold")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temperature", type=float, default=105.0)
    parser.add_argument("--width", type=float, default=1.0)
    parser.add_argument("--length", type=float, default=0.15)
    args = parser.parse_args(argv)
    value, = extract(args.process, args.temperature, args.width, args.length)
    print(f"{value:.4f}")


if __name__ == "__main__":
    main()
