import os
import re
from pathlib import Path

from ifaged import netlist as netlists
from ifaged.spice import deck as decks
from ifaged.spice import measure
from ifaged.spice.ngspice import Session

CELL = "sky130_fd_sc_hd__inv_1"
STAGES = 11
# the last stage drives one more inverter
INSTANCES = STAGES + 1
# input: high, a falling edge, then a rising edge, each followed by SETTLE
RAMP = 100e-12
SETTLE = 2e-9
MAX_STEP = 1e-12
MIDDLE = 0.5


class ChainError(RuntimeError):
    pass


# the odd and the even stages each take their own copy of inv_1
ODD = f"{CELL}__odd"
EVEN = f"{CELL}__even"


def stage_line(number):
    cell = ODD if number % 2 else EVEN
    return f"x{number} n{number - 1} vgnd vgnd vpwr vpwr n{number} {cell}"


def _renamed(text, name):
    renamed, count = re.subn(rf"^(\.(?:subckt|ends)\s+){CELL}(?=\s|$)", rf"\g<1>{name}", text,
                             flags=re.IGNORECASE | re.MULTILINE)
    if count != 2:
        raise ChainError(f"the aged {CELL} holds {count} .subckt and .ends lines naming it, "
                         "not 2")
    return renamed


def aged_netlist(extracted, path, odd=0.0, even=0.0):
    """inv_1 as the age step writes it with the shift of the odd stages and again with that of
    the even stages, each as its own subckt; alter can set the shifts afterwards"""
    fresh = netlists.read(extracted, CELL)
    text = "".join(_renamed(netlists.age(fresh, {"X1": shift}), name)
                   for name, shift in ((ODD, odd), (EVEN, even)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return Path(path)


class Chain:
    """an eleven-stage inv_1 chain in one loaded session"""

    def __init__(self, netlist, process, temperature, supply, run_dir):
        self.supply = supply
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        os.chdir(run_dir)
        (run_dir / ".spiceinit").write_text(decks.spiceinit_text())
        self.deck = decks.render(
            "chain.sp", title=f"{STAGES}-stage {CELL} chain at {process}, {temperature:g} C, "
            f"{supply:g} V", models=decks.model_lines(process), temperature=temperature,
            vdd=supply, netlist=Path(netlist).resolve(),
            stages="\n".join(stage_line(k) for k in range(1, INSTANCES + 1)))
        (run_dir / "chain.sp").write_text(self.deck)
        self.session = Session()
        self.session.load(self.deck)
        self.runs = 0
        self.kit_delvto = {}
        for stage in range(1, INSTANCES + 1):
            name = self._delvto(stage)
            self.session.command(f"let kit_delvto = {name}")
            self.kit_delvto[stage] = float(self.session.vector("kit_delvto")[0])
        fall = SETTLE
        rise = fall + RAMP + SETTLE
        self.stop = rise + RAMP + SETTLE
        self.edges = (fall, rise)
        self.session.command(
            f"alter @vin[pwl] = [ 0 {supply} {fall:.6e} {supply} {fall + RAMP:.6e} 0 "
            f"{rise:.6e} 0 {rise + RAMP:.6e} {supply} {2 * self.stop:.6e} {supply} ]")

    @staticmethod
    def _delvto(stage):
        return f"@m.x{stage}.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]"

    def set_shifts(self, odd, even):
        """gate-offset shift in V of the PMOS of the odd and even stages (the extra load even)"""
        for stage in range(1, INSTANCES + 1):
            value = odd if stage % 2 else even
            self.session.command(f"alter @v.x{stage}.v_x1_dvth[dc] = {value!r}")

    def set_delvto(self, odd, even):
        """the same shifts through the model's delvto, which a pmos takes with a minus sign"""
        for stage in range(1, INSTANCES + 1):
            value = odd if stage % 2 else even
            self.session.command(f"alter {self._delvto(stage)} = "
                                 f"{self.kit_delvto[stage] - value!r}")

    def delays(self):
        """delay of the falling and of the rising input edge, input 50% to stage 11 50%"""
        data = self.session.transient(MAX_STEP / 10, self.stop, MAX_STEP, ["n0", f"n{STAGES}"])
        self.runs += 1
        return edge_delays(data["time"], data["n0"], data[f"n{STAGES}"], self.edges,
                           self.supply)


def edge_delays(time, source, out, edges, supply):
    """delays of a falling and then a rising input edge through an odd count of inversions"""
    level = MIDDLE * supply
    found = []
    for start, falling in zip(edges, (True, False)):
        stop = start + RAMP + SETTLE
        inputs = measure.crossings(time, source, level, not falling, start, stop)
        outputs = measure.crossings(time, out, level, falling, start, stop)
        edge = "falling" if falling else "rising"
        if inputs.size != 1 or outputs.size != 1:
            raise ChainError(f"{edge} input edge: {inputs.size} input and {outputs.size} output "
                             f"crossings of {level:.3g} V where one each is expected, so the "
                             f"chain delay is missing")
        found.append(float(outputs[0] - inputs[0]))
    return tuple(found)


def bisect(rise_at, target, low, high, tolerance, count):
    """shift in V at which rise_at(shift) meets target within tolerance, by bisection with
    at most count evaluations; rise_at must grow with the shift"""
    low_value, high_value = rise_at(low) - target, rise_at(high) - target
    used = 2
    if low_value > 0 or high_value < 0:
        raise ChainError(f"target {target:.6g} not bracketed: {low_value + target:.6g} at "
                         f"{low:g} V and {high_value + target:.6g} at {high:g} V")
    while used < count:
        middle = 0.5 * (low + high)
        value = rise_at(middle) - target
        used += 1
        if abs(value) <= tolerance:
            return middle, used
        if value < 0:
            low = middle
        else:
            high = middle
    raise ChainError(f"bisection did not meet {target:.6g} within {tolerance:.3g} in {count} "
                     f"evaluations (last interval {low:.6g} to {high:.6g} V)")
