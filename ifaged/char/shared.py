from ifaged.char.job import arc_key

# rounds of the fresh and aged jobs on a shared index, by count
ROUNDS = 4


class SharedError(RuntimeError):
    pass


def indices(result):
    return {arc_key(arc): (list(arc["index_1"]), list(arc["index_2"])) for arc in result["arcs"]}


def union(first, second):
    """per arc, the union of both index sets"""
    if set(first) != set(second):
        raise SharedError(f"arcs differ: {sorted(set(first) ^ set(second))}")
    return {key: (sorted(set(first[key][0]) | set(second[key][0])),
                  sorted(set(first[key][1]) | set(second[key][1]))) for key in first}
