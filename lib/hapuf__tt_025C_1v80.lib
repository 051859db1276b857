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
                    values ("0.0127439053, 0.0126953641, 0.012235029, 0.011351766, 0.0115886439");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0202536273, 0.0199631319, 0.019782442, 0.0196658026, 0.0202606139");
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
                    values ("0.0190138547, 0.0191085507, 0.0192606371, 0.0197674742, 0.0228306378", \
                            "0.0189738725, 0.019068949, 0.0192234547, 0.0197401723, 0.0228192943", \
                            "0.0189035715, 0.0189404554, 0.0191135923, 0.019635762, 0.0227303764", \
                            "0.0187348962, 0.0187893108, 0.0189030751, 0.0194722514, 0.0226025983", \
                            "0.0185846139, 0.0185877116, 0.0186658179, 0.0192490067, 0.022481523");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0141189482, 0.0141478951, 0.0140183777, 0.0137086624, 0.0135378931", \
                            "0.0141224897, 0.0141559807, 0.0140278105, 0.0137190246, 0.0135567895", \
                            "0.0142104398, 0.0142329657, 0.0141131664, 0.0137953327, 0.0136283362", \
                            "0.0140757852, 0.014119758, 0.0140178404, 0.013703694, 0.0135282705", \
                            "0.013815328, 0.0138652471, 0.0138634573, 0.0136028536, 0.0133853653");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1851288222, 0.2105824881, 0.3088811005, 0.7069891452, 2.3373254624", \
                            "0.1966221279, 0.222115684, 0.3204680369, 0.7186078496, 2.349032028", \
                            "0.2395144141, 0.2648247338, 0.3632414577, 0.7615074163, 2.3921915258", \
                            "0.3665455114, 0.3920205133, 0.4900732697, 0.888599987, 2.5197286787", \
                            "0.7222280165, 0.7502789717, 0.8513463959, 1.2509177274, 2.883146233");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0873081742, 0.1180572498, 0.2266615921, 0.6333594934, 2.2557888166", \
                            "0.0873700655, 0.1180975962, 0.2267219358, 0.6333759698, 2.2557789934", \
                            "0.0875245788, 0.1180788864, 0.2267664541, 0.633341852, 2.2557825469", \
                            "0.089005863, 0.1189644479, 0.2269214467, 0.6333864314, 2.2557819752", \
                            "0.1059296222, 0.1323408577, 0.2326081313, 0.6342188245, 2.2557883702");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2563658603, 0.27007834, 0.3212947276, 0.5265341679, 1.3836793531", \
                            "0.2684963055, 0.2823175868, 0.3334734231, 0.5387133328, 1.3958912941", \
                            "0.313312902, 0.3269314094, 0.378386246, 0.5836220355, 1.4408038894", \
                            "0.4393474015, 0.4533131767, 0.5044729869, 0.7097055554, 1.5671090022", \
                            "0.7990724399, 0.8132648012, 0.86539236, 1.0709058812, 1.9281870931");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0473008965, 0.0616252415, 0.1225308754, 0.3982374067, 1.5695907804", \
                            "0.0472686149, 0.0614629532, 0.1226459679, 0.3982201497, 1.5695713715", \
                            "0.0473381851, 0.0620163303, 0.123233226, 0.3983990305, 1.5695546283", \
                            "0.0471106616, 0.0610444724, 0.1227455788, 0.3982854008, 1.5696250046", \
                            "0.0488792521, 0.0626827916, 0.1237809756, 0.3982824682, 1.5695451654");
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
                    values ("0.0141189482, 0.0142302161, 0.0145564727, 0.0151774134, 0.0182802779", \
                            "0.0141224897, 0.014237984, 0.0145618302, 0.0151931648, 0.0183089936", \
                            "0.0142104398, 0.0143110724, 0.0146277904, 0.0152789711, 0.0183993653", \
                            "0.0140757852, 0.0141853454, 0.0144481118, 0.0151293792, 0.0182962762", \
                            "0.013815328, 0.0138758622, 0.0140941945, 0.0148037191, 0.018095479");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0190138547, 0.0190951198, 0.0191265672, 0.0190326392, 0.0189757527", \
                            "0.0189738725, 0.019054785, 0.0190850515, 0.0189888008, 0.018954668", \
                            "0.0189035715, 0.0189658515, 0.018980298, 0.0188741617, 0.0188367795", \
                            "0.0187348962, 0.0188231561, 0.0188756543, 0.0187830002, 0.0187324272", \
                            "0.0185846139, 0.0186667392, 0.0187841786, 0.0187493129, 0.0186853559");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2010933501, 0.2268399898, 0.3260968303, 0.7244725032, 2.351972205", \
                            "0.2131558073, 0.2389093323, 0.3382484369, 0.7367155177, 2.3642124097", \
                            "0.2579364643, 0.2838070705, 0.3831402978, 0.7817993009, 2.409545146", \
                            "0.3836792551, 0.4094863678, 0.5083692744, 0.9071788934, 2.5353823375", \
                            "0.7433574387, 0.7713041398, 0.8727204969, 1.2724928952, 2.9018315711");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0927356842, 0.1221435607, 0.2278142774, 0.6323265675, 2.2531516713", \
                            "0.0929235347, 0.1222921854, 0.2278525576, 0.6323409326, 2.2531494614", \
                            "0.0930685009, 0.122374537, 0.2282013658, 0.6324665509, 2.253129787", \
                            "0.0939305239, 0.1227458952, 0.2280989101, 0.6323879429, 2.2531590928", \
                            "0.1086906596, 0.1347652786, 0.2335087223, 0.6333016822, 2.253145689");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2417854681, 0.25575084, 0.3070713735, 0.5133027403, 1.3711554069", \
                            "0.253330703, 0.2673023475, 0.3186237769, 0.5248639958, 1.3828030751", \
                            "0.2962873745, 0.3097846725, 0.3614799833, 0.567590182, 1.4256522512", \
                            "0.4233119697, 0.4373032805, 0.4887325329, 0.6949786699, 1.5531798424", \
                            "0.7794775673, 0.7935857943, 0.8458707903, 1.0523504142, 1.9105631775");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0470496993, 0.0606619642, 0.1239138967, 0.4002155064, 1.5716267335", \
                            "0.0469754486, 0.0607810427, 0.1239788321, 0.4002307124, 1.5715750736", \
                            "0.0476406645, 0.0621952361, 0.1236467263, 0.4000900251, 1.5716224772", \
                            "0.0467806525, 0.0609385107, 0.1239658184, 0.4002211962, 1.5716187267", \
                            "0.049399335, 0.0632472748, 0.1246161352, 0.400043093, 1.5715155304");
                }
            }
        }
    }
}
