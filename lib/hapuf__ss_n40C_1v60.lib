/* hapuf at ss_n40C_1v60, written by char/liberty.tcl from ngspice runs of the extracted cells */
library ("hapuf__ss_n40C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_voltage : 1.6;
    nom_temperature : -40.0;
    operating_conditions ("ss_n40C_1v60") {
        process : 1.0;
        voltage : 1.6;
        temperature : -40.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n40C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0.0);
    input_voltage ("clock_swing_0v79") {
        vil : 0.0;
        vih : 0.79;
        vimin : 0.0;
        vimax : 0.79;
    }
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
    }
    lu_table_template ("pulse_width_template") {
        variable_1 : related_pin_transition;
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template ("input_energy_template") {
        variable_1 : input_transition_time;
    }

    cell ("rcsff_1") {
        area : 20.0192;
        cell_leakage_power : 0.2761462513;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.04130466;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.04130437;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.04188838;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.0418881;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.5104043;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.5104043;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.5109879;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.510988;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0054912501;
            rise_capacitance : 0.0054912501;
            fall_capacitance : 0.0054587557;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v79";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0089981109, 0.0089739769, 0.0088037476, 0.0086880041, 0.0085575258");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0142672183, 0.0141756683, 0.0141659542, 0.0141126618, 0.0140044115");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.8204688965, 1.3897591146, 2.785859375");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.2191320381, 1.6143314866, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022670983;
            rise_capacitance : 0.0022596537;
            fall_capacitance : 0.0022670983;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0010594129, 0.000998102, 0.0009064172, 0.0007611096, 0.0006740769");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0060262918, 0.0058306439, 0.0057697339, 0.0057283707, 0.0056911528");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1198134422, -0.0533915173, 0.4960138236", \
                            "-0.5000567795, -0.4422442795, -0.2285633496", \
                            "-1.2391102246, -1.1847152685, -1.1332294745");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1114144663, 0.1706388971, 0.6847635196", \
                            "-0.4888432758, -0.243792501, 0.2728741656", \
                            "-1.2231886599, -1.0518810144, -0.5411958793");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1635416667, 0.1635416667, 0.5089163048", \
                            "0.5346975548, 0.4961558881, 0.8036966217", \
                            "1.2701028717, 1.2141213491, 1.3394106697");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.6051727642, 0.793659156, 1.1833864906", \
                            "0.5646364906, 1.130640783, 1.4768532182", \
                            "1.2695615516, 1.837652672, 2.1364803155");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.16;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0140595065, 0.0140666696, 0.0141255982, 0.0142492103, 0.0142909698", \
                            "0.0140631597, 0.0140674145, 0.0141169929, 0.0142455934, 0.0142895607", \
                            "0.0140530927, 0.0140576071, 0.0141102961, 0.0142399519, 0.014290624", \
                            "0.0140567249, 0.0140558532, 0.0140967016, 0.014228338, 0.0142962519", \
                            "0.014058396, 0.0140560967, 0.0140889814, 0.0142105875, 0.0142915418");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0104952708, 0.0105360358, 0.0105580396, 0.0103299321, 0.0100610801", \
                            "0.010496652, 0.0105338277, 0.0105587403, 0.0103300033, 0.0100610512", \
                            "0.0104997846, 0.0105427657, 0.0105661645, 0.0103350926, 0.0100642054", \
                            "0.0105100822, 0.0105517624, 0.0105788708, 0.010344682, 0.0100690845", \
                            "0.0105121061, 0.0105565421, 0.0105809017, 0.0103464482, 0.0100648375");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.8709611145, 0.9392332338, 1.1658803922, 2.030242873, 5.6253055671", \
                            "0.8883387068, 0.9565772473, 1.1833394364, 2.0477564276, 5.6428471173", \
                            "0.9491035984, 1.0175375324, 1.2444403972, 2.1089572819, 5.7041965185", \
                            "1.175247612, 1.2437487681, 1.4709909697, 2.33563167, 5.9312126141", \
                            "1.9559147069, 2.0245805692, 2.2520925385, 3.116603183, 6.7125107777");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2437431806, 0.2992304876, 0.5084647275, 1.4160284845, 5.1226891055", \
                            "0.2440558232, 0.2992838314, 0.5084880734, 1.4160110827, 5.122689194", \
                            "0.2436067424, 0.2998578611, 0.5087429458, 1.4160306062, 5.1226777356", \
                            "0.2444763611, 0.3000680159, 0.5092724254, 1.4160559995, 5.1226938397", \
                            "0.2437433634, 0.3008636736, 0.5096136063, 1.4160653776, 5.1226812837");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.0556956566, 1.0765961094, 1.1504330073, 1.4318863222, 2.5975993075", \
                            "1.0736227422, 1.0945847717, 1.1684829572, 1.4499289846, 2.6156280825", \
                            "1.1361867126, 1.1570887911, 1.230930754, 1.5123779561, 2.6780777209", \
                            "1.3647395409, 1.3857206674, 1.4596450837, 1.7410805737, 2.9067276968", \
                            "2.1467159885, 2.1676580792, 2.2415861999, 2.5230446869, 3.6886487656");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0674718163, 0.0864025761, 0.1653943008, 0.5229515238, 2.0564329496", \
                            "0.0678895595, 0.0859202733, 0.1654134017, 0.5230198234, 2.0564124312", \
                            "0.0675243412, 0.0864113728, 0.1653705239, 0.5229443088, 2.0564426293", \
                            "0.0681291069, 0.0856626691, 0.1653983837, 0.5230504316, 2.0564255175", \
                            "0.0674553245, 0.0865001657, 0.165528038, 0.5230062898, 2.0564448156");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            max_capacitance : 0.16;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0104952708, 0.0105284059, 0.0106592003, 0.010888118, 0.0109908178", \
                            "0.010496652, 0.0105320785, 0.0106582818, 0.0108888598, 0.0109935344", \
                            "0.0104997846, 0.0105319059, 0.0106606619, 0.0108923456, 0.0110021464", \
                            "0.0105100822, 0.0105410191, 0.0106627263, 0.0108923618, 0.0110140619", \
                            "0.0105121061, 0.0105386725, 0.0106543812, 0.0108742973, 0.0110024066");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0140595065, 0.0141144201, 0.0141883889, 0.0141339481, 0.0140410221", \
                            "0.0140631597, 0.0141153144, 0.0141851134, 0.014129604, 0.0140356836", \
                            "0.0140530927, 0.0141073905, 0.0141819541, 0.0141236201, 0.0140267194", \
                            "0.0140567249, 0.0141110555, 0.0141834922, 0.0141202424, 0.0140160321", \
                            "0.014058396, 0.0141122326, 0.0141882341, 0.0141235394, 0.0140100137");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9371382777, 1.0054964962, 1.2331340875, 2.0986652147, 5.6940237077", \
                            "0.9550550395, 1.0235024125, 1.2511950622, 2.1167469222, 5.7121407733", \
                            "1.017401972, 1.085887553, 1.3137034866, 2.1793436895, 5.7748375724", \
                            "1.2457107197, 1.3144032597, 1.5424538582, 2.4080821167, 6.003847043", \
                            "2.027461312, 2.0961732607, 2.3244013844, 3.1898846802, 6.7858464356");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2545886309, 0.3080961949, 0.5122744913, 1.4139617534, 5.1153907863", \
                            "0.2544202459, 0.3085893255, 0.5122192733, 1.4139165582, 5.1153972027", \
                            "0.2549342626, 0.3084243526, 0.5125837128, 1.4139720862, 5.1153788936", \
                            "0.2549190517, 0.3090864965, 0.5128408774, 1.4139148667, 5.1153877638", \
                            "0.2550932339, 0.3091544727, 0.5132715632, 1.4140083832, 5.1153823693");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9898370363, 1.0103243783, 1.0836164602, 1.3660652507, 2.5333101455", \
                            "1.0071523665, 1.0276916412, 1.1010356308, 1.383495273, 2.5507300571", \
                            "1.0681548036, 1.0887151229, 1.1620980402, 1.4445424185, 2.611747716", \
                            "1.2946020552, 1.3151657217, 1.3885812205, 1.6710521437, 2.8382091217", \
                            "2.0754888275, 2.0961381084, 2.1697063411, 2.4522002298, 3.6192820571");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0682982816, 0.0862488002, 0.1659786343, 0.5256454228, 2.0598578982", \
                            "0.0679422238, 0.0866660267, 0.1662156203, 0.5257654969, 2.0598393668", \
                            "0.0684263145, 0.0861722851, 0.1660229131, 0.5257542704, 2.0598541877", \
                            "0.0677462118, 0.086749133, 0.1663019922, 0.5258185887, 2.0598478113", \
                            "0.0683687931, 0.0861592665, 0.1663849525, 0.5258802144, 2.0598509275");
                }
            }
        }
    }
}
