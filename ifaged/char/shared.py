from ifaged.char import grid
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


class SharedError(RuntimeError):
    pass


def indices(result):
    return {arc_key(arc): (list(arc["index_1"]), list(arc["index_2"])) for arc in result["arcs"]}


def union(first, second):
    """per arc, the union of both index sets"""
    if set(first) != set(second):
        raise SharedError(f"arcs differ: {sorted(set(first) ^ set(second))}")
    out = {key: (sorted(set(first[key][0]) | set(second[key][0])),
                 sorted(set(first[key][1]) | set(second[key][1]))) for key in first}
    for key, (xs, ys) in out.items():
        if len(xs) > grid.MAX_POINTS or len(ys) > grid.MAX_POINTS:
            raise SharedError(f"{key}: the union of the fresh and aged indices has {len(xs)} by "
                              f"{len(ys)} points, past {grid.MAX_POINTS}")
    return out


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
    """per arc, the middles where the two tables' interpolated aged-minus-fresh delay misses
    margin times its bound, against the runs at that middle"""
    fresh_arcs, aged_arcs = _arcs(fresh, "fresh"), _arcs(aged, "aged")
    if set(fresh_arcs) != set(aged_arcs):
        raise SharedError(f"arcs differ: {sorted(set(fresh_arcs) ^ set(aged_arcs))}")
    found = {}
    for key in sorted(fresh_arcs):
        first, second = fresh_arcs[key], aged_arcs[key]
        xs, ys = first["index_1"], first["index_2"]
        if (xs, ys) != (second["index_1"], second["index_2"]):
            raise SharedError(f"{key}: fresh and aged indices differ")
        middles = _middles(first, key, "fresh"), _middles(second, key, "aged")
        expected = {((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)
                    for i in range(len(xs) - 1) for j in range(len(ys) - 1)}
        for name, points in zip(("fresh", "aged"), middles):
            if set(points) != expected:
                raise SharedError(f"{name}: {key} middles are not those of its index")
        tables = [t for t in DELAY_TABLES if t in first["tables"] or t in second["tables"]]
        if not tables:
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


def split(common, misses):
    """the index of each arc with both axes split at every missed middle"""
    out = {}
    for key, (xs, ys) in common.items():
        xs, ys = set(xs), set(ys)
        for miss in misses.get(key, []):
            xs.add(miss["index_1"])
            ys.add(miss["index_2"])
        if key in misses and (len(xs) > grid.MAX_POINTS or len(ys) > grid.MAX_POINTS):
            worst = max(misses[key], key=lambda m: abs(m["interpolated"] - m["direct"]))
            raise SharedError(
                f"{key}: splitting on the delay delta needs {len(xs)} by {len(ys)} points, past "
                f"{grid.MAX_POINTS}; worst {worst['table']} at {worst['index_1']:g} ns, "
                f"{worst['index_2']:g} pF: {1000 * worst['interpolated']:.3f} ps interpolated "
                f"against {1000 * worst['direct']:.3f} ps direct")
        out[key] = (sorted(xs), sorted(ys))
    return out
