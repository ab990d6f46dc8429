/* A library with its templates and no cell */
library ("gbhv__tt_025C_3v30") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 3.3;
    lu_table_template ("inv_1_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2, 0.5");
        index_2 ("0.01, 0.02, 0.04, 0.08, 0.16");
    }
}
