import sys
from pathlib import Path

from ifaged import cells
from ifaged.nbti import profile as profiles
from ifaged.stress import points as operating
from ifaged.stress import rule

BUILD = Path("build")


def temperature(profile):
    """the hottest bin, where leakage pulls the nets that no device drives furthest"""
    return max(value for value, _ in profile.bins)


def stress(name, profile, netlist_path, run_dir, progress=None):
    """stress probability and kind of every pmos of one cell, in one session"""
    description = cells.load(name)
    combinations = rule.combinations(description, profile)
    netlist, points = operating.operating_points(
        description, netlist_path, combinations, profile.supply, temperature(profile), run_dir,
        progress)
    fast = {variable for variable, rate in rule.rates(description, profile).items()
            if profile.is_fast(rate)}
    group = rule.stored(description)
    state = group[1]["state"][0] if group else None
    devices = rule.device_stress(netlist.pmos(), points, profile.supply, fast, state,
                                 where=f"{netlist.path}: ")
    return {"cell": description["cell"], "devices": devices, "points": points,
            "netlist": str(netlist.path)}


def worker(name, profile_path, netlist_path, run_dir):
    profile = profiles.load(profile_path)

    def progress(text):
        print(f"stress {text}", file=sys.stderr, flush=True)

    return stress(name, profile, netlist_path, run_dir, progress)
