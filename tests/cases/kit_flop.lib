/* kit stand-in with constraint groups for the header reader tests; every number is made up */
library ("nokit_tt_025C_1v80") {
    define(driver_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 2.0;
    default_operating_conditions : "nokit_typical";
    operating_conditions ("nokit_typical") {
        voltage : 1.7;
        process : 1.0;
        temperature : 30.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("waveform_template") {
        index_1("0.02, 2.0");
        index_2("0.0, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.03", \
            "0.0, 3.0");
    }
    voltage_map("VPWR", 1.7);
    voltage_map("VGND", 0.0);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 30.0;
    nom_voltage : 1.7;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("nokit_dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.02, 2.0");
                    values("0.3, 0.5");
                }
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.02, 2.0");
                    values("0.2, 0.4");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 12.5;
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2_1") {
                    index_1("0.02, 2.0");
                    index_2("0.03, 1.0");
                    values("0.1, 0.2", \
                        "0.05, 0.15");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.02, 2.0");
                    index_2("0.03, 1.0");
                    values("0.1, 0.2", \
                        "0.05, 0.15");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 12.5;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_2_2_1") {
                    index_1("0.02, 2.0");
                    index_2("0.03, 1.0");
                    values("-0.1, -0.2", \
                        "-0.05, -0.15");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 12.5;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_2_3") {
                    index_1("0.02, 2.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.1, 0.2, 0.9", \
                        "0.4, 0.5, 1.2");
                }
            }
        }
    }
}
