import resource
import sys

from ifaged.char import constraints, grid, shared, stimulus
from ifaged.char.bench import JobError, arc_key
from ifaged.char.job import Job, part_arcs, write_results

AGES = ("fresh", "aged")


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def part_of(refined, age):
    """the tables, middles and runs of one age from a grid refined on both"""
    prefix = f"{age} "

    def own(values):
        return {name.removeprefix(prefix): value for name, value in values.items()
                if name.startswith(prefix)}

    def entries(found):
        return [entry[:-1] + [own(entry[-1])] for entry in found]

    return grid.Refined(refined.index_1, refined.index_2, own(refined.tables),
                        dict(refined.summary), entries(refined.middles),
                        entries(refined.off_grid))


def joined(*evaluators):
    """one evaluation of both ages at a point, fresh first, so that an aged search finds the
    fresh value of its own point"""
    def evaluate(*point):
        values = {}
        for age, evaluate_one in zip(AGES, evaluators):
            values.update({f"{age} {name}": value
                           for name, value in evaluate_one(*point).items()})
        return values
    return evaluate


def union_runs(records):
    """per group, the histories that either age keeps"""
    groups = [set(record) for record in records]
    if any(group != groups[0] for group in groups):
        raise JobError("the fresh and aged runs hold differing groups of plans")
    return {group: sorted(set().union(*(record[group]["runs"] for record in records)))
            for group in groups[0]}


def delta_rounds(key, index, evaluate, results_of, progress=None, where=""):
    """both ages refined on one grid, split again where the interpolated aged-minus-fresh
    delay or transition misses at a middle; the results of both ages, the rounds, the middles
    split, the middles left past 0.8 of the bound at the limits, and those of them past the
    bound itself"""
    splits = 0
    for number in range(1, shared.ROUNDS + 1):
        refined = grid.refine(index[0], index[1], evaluate, progress=progress)
        results = results_of(refined)
        misses = shared.delta_misses(*results)
        if not misses:
            return results, number, splits, [], []
        count = sum(len(found) for found in misses.values())
        try:
            if number == shared.ROUNDS:
                raise shared.PointLimit(f"{key}: {count} middles still miss after "
                                        f"{shared.ROUNDS} rounds")
            index = shared.split({key: (refined.index_1, refined.index_2)}, misses,
                                 results)[key]
        except shared.PointLimit as limit:
            # past its limits the split stops; a middle past the bound itself keeps the arc
            # out of the aged library
            past = shared.past_the_bound(misses)
            print(f"{where}: {limit}; {len(past)} middles miss the bound itself"
                  + (f", first {past[0]}" if past else ""), file=sys.stderr, flush=True)
            within = [line for line in shared.described(misses) if line not in past]
            return results, number, splits, within, past
        splits += count
        print(f"{where}: round {number}, the interpolated delta misses at {count} middles, "
              f"split", file=sys.stderr, flush=True)
    raise JobError(f"{key}: no rounds")


class Pair:
    """the fresh and aged tables of a mission corner as one job on the aged netlist: every
    point runs with its gate offsets at zero and at their shifts on one loaded session"""

    def __init__(self, cell, fresh, aged, netlist, run_dir, cache_dir, reltol, trtol, chgtol):
        self.jobs = {"aged": Job(cell, aged, netlist, run_dir, cache_dir, reltol=reltol,
                                 trtol=trtol, chgtol=chgtol),
                     "fresh": Job(cell, fresh, netlist, run_dir, cache_dir, reltol=reltol,
                                  trtol=trtol, chgtol=chgtol)}
        if not self.jobs["aged"].offsets:
            raise JobError(f"{netlist}: no gate offsets; a mission pair runs on the aged "
                           f"netlist")
        for name in ("process", "voltage", "temperature", "kit_lib"):
            if fresh[name] != aged[name]:
                raise JobError(f"{fresh['name']} and {aged['name']} differ in {name}")
        self.jobs["fresh"].aged = False
        self.seconds = {age: 0.0 for age in AGES}

    def timed(self, age, evaluate):
        def run(*point):
            before = core_seconds()
            try:
                return evaluate(*point)
            finally:
                self.seconds[age] += core_seconds() - before
        return run

    def open(self):
        aged, fresh = self.jobs["aged"], self.jobs["fresh"]
        aged.open()
        # the fresh job takes the aged deck whole, its title line included
        fresh.deck_text = lambda: aged.deck
        fresh.open(shared=aged)

    def run(self, part=None):
        """the fresh and aged results of one part"""
        description = self.jobs["aged"].description
        numbers, pins = part_arcs(description, part)
        self.open()
        arcs = {age: [] for age in AGES}
        for number in numbers:
            arc = description["arc"][number]
            found = self.constraint_tables(arc) if arc["timing_type"] in constraints.KINDS \
                else self.delay_tables(arc)
            for age in AGES:
                arcs[age].append(found[age])
        capacitances = {}
        for age in AGES:
            job = self.jobs[age]
            capacitances[age] = {pin: self.timed(age, job.capacitance)(pin)
                                 for pin in job.inputs} if pins else {}
        # both halves ran on the session that the aged bench loaded
        self.jobs["fresh"].counts["sessions"] = self.jobs["aged"].counts["sessions"]
        return [self.jobs[age].result(arcs[age], capacitances[age], self.seconds[age])
                for age in AGES]

    # delay and transition tables
    def delay_tables(self, arc):
        key = arc_key(arc)
        fresh, aged = self.jobs["fresh"], self.jobs["aged"]
        plans = stimulus.plans_for(fresh.description, arc)
        for age in AGES:
            job = self.jobs[age]
            self.timed(age, job.prune)(arc, plans, job.hints.setdefault(key, {}))
        runs = union_runs([self.jobs[age].history_record[key] for age in AGES])
        for age in AGES:
            for group, names in runs.items():
                self.jobs[age].history_record[key][group]["runs"] = names
        chosen = {plan.label() for plan in plans if plan.history in runs[plan.group()]}
        evaluate = joined(*(self.timed(age, self.jobs[age].evaluator(arc, chosen=chosen))
                            for age in AGES))
        index = fresh.kit_index(arc)
        label = f"{arc['related_pin']} to {arc['pin']} ({arc['timing_type']})"

        def results_of(refined):
            entries = {age: self.jobs[age].arc_entry(arc, part_of(refined, age)) for age in AGES}
            return [{"corner": self.jobs[age].corner["name"], "arcs": [entries[age]],
                     "points": self.jobs[age].result([], {}, 0.0)["points"]} for age in AGES]

        results, rounds, splits, residual, past = delta_rounds(
            key, index, evaluate, results_of,
            progress=lambda done, total: aged.progress(label, done, total),
            where=f"{aged.corner['name']} {aged.cell} {label}")
        entries = {age: result["arcs"][0] for age, result in zip(AGES, results)}
        for age in AGES:
            entries[age]["refinement"].update(delta_rounds=rounds, delta_splits=splits,
                                              within_bound=residual, past_bound=past)
        return entries

    # constraint tables
    def constraint_tables(self, arc):
        key = arc_key(arc)
        prepared = {}
        before = dict(self.seconds)
        for age in AGES:
            # the aged searches start from the fresh value of the same point
            seeds = prepared["fresh"][3].solved if age == "aged" else None
            prepared[age] = constraints.prepare(self.jobs[age], arc, seeds)
        names, index_1, index_2 = prepared["fresh"][:3]
        records, chosen = {}, {}
        for age in AGES:
            _, _, _, searcher, searches = prepared[age]
            start = core_seconds()
            chosen[age], records[age] = constraints.choose_histories(
                self.jobs[age], searcher, searches, index_1, index_2, key)
            self.seconds[age] += core_seconds() - start
        runs = union_runs([records[age] for age in AGES])
        for age in AGES:
            searches = prepared[age][4]
            for group, kept in runs.items():
                records[age][group]["runs"] = kept
            chosen[age] = {name: [search for search in found
                                  if search.history in runs[search.group()]]
                           for name, found in searches.items()}
        evaluate = joined(*(self.timed(age, constraints.evaluator(prepared[age][3], names,
                                                                    chosen[age]))
                            for age in AGES))
        refined = constraints.refine(self.jobs["aged"], arc, index_1, index_2, evaluate)
        found = {}
        for age in AGES:
            searcher = prepared[age][3]
            found[age] = constraints.entry(arc, part_of(refined, age), index_2, searcher, names,
                                           chosen[age], records[age])
            found[age]["search"]["core_seconds"] = round(self.seconds[age] - before[age], 2)
        return found


def main_worker(cell, corner, aged, netlist, run_dir, cache_dir, out_path, reltol, trtol, chgtol,
                part=None, kind="delays"):
    pair = Pair(cell, corner, aged, netlist, run_dir, cache_dir, reltol, trtol, chgtol)
    return write_results(pair.run(part), out_path)
