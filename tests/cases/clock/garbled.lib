/* made-up constant arcs: A to Q sums to 0.5 ns rising and 0.6 ns falling */
library ("delay") {
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("rcdrv_a1_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.01, 0.5");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.01, 0.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
    cell ("rcsff_1") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.006;
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.3, zero", "0.3, 0.3");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.4, 0.4", "0.4, 0.4");
                }
            }
        }
    }
}
