/* made-up tables for the clock bench's lookup tests */
library ("made_up") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("load_first") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
    }
    cell ("rcsff_1") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.006;
            rise_capacitance : 0.006;
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.01, 0.03");
                    values ("1, 2", \
                            "3, 5");
                }
                cell_fall ("load_first") {
                    index_1 ("0.01, 0.03");
                    index_2 ("0.1, 0.3");
                    values ("1, 3", \
                            "2, 5");
                }
            }
        }
    }
}
