import atexit
import os
import signal
from pathlib import Path


def value(number):
    return number * 10


def logged(path, number):
    with Path(path).open("a") as handle:
        handle.write(f"{number}\n")
    return number


def killed():
    os.kill(os.getpid(), signal.SIGKILL)


def raises(text):
    raise RuntimeError(text)


def quits():
    os._exit(0)


def quits_after_result():
    # the result is sent when this returns, and the exit code is set at shutdown
    atexit.register(os._exit, 3)
    return "sent"


def large(size):
    return pattern(size)


def pattern(size):
    return bytes(number % 251 for number in range(size))


def refuse():
    raise RuntimeError("nokit result")


class Unreadable:
    def __reduce__(self):
        return refuse, ()


def unreadable():
    return Unreadable()


def unsendable():
    return lambda: 0


def pair_part(payload, crash_cell=None):
    """a part of a characterise job that writes a result for each of its corners without
    running ngspice, or kills its process for the given cell's pins"""
    import json
    from ifaged import cells
    description = cells.load(payload["cell"])
    part = payload["part"]
    if payload["cell"] == crash_cell and part["pins"]:
        os.kill(os.getpid(), signal.SIGKILL)
    inputs = sorted(name for name, pin in description["pins"].items()
                    if pin["direction"] == "input")
    results = []
    for corner in [payload["corner"]] + ([payload["aged"]] if "aged" in payload else []):
        arcs = [dict(description["arc"][number], index_1=[0.01, 1.0], index_2=[0.001, 0.1])
                for number in part["arcs"]]
        results.append({"started_at": 1.0, "cell": description["cell"], "corner": corner["name"],
                        "reltol": payload["reltol"], "trtol": payload["trtol"],
                        "chgtol": payload["chgtol"], "netlist": payload["netlist"],
                        "units": {"time": "1ns"}, "arcs": arcs, "points": [],
                        "pins": {pin: {"rise_capacitance": 0.001} for pin in inputs}
                        if part["pins"] else {},
                        "summary": {"transients": 1, "core_seconds": 0.5, "wall_seconds": 1.0}})
    Path(payload["out_path"]).parent.mkdir(parents=True, exist_ok=True)
    Path(payload["out_path"]).write_text(json.dumps({"results": results}))
    return [result["summary"] for result in results]


def pair_part_crashing(payload):
    return pair_part(payload, crash_cell="sky130_fd_sc_hd__inv_1")


def pair_pins(netlist, run_dir, cache_dir):
    """the pin capacitances of the mission pair on the aged netlist, both halves"""
    from ifaged import corners
    from ifaged.char import job, pair
    fresh = corners.find_corner("ss_150C_1v60", corners.CORNERS_TOML)
    aged = corners.find_corner("ss_150C_1v60__auto15y", corners.CORNERS_TOML)
    runner = pair.Pair("sky130_fd_sc_hd__dfrtp_1", fresh, aged, netlist, run_dir, cache_dir,
                       job.DELTA_RELTOL, job.DELTA_TRTOL, job.DELTA_CHGTOL)
    return runner.run({"name": "pins", "arcs": [], "pins": True})
