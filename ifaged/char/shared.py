from ifaged.char import grid, stimulus
from ifaged.char.job import arc_key
from ifaged.liberty.table import interpolate

# rounds of the fresh and aged jobs on a shared index, by count
ROUNDS = 6
# bound of the aged-minus-fresh delay (architecture, Verification): 20% or 1 ps
DELTA_PERCENT = 20.0
DELTA_NS = 0.001
# a middle is split where its interpolated delta misses by more than this share of the bound
DELTA_MARGIN = 0.8
DELAY_TABLES = ("cell_rise", "cell_fall")
# tables whose aged-minus-fresh change is bounded, with the sense of each
DELTA_TABLES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise",
                "fall_transition": "fall"}
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                    "min_pulse_width")
CONSTRAINT_KEYS = tuple(f"({name})" for name in CONSTRAINT_TYPES)


class SharedError(RuntimeError):
    pass


class PointLimit(SharedError):
    pass


def delta_bound(direct):
    return max(DELTA_PERCENT / 100.0 * abs(direct), DELTA_NS)


def _arcs(result, what):
    try:
        return {arc_key(arc): arc for arc in result["arcs"]}
    except (KeyError, TypeError) as error:
        raise SharedError(f"{what}: no arcs ({error})") from None


def _middles(arc, key, what):
    if "middles" not in arc:
        raise SharedError(f"{what}: {key} has no middles")
    found = {}
    for entry in arc["middles"]:
        try:
            x, y, values = entry
            found[(float(x), float(y))] = values
        except (TypeError, ValueError):
            raise SharedError(f"{what}: {key} has a garbled middle {entry!r}") from None
    return found


def delta_misses(fresh, aged, margin=DELTA_MARGIN):
    """per arc, the middles where the two tables' interpolated aged-minus-fresh delay or
    transition misses margin times its bound, against the runs at that middle"""
    fresh_arcs, aged_arcs = _arcs(fresh, "fresh"), _arcs(aged, "aged")
    if set(fresh_arcs) != set(aged_arcs):
        raise SharedError(f"arcs differ: {sorted(set(fresh_arcs) ^ set(aged_arcs))}")
    found = {}
    for key in sorted(fresh_arcs):
        first, second = fresh_arcs[key], aged_arcs[key]
        if first["timing_type"] in CONSTRAINT_TYPES and second["timing_type"] in CONSTRAINT_TYPES:
            # a constraint's delta has no bound of its own; its tables split at 6 ps each
            continue
        xs, ys = first["index_1"], first["index_2"]
        if (xs, ys) != (second["index_1"], second["index_2"]):
            raise SharedError(f"{key}: fresh and aged indices differ")
        middles = _middles(first, key, "fresh"), _middles(second, key, "aged")
        expected = {((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)
                    for i in range(len(xs) - 1) for j in range(len(ys) - 1)}
        for name, points in zip(("fresh", "aged"), middles):
            if set(points) != expected:
                raise SharedError(f"{name}: {key} middles are not those of its index")
        tables = [t for t in DELTA_TABLES if t in first["tables"] or t in second["tables"]]
        if not any(t in DELAY_TABLES for t in tables):
            raise SharedError(f"{key}: no delay table")
        for table in tables:
            if table not in first["tables"] or table not in second["tables"]:
                raise SharedError(f"{key}: {table} in one job only")
            for (x, y) in sorted(expected):
                try:
                    direct = middles[1][(x, y)][table] - middles[0][(x, y)][table]
                except KeyError:
                    raise SharedError(f"{key}: middle {x:g}, {y:g} has no {table}") from None
                guess = (interpolate(xs, ys, second["tables"][table], x, y)
                         - interpolate(xs, ys, first["tables"][table], x, y))
                if abs(guess - direct) > margin * delta_bound(direct):
                    found.setdefault(key, []).append(
                        {"table": table, "index_1": x, "index_2": y,
                         "interpolated": guess, "direct": direct})
    return found


# side states whose delays lie within this of each other (seconds, as the points hold them)
# are no change of the slowest one
TIE = 0.1e-12


def group_delays(result, column="delay"):
    """per arc prefix, sense and point (ns, pF), the greatest delay (or transition) of each
    group of plans, over the histories that every entry runs"""
    found = {}
    try:
        # plans that the pruning left at the probe points alone take no part
        runs = {group: set(entry["runs"]) for arc in result.get("arcs", [])
                for group, entry in arc.get("histories", {}).items()}
        for label, slew, load, delay, transition, *_ in result["points"]:
            if column == "transition":
                delay = transition
            head, _, last = label.rpartition(" ")
            group, history = (head, last) if stimulus.is_history(last) else (label, "")
            if group in runs and history not in runs[group]:
                continue
            where, sense = group.split(" ")[0], group.split(" ")[1]
            point = (round(slew * 1e9, 9), round(load * 1e12, 9))
            groups = found.setdefault((where, sense, point), {})
            groups[group] = max(groups.get(group, delay), float(delay))
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise SharedError(f"{result.get('corner', 'a job')}: garbled points ({error!r})") from None
    return found


def takes_over(first, second):
    """the group slowest at the first point is overtaken at the second, each lead by more
    than a tie"""
    leader = max(first, key=first.get)
    other = max(second, key=second.get)
    if leader == other:
        return False
    if set(first) != set(second):
        return True
    return first[leader] - first[other] > TIE and second[other] - second[leader] > TIE


def kink_axes(delays, key, table, xs, ys, x, y):
    """the axes across which the slowest side state changes in the grid cell around the
    middle (x, y), in either job; both where it changes across none"""
    i = max(k for k in range(len(xs) - 1) if xs[k] < x)
    j = max(k for k in range(len(ys) - 1) if ys[k] < y)
    where = key.split(" ")[0] + "->" + key.split(" ")[2]
    sense = DELTA_TABLES[table]
    along_load = along_slew = False
    for found in delays:
        def at(a, b):
            return found.get((where, sense, (round(a, 9), round(b, 9))))
        corners = [[at(xs[i + p], ys[j + q]) for q in (0, 1)] for p in (0, 1)]
        if any(value is None for row in corners for value in row):
            return True, True
        along_load |= takes_over(corners[0][0], corners[0][1]) or \
            takes_over(corners[1][0], corners[1][1])
        along_slew |= takes_over(corners[0][0], corners[1][0]) or \
            takes_over(corners[0][1], corners[1][1])
    if not along_load and not along_slew:
        return True, True
    return along_slew, along_load


# roots within this share of their grid interval are merged into one split
MERGE_SHARE = 0.05


def crossings(delays, key, table, xs, ys, x, y, along_load):
    """where the slowest side state changes along one axis of the grid cell around (x, y), in
    either job: the root of the linear difference of the two groups that lead at its ends"""
    i = max(k for k in range(len(xs) - 1) if xs[k] < x)
    j = max(k for k in range(len(ys) - 1) if ys[k] < y)
    where = key.split(" ")[0] + "->" + key.split(" ")[2]
    sense = DELTA_TABLES[table]
    found = set()
    for job in delays:
        for across in (0, 1):
            if along_load:
                ends = [(xs[i + across], ys[j]), (xs[i + across], ys[j + 1])]
                span = (ys[j], ys[j + 1])
            else:
                ends = [(xs[i], ys[j + across]), (xs[i + 1], ys[j + across])]
                span = (xs[i], xs[i + 1])
            first, second = (job.get((where, sense, (round(a, 9), round(b, 9))))
                             for a, b in ends)
            if not first or not second or not takes_over(first, second):
                continue
            leader, other = max(first, key=first.get), max(second, key=second.get)
            low = first[leader] - first[other]
            high = second[leader] - second[other]
            root = span[0] + low / (low - high) * (span[1] - span[0])
            if span[0] < root < span[1]:
                found.add(root)
    # roots of either job at either end that lie close together are one split
    merged = []
    for root in sorted(found):
        if merged and root - merged[-1][-1] <= MERGE_SHARE * (span[1] - span[0]):
            merged[-1].append(root)
        else:
            merged.append([root])
    return [float(f"{sum(group) / len(group):.6g}") for group in merged]


def merge_new(existing, roots):
    """roots that a split of another middle has not already placed close by"""
    points = sorted(existing)
    out = []
    for root in roots:
        above = [p for p in points if p > root]
        below = [p for p in points if p < root]
        if not above or not below:
            out.append(root)
            continue
        span = min(above) - max(below)
        if min(min(above) - root, root - max(below)) > MERGE_SHARE * span:
            out.append(root)
            points.append(root)
            points.sort()
    return out


def described(misses):
    """each missed middle as a line of arc, table, point and both deltas in ps"""
    return [f"{key} {miss['table']} at {miss['index_1']:.6g} ns, {miss['index_2']:.6g} pF: "
            f"{1000 * miss['interpolated']:.3f} ps interpolated against "
            f"{1000 * miss['direct']:.3f} ps direct, bound {1000 * delta_bound(miss['direct']):.3f} ps"
            for key, found in sorted(misses.items()) for miss in found]


def past_the_bound(misses):
    """the missed middles whose interpolated delta misses the bound itself"""
    return described({key: [miss for miss in found
                            if abs(miss["interpolated"] - miss["direct"])
                            > delta_bound(miss["direct"])]
                      for key, found in misses.items()})


def severity(miss):
    return abs(miss["interpolated"] - miss["direct"]) / delta_bound(miss["direct"])


def precedence(miss):
    """delay misses before transition misses, the worst first in each"""
    return (miss["table"] not in DELAY_TABLES, -severity(miss))


def split(common, misses, results=None):
    """the index of each arc split at the missed middles: across the axes where the slowest
    side state changes in that grid cell, else both. Delay misses go first, then transition
    misses, the worst first in each, and a miss whose split would pass the point limit
    waits; where none fits the split stops"""
    by_column = {column: [group_delays(result, column) for result in results]
                 for column in ("delay", "transition")} if results else None
    out = {}
    for key, (xs, ys) in common.items():
        grid_x, grid_y = sorted(xs), sorted(ys)
        xs, ys = set(xs), set(ys)
        wanted_x, wanted_y = set(xs), set(ys)
        added = False
        for miss in sorted(misses.get(key, []), key=precedence):
            delays = None if by_column is None else \
                by_column["delay" if miss["table"] in DELAY_TABLES else "transition"]
            if delays is None:
                across_x = across_y = True
            else:
                across_x, across_y = kink_axes(delays, key, miss["table"], grid_x, grid_y,
                                               miss["index_1"], miss["index_2"])
            # a change of side state across one axis alone is split where it happens
            roots = []
            if delays is not None and across_x != across_y:
                roots = crossings(delays, key, miss["table"], grid_x, grid_y,
                                  miss["index_1"], miss["index_2"], across_y)
            new_x = (merge_new(xs, roots) if roots else [miss["index_1"]]) if across_x else []
            new_y = (merge_new(ys, roots) if roots else [miss["index_2"]]) if across_y else []
            wanted_x.update(new_x)
            wanted_y.update(new_y)
            if len(xs | set(new_x)) > grid.MAX_POINTS or len(ys | set(new_y)) > grid.MAX_POINTS:
                continue
            added |= bool(set(new_x) - xs or set(new_y) - ys)
            xs.update(new_x)
            ys.update(new_y)
        if key in misses and not added:
            worst = max(misses[key], key=severity)
            raise PointLimit(
                f"{key}: splitting on the delta needs {len(wanted_x)} by {len(wanted_y)} points, "
                f"past {grid.MAX_POINTS}; worst {worst['table']} at {worst['index_1']:g} ns, "
                f"{worst['index_2']:g} pF: {1000 * worst['interpolated']:.3f} ps interpolated "
                f"against {1000 * worst['direct']:.3f} ps direct")
        out[key] = (sorted(xs), sorted(ys))
    return out
