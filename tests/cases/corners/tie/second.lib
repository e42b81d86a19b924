library ("case_hd__ss_100C_1v60") {
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
}
