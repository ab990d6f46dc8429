/* A library with an attribute given twice */
library ("gbhv__tt_025C_3v30") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 3.3;
    lu_table_template ("inv_1_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2");
        index_2 ("0.01, 0.02, 0.04");
    }
    cell ("gbhv__inv_1") {
        area : 1;
        area : 2;
        pin ("A") {
            direction : "input";
            capacitance : 0.004293;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("inv_1_delay") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02, 0.04");
                    values ("0.11, 0.18, 0.33", \
                        "0.17, 0.24, 0.39");
                }
            }
        }
    }
}
