/* test input: aged.lib with transition tables, rise deltas positive and fall deltas negative */
library ("deltas_aged") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("1.01, 1.42, 2.03", "1.52, 2.13, 2.74", "2.25, 3.06, 3.98");
                }
                cell_fall ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.8, 1.2, 1.7", "1.1, 1.6, 2.3", "1.9, 2.4, 3.1");
                }
                rise_transition ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.058, 0.310, 0.562", "0.100, 0.352, 0.614", "0.172, 0.424, 0.698");
                }
                fall_transition ("t") {
                    index_1 ("0.1, 0.5, 1.0");
                    index_2 ("0.01, 0.05, 0.1");
                    values ("0.039, 0.2185, 0.408", "0.0685, 0.248, 0.4475", "0.128, 0.3075, 0.517");
                }
            }
        }
    }
}
