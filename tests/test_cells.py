from pathlib import Path

import pytest

from ifaged.cells import (CONSTRAINT_TYPES, CellError, assignments, check, evaluate, load, parse,
                          variables)

CASES = Path(__file__).parent / "cases" / "cells"


def truth(expression, names):
    return [evaluate(expression, values) for values in assignments(names)]


# parser

def test_scan_mux():
    expression = "(D&!SCE) | (SCD&SCE)"
    assert variables(expression) == ["D", "SCE", "SCD"]
    for values in assignments(["D", "SCE", "SCD"]):
        expected = values["SCD"] if values["SCE"] else values["D"]
        assert evaluate(expression, values) == expected


def test_enable_mux_with_state():
    expression = "(D&DE) | (IQ&!DE)"
    assert variables(expression) == ["D", "DE", "IQ"]
    for values in assignments(["D", "DE", "IQ"]):
        expected = values["D"] if values["DE"] else values["IQ"]
        assert evaluate(expression, values) == expected


def test_inverted_reset():
    assert parse("!RESET_B") == ("not", ("var", "RESET_B"))
    assert truth("!RESET_B", ["RESET_B"]) == [1, 0]


def test_juxtaposition_is_and_and_quote_is_not():
    assert parse("A B'") == ("and", ("var", "A"), ("not", ("var", "B")))
    assert truth("A B'", ["A", "B"]) == [0, 0, 1, 0]


def test_exclusive_or():
    assert truth("A^B", ["A", "B"]) == [0, 1, 1, 0]


def test_alternative_operators():
    assert truth("A+B", ["A", "B"]) == truth("A|B", ["A", "B"]) == [0, 1, 1, 1]
    assert truth("A*B", ["A", "B"]) == truth("A&B", ["A", "B"]) == [0, 0, 0, 1]


def test_constants():
    assert evaluate("1", {}) == 1
    assert evaluate("0", {}) == 0
    assert truth("A|1", ["A"]) == [1, 1]
    assert truth("A&0", ["A"]) == [0, 0]
    assert variables("A&1") == ["A"]


def test_double_inversion():
    assert truth("!!A", ["A"]) == [0, 1]
    assert truth("A''", ["A"]) == [0, 1]
    assert truth("!A'", ["A"]) == [0, 1]


def test_variables_are_listed_once_in_order():
    assert variables("B&A | !B") == ["B", "A"]


@pytest.mark.parametrize("expression, tree", [
    ("!A&B", ("and", ("not", ("var", "A")), ("var", "B"))),
    ("A&!B", ("and", ("var", "A"), ("not", ("var", "B")))),
    ("A&B^C", ("xor", ("and", ("var", "A"), ("var", "B")), ("var", "C"))),
    ("A^B&C", ("xor", ("var", "A"), ("and", ("var", "B"), ("var", "C")))),
    ("A^B|C", ("or", ("xor", ("var", "A"), ("var", "B")), ("var", "C"))),
    ("A|B^C", ("or", ("var", "A"), ("xor", ("var", "B"), ("var", "C")))),
    ("A|B&C", ("or", ("var", "A"), ("and", ("var", "B"), ("var", "C")))),
    ("A&B|C", ("or", ("and", ("var", "A"), ("var", "B")), ("var", "C"))),
    ("!(A|B)", ("not", ("or", ("var", "A"), ("var", "B")))),
    ("(A|B)'", ("not", ("or", ("var", "A"), ("var", "B")))),
    ("A'B", ("and", ("not", ("var", "A")), ("var", "B"))),
    ("(A|B)(C|D)", ("and", ("or", ("var", "A"), ("var", "B")), ("or", ("var", "C"), ("var", "D")))),
])
def test_precedence(expression, tree):
    assert parse(expression) == tree


@pytest.mark.parametrize("expression, values, expected", [
    # A=1 tells A|(B&C) from (A|B)&C
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("B&C|A", {"A": 1, "B": 0, "C": 0}, 1),
    # A=B=1, C=0 tells A^(B&C) from (A^B)&C
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("B&C^A", {"A": 1, "B": 1, "C": 0}, 1),
    # A=B=C=1 tells (A^B)|C from A^(B|C)
    ("A^B|C", {"A": 1, "B": 1, "C": 1}, 1),
    ("C|A^B", {"A": 1, "B": 1, "C": 1}, 1),
    # A=0, B=0 tells (!A)&B from !(A&B)
    ("!A&B", {"A": 0, "B": 0}, 0),
])
def test_precedence_in_values(expression, values, expected):
    assert evaluate(expression, values) == expected


@pytest.mark.parametrize("expression", [
    "A &", "(A", "A $ B", "", "   ", "A)", "()", "A | | B", "!", "A ^", "'A", "A & 2"])
def test_garbled_expression_fails(expression):
    with pytest.raises(ValueError):
        parse(expression)
    with pytest.raises(ValueError):
        variables(expression)


def test_missing_value_fails():
    with pytest.raises(ValueError):
        evaluate("A&B", {"A": 0})


def test_assignments_count_up():
    assert list(assignments(["A", "B"])) == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert list(assignments([])) == [{}]


# cell descriptions

@pytest.mark.parametrize("name", ["dfrtp_1", "sky130_fd_sc_hd__dfrtp_1"])
def test_real_cell_loads(name):
    description = load(name)
    assert description["cell"] == "sky130_fd_sc_hd__dfrtp_1"
    assert description["ff"]["clear"] == "!RESET_B"
    delay = [arc for arc in description["arc"] if arc["timing_type"] not in CONSTRAINT_TYPES]
    assert [arc["related_pin"] for arc in delay] == ["CLK", "RESET_B"]
    assert set(description["pg_pins"]) == {"VGND", "VNB", "VPB", "VPWR"}


def test_real_cell_has_the_constraint_arcs_of_the_kit():
    from ifaged.liberty.header import kit_lib_path, read_cell_indices
    description = load("dfrtp_1")
    records = read_cell_indices(kit_lib_path("sky130_fd_sc_hd__tt_025C_1v80"), description["cell"])
    kit = sorted((record["pin"], record["related_pin"], record["timing_type"], record["related_output_pin"])
                 for record in records if record["timing_type"] in CONSTRAINT_TYPES)
    described = sorted((arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("related_output_pin"))
                       for arc in description["arc"] if arc["timing_type"] in CONSTRAINT_TYPES)
    assert described == kit


def test_small_flop_loads():
    assert load(CASES / "nokit_dff.toml")["cell"] == "nokit_dff"


@pytest.mark.parametrize("case, words", [
    ("bad_toml", ["bad_toml.toml", "line 7"]),
    ("unknown_top_key", ["unknown key area"]),
    ("output_no_function", ["pins.Q", "no function"]),
    ("arc_on_input", ["arc 1", "pin D", "not an output"]),
    ("unknown_timing_type", ["arc 1", "timing_type nochange_high_high"]),
    ("next_state_unknown_pin", ["ff.next_state", "SCE"]),
    ("missing_pg_pins", ["missing key pg_pins"]),
])
def test_garbled_description_fails(case, words):
    with pytest.raises(CellError) as caught:
        load(CASES / f"{case}.toml")
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("name", ["nokit_inv_1", "sky130_fd_sc_hd__nokit_inv_1"])
def test_unknown_cell_fails(name):
    with pytest.raises(CellError, match=name):
        load(name)


def test_missing_description_file_fails():
    with pytest.raises(CellError):
        load(CASES / "nokit_absent.toml")


def description():
    return load("dfrtp_1")


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("cell"), ["missing key cell"]),
    (lambda data: data.pop("pins"), ["missing key pins"]),
    (lambda data: data["pins"]["D"].update(direction="inout"), ["pins.D.direction"]),
    (lambda data: data["pins"]["D"].update(width=1), ["unknown key width", "pins.D"]),
    (lambda data: data["pg_pins"]["VNB"].update(pg_type="nokit"), ["pg_pins.VNB.pg_type"]),
    (lambda data: data["ff"].pop("clocked_on"), ["ff needs clocked_on"]),
    (lambda data: data["ff"].update(clear="!RESET_B &"), ["ff.clear"]),
    (lambda data: data["pins"]["Q"].update(function="IQ_B"), ["pins.Q.function", "IQ_B"]),
    (lambda data: data["arc"][1].pop("timing_sense"), ["arc 2 needs timing_sense"]),
    (lambda data: data["arc"][1].update(timing_sense="nokit_unate"), ["arc 2", "nokit_unate"]),
    (lambda data: data["arc"][0].update(related_pin="Q"), ["arc 1 related_pin Q"]),
])
def test_check_names_the_bad_key(change, words):
    data = description()
    change(data)
    with pytest.raises(CellError) as caught:
        check(data, "case.toml")
    for word in words:
        assert word in str(caught.value)


# constraint arcs

def constraint_description():
    return load(CASES / "nokit_dfrtp_constraints.toml")


def test_constraint_arcs_load():
    description = constraint_description()
    kinds = [(arc["pin"], arc["timing_type"]) for arc in description["arc"]]
    assert kinds[1:] == [("D", "setup_rising"), ("D", "hold_rising"), ("RESET_B", "recovery_rising"),
                         ("RESET_B", "removal_rising"), ("CLK", "min_pulse_width"),
                         ("RESET_B", "min_pulse_width")]
    assert description["arc"][-1]["related_output_pin"] == "Q"


@pytest.mark.parametrize("timing_type", sorted(CONSTRAINT_TYPES - {"min_pulse_width"}))
def test_every_constraint_type_is_accepted(timing_type):
    data = constraint_description()
    data["arc"][1]["timing_type"] = timing_type
    check(data, "case.toml")


@pytest.mark.parametrize("change, words", [
    (lambda data: data["arc"][1].update(timing_sense="non_unate"),
     ["arc 2 timing_sense is not allowed on a setup_rising arc"]),
    (lambda data: data["arc"][5].update(timing_sense="positive_unate"),
     ["arc 6 timing_sense is not allowed on a min_pulse_width arc"]),
    (lambda data: data["arc"][1].update(pin="Q"), ["arc 2 pin Q is not an input"]),
    (lambda data: data["arc"][1].update(related_pin="Q"), ["arc 2 related_pin Q is not an input"]),
    (lambda data: data["arc"][5].update(related_output_pin="D"), ["arc 6 related_output_pin D is not an output"]),
    (lambda data: data["arc"][5].update(related_output_pin="QX"),
     ["arc 6 related_output_pin QX is not an output"]),
    (lambda data: data["arc"][0].update(related_output_pin="Q"),
     ["arc 1 related_output_pin is only for constraint arcs"]),
    (lambda data: data["arc"][5].update(related_pin="RESET_B"), ["arc 6 related_pin RESET_B", "min_pulse_width"]),
    (lambda data: data["arc"][1].pop("timing_type"), ["arc 2 needs timing_type"]),
    (lambda data: data["arc"][1].update(timing_type="setup"), ["arc 2 timing_type setup is not supported"]),
    (lambda data: data["arc"][1].update(related_output="Q"), ["unknown key related_output", "arc 2"]),
])
def test_garbled_constraint_arc_fails(change, words):
    data = constraint_description()
    change(data)
    with pytest.raises(CellError) as caught:
        check(data, "case.toml")
    for word in ["case.toml"] + words:
        assert word in str(caught.value)


def test_constraint_arc_with_timing_sense_names_the_file(tmp_path):
    path = tmp_path / "nokit_dfrtp.toml"
    text = (CASES / "nokit_dfrtp_constraints.toml").read_text()
    path.write_text(text.replace('timing_type = "hold_rising"\n', 'timing_type = "hold_rising"\n'
                                 'timing_sense = "non_unate"\n'))
    with pytest.raises(CellError, match=f"{path}: arc 3 timing_sense is not allowed on a hold_rising arc"):
        load(path)


# latch group

def test_latch_group_names_its_state():
    from ifaged.cells import load
    data = load(CASES / "nokit_latch.toml")
    assert data["latch"]["enable"] == "GATE"


@pytest.mark.parametrize("change, message", [
    ("enable = \"GATE\"\n", "latch needs enable"),
    ("data_in = \"D\"\n", "latch needs data_in"),
])
def test_latch_without_its_keys_fails(tmp_path, change, message):
    from ifaged.cells import CellError, load
    path = tmp_path / "nokit_latch.toml"
    path.write_text((CASES / "nokit_latch.toml").read_text().replace(change, ""))
    with pytest.raises(CellError, match=message):
        load(path)


def test_latch_with_an_unknown_enable_pin_fails(tmp_path):
    from ifaged.cells import CellError, load
    path = tmp_path / "nokit_latch.toml"
    path.write_text((CASES / "nokit_latch.toml").read_text().replace('enable = "GATE"', 'enable = "G"'))
    with pytest.raises(CellError, match="latch.enable names unknown pin G"):
        load(path)


def test_ff_and_latch_together_fail(tmp_path):
    from ifaged.cells import CellError, load
    path = tmp_path / "nokit_latch.toml"
    text = (CASES / "nokit_latch.toml").read_text()
    path.write_text(text.replace("[latch]", '[ff]\nstate = ["IQ", "IQ_N"]\nclocked_on = "GATE"\nnext_state = "D"\n\n[latch]'))
    with pytest.raises(CellError, match="not both"):
        load(path)
