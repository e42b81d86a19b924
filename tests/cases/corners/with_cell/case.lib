library ("case_hd__tt_025C_1v80") {
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    cell ("case_hd__inv_1") {
        this text after the first cell group is never parsed
