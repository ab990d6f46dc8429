/* The buffer's output X has lost its function; the inverter is complete */
library ("gbhv__tt_025C_3v30") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 3.3;
    lu_table_template ("delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2, 0.5");
        index_2 ("0.01, 0.02, 0.04, 0.08, 0.16");
    }
    cell ("gbhv__inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : "input";
            capacitance : 0.004293;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.5");
                    index_2 ("0.01, 0.02, 0.04, 0.08, 0.16");
                    values ("0.11, 0.18, 0.33, 0.62, 1.2", \
                        "0.17, 0.24, 0.39, 0.68, 1.26", \
                        "0.3, 0.38, 0.53, 0.83, 1.41");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.5");
                    index_2 ("0.01, 0.02, 0.04, 0.08, 0.16");
                    values ("0.09, 0.15, 0.27, 0.5, 0.97", \
                        "0.14, 0.2, 0.32, 0.55, 1.02", \
                        "0.25, 0.32, 0.44, 0.68, 1.15");
                }
            }
        }
    }
    cell ("gbhv__clkbuf_8") {
        area : 42.9792;
        pin ("A") {
            direction : "input";
            capacitance : 0.0059;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.1, 0.2, 0.5");
                    index_2 ("0.01, 0.02, 0.04, 0.08, 0.16");
                    values ("0.21, 0.23, 0.26, 0.31, 0.42", \
                        "0.24, 0.26, 0.29, 0.34, 0.45", \
                        "0.31, 0.33, 0.36, 0.41, 0.52");
                }
                cell_fall ("delay") {
                    index_1 ("0.1, 0.2, 0.5");
                    index_2 ("0.01, 0.02, 0.04, 0.08, 0.16");
                    values ("0.22, 0.24, 0.27, 0.32, 0.43", \
                        "0.25, 0.27, 0.3, 0.35, 0.46", \
                        "0.32, 0.34, 0.37, 0.42, 0.53");
                }
            }
        }
    }
}
