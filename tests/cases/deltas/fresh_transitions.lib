/* test input: fresh.lib with transition tables, for tests/test_deltas.py */
library ("deltas_fresh") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("1.0, 1.4, 2.0", "1.5, 2.1, 2.7", "2.2, 3.0, 3.9");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.8, 1.2, 1.7", "1.1, 1.6, 2.3", "1.9, 2.4, 3.1");
                }
                rise_transition ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.05, 0.30, 0.55", "0.09, 0.34, 0.60", "0.16, 0.41, 0.68");
                }
                fall_transition ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.04, 0.22, 0.41", "0.07, 0.25, 0.45", "0.13, 0.31, 0.52");
                }
            }
        }
    }
}
