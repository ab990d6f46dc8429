/* Reduced tt Liberty for the cross-check tests, written by hand. */
library ("gbhv__tt_025C_3v30") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 3.3;
    nom_temperature : 25;
    cell ("gbhv__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.003900;
            rise_capacitance : 0.003900;
            fall_capacitance : 0.003850;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("inv_1_power") {
                    index_1 ("0.02, 0.2, 3");
                    index_2 ("0.001, 0.02, 0.2");
                    values ("0.038000, 0.041000, 0.045000", \
                        "0.042000, 0.043000, 0.046000", \
                        "0.198000, 0.190000, 0.180000");
                }
                fall_power ("inv_1_power") {
                    index_1 ("0.02, 0.2, 3");
                    index_2 ("0.001, 0.02, 0.2");
                    values ("-0.010000, -0.008000, -0.006000", \
                        "-0.008000, -0.007000, -0.005000", \
                        "0.146000, 0.140000, 0.130000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("inv_1_delay") {
                    index_1 ("0.02, 0.2, 3");
                    index_2 ("0.001, 0.02, 0.2");
                    values ("0.039000, 0.185000, 1.526000", \
                        "0.082000, 0.245000, 1.586000", \
                        "0.369000, 0.821000, 2.591000");
                }
                cell_fall ("inv_1_delay") {
                    index_1 ("0.02, 0.2, 3");
                    index_2 ("0.001, 0.02, 0.2");
                    values ("0.037000, 0.163000, 1.332000", \
                        "0.056000, 0.211000, 1.380000", \
                        "-0.044000, 0.407000, 2.166000");
                }
            }
        }
    }
    cell ("gbhv__clkbuf_8") {
        pin ("A") {
            direction : "input";
            capacitance : 0.014821;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("clkbuf_8_delay") {
                    index_1 ("0.02, 0.2, 0.5");
                    index_2 ("0.004, 0.4, 0.8");
                    values ("0.143661, 0.643730, 1.126724", \
                        "0.188232, 0.687013, 1.170123", \
                        "0.242692, 0.747091, 1.230042");
                }
                cell_fall ("clkbuf_8_delay") {
                    index_1 ("0.02, 0.2, 0.5");
                    index_2 ("0.004, 0.4, 0.8");
                    values ("0.116691, 0.680655, 1.231033", \
                        "0.174144, 0.737198, 1.287813", \
                        "0.233520, 0.800785, 1.351417");
                }
            }
        }
    }
}
