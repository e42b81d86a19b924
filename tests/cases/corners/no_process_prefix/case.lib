library ("case_hd__typical") {
    nom_temperature : 100.00000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("typical") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.00000000;
        tree_type : "balanced_tree";
    }
}
