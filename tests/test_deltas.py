import csv
import json
import multiprocessing
import shutil
from pathlib import Path

import pytest

from conftest import extracted_netlist, require, write_case_table
from ifaged import corners
from ifaged import netlist as netlists
from ifaged.char.job import Job as REAL_JOB
from ifaged.verify import deltas

CASES = Path(__file__).parent / "cases" / "deltas"
CELL = "sky130_fd_sc_hd__dfrtp_1"
ARC = "CLK to Q (rising_edge)"


def bilinear(xs, ys, values, x, y):
    # by hand: the interval holding each coordinate, then the four corners' weights
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


XS, YS = [0.1, 0.5, 1.0], [0.01, 0.05, 0.1]
FRESH = [[1.0, 1.4, 2.0], [1.5, 2.1, 2.7], [2.2, 3.0, 3.9]]
AGED = [[1.01, 1.42, 2.03], [1.52, 2.13, 2.74], [2.25, 3.06, 3.98]]
# transition tables of tests/cases/deltas/*_transitions.lib: rise deltas of 8 to 18 ps, fall
# deltas of -1 to -3 ps
TRANSITIONS = {
    "rise_transition": ([[0.05, 0.30, 0.55], [0.09, 0.34, 0.60], [0.16, 0.41, 0.68]],
                        [[0.058, 0.310, 0.562], [0.100, 0.352, 0.614], [0.172, 0.424, 0.698]]),
    "fall_transition": ([[0.04, 0.22, 0.41], [0.07, 0.25, 0.45], [0.13, 0.31, 0.52]],
                        [[0.039, 0.2185, 0.408], [0.0685, 0.248, 0.4475],
                         [0.128, 0.3075, 0.517]]),
}
FRESH_T, AGED_T = CASES / "fresh_transitions.lib", CASES / "aged_transitions.lib"


def row(x, y, delta, sense="rise", fresh=1.0, table=None):
    table = table or f"cell_{sense}"
    return {"arc": ARC, "sense": deltas.SENSES[table], "table": table, "slew_ns": x,
            "load_pf": y, "fresh_ns": fresh, "aged_ns": fresh + delta, "delta_ns": delta}


# bound
@pytest.mark.parametrize("sign", [1, -1])
def test_delta_just_past_twenty_percent_misses(sign):
    wanted = 0.050
    assert not deltas.miss(wanted * (1 + sign * 0.199), wanted)
    assert deltas.miss(wanted * (1 + sign * 0.201), wanted)


@pytest.mark.parametrize("sign", [1, -1])
def test_delta_just_past_one_picosecond_misses(sign):
    wanted = 0.002
    assert not deltas.miss(wanted + sign * 0.000999, wanted)
    assert deltas.miss(wanted + sign * 0.001001, wanted)


@pytest.mark.parametrize("order", [(0.002, 0.010), (0.010, 0.002)])
def test_percent_and_picosecond_bounds_disagree_in_both_orders(order):
    # a 1.5 ps error misses at 2 ps (the 1 ps bound) and passes at 10 ps (the 20% one, 2 ps)
    assert [deltas.miss(wanted + 0.0015, wanted) for wanted in order] == \
        [wanted == 0.002 for wanted in order]


def test_delta_that_is_no_number_fails():
    with pytest.raises(deltas.DeltaError, match="not a number"):
        deltas.miss(float("nan"), 0.01)


# points
def test_points_fall_between_the_grid_and_in_the_last_interval():
    index = [0.0, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    found = deltas.points(index, index)
    assert (deltas.place(index, -1, 0.45)) == pytest.approx(16.0 + 0.45 * 16.0)
    assert any(x > 16.0 for x, _ in found) and any(y > 16.0 for _, y in found)
    for x, y in found:
        assert deltas.off_grid(x, index) and deltas.off_grid(y, index)


def test_point_on_a_refined_grid_fails():
    runs = [row(0.5, 0.0777, 0.01)]
    with pytest.raises(deltas.DeltaError, match="lies on the grid"):
        deltas.against_libraries(runs, CASES / "fresh.lib", CASES / "aged.lib", CELL)


def test_reference_point_on_the_grid_reads_the_table_entry():
    hand = AGED[1][2] - FRESH[1][2]
    lines, misses = deltas.against_libraries(
        [row(0.5, 0.1, hand)], CASES / "fresh.lib", CASES / "aged.lib", CELL,
        on_grid=[(ARC, 0.5, 0.1)])
    assert misses == [] and f"libraries {1000 * hand:.3f} ps" in lines[0]
    # another point on the grid is still refused
    with pytest.raises(deltas.DeltaError, match="lies on the grid"):
        deltas.against_libraries([row(0.5, 0.05, hand)], CASES / "fresh.lib",
                                 CASES / "aged.lib", CELL, on_grid=[(ARC, 0.5, 0.1)])


# accuracy points of a build's own index (review P5)
@pytest.mark.parametrize("index_1, index_2", [
    ([0.0, 1.0, 2.0, 4.0, 8.0], [0.0, 0.1, 0.3]),
    ([0.0, 0.1, 0.3], [0.0, 1.0, 2.0, 4.0, 8.0]),
    ([0.01, 0.02], [0.001, 0.01]),
])
def test_accuracy_points_fall_in_every_interval_of_each_axis(index_1, index_2):
    found = deltas.accuracy_points(index_1, index_2)
    assert len(found) == max(len(index_1), len(index_2)) - 1
    for index, axis in ((index_1, 0), (index_2, 1)):
        hit = {max(k for k in range(len(index) - 1) if index[k] < point[axis])
               for point in found}
        assert hit == set(range(len(index) - 1))
        for point in found:
            assert deltas.off_grid(point[axis], index)
    # first point at 0.3 of the first slew interval and 0.6 of the first load interval
    assert found[0] == pytest.approx((index_1[0] + 0.3 * (index_1[1] - index_1[0]),
                                      index_2[0] + 0.6 * (index_2[1] - index_2[0])))


def test_accuracy_points_of_a_split_index_reach_both_halves():
    # a split at the middle of the last interval: both halves get a point
    found = deltas.accuracy_points([0.0, 1.0, 1.5, 2.0], [0.0, 0.1])
    assert any(1.0 < x < 1.5 for x, _ in found) and any(1.5 < x < 2.0 for x, _ in found)


def test_accuracy_points_of_a_single_point_axis_fail():
    with pytest.raises(deltas.DeltaError, match="fewer than two points"):
        deltas.accuracy_points([0.1], [0.0, 1.0])


def test_library_points_follow_the_shared_index():
    where = deltas.library_points(CASES / "fresh.lib", CASES / "aged.lib", CELL)
    assert where == {ARC: deltas.accuracy_points(XS, YS)}


SETUP = """
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("c") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1, 0.2, 0.3", "0.15, 0.25, 0.35", "0.2, 0.3, 0.45");
                }
            }
        }
    }
}
"""


def with_setup(name, tmp_path, delays=True):
    """a case library with a setup arc of D; without delays, the clock arc keeps its
    transition tables alone"""
    text = (CASES / name).read_text()
    text = text[:text.rindex("}", 0, text.rindex("}"))].rstrip() + "\n" + SETUP
    if not delays:
        text = text.replace("cell_rise", "rise_transition").replace("cell_fall", "fall_transition")
    path = tmp_path / name
    path.write_text(text)
    return path


def test_library_points_pass_over_constraint_arcs(tmp_path):
    # review M3: constraint groups come back with no delay table
    fresh, aged = with_setup("fresh.lib", tmp_path), with_setup("aged.lib", tmp_path)
    where = deltas.library_points(fresh, aged, CELL)
    assert where == {ARC: deltas.accuracy_points(XS, YS)}


def test_delay_tables_in_one_library_only_fail(tmp_path):
    fresh = with_setup("fresh.lib", tmp_path)
    (tmp_path / "other").mkdir()
    aged = with_setup("aged.lib", tmp_path / "other", delays=False)
    with pytest.raises(deltas.DeltaError, match="in one of the two libraries only"):
        deltas.library_points(fresh, aged, CELL)


def test_library_points_of_indices_that_differ_fail(tmp_path):
    text = (CASES / "aged.lib").read_text().replace('"0.1, 0.5, 1.0"', '"0.1, 0.6, 1.0"', 1)
    (tmp_path / "aged.lib").write_text(text)
    with pytest.raises(deltas.DeltaError, match="do not share one index"):
        deltas.library_points(CASES / "fresh.lib", tmp_path / "aged.lib", CELL)


def test_fixed_reference_points_reach_the_small_slews_and_the_largest_load():
    where = deltas.check_points(CELL, corners.find_corner("ss_150C_1v60"))
    review = list(csv.DictReader((CASES / "review_points.csv").open()))
    for entry in review:
        # the review gives grid points to five or six digits
        point = (float(entry["slew_ns"]), float(entry["load_pf"]))
        assert any(place == pytest.approx(point, rel=2e-5) for place in where[entry["arc"]])
    # the kit's slews run 0.01, 0.0281727 ... 1.77477, 5 ns and its loads up to 0.124514,
    # 0.375376 pF: every arc has a point in the first and last slew and the last load interval
    for arc, places in where.items():
        assert min(x for x, _ in places) <= 0.0281727 and max(x for x, _ in places) > 1.77477
        assert max(y for _, y in places) > 0.124514


# libraries
@pytest.mark.parametrize("x, y", [(0.3, 0.037), (0.83, 0.082), (0.97, 0.021), (0.2, 0.061)])
def test_library_delta_is_the_hand_difference_off_the_grid(x, y):
    # off the grid on both axes: first intervals, the last of both, of index_1 only, of
    # index_2 only
    hand = bilinear(XS, YS, AGED, x, y) - bilinear(XS, YS, FRESH, x, y)
    lines, misses = deltas.against_libraries([row(x, y, hand)], CASES / "fresh.lib",
                                             CASES / "aged.lib", CELL)
    assert misses == []
    assert f"libraries {1000 * hand:.3f} ps" in lines[0]
    # a swapped pair of libraries gives the negative, which misses
    _, misses = deltas.against_libraries([row(x, y, hand)], CASES / "aged.lib",
                                         CASES / "fresh.lib", CELL)
    assert len(misses) == 1


def test_library_delta_just_past_its_bound_misses():
    x, y = 0.83, 0.082
    hand = bilinear(XS, YS, AGED, x, y) - bilinear(XS, YS, FRESH, x, y)
    # the direct delta of a row is what the libraries are held to: the bound is taken on it
    assert deltas.against_libraries([row(x, y, hand * 1.2)], CASES / "fresh.lib",
                                    CASES / "aged.lib", CELL)[1] == []
    assert deltas.against_libraries([row(x, y, hand * 1.3)], CASES / "fresh.lib",
                                    CASES / "aged.lib", CELL)[1] != []


def transition_delta(table, x, y):
    fresh, aged = TRANSITIONS[table]
    return bilinear(XS, YS, aged, x, y) - bilinear(XS, YS, fresh, x, y)


def hand_deltas(x, y):
    # the aged cell_fall of the case libraries is the fresh one
    return {"cell_rise": bilinear(XS, YS, AGED, x, y) - bilinear(XS, YS, FRESH, x, y),
            "cell_fall": 0.0, **{table: transition_delta(table, x, y) for table in TRANSITIONS}}


def checked(runs):
    return deltas.against_libraries(runs, FRESH_T, AGED_T, CELL)


@pytest.mark.parametrize("x, y", [(0.3, 0.037), (0.83, 0.082)])
def test_each_transition_table_is_read_for_its_own_rows(x, y):
    hands = hand_deltas(x, y)
    lines, misses = checked([row(x, y, hand, table=table) for table, hand in hands.items()])
    assert misses == [] and len(lines) == 4
    for table, hand in hands.items():
        assert any(f", {table}, " in text and f"libraries {1000 * hand:.3f} ps" in text
                   for text in lines)


@pytest.mark.parametrize("table, other", [("rise_transition", "fall_transition"),
                                          ("fall_transition", "rise_transition"),
                                          ("rise_transition", "cell_rise"),
                                          ("fall_transition", "cell_fall")])
def test_transition_held_to_another_table_misses(table, other):
    # the delta of the other table at the same point: rise and fall transitions differ in
    # sign, and each differs from its delay by more than the bound
    hands = hand_deltas(0.3, 0.037)
    assert checked([row(0.3, 0.037, hands[table], table=table)])[1] == []
    _, misses = checked([row(0.3, 0.037, hands[other], table=table)])
    assert len(misses) == 1 and f"transition {deltas.SENSES[table]}" in misses[0]


# direct deltas just inside and just past the bound, the library below and above them: the
# rise transition is in the 20% regime, the fall transition in the 1 ps one
@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("share, missed", [(0.99, False), (1.01, True)])
def test_transition_delta_just_past_its_bound_misses(table, side, share, missed):
    x, y = 0.83, 0.082
    library = transition_delta(table, x, y)
    if table == "rise_transition":
        direct = library / (1 - side * 0.2 * share)
        assert deltas.delta_bound(direct) > 0.001
    else:
        direct = library + side * 0.001 * share
        assert 0.2 * abs(direct) < 0.001
    _, misses = checked([row(x, y, direct, table=table)])
    assert misses == ([deltas.label(CELL, row(x, y, direct, table=table))] if missed else [])


def test_library_without_the_transition_fails():
    with pytest.raises(deltas.DeltaError, match="has no CLK to Q .* fall_transition"):
        deltas.against_libraries([row(0.3, 0.037, 0.0, table="fall_transition")],
                                 CASES / "fresh.lib", CASES / "aged.lib", CELL)


def test_row_whose_table_is_not_of_its_sense_fails():
    wrong = dict(row(0.3, 0.037, 0.0, table="fall_transition"), sense="rise")
    with pytest.raises(deltas.DeltaError, match="not a rise table"):
        checked([wrong])


def test_transition_index_that_differs_fails(tmp_path):
    text = AGED_T.read_text()
    at = text.index("fall_transition")
    text = text[:at] + text[at:].replace('"0.1, 0.5, 1.0"', '"0.1, 0.6, 1.0"', 1)
    (tmp_path / "aged.lib").write_text(text)
    assert deltas.library_points(FRESH_T, AGED_T, CELL) == {ARC: deltas.accuracy_points(XS, YS)}
    with pytest.raises(deltas.DeltaError, match="do not share one index"):
        deltas.library_points(FRESH_T, tmp_path / "aged.lib", CELL)


def test_missing_library_fails_naming_it():
    with pytest.raises(deltas.reader.ReaderError, match="nolib.lib: no such library"):
        deltas.against_libraries([row(0.3, 0.037, 0.0)], CASES / "nolib.lib",
                                 CASES / "aged.lib", CELL)


def test_garbled_library_value_fails_naming_the_table(tmp_path):
    text = (CASES / "aged.lib").read_text().replace('"1.52, 2.13, 2.74"', '"1.52, 2.13, 2.7x4"')
    (tmp_path / "aged.lib").write_text(text)
    with pytest.raises(deltas.reader.ReaderError, match="CLK to Q .* cell_rise values"):
        deltas.against_libraries([row(0.3, 0.037, 0.0)], CASES / "fresh.lib",
                                 tmp_path / "aged.lib", CELL)


def test_library_without_the_sense_fails(tmp_path):
    runs = [row(0.3, 0.037, 0.0)]
    runs[0]["arc"] = "RESET_B to Q (clear)"
    with pytest.raises(deltas.DeltaError, match="has no RESET_B to Q"):
        deltas.against_libraries(runs, CASES / "fresh.lib", CASES / "aged.lib", CELL)


# reference
def write_csv(path, runs, run="test"):
    deltas.write_reference(runs, path, run)
    return path


def test_reference_round_trip_and_just_past_its_bound(tmp_path):
    runs = [row(0.3, 0.037, 0.010), row(0.83, 0.082, 0.002, sense="fall")]
    path = write_csv(tmp_path / "ref.csv", runs)
    reference = deltas.read_reference(path)
    assert deltas.against_reference(runs, reference, CELL, path)[1] == []
    moved = [row(0.3, 0.037, 0.010 * 1.21), row(0.83, 0.082, 0.002 + 0.00101, sense="fall")]
    _, misses = deltas.against_reference(moved, reference, CELL, path)
    assert len(misses) == 2 and "CLK to Q (rising_edge) rise" in misses[0]


def test_reference_of_transitions_round_trip_and_just_past_its_bound(tmp_path):
    runs = [row(0.3, 0.037, 0.010), row(0.3, 0.037, 0.008, table="rise_transition"),
            row(0.3, 0.037, -0.002, table="fall_transition")]
    path = write_csv(tmp_path / "ref.csv", runs)
    reference = deltas.read_reference(path)
    assert [(r["table"], r["sense"]) for r in reference] == \
        [("cell_rise", "rise"), ("rise_transition", "rise"), ("fall_transition", "fall")]
    assert deltas.against_reference(runs, reference, CELL, path)[1] == []
    moved = [row(0.3, 0.037, 0.010), row(0.3, 0.037, 0.008 * 1.19, table="rise_transition"),
             row(0.3, 0.037, -0.002 - 0.00101, table="fall_transition")]
    _, misses = deltas.against_reference(moved, reference, CELL, path)
    assert misses == [f"{CELL} {ARC} transition fall at 0.3 ns, 0.037 pF"]
    moved[1] = row(0.3, 0.037, 0.008 * 1.21, table="rise_transition")
    _, misses = deltas.against_reference(moved, reference, CELL, path)
    assert len(misses) == 2 and misses[0] == f"{CELL} {ARC} transition rise at 0.3 ns, 0.037 pF"


def test_reference_without_the_transition_rows_fails(tmp_path):
    runs = [row(0.3, 0.037, 0.010), row(0.3, 0.037, 0.008, table="rise_transition")]
    path = write_csv(tmp_path / "ref.csv", runs[:1])
    with pytest.raises(deltas.DeltaError, match="0 rows for .* transition rise at"):
        deltas.against_reference(runs, deltas.read_reference(path), CELL, path)
    # a transition row does not stand in for the delay of its sense
    path = write_csv(tmp_path / "ref.csv", runs[1:])
    with pytest.raises(deltas.DeltaError, match="0 rows for .* rise at"):
        deltas.against_reference(runs, deltas.read_reference(path), CELL, path)


def fault_words():
    import tomllib
    config = Path(__file__).resolve().parent.parent / "signoff" / "ifaged.toml"
    words = {entry["says"] for entry in tomllib.loads(config.read_text())["fault"]}
    assert words == {f"{CELL} {ARC} rise"}
    return words.pop()


def test_only_a_miss_prints_what_the_fault_entries_look_for(tmp_path):
    says = fault_words()
    runs = [row(0.3, 0.037, 0.010), row(0.83, 0.082, 0.002, sense="fall")]
    path = write_csv(tmp_path / "ref.csv", runs)
    reference = deltas.read_reference(path)
    lines, misses = deltas.against_reference(runs, reference, CELL, path)
    assert misses == [] and not any(says in text for text in lines)
    lines, misses = deltas.against_libraries([row(0.3, 0.037, 0.0)], CASES / "fresh.lib",
                                             CASES / "fresh.lib", CELL)
    assert misses == [] and not any(says in text for text in lines)

    # a miss on the fall sense alone does not name the rise
    moved = [row(0.3, 0.037, 0.010), row(0.83, 0.082, 0.004, sense="fall")]
    _, misses = deltas.against_reference(moved, reference, CELL, path)
    assert len(misses) == 1 and says not in misses[0]
    moved = [row(0.3, 0.037, 0.013), row(0.83, 0.082, 0.002, sense="fall")]
    _, misses = deltas.against_reference(moved, reference, CELL, path)
    assert len(misses) == 1 and misses[0].startswith(says)

    # a miss on the rise transition alone, against the reference or the libraries, does not
    # name the rise delay
    runs = [row(0.3, 0.037, 0.010), row(0.3, 0.037, 0.008, table="rise_transition")]
    path = write_csv(tmp_path / "ref.csv", runs)
    reference = deltas.read_reference(path)
    lines, misses = deltas.against_reference(runs, reference, CELL, path)
    assert misses == [] and not any(says in text for text in lines)
    moved = [row(0.3, 0.037, 0.010), row(0.3, 0.037, 0.012, table="rise_transition")]
    lines, misses = deltas.against_reference(moved, reference, CELL, path)
    assert len(misses) == 1 and not any(says in text for text in lines + misses)
    lines, misses = checked([row(0.3, 0.037, 0.1, table="rise_transition")])
    assert len(misses) == 1 and not any(says in text for text in lines + misses)


def test_written_reference_reads_back_for_any_values(tmp_path):
    import random
    draw = random.Random(7)
    runs = []
    for number in range(400):
        fresh = draw.uniform(0.2, 3.0)
        runs.append(row(0.3 + number * 1e-3, 0.037, draw.uniform(-0.02, 0.08), fresh=fresh))
    path = write_csv(tmp_path / "ref.csv", runs)
    reference = deltas.read_reference(path)
    assert len(reference) == 400
    for written, wanted in zip(reference, runs):
        assert written["delta_ns"] == pytest.approx(wanted["delta_ns"], abs=1.5e-6)


def test_reference_row_missing_or_extra_fails(tmp_path):
    runs = [row(0.3, 0.037, 0.010), row(0.83, 0.082, 0.002)]
    path = write_csv(tmp_path / "ref.csv", runs[:1])
    with pytest.raises(deltas.DeltaError, match="0 rows for"):
        deltas.against_reference(runs, deltas.read_reference(path), CELL, path)
    path = write_csv(tmp_path / "ref.csv", runs)
    with pytest.raises(deltas.DeltaError, match="match no check point"):
        deltas.against_reference(runs[:1], deltas.read_reference(path), CELL, path)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:1], "no rows"),
    (lambda lines: ["arc,sense"] + lines[1:], "header"),
    (lambda lines: lines + ["x,rise,1,2,3"], "5 fields"),
    (lambda lines: [lines[0], lines[1].replace(",rise,", ",up,")], "sense 'up'"),
    (lambda lines: [lines[0], lines[1].replace(",cell_rise,", ",cell_rize,")],
     "table 'cell_rize' is not one of"),
    (lambda lines: [lines[0], lines[1].replace(",cell_rise,", ",rise,")], "table 'rise'"),
    (lambda lines: [lines[0], lines[1].replace(",cell_rise,", ",,")], "table '' is not"),
    (lambda lines: [lines[0], lines[1].replace(",cell_rise,", ",fall_transition,")],
     "fall_transition is not of sense rise"),
    (lambda lines: [lines[0], lines[1].replace(",cell_rise,", ",")], "8 fields"),
    (lambda lines: [lines[0], lines[1].replace("0.3,", "zero,")], "slew_ns is not a number"),
    (lambda lines: [lines[0], lines[1].replace("1.010000", "1.020000")], "not aged minus fresh"),
])
def test_garbled_reference_fails(tmp_path, edit, words):
    path = write_csv(tmp_path / "ref.csv", [row(0.3, 0.037, 0.010)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(deltas.DeltaError, match=words):
        deltas.read_reference(path)


def reference_row(tmp_path, fresh, aged, delta):
    path = tmp_path / "ref.csv"
    path.write_text(",".join(deltas.COLUMNS) + "\n"
                    + f"{ARC},rise,cell_rise,0.3,0.037,{fresh},{aged},{delta},test\n")
    return path


# each field rounded apart to six places (ns): the tolerance on aged minus fresh is 1e-6 ns,
# one unit of the last place, and its relative part is 1e-10 ns near zero
@pytest.mark.parametrize("fresh, aged, delta", [
    ("0.634718", "0.634718", "0.000001"),   # 0.6347176, 0.6347184, 0.0000008
    ("0.634718", "0.634718", "-0.000001"),  # 0.6347184, 0.6347176, -0.0000008
    ("0.002004", "0.002005", "0.000000"),   # 0.0020044, 0.0020046, 0.0000002
])
def test_reference_row_rounded_apart_near_zero_reads(tmp_path, fresh, aged, delta):
    reference = deltas.read_reference(reference_row(tmp_path, fresh, aged, delta))
    assert reference[0]["delta_ns"] == float(delta)


@pytest.mark.xfail(strict=True, reason="listed miss: aged minus fresh of unequal six-place "
                   "values carries float noise, so a row rounded apart by exactly one unit can "
                   "land 3e-17 ns past the 1e-6 ns tolerance")
def test_reference_row_rounded_apart_with_unequal_delays_reads(tmp_path):
    # 0.5690164, 0.5690166, 0.0000002
    deltas.read_reference(reference_row(tmp_path, "0.569016", "0.569017", "0.000000"))


@pytest.mark.parametrize("delta", ["0.0000011", "-0.0000011", "0.000002"])
def test_reference_row_just_past_the_absolute_tolerance_fails(tmp_path, delta):
    with pytest.raises(deltas.DeltaError, match="line 2 delta is not aged minus fresh"):
        deltas.read_reference(reference_row(tmp_path, "0.634718", "0.634718", delta))


def test_reference_of_delays_alone_fails_asking_for_a_new_one(tmp_path):
    # the header and a row as written before transitions were checked
    path = tmp_path / "ref.csv"
    path.write_text("arc,sense,slew_ns,load_pf,fresh_ns,aged_ns,delta_ns,run\n"
                    f"{ARC},rise,0.3,0.037,1.000000,1.010000,0.010000,test\n")
    with pytest.raises(deltas.DeltaError, match="delays alone, without the table column; write "
                       "it again with make reports/aged_deltas.csv"):
        deltas.read_reference(path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(deltas.DeltaError, match="reference missing"):
        deltas.read_reference(tmp_path / "none.csv")


def test_committed_reference_reads():
    reference = deltas.read_reference(Path(__file__).parent.parent / "reports" / "aged_deltas.csv")
    assert {r["arc"] for r in reference} == {ARC, "RESET_B to Q (clear)"}


# direct runs against a hand difference
def hand_values(payload):
    from ifaged.char.job import DELTA_CHGTOL, DELTA_RELTOL, DELTA_TRTOL, Job
    job = Job(CELL, payload["corner"], payload["netlist"], payload["run_dir"],
              payload["cache_dir"], reltol=DELTA_RELTOL, trtol=DELTA_TRTOL,
              chgtol=DELTA_CHGTOL)
    job.open()
    arc = next(a for a in job.description["arc"]
               if a["related_pin"] == payload.get("related_pin", "CLK"))
    return job.evaluator(arc, every_history=True)(*payload["point"])


def test_direct_delta_is_the_hand_difference_of_two_runs(tmp_path):
    require("libngspice")
    require("signoff")
    source = extracted_netlist(CELL)
    fresh = corners.find_corner("ss_150C_1v60")
    aged = corners.find_corner("ss_150C_1v60__auto15y")
    build = tmp_path / "build"
    (build / "netlists" / fresh["name"]).mkdir(parents=True)
    (build / "netlists" / aged["name"]).mkdir(parents=True)
    (build / "netlists" / fresh["name"] / f"{CELL}.sp").write_text(source.read_text())
    table = write_case_table(source, tmp_path / "shift.csv")
    from ifaged.nbti import shift
    shifts = {k: r["dvth"] for k, r in shift.read_devices(table).items()}
    (build / "netlists" / aged["name"] / f"{CELL}.sp").write_text(
        netlists.age(netlists.read(source, CELL), shifts))
    point = (0.3, 0.02)
    where = {ARC: [point], "RESET_B to Q (clear)": [point]}
    runs = deltas.direct(CELL, fresh, aged, where, jobs=2, build=build)
    found = {r["table"]: r for r in runs if r["arc"] == ARC}

    # the hand route: each corner run again in its own process, with its own cache
    payloads = [{"corner": corner, "point": point,
                 "netlist": str(build / "netlists" / corner["name"] / f"{CELL}.sp"),
                 "run_dir": str(tmp_path / "hand" / corner["name"]),
                 "cache_dir": str(tmp_path / "hand_cache")} for corner in (fresh, aged)]
    context = multiprocessing.get_context("spawn")
    with context.Pool(2, maxtasksperchild=1) as pool:
        fresh_values, aged_values = pool.map(hand_values, payloads)
    assert aged_values["cell_rise"] > fresh_values["cell_rise"]
    for table in ("cell_rise", "rise_transition"):
        fresh_ns, aged_ns = fresh_values[table], aged_values[table]
        assert found[table]["delta_ns"] == pytest.approx(aged_ns - fresh_ns, abs=2e-5)
        assert found[table]["fresh_ns"] == pytest.approx(fresh_ns, abs=2e-5)


# rows of the direct runs
def runs_at(values, point=(0.3, 0.037)):
    return {ARC: [[*point, values]]}


FOUR = {"cell_rise": 1.0, "rise_transition": 0.5, "cell_fall": 0.9, "fall_transition": 0.4}


def test_rows_give_each_table_with_its_own_delta():
    aged = {"cell_rise": 1.01, "rise_transition": 0.498, "cell_fall": 0.93,
            "fall_transition": 0.4025}
    found = deltas.rows(runs_at(FOUR), runs_at(aged))
    assert [r["table"] for r in found] == list(deltas.TABLES)
    assert [r["sense"] for r in found] == ["rise", "rise", "fall", "fall"]
    for entry in found:
        assert entry["delta_ns"] == pytest.approx(aged[entry["table"]] - FOUR[entry["table"]])
        assert entry["fresh_ns"] == FOUR[entry["table"]]


def test_rows_of_one_sense_alone():
    rise = {"cell_rise": 1.0, "rise_transition": 0.5}
    assert [r["table"] for r in deltas.rows(runs_at(rise), runs_at(rise))] == \
        ["cell_rise", "rise_transition"]


@pytest.mark.parametrize("fresh, aged, words", [
    (FOUR, {k: v for k, v in FOUR.items() if k != "fall_transition"}, "not both run"),
    ({k: v for k, v in FOUR.items() if k != "rise_transition"},
     {k: v for k, v in FOUR.items() if k != "rise_transition"}, "not both run"),
    ({k: v for k, v in FOUR.items() if k != "cell_fall"},
     {k: v for k, v in FOUR.items() if k != "cell_fall"}, "not both run"),
    (dict(FOUR, rise_slew=0.5), dict(FOUR, rise_slew=0.5), "unknown table rise_slew"),
    (FOUR, dict(FOUR, fall_transition=float("nan")), "fall_transition at .* no number"),
])
def test_rows_of_missing_or_garbled_transitions_fail(fresh, aged, words):
    with pytest.raises(deltas.DeltaError, match=words):
        deltas.rows(runs_at(fresh), runs_at(aged))


# the RESET_B to Q point of an outside draw and its direct fresh and aged fall_transition, ns
OUTSIDE_ARC, OUTSIDE_POINT = "RESET_B to Q (clear)", (3.1547, 0.22498)
OUTSIDE_FRESH, OUTSIDE_AGED, OUTSIDE_DELTA = 1.57888, 1.57912, 0.000241
# a tenth of the 1 ps delta bound, the limit that the step study sets on numerical moves of a
# direct delta; a delta twice the outside one lies 0.241 ps off, one of the other sign 0.482 ps
OUTSIDE_TOLERANCE = 0.0001


def outside_build(folder):
    """a build holding copies of the tree's mission netlists"""
    require("libngspice")
    root = Path(__file__).resolve().parent.parent
    build = folder / "build"
    for corner in ("ss_150C_1v60", "ss_150C_1v60__auto15y"):
        netlist = Path("build") / "netlists" / corner / f"{CELL}.sp"
        if not (root / netlist).is_file():
            pytest.fail(f"{netlist} missing (make {netlist})", pytrace=False)
        (build / "netlists" / corner).mkdir(parents=True)
        shutil.copyfile(root / netlist, build / "netlists" / corner / f"{CELL}.sp")
    return build


def outside_row(runs):
    found = [r for r in runs if r["table"] == "fall_transition"
             and (r["slew_ns"], r["load_pf"]) == OUTSIDE_POINT]
    assert len(found) == 1
    return found[0]


@pytest.fixture(scope="module")
def outside_runs(tmp_path_factory):
    """the point alone, in a worker of its own"""
    fresh = corners.find_corner("ss_150C_1v60")
    aged = corners.find_corner("ss_150C_1v60__auto15y")
    build = outside_build(tmp_path_factory.mktemp("outside"))
    runs = deltas.direct(CELL, fresh, aged, {OUTSIDE_ARC: [OUTSIDE_POINT]}, jobs=2, build=build)
    return fresh, aged, build, runs


@pytest.fixture(scope="module")
def reference_batch(tmp_path_factory):
    """the point among the reference points of its arc, as the check runs them"""
    fresh = corners.find_corner("ss_150C_1v60")
    aged = corners.find_corner("ss_150C_1v60__auto15y")
    places = deltas.check_points(CELL, fresh)[OUTSIDE_ARC]
    assert OUTSIDE_POINT in places
    build = outside_build(tmp_path_factory.mktemp("reference"))
    return deltas.direct(CELL, fresh, aged, [{OUTSIDE_ARC: places}], jobs=2, build=build)


def test_outside_point_delta_in_the_reference_batch(reference_batch):
    found = outside_row(reference_batch)
    assert found["delta_ns"] == pytest.approx(OUTSIDE_DELTA, abs=OUTSIDE_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss: the reference batch gives fresh 1.580779 "
                   "and aged 1.581084 ns, 1.90 and 1.96 ps above the outside draw")
def test_outside_point_values_in_the_reference_batch(reference_batch):
    found = outside_row(reference_batch)
    off = {name: found[name] - wanted
           for name, wanted in (("fresh_ns", OUTSIDE_FRESH), ("aged_ns", OUTSIDE_AGED))}
    assert all(abs(value) <= OUTSIDE_TOLERANCE for value in off.values()), off


@pytest.mark.xfail(strict=True, reason="listed miss: the point run alone gives fresh 1.580720 "
                   "and aged 1.581120 ns (+0.400 ps), 1.84, 2.00 and 0.159 ps off the outside "
                   "draw; the set-up hints of earlier points in a worker move the delta by "
                   "0.094 ps")
def test_outside_point_alone_gives_its_direct_fall_transition(outside_runs):
    found = outside_row(outside_runs[3])
    off = {name: found[name] - wanted for name, wanted in
           (("fresh_ns", OUTSIDE_FRESH), ("aged_ns", OUTSIDE_AGED), ("delta_ns", OUTSIDE_DELTA))}
    assert all(abs(value) <= OUTSIDE_TOLERANCE for value in off.values()), off


def test_outside_point_delta_is_the_hand_difference_of_two_runs(outside_runs, tmp_path):
    fresh, aged, build, runs = outside_runs
    payloads = [{"corner": corner, "point": OUTSIDE_POINT, "related_pin": "RESET_B",
                 "netlist": str(build / "netlists" / corner["name"] / f"{CELL}.sp"),
                 "run_dir": str(tmp_path / "hand" / corner["name"]),
                 "cache_dir": str(tmp_path / "hand_cache")} for corner in (fresh, aged)]
    context = multiprocessing.get_context("spawn")
    with context.Pool(2, maxtasksperchild=1) as pool:
        fresh_values, aged_values = pool.map(hand_values, payloads)
    found = {r["table"]: r for r in runs}
    assert sorted(found) == ["cell_fall", "fall_transition"]
    for table, entry in found.items():
        assert entry["fresh_ns"] == pytest.approx(fresh_values[table], abs=2e-5)
        assert entry["aged_ns"] == pytest.approx(aged_values[table], abs=2e-5)
        assert entry["delta_ns"] == pytest.approx(aged_values[table] - fresh_values[table],
                                                  abs=2e-5)


# report of the points and the jobs behind them
def job_record(tmp_path, corner, points, summary=None):
    path = tmp_path / "tables" / corner / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "summary": summary or {"sessions": 1, "transients": 12, "core_seconds": 3.5},
        "shared_index": {"rounds": 2, "delta_splits": 1}, "points": points,
        "arcs": [{"pin": "Q", "related_pin": "CLK",
                  "histories": {"CLK->Q rise [D=1]": {"spread_ps": 0.5, "runs": ["dc", "edge"],
                                                      "slowest": "dc"}}}]}))
    return path


def test_history_factor_is_measured_points_over_points_of_one_history(tmp_path):
    # three plans at one point and one at another: four measured, two of one history
    points = [["CLK->Q rise [D=1] dc", 1e-11, 1e-15, 0, 0, 0],
              ["CLK->Q rise [D=1] edge", 1e-11, 1e-15, 0, 0, 0],
              ["CLK->Q rise [D=1] hold", 1e-11, 1e-15, 0, 0, 0],
              ["CLK->Q rise [D=1] dc", 2e-11, 1e-15, 0, 0, 0]]
    job_record(tmp_path, "fresh", points)
    found = deltas.cost(tmp_path, CELL, ["fresh"])
    assert found[0]["factor"] == pytest.approx(2.0)
    assert (found[0]["measured"], found[0]["single"], found[0]["rounds"]) == (4, 2, 2)
    text = deltas.render_report([dict(row(0.3, 0.037, 0.01), library_ns=0.0125)], [], found,
                                [], CELL, "abc1234")
    assert "| accuracy | 1.000000 | 1.010000 | 10.000 | 12.500 | 2.000 | MISS |" in text
    text = deltas.render_report([dict(row(0.3, 0.037, -0.002, table="fall_transition"),
                                      library_ns=-0.0015)], [], found, [], CELL, "abc1234")
    assert f"| {ARC} | fall_transition | 0.3 | 0.037 | accuracy | 1.000000 | 0.998000 | " \
        f"-2.000 | -1.500 | 1.000 | pass |" in text
    assert "| ifaged_hd__fresh | 4 | 2 | 2.00 | 2 | 1 |" in text
    assert text.startswith("Generated by `make reports/aged_deltas.md`")
    reset = dict(row(0.3, 0.037, 0.01), arc="RESET_B to Q (clear)")
    text = deltas.render_report([dict(row(0.3, 0.037, 0.01), library_ns=0.0101), reset], [],
                                found, [], CELL, "abc1234",
                                {"RESET_B to Q (clear)": ["first miss", "second miss"]})
    assert "Misses: 0 of 1 points judged against the libraries." in text
    assert "RESET_B to Q (clear) is left out of the aged library, as its delta misses the " \
        "bound at 2 middles of the shared grid after the split (first: first miss)" in text


@pytest.mark.parametrize("edit", ["missing", "no points", "no summary"])
def test_a_missing_or_garbled_job_record_fails(tmp_path, edit):
    if edit != "missing":
        path = job_record(tmp_path, "fresh", [])
        data = json.loads(path.read_text())
        data.pop("points" if edit == "no points" else "summary")
        path.write_text(json.dumps(data))
    with pytest.raises(deltas.DeltaError, match="no job record"):
        deltas.cost(tmp_path, CELL, ["fresh"])


# batches of points run apart
class RecordingRun:
    payloads = []

    def __call__(self, tasks, jobs):
        from ifaged.workers import Outcome
        outcomes = []
        for label, _, (payload,) in tasks:
            RecordingRun.payloads.append(payload)
            (arc, places), = payload["where"].items()
            delay = 2.0 if "auto15y" in payload["corner"]["name"] else 1.0
            value = ({arc: [[x, y, {"cell_rise": delay + x, "rise_transition": delay / 2}]
                            for x, y in places]}, len(places))
            outcomes.append(Outcome(label, True, value, ""))
        return outcomes


def test_each_batch_runs_in_workers_of_its_own(tmp_path, monkeypatch):
    fresh = {"name": "ss_150C_1v60"}
    aged = {"name": "ss_150C_1v60__auto15y"}
    for corner in (fresh, aged):
        folder = tmp_path / "netlists" / corner["name"]
        folder.mkdir(parents=True)
        (folder / f"{CELL}.sp").write_text("* netlist\n")

    monkeypatch.setattr(deltas.workers, "run", RecordingRun())
    RecordingRun.payloads = []
    reference = {ARC: [(0.3, 0.02)]}
    accuracy = {ARC: [(0.05, 0.1), (0.6, 0.3)]}
    runs = deltas.direct(CELL, fresh, aged, [reference, accuracy], jobs=2, build=tmp_path)
    batches = [p["where"] for p in RecordingRun.payloads if p["corner"] is fresh]
    assert batches == [reference, accuracy]
    assert len({p["run_dir"] for p in RecordingRun.payloads}) == 4
    delays = [r for r in runs if r["table"] == "cell_rise"]
    assert [(r["slew_ns"], r["load_pf"]) for r in delays] == [(0.3, 0.02), (0.05, 0.1), (0.6, 0.3)]
    assert all(r["delta_ns"] == pytest.approx(1.0) for r in delays)
    transitions = [r for r in runs if r["table"] == "rise_transition"]
    assert len(transitions) == 3 and all(r["delta_ns"] == pytest.approx(0.5) for r in transitions)


# arcs left out of the aged library

NO_TIMING = """library ("deltas_aged") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                cell_fall ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.8, 1.2, 1.7", "1.1, 1.6, 2.3", "1.9, 2.4, 3.1");
                }
            }
        }
    }
}
"""


def aged_record(tmp_path, past):
    path = tmp_path / "aged.json"
    path.write_text(json.dumps({"arcs": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
         "refinement": {"past_bound": past}},
        {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "refinement": {}}]}))
    return path


def test_an_arc_whose_delta_is_past_the_bound_is_read_as_left_out(tmp_path):
    line = "CLK to Q (rising_edge) cell_rise at 0.3 ns, 0.02 pF: 5 ps against 3 ps"
    assert deltas.left_out(aged_record(tmp_path, [line])) == {ARC: [line]}
    assert deltas.left_out(aged_record(tmp_path, [])) == {}


@pytest.mark.parametrize("text", ["", "{", '{"arcs": [{"pin": "Q"}]}', '{"arcs": 3}'])
def test_a_garbled_record_of_the_aged_tables_fails(tmp_path, text):
    path = tmp_path / "aged.json"
    path.write_text(text)
    with pytest.raises(deltas.DeltaError, match="no readable record"):
        deltas.left_out(path)


def test_an_arc_left_out_of_the_aged_library_has_no_points_only_when_recorded(tmp_path):
    aged = tmp_path / "aged.lib"
    aged.write_text(NO_TIMING)
    assert deltas.library_points(CASES / "fresh.lib", aged, CELL, {ARC: ["line"]}) == {}
    with pytest.raises(deltas.DeltaError, match="has no CLK to Q"):
        deltas.library_points(CASES / "fresh.lib", aged, CELL)


def test_an_arc_recorded_as_left_out_but_written_fails():
    with pytest.raises(deltas.DeltaError, match="is in the library, though"):
        deltas.library_points(CASES / "fresh.lib", CASES / "aged.lib", CELL, {ARC: ["line"]})


# a side state pruned at the probe points that wins between them
PRUNED = "RESET_B->Q fall [CLK=1 D=1] hold"
CHECK_POINT = (0.7, 0.05)


class PrunedJob:
    """stands for Job in the direct runs: the plan PRUNED is slowest only at CHECK_POINT, and
    only in the aged cell, by 20 ps"""

    def __init__(self, cell, corner, netlist, run_dir, cache_dir, **tolerances):
        from ifaged import cells
        self.base = object.__new__(REAL_JOB)
        self.base.description = cells.load(cell)
        self.base.kit_index = lambda arc: ([0.01, 0.5, 1.5], [0.001, 0.03, 0.1])
        self.base.cell, self.base.vdd = cell, 1.6
        self.base.measured, self.base.hints, self.base.history_record = {}, {}, {}
        self.base.counts = {"transients": 0}
        aged = "auto15y" in corner["name"]

        def point(plan, slew, load, hints):
            self.base.counts["transients"] += 1
            delay = 1.0e-9 + (1e-11 if aged else 0.0)
            if plan.label() == PRUNED and aged and \
                    (round(slew * 1e9, 9), round(load * 1e12, 9)) == CHECK_POINT:
                delay = 1.03e-9
            elif plan.label() != PRUNED:
                delay += 1e-12
            return {"delay": delay, "transition": 1e-10, "levels": {"a": 0.5}}

        self.base.point = point
        self.counts = self.base.counts
        self.description = self.base.description

    def open(self):
        pass

    def evaluator(self, arc, every_history=False, chosen=None):
        return self.base.evaluator(arc, every_history, chosen)


def test_a_pruned_side_state_that_wins_between_the_probe_points_is_caught(monkeypatch):
    from ifaged.char import job as jobs
    monkeypatch.setattr(jobs, "Job", PrunedJob)
    fresh = {"name": "ss_150C_1v60"}
    aged = {"name": "ss_150C_1v60__auto15y"}
    arc_name = "RESET_B to Q (clear)"
    arc = next(arc for arc in PrunedJob(CELL, fresh, "", "", "").description["arc"]
               if jobs.arc_key(arc) == arc_name)
    library = []
    for corner in (fresh, aged):
        job = PrunedJob(CELL, corner, "", "", "").base
        evaluate = job.evaluator(arc)
        assert PRUNED.rsplit(" ", 1)[1] not in \
            job.history_record[arc_name]["RESET_B->Q fall [CLK=1 D=1]"]["runs"]
        library.append(evaluate(*CHECK_POINT)["cell_fall"])
    where = {arc_name: [CHECK_POINT]}
    runs = deltas.rows(*(deltas.direct_worker(CELL, corner, "", "", "", where)[0]
                         for corner in (fresh, aged)))
    found = next(row for row in runs if row["table"] == "cell_fall")
    # the pruned tables give 10 ps, every side state at the point gives 29 ps
    assert 1000 * (library[1] - library[0]) == pytest.approx(10.0)
    assert 1000 * found["delta_ns"] == pytest.approx(29.0)
    assert deltas.miss(library[1] - library[0], found["delta_ns"])
