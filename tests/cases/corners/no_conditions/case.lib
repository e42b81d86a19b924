library ("case_hd__ss_100C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    nom_process : 1.0000000000;
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    default_operating_conditions : "ss_100C_1v60";
    revision : 1.0000000000;
}
