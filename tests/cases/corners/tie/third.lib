library ("case_hd__tt_100C_1v80") {
    nom_temperature : 100.00000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_100C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
}
