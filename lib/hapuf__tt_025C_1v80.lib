/* hapuf at tt_025C_1v80, written by char/liberty.tcl from ngspice runs of the extracted cells */
library ("hapuf__tt_025C_1v80") {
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
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0.0);
    input_voltage ("clock_swing_1v06") {
        vil : 0.0;
        vih : 1.06;
        vimin : 0.0;
        vimax : 1.06;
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
        cell_leakage_power : 5.9287351388;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.07125471;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.07125515;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.0723154;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.07231585;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 11.78516;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 11.78515;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 11.78621;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 11.78622;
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
            capacitance : 0.0061036915;
            rise_capacitance : 0.0061036915;
            fall_capacitance : 0.0060688084;
            max_transition : 1.5;
            input_voltage : "clock_swing_1v06";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.012651046, 0.0127958088, 0.0122531252, 0.0113723354, 0.0115902366");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0203821552, 0.0200719512, 0.0198810631, 0.0197724565, 0.0204039804");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1309564616, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.6077054809, 0.9053297424, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023898812;
            rise_capacitance : 0.0023846775;
            fall_capacitance : 0.0023898812;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013057964, 0.0009897836, 0.0008344157, 0.0010721655, 0.0030983648");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0078333812, 0.0075044, 0.0074397602, 0.0077951588, 0.0096948503");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0176281476, 0.2241952269, 0.7652193442", \
                            "-0.1957514378, -0.1332820673, 0.2871842317", \
                            "-0.4124251433, -0.4124251433, -0.266544595");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0081907188, 0.1954683385, 0.4477116514", \
                            "-0.1710383486, -0.0259790524, 0.2179946624", \
                            "-0.397402473, -0.3347753407, -0.1066471551");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0535009841, 0.1261660539, 0.2826705683", \
                            "0.2311080683, 0.3081914017, 0.4619745864", \
                            "0.4619745864, 0.4706178402, 0.7461383111");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1199697016, 0.3352139063, 0.8621304567", \
                            "0.3053849777, 0.4580302443, 0.8268567759", \
                            "0.4214265806, 0.7151940731, 0.9529162857");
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
                    values ("0.01902741, 0.019123241, 0.0192740881, 0.0197789642, 0.0228306378", \
                            "0.0190102625, 0.0191067429, 0.0192600192, 0.0197724554, 0.0228192943", \
                            "0.0189399122, 0.0189775732, 0.0191504123, 0.0196714619, 0.0227303764", \
                            "0.0187607097, 0.0188163729, 0.0189288274, 0.0194956738, 0.0226025983", \
                            "0.0186085247, 0.0186079773, 0.0186881421, 0.0192693883, 0.022481523");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0141269777, 0.0141568803, 0.014027235, 0.0137179931, 0.0135378931", \
                            "0.0141440927, 0.0141783358, 0.0140503437, 0.0137392363, 0.0135567895", \
                            "0.0142284676, 0.0142501235, 0.0141296251, 0.0138118148, 0.0136283362", \
                            "0.0140907893, 0.0141362462, 0.0140353423, 0.0137211614, 0.0135282705", \
                            "0.0138394832, 0.0138869602, 0.013883733, 0.013622335, 0.0133853653");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1853466636, 0.2108151981, 0.3091025269, 0.7072015227, 2.3373254624", \
                            "0.1969238142, 0.2224383631, 0.3207810433, 0.7189145671, 2.349032028", \
                            "0.23991094, 0.265219518, 0.3636556546, 0.7619316125, 2.3921915258", \
                            "0.3670932044, 0.3925917022, 0.4906420596, 0.8891729816, 2.5197286787", \
                            "0.7231160675, 0.7511297978, 0.8521840044, 1.2517628162, 2.883146233");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0873246641, 0.1180663591, 0.226710568, 0.6334170827, 2.2557888166", \
                            "0.0873868412, 0.1181065474, 0.226774524, 0.633434837, 2.2557789934", \
                            "0.0874567534, 0.1181339961, 0.2268034717, 0.6333815616, 2.2557825469", \
                            "0.0890330061, 0.118971454, 0.2269824243, 0.6334483265, 2.2557819752", \
                            "0.1057066557, 0.1322924588, 0.2326139181, 0.6342456384, 2.2557883702");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2565040349, 0.2702301206, 0.3214306414, 0.5266735942, 1.3836793531", \
                            "0.2686634641, 0.2824959605, 0.3336373561, 0.5388791483, 1.3958912941", \
                            "0.3135400808, 0.3271451981, 0.3785978774, 0.5838331603, 1.4408038894", \
                            "0.4397929255, 0.4537780147, 0.5049259379, 0.7101697864, 1.5671090022", \
                            "0.7998395667, 0.8139884234, 0.8661365635, 1.071644297, 1.9281870931");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.04727273, 0.0615888176, 0.1225209743, 0.3982307494, 1.5695907804", \
                            "0.0472368672, 0.0614163598, 0.1226428523, 0.3982248787, 1.5695713715", \
                            "0.0473288042, 0.0620020253, 0.123208317, 0.3983934913, 1.5695546283", \
                            "0.0470524256, 0.0609243119, 0.1227930945, 0.3982991248, 1.5696250046", \
                            "0.0488452123, 0.0627631053, 0.1237575358, 0.3982757328, 1.5695451654");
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
                    values ("0.0141269777, 0.0142423576, 0.0145646535, 0.0151831805, 0.0182802779", \
                            "0.0141440927, 0.014260995, 0.0145840363, 0.0152133515, 0.0183089936", \
                            "0.0142284676, 0.0143270166, 0.0146443472, 0.0152926175, 0.0183993653", \
                            "0.0140907893, 0.0142040487, 0.0144644875, 0.0151448604, 0.0182962762", \
                            "0.0138394832, 0.013895869, 0.0141157986, 0.0148236466, 0.018095479");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.01902741, 0.019109155, 0.0191413693, 0.0190481368, 0.0189757527", \
                            "0.0190102625, 0.0190914395, 0.0191228116, 0.019027158, 0.018954668", \
                            "0.0189399122, 0.0190033054, 0.0190178554, 0.0189119863, 0.0188367795", \
                            "0.0187607097, 0.018847625, 0.0189008959, 0.0188084033, 0.0187324272", \
                            "0.0186085247, 0.0186888348, 0.0188055782, 0.0187702775, 0.0186853559");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2011878148, 0.2269305399, 0.3261804452, 0.7245534952, 2.351972205", \
                            "0.2132793123, 0.2390282024, 0.3383605075, 0.7368266485, 2.3642124097", \
                            "0.2581094562, 0.2839721455, 0.3833017811, 0.7819573524, 2.409545146", \
                            "0.3840827057, 0.4099107682, 0.508783753, 0.9075871996, 2.5353823375", \
                            "0.744079974, 0.7719960194, 0.8734044196, 1.2731847513, 2.9018315711");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0927323122, 0.1221510254, 0.2278439606, 0.6323737431, 2.2531516713", \
                            "0.0929262482, 0.1223005942, 0.2278831269, 0.6323989272, 2.2531494614", \
                            "0.0930343667, 0.122395966, 0.2282325131, 0.632513814, 2.253129787", \
                            "0.093972604, 0.1227556961, 0.2281675079, 0.632453302, 2.2531590928", \
                            "0.1086368849, 0.1347417927, 0.2335185969, 0.633334242, 2.253145689");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2420552648, 0.2560193322, 0.3073358204, 0.5135754356, 1.3711554069", \
                            "0.2536829767, 0.267656603, 0.3189765409, 0.5252268092, 1.3828030751", \
                            "0.2967509296, 0.3102828825, 0.3619518891, 0.5680664978, 1.4256522512", \
                            "0.423929082, 0.4379240747, 0.4893783946, 0.6956140179, 1.5531798424", \
                            "0.7804454136, 0.7944659968, 0.8467861239, 1.0532515019, 1.9105631775");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0469907367, 0.0606901819, 0.1239226549, 0.4002176341, 1.5716267335", \
                            "0.0468980414, 0.0608898265, 0.1239927655, 0.4002337583, 1.5715750736", \
                            "0.0476124198, 0.062143817, 0.1235798609, 0.4000722947, 1.5716224772", \
                            "0.0468985522, 0.0611483787, 0.1239836281, 0.4002253251, 1.5716187267", \
                            "0.0493204718, 0.0633188805, 0.1245736402, 0.4000343261, 1.5715155304");
                }
            }
        }
    }
}
