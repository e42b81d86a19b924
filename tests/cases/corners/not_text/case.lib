library ("case_hd__ss_100C_1v60") {
    nom_voltage : 1.6ÿþ;
}
