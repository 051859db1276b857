/* made-up tables without the row waveform, for the table_points bench's Liberty tests */
library ("made_up") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
    }
    lu_table_template ("constrained_first") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "other_row";
        index_1 ("0.2");
        index_2 ("0.0, 0.2, 0.5, 0.8, 1.0");
        values ("0.0, 0.1, 0.15, 0.3, 2.0");
    }
    cell ("rcdrv_a1_4") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.1, 0.2");
                    values ("0.3, 0.4", \
                            "0.5, 0.6");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.1, 0.2");
                    values ("0.2, 0.3", \
                            "0.2, 0.3");
                }
            }
        }
    }
    cell ("rcsff_1") {
        pin ("CLK") {
            direction : "input";
            clock : true;
            rise_capacitance : 0.005;
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("-0.1, -0.2", \
                            "-0.3, -0.4");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("1, 2", \
                            "3, 5");
                }
                fall_constraint ("constrained_first") {
                    index_1 ("0.1, 0.3");
                    index_2 ("0.1, 0.3");
                    values ("1, 3", \
                            "2, 5");
                }
            }
        }
    }
}
