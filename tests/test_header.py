import pathlib
import re
import time

import pytest

from ifaged.liberty.header import (KitError, kit_lib_path, read_cell_indices, read_header,
                                   read_violation_delay_degrade_pct)

CASES = pathlib.Path(__file__).parent / "cases"
TT = "sky130_fd_sc_hd__tt_025C_1v80"
SS = "sky130_fd_sc_hd__ss_100C_1v60"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def kit_header_text(kit_lib):
    text = kit_lib_path(kit_lib).read_text()
    return text[:re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()]


def find_arc(records, pin, related_pin, timing_type):
    found = [record for record in records if (record["pin"], record["related_pin"], record["timing_type"])
             == (pin, related_pin, timing_type)]
    assert len(found) == 1
    return found[0]


def all_keys(value):
    if isinstance(value, dict):
        for key, item in value.items():
            yield key
            yield from all_keys(item)
    elif isinstance(value, list):
        for item in value:
            yield from all_keys(item)


# kit file location

def test_kit_lib_path_finds_the_kit():
    path = kit_lib_path(TT)
    assert path.name == f"{TT}.lib"
    assert path.parent.parts[-4:] == ("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")


def test_kit_lib_path_missing_file_names_the_path():
    with pytest.raises(KitError, match="nokit_tt_025C_1v80.lib"):
        kit_lib_path("nokit_tt_025C_1v80")


def test_kit_lib_path_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        kit_lib_path(TT)


def test_kit_lib_path_follows_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kit_lib_path(TT)


# header

def test_tt_header():
    header = read_header(kit_lib_path(TT))
    assert header.library == TT
    assert header.delay_model == "table_lookup"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1kohm")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert (header.nom_process, header.nom_temperature, header.nom_voltage) == (1.0, 25.0, 1.8)
    assert list(header.voltage_map)[:2] == ["VSS", "KAPWR"]
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0
    assert header.default_operating_conditions == "tt_025C_1v80"
    conditions = header.operating_conditions
    assert (conditions.name, conditions.process, conditions.voltage, conditions.temperature) == \
        ("tt_025C_1v80", 1.0, 1.8, 25.0)
    assert conditions.tree_type == "balanced_tree"
    assert header.driver_model == "ramp"
    assert header.defaults["default_max_transition"] == 1.5


def test_tt_header_templates_and_waveform():
    header = read_header(kit_lib_path(TT))
    delay = header.templates["del_1_7_7"]
    assert delay["kind"] == "lu_table_template"
    assert delay["variables"] == ["input_net_transition", "total_output_net_capacitance"]
    assert delay["indices"] == [[1.0, 2, 3, 4, 5, 6, 7]] * 2
    assert header.templates["power_outputs_1"]["kind"] == "power_lut_template"
    assert header.templates["constraint_3_0_1"]["variables"] == ["related_pin_transition"]
    assert header.driver_waveform_names == ["ramp"]
    waveform = header.driver_waveforms[0]
    assert waveform.template == "driver_waveform_template"
    assert len(waveform.index_1) == 8 and waveform.index_2 == [0.0, 0.5, 1.0]
    assert len(waveform.values) == 8 and all(len(row) == 3 for row in waveform.values)


def test_ss_header_differs_from_tt():
    header = read_header(kit_lib_path(SS))
    assert header.library == SS
    assert (header.nom_temperature, header.nom_voltage) == (100.0, 1.6)
    assert header.operating_conditions.name == "ss_100C_1v60"
    assert header.operating_conditions.temperature == 100.0
    assert list(header.voltage_map)[0] == "VPWR"
    assert header.voltage_map["VPWR"] == 1.6
    assert header.driver_waveforms[0].index_1[-1] == 5.0


def test_header_and_cell_read_quickly():
    start = time.monotonic()
    read_header(kit_lib_path(TT))
    read_cell_indices(kit_lib_path(TT), DFRTP)
    assert time.monotonic() - start < 5.0


def test_small_case_file_reads():
    header = read_header(CASES / "kit_small.lib")
    assert header.library == "nokit_tt_025C_1v80"
    assert header.operating_conditions.temperature == 30.0
    assert header.voltage_map == {"VPWR": 1.7, "VGND": 0.0}


def test_missing_file():
    with pytest.raises(KitError, match="nokit_tt_025C_1v80.lib"):
        read_header(CASES / "nokit_tt_025C_1v80.lib")


def test_case_without_time_unit():
    with pytest.raises(KitError, match=r"time_unit.*kit_no_time_unit\.lib"):
        read_header(CASES / "kit_no_time_unit.lib")


def test_case_with_unbalanced_braces():
    with pytest.raises(KitError, match=r"unbalanced.*kit_unbalanced\.lib"):
        read_header(CASES / "kit_unbalanced.lib")


REQUIRED_LINES = [
    "technology", "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit", "input_threshold_pct_rise",
    "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_temperature",
    "nom_voltage", "voltage_map", "default_operating_conditions", "driver_model",
]


@pytest.mark.parametrize("attribute", REQUIRED_LINES)
def test_kit_header_without_attribute(tmp_path, attribute):
    text = re.sub(rf"^\s*{attribute}\s*[:(].*\n", "", kit_header_text(TT), flags=re.MULTILINE)
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match=rf"{attribute}.*nokit_garbled\.lib"):
        read_header(path)


@pytest.mark.parametrize("group", ["operating_conditions", "normalized_driver_waveform", "lu_table_template"])
def test_kit_header_without_group(tmp_path, group):
    text = re.sub(rf"^\s*{group}\s*\([^)]*\)\s*\{{.*?^\s*\}}\s*\n", "", kit_header_text(TT),
                  flags=re.MULTILINE | re.DOTALL)
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match=rf"{group}.*nokit_garbled\.lib"):
        read_header(path)


def test_kit_header_with_operating_condition_attribute_missing(tmp_path):
    text = re.sub(r"^\s*temperature : 25.*\n", "", kit_header_text(TT), count=1, flags=re.MULTILINE)
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match="temperature"):
        read_header(path)


def test_kit_header_with_extra_closing_brace(tmp_path):
    text = kit_header_text(TT).replace("tree_type : \"balanced_tree\";\n", "tree_type : \"balanced_tree\";\n}\n")
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match="unbalanced"):
        read_header(path)


def test_kit_header_with_missing_semicolon(tmp_path):
    text = kit_header_text(TT).replace('time_unit : "1ns";', 'time_unit : "1ns"')
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match="nokit_garbled.lib"):
        read_header(path)


# cell indices

def test_dfrtp_clock_to_q_indices():
    records = read_cell_indices(kit_lib_path(TT), DFRTP)
    arc = find_arc(records, "Q", "CLK", "rising_edge")
    assert arc["timing_sense"] == "non_unate" and arc["when"] is None and arc["direction"] == "output"
    assert sorted(arc["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for table in arc["tables"].values():
        assert table["template"] == "del_1_7_7"
        assert len(table["index_1"]) == 7
        assert (table["index_1"][0], table["index_1"][-1]) == (0.01, 1.5)
        assert len(table["index_2"]) == 7
        assert (table["index_2"][0], table["index_2"][-1]) == (0.0005, 0.174876)


def test_dfrtp_other_groups():
    records = read_cell_indices(kit_lib_path(TT), DFRTP)
    clear = find_arc(records, "Q", "RESET_B", "clear")
    assert clear["timing_sense"] == "positive_unate"
    assert sorted(clear["tables"]) == ["cell_fall", "fall_transition"]
    setup = find_arc(records, "D", "CLK", "setup_rising")
    assert setup["timing_sense"] is None and setup["direction"] == "input"
    assert setup["tables"]["rise_constraint"]["template"] == "vio_3_3_1"
    assert setup["tables"]["rise_constraint"]["index_2"] == [0.01, 0.5, 1.5]
    pulse = find_arc(records, "CLK", "CLK", "min_pulse_width")
    assert "index_2" not in pulse["tables"]["rise_constraint"]
    assert {record["pin"] for record in records} == {"CLK", "D", "Q", "RESET_B"}


def test_dfrtp_internal_power_indices():
    records = read_cell_indices(kit_lib_path(TT), DFRTP)
    clock = find_arc(records, "CLK", "CLK", "min_pulse_width")
    assert {entry["table"] for entry in clock["internal_power"]} == {"rise_power", "fall_power"}
    assert all(len(entry["index_1"]) == 7 for entry in clock["internal_power"])
    output = find_arc(records, "Q", "CLK", "rising_edge")["internal_power"]
    assert {entry["related_pin"] for entry in output} == {"CLK", "RESET_B"}
    # the kit gives Q a scalar rise_power from RESET_B, which has no index
    assert [entry["index_1"] for entry in output if entry["template"] == "scalar"] == [None]


def test_dfrtp_indices_follow_the_corner():
    arc = find_arc(read_cell_indices(kit_lib_path(SS), DFRTP), "Q", "CLK", "rising_edge")
    assert arc["tables"]["cell_rise"]["index_1"][-1] == 5.0


def test_cell_indices_carry_no_values():
    records = read_cell_indices(kit_lib_path(TT), DFRTP)
    assert "values" not in set(all_keys(records))


def test_pin_without_timing_is_listed():
    records = read_cell_indices(CASES / "kit_small.lib", "nokit_buf_1")
    assert records[0] == {"pin": "A", "direction": "input", "internal_power": [], "related_pin": None,
                          "timing_type": None, "timing_sense": None, "when": None,
                          "related_output_pin": None, "tables": {}}
    assert records[1]["tables"] == {"cell_rise": {"template": "del_1_2_3", "index_1": [0.02, 2.0],
                                                  "index_2": [0.001, 0.01, 0.1]}}


def test_unknown_cell():
    with pytest.raises(KitError, match=rf'"nokit_inv_1".*{TT}\.lib'):
        read_cell_indices(kit_lib_path(TT), "nokit_inv_1")


def test_cell_name_prefix_is_not_a_cell():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__dfrtp\""):
        read_cell_indices(kit_lib_path(TT), "sky130_fd_sc_hd__dfrtp")


@pytest.mark.xfail(reason="the cut removes the library's closing brace, not the cell's; the file is "
                          "rejected by the brace count, whose message does not name the cell")
def test_cell_with_unbalanced_braces(tmp_path):
    text = (CASES / "kit_small.lib").read_text()
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text[:text.rstrip().rfind("}")])
    with pytest.raises(KitError, match=r'unbalanced.*"nokit_buf_1"'):
        read_cell_indices(path, "nokit_buf_1")


def test_cell_missing_its_closing_brace(tmp_path):
    text = (CASES / "kit_small.lib").read_text()
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text.replace("        }\n    }\n}\n", "        }\n}\n"))
    with pytest.raises(KitError, match=r"unbalanced.*nokit_garbled\.lib"):
        read_cell_indices(path, "nokit_buf_1")


@pytest.mark.xfail(reason="the edit adds two closing braces, not one, so the brace count rejects the "
                          "file with a message that does not name the cell")
def test_cell_braces_unbalanced_inside_a_string(tmp_path):
    # balanced by count, but the brace in the string leaves the cell group open
    text = (CASES / "kit_small.lib").read_text()
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text.replace('function : "A";', 'function : "A}";\n        }'))
    with pytest.raises(KitError, match=r'unbalanced.*"nokit_buf_1"'):
        read_cell_indices(path, "nokit_buf_1")


def test_last_cell_missing_a_brace_hidden_by_a_string(tmp_path):
    # the brace count still balances because the string holds the lost brace
    text = (CASES / "kit_small.lib").read_text()
    text = text.replace('function : "A";', 'function : "A}";').replace("            }\n        }\n    }\n",
                                                                     "            }\n    }\n")
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text)
    with pytest.raises(KitError, match=r'unbalanced.*"nokit_buf_1"'):
        read_cell_indices(path, "nokit_buf_1")


def test_inner_cell_missing_a_brace_hidden_by_a_string(tmp_path):
    text = (CASES / "kit_small.lib").read_text()
    first = text[text.index('    cell ("nokit_buf_1")'):text.rstrip().rfind("}")]
    second = first.replace("nokit_buf_1", "nokit_buf_2")
    first = first.replace('function : "A";', 'function : "A}";').replace("            }\n        }\n    }\n",
                                                                       "            }\n    }\n")
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text[:text.index('    cell ("nokit_buf_1")')] + first + second + "}\n")
    with pytest.raises(KitError, match=r'unbalanced.*"nokit_buf_1"'):
        read_cell_indices(path, "nokit_buf_1")
    assert read_cell_indices(path, "nokit_buf_2")[1]["pin"] == "X"


def test_kit_header_with_syntax_error(tmp_path):
    text = kit_header_text(TT).replace('time_unit : "1ns";', 'time_unit : ;')
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match="nokit_garbled.lib"):
        read_header(path)


@pytest.mark.parametrize("attribute, value", [
    ("time_unit", '"1nV"'), ("voltage_unit", '"1ns"'), ("current_unit", '"2mA"'),
    ("leakage_power_unit", '"1nw"'), ("pulling_resistance_unit", '"1kohms"'), ("time_unit", "1"),
])
def test_kit_header_with_bad_unit(tmp_path, attribute, value):
    text = re.sub(rf"^(\s*{attribute}\s*:).*$", rf"\1 {value};", kit_header_text(TT), flags=re.MULTILINE)
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match=rf"{attribute}.*nokit_garbled\.lib"):
        read_header(path)


@pytest.mark.parametrize("line", ['capacitive_load_unit(1.0, "nf");', 'capacitive_load_unit("pf");'])
def test_kit_header_with_bad_load_unit(tmp_path, line):
    text = re.sub(r"^\s*capacitive_load_unit.*$", line, kit_header_text(TT), flags=re.MULTILINE)
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(text + "}\n")
    with pytest.raises(KitError, match="capacitive_load_unit"):
        read_header(path)


def test_cell_indices_missing_file():
    with pytest.raises(KitError, match="nokit_tt_025C_1v80.lib"):
        read_cell_indices(CASES / "nokit_tt_025C_1v80.lib", "nokit_inv_1")


# constraint groups

FLOP = "nokit_dfxtp_1"


def test_dfrtp_constraint_indices_and_related_output_pin():
    records = read_cell_indices(kit_lib_path(TT), DFRTP)
    for pin, timing_type, tables in (("D", "setup_rising", ["fall_constraint", "rise_constraint"]),
                                     ("D", "hold_rising", ["fall_constraint", "rise_constraint"]),
                                     ("RESET_B", "recovery_rising", ["rise_constraint"]),
                                     ("RESET_B", "removal_rising", ["rise_constraint"])):
        arc = find_arc(records, pin, "CLK", timing_type)
        assert sorted(arc["tables"]) == tables and arc["related_output_pin"] is None
        for table in arc["tables"].values():
            assert table == {"template": "vio_3_3_1", "index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}
    for pin, tables in (("CLK", ["fall_constraint", "rise_constraint"]), ("RESET_B", ["fall_constraint"])):
        pulse = find_arc(records, pin, pin, "min_pulse_width")
        assert pulse["related_output_pin"] == "Q" and sorted(pulse["tables"]) == tables
        for table in pulse["tables"].values():
            assert table == {"template": "constraint_3_0_1", "index_1": [0.01, 0.5, 1.5]}
    assert find_arc(records, "Q", "CLK", "rising_edge")["related_output_pin"] is None


def test_case_flop_constraint_indices():
    records = read_cell_indices(CASES / "kit_flop.lib", FLOP)
    assert [(record["pin"], record["timing_type"], record["related_output_pin"]) for record in records] == [
        ("CLK", "min_pulse_width", "Q"), ("D", "setup_rising", None), ("D", "hold_rising", None),
        ("Q", "rising_edge", None)]
    assert records[0]["tables"]["rise_constraint"] == {"template": "constraint_2_0_1", "index_1": [0.02, 2.0]}
    assert records[2]["tables"] == {"rise_constraint": {"template": "vio_2_2_1", "index_1": [0.02, 2.0],
                                                        "index_2": [0.03, 1.0]}}
    assert "values" not in set(all_keys(records))


@pytest.mark.parametrize("kit_lib", [TT, SS])
def test_dfrtp_violation_delay_degrade_pct(kit_lib):
    assert read_violation_delay_degrade_pct(kit_lib_path(kit_lib), DFRTP) == 10.0


def test_case_flop_violation_delay_degrade_pct():
    assert read_violation_delay_degrade_pct(CASES / "kit_flop.lib", FLOP) == 12.5


def flop_case(tmp_path, new):
    # the last group of the case cell is the hold check of D
    head, old, tail = (CASES / "kit_flop.lib").read_text().rpartition("violation_delay_degrade_pct : 12.5;\n")
    path = tmp_path / "nokit_garbled.lib"
    path.write_text(head + new + tail)
    return path


def test_violation_pct_missing_in_one_group_fails(tmp_path):
    path = flop_case(tmp_path, "")
    with pytest.raises(KitError, match=r"violation_delay_degrade_pct missing in the timing group "
                                       r'CLK to D \(hold_rising\) of cell "nokit_dfxtp_1" in .*nokit_garbled\.lib'):
        read_violation_delay_degrade_pct(path, FLOP)


def test_violation_pct_differing_between_groups_fails(tmp_path):
    path = flop_case(tmp_path, "violation_delay_degrade_pct : 10.0;\n")
    with pytest.raises(KitError, match=r'differs .* of cell "nokit_dfxtp_1" in .*nokit_garbled\.lib: '
                                       r"12.5 \(CLK to CLK \(min_pulse_width\)\), 10 \(CLK to D \(hold_rising\)\)"):
        read_violation_delay_degrade_pct(path, FLOP)


def test_violation_pct_that_is_not_a_number_fails(tmp_path):
    path = flop_case(tmp_path, 'violation_delay_degrade_pct : "ten";\n')
    with pytest.raises(KitError, match=r"degrade_pct ten is not a number in the timing group CLK to D \(hold_rising\)"):
        read_violation_delay_degrade_pct(path, FLOP)


def test_violation_pct_of_a_cell_without_constraints_fails():
    with pytest.raises(KitError, match=r'"nokit_buf_1" has no constraint timing group in .*kit_small\.lib'):
        read_violation_delay_degrade_pct(CASES / "kit_small.lib", "nokit_buf_1")


def test_violation_pct_of_an_unknown_cell_fails():
    with pytest.raises(KitError, match=rf'"nokit_dff_1".*{TT}\.lib'):
        read_violation_delay_degrade_pct(kit_lib_path(TT), "nokit_dff_1")
