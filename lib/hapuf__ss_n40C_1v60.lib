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
    output_voltage ("output_swing_0v88") {
        vol : 0.0;
        voh : 0.88;
        vomin : 0.0;
        vomax : 0.88;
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
        cell_leakage_power : 0.2743964825;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.03780235;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.03780241;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.03839152;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.03839158;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.510404;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.5104043;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.5109878;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.5109879;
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
            capacitance : 0.0054787792;
            rise_capacitance : 0.0054787792;
            fall_capacitance : 0.0054476022;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v79";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0082615069, 0.0082312292, 0.0080947239, 0.0079562629, 0.0078154772");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0139565353, 0.0138682177, 0.0138669568, 0.0138104448, 0.0136718769");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.7972269043, 1.3692659505, 2.76890625");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.1195415318, 1.5196588842, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002278246;
            rise_capacitance : 0.0022699216;
            fall_capacitance : 0.002278246;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013703206, 0.0013375074, 0.0012375011, 0.0010915738, 0.0010023795");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0060290504, 0.005815152, 0.0057629536, 0.0057094672, 0.0056584977");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.110889513, -0.0455438738, 0.5112819241", \
                            "-0.4878351442, -0.4313957637, -0.2288871265", \
                            "-1.2222226953, -1.1737851953, -1.11311709");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0972849609, 0.1877801661, 0.7137649361", \
                            "-0.4721725639, -0.2227002121, 0.2991331213", \
                            "-1.2037314621, -1.027611854, -0.5128181529");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1635416667, 0.1635416667, 0.4909429289", \
                            "0.5273163793, 0.5273163793, 0.7842101275", \
                            "1.2544260572, 1.2107309357, 1.2995859955");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.5747862064, 0.7611679982, 1.1581137886", \
                            "0.6928678735, 1.0970441295, 1.4498668622", \
                            "1.2425751955, 1.8029649202, 2.0971910304");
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
                    values ("0.0136433462, 0.0136570976, 0.0137106861, 0.0138301946, 0.0138778514", \
                            "0.013632588, 0.0136425578, 0.0137049224, 0.0138244144, 0.0138717824", \
                            "0.0136304357, 0.013635979, 0.0136869677, 0.01381259, 0.0138662949", \
                            "0.0136015681, 0.0136099086, 0.0136568254, 0.0137842159, 0.0138583093", \
                            "0.0135916285, 0.0135914549, 0.0136374861, 0.0137509478, 0.0138433498");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0105217521, 0.0105638601, 0.0105856005, 0.0103530951, 0.0100988683", \
                            "0.0105257699, 0.0105679261, 0.010586272, 0.0103528611, 0.0100990759", \
                            "0.0105288946, 0.0105697996, 0.0105920723, 0.0103569796, 0.0101021028", \
                            "0.0105401634, 0.0105822228, 0.0106020853, 0.0103637002, 0.0101040259", \
                            "0.0105317519, 0.010572734, 0.0105961342, 0.0103586164, 0.0100984602");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.8285153658, 0.894267607, 1.1164523347, 1.9799059623, 5.5774093522", \
                            "0.8455802353, 0.9112950494, 1.1335354406, 1.9970489373, 5.5945906701", \
                            "0.9055136599, 0.9713130789, 1.193708902, 2.057363074, 5.6549918265", \
                            "1.1294643562, 1.19548698, 1.4181360767, 2.2818508503, 5.8798044629", \
                            "1.9087690916, 1.9748439841, 2.1976958626, 3.0612806376, 6.6597946878");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2333812813, 0.2896663103, 0.5023892022, 1.4155357915, 5.1227015809", \
                            "0.2339641003, 0.2898267478, 0.5024310625, 1.4155691172, 5.122701798", \
                            "0.2340721677, 0.2896908797, 0.5026786026, 1.4155877756, 5.1227036853", \
                            "0.234115378, 0.2907653132, 0.503062485, 1.4155449488, 5.1226930978", \
                            "0.2349783427, 0.2908258195, 0.5034669938, 1.4156398017, 5.1227171453");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.027548215, 1.0482974328, 1.121761389, 1.4029024268, 2.571059497", \
                            "1.0454460009, 1.066175116, 1.1396683813, 1.420809912, 2.5889595857", \
                            "1.1073749413, 1.1281649324, 1.2017118083, 1.4828475399, 2.6509269579", \
                            "1.3348118226, 1.3555711598, 1.4291207705, 1.7102511338, 2.8782495254", \
                            "2.1157244237, 2.1365617369, 2.2102098833, 2.491352826, 3.659533889");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0675908948, 0.0852157255, 0.1646182122, 0.5227322149, 2.0564210454", \
                            "0.066889802, 0.0858002262, 0.1648228916, 0.5226628576, 2.056436252", \
                            "0.0675877103, 0.0850445282, 0.1648229862, 0.5227714481, 2.0564262999", \
                            "0.0668947633, 0.085888977, 0.1649420881, 0.5227072863, 2.0564361414", \
                            "0.0675305187, 0.0852600789, 0.1650313634, 0.5228244934, 2.0564260464");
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
                    values ("0.0105217521, 0.0105630635, 0.0106974626, 0.0109207044, 0.0110306839", \
                            "0.0105257699, 0.0105596659, 0.0106978899, 0.0109205481, 0.0110332954", \
                            "0.0105288946, 0.0105675654, 0.0106954457, 0.0109237339, 0.0110419042", \
                            "0.0105401634, 0.0105689016, 0.010697836, 0.0109221752, 0.0110519975", \
                            "0.0105317519, 0.0105643044, 0.0106790423, 0.0108954648, 0.0110389571");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0136433462, 0.0136936259, 0.013762112, 0.0137068162, 0.013634125", \
                            "0.013632588, 0.0136872876, 0.0137563286, 0.0136998782, 0.0136246363", \
                            "0.0136304357, 0.0136790064, 0.0137453285, 0.0136861919, 0.0136091483", \
                            "0.0136015681, 0.0136559026, 0.0137274831, 0.0136641389, 0.0135848251", \
                            "0.0135916285, 0.0136474764, 0.0137176777, 0.0136534222, 0.0135685785");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9105328995, 0.9771310753, 1.2014140564, 2.0662544702, 5.6639364147", \
                            "0.9284157035, 0.9949902196, 1.2193164303, 2.084240545, 5.6819163005", \
                            "0.9901979235, 1.0569539123, 1.281430258, 2.1463771885, 5.7441275271", \
                            "1.2173733099, 1.2841992399, 1.5088925848, 2.3738854849, 5.9718010964", \
                            "1.998092066, 2.0651102525, 2.2899992858, 3.1547710057, 6.7531977725");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2471807099, 0.3010811338, 0.5075746906, 1.4134669843, 5.1153925173", \
                            "0.2476800162, 0.301047943, 0.5077221954, 1.4135081337, 5.1153683697", \
                            "0.2474770492, 0.3017289325, 0.5078542772, 1.4134914909, 5.1153823067", \
                            "0.2483748558, 0.3019597095, 0.5083267306, 1.4135292275, 5.1153568802", \
                            "0.2480781378, 0.3028863167, 0.5085555622, 1.4135422442, 5.1153819608");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9449622172, 0.9653035578, 1.0382597079, 1.3203345483, 2.4902353258", \
                            "0.9621394367, 0.982423511, 1.0552970843, 1.337375878, 2.5073057495", \
                            "1.0221128261, 1.0424840159, 1.1154854221, 1.3975568627, 2.5674203402", \
                            "1.246431451, 1.2668014557, 1.3398285544, 1.6219092299, 2.7917174532", \
                            "2.0260010764, 2.046374505, 2.119409763, 2.4015380441, 3.5715184025");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0675314931, 0.0849806925, 0.1654034004, 0.5254039502, 2.0598446894", \
                            "0.0673534062, 0.0854969919, 0.165278956, 0.5252881805, 2.0598341668", \
                            "0.0671948079, 0.0856604247, 0.1656085789, 0.5254493831, 2.0598306274", \
                            "0.0676467168, 0.0852437083, 0.1654441999, 0.525447627, 2.0598475034", \
                            "0.0669744124, 0.0859342143, 0.1655935498, 0.5254603283, 2.0598292163");
                }
            }
        }
    }

    cell ("sapuf_1") {
        area : 21.2704;
        cell_leakage_power : 0.26976008;
        leakage_power () {
            when : "!CLK&!Q";
            value : 0.03167648;
        }
        leakage_power () {
            when : "!CLK&Q";
            value : 0.03167644;
        }
        leakage_power () {
            when : "CLK&!Q";
            value : 0.5078438;
        }
        leakage_power () {
            when : "CLK&Q";
            value : 0.5078436;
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
            capacitance : 0.0069251263;
            rise_capacitance : 0.0069251263;
            fall_capacitance : 0.0068612132;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v79";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0125144755, 0.01463603, 0.0128366562, 0.0111516698, 0.0117611695");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0168795682, 0.0168224534, 0.0168104267, 0.0167271974, 0.0165508404");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.1206779622, 1.6015218099, 3.0020703125");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("2.0619786458, 2.2191630046, 3.0365234375");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.16;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0114016898, 0.0113821883, 0.011320681, 0.0111601126, 0.0110836687", \
                            "0.0091280638, 0.0117513465, 0.0117554883, 0.0117417862, 0.0117542444", \
                            "0.0105498048, 0.0104703015, 0.0115595554, 0.0114949034, 0.0114423794", \
                            "0.0116837484, 0.0116866923, 0.0117155223, 0.0117348469, 0.0117116151", \
                            "0.0109427546, 0.0119057649, 0.0119476919, 0.0120141156, 0.0120614349");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0127894495, 0.0129017511, 0.0130230074, 0.0126051715, 0.0119998741", \
                            "0.0106010212, 0.0131257166, 0.0132529468, 0.0129170042, 0.0124108839", \
                            "0.0119125242, 0.0119618032, 0.0130554167, 0.0127015127, 0.0121454768", \
                            "0.012907648, 0.0130019881, 0.0131134398, 0.0128028548, 0.0122714079", \
                            "0.0123005634, 0.0131750386, 0.0132727277, 0.0129642229, 0.0124669402");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.2097132252, 1.2699471526, 1.4878953289, 2.3496047213, 5.9479570054", \
                            "1.2292643612, 1.2707285793, 1.4890113414, 2.3510514327, 5.9496634292", \
                            "1.2767221838, 1.3370035297, 1.5437897634, 2.4054934802, 6.0042400721", \
                            "1.4810163789, 1.5415039445, 1.7601046005, 2.6223877216, 6.2211864503", \
                            "2.278262622, 2.3141635363, 2.5329342623, 3.3956995733, 6.995460526");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3036108069, 0.3625437283, 0.5904040647, 1.5018234632, 5.2112878015", \
                            "0.302259161, 0.363837165, 0.5905077852, 1.5018304944, 5.2112602057", \
                            "0.302937935, 0.3625402157, 0.5906445238, 1.5018130504, 5.2112553592", \
                            "0.3037975604, 0.3630141786, 0.59042252, 1.5018079718, 5.2112687136", \
                            "0.3001702998, 0.3625166365, 0.5904294798, 1.501815599, 5.2112495695");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.4173929187, 1.4461602997, 1.5411042456, 1.8413338552, 3.0115284845", \
                            "1.4506901829, 1.4298454911, 1.5179901081, 1.8102421965, 2.9792101394", \
                            "1.48538676, 1.5141455828, 1.5754403375, 1.8726314759, 3.0454227521", \
                            "1.6733529605, 1.6978558302, 1.7824278628, 2.076155339, 3.2502399069", \
                            "2.4914598478, 2.4659060028, 2.5473770615, 2.8358538905, 4.0081322758");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0957898836, 0.1140452072, 0.1909445457, 0.5421542558, 2.0750122205", \
                            "0.0955680689, 0.1146574882, 0.1910415104, 0.5421269743, 2.0750425547", \
                            "0.0958967113, 0.1137849011, 0.1909981537, 0.5422504026, 2.075068415", \
                            "0.0964764092, 0.1145501056, 0.1910265639, 0.5421661679, 2.0750365658", \
                            "0.0954825419, 0.1141458943, 0.1911042184, 0.5422442579, 2.0750468361");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            max_capacitance : 0.16;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0127894495, 0.0129118819, 0.0123695152, 0.0126460644, 0.0131019942", \
                            "0.0106010212, 0.0121715887, 0.0128951042, 0.0130600424, 0.0133460458", \
                            "0.0119125242, 0.0123360074, 0.0128944183, 0.0128776167, 0.0132409123", \
                            "0.012907648, 0.0129607728, 0.0124675762, 0.0131256781, 0.0131803731", \
                            "0.0123005634, 0.0124573103, 0.0127956058, 0.0127743516, 0.0132701408");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0114016898, 0.0116373653, 0.0110414975, 0.0109886773, 0.0107861", \
                            "0.0091280638, 0.0108271567, 0.0117322653, 0.0115547403, 0.0111793249", \
                            "0.0105498048, 0.0110849538, 0.011787865, 0.0114183921, 0.0111419416", \
                            "0.0116837484, 0.011825468, 0.0112940301, 0.0116204835, 0.0109908591", \
                            "0.0109427546, 0.0111967963, 0.0116320018, 0.0111449144, 0.0109573243");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.2620828471, 1.3215837272, 1.5923301868, 2.4718631726, 6.0634519225", \
                            "1.2954103032, 1.3540838181, 1.5681279688, 2.4474300886, 6.043736338", \
                            "1.3300291995, 1.3896073849, 1.6057152922, 2.5002975676, 6.0959808983", \
                            "1.5179860405, 1.5782459576, 1.8407255279, 2.6975826552, 6.3233308588", \
                            "2.3362094926, 2.3956511303, 2.6127434118, 3.5095300464, 7.105698066");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.306124533, 0.3665797561, 0.5938649762, 1.5058461608, 5.2142493673", \
                            "0.3032252771, 0.3645309795, 0.5947851583, 1.5058687928, 5.214202108", \
                            "0.3053194255, 0.3661753082, 0.5950035334, 1.5058663215, 5.2142021633", \
                            "0.3083211177, 0.3683284377, 0.5945884185, 1.5058525417, 5.2142179963", \
                            "0.3016253469, 0.3632648214, 0.5944869106, 1.5058800991, 5.2141962657");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.3631150526, 1.3882945887, 1.4961230408, 1.8067497588, 2.9787267755", \
                            "1.3827480087, 1.4087157327, 1.4963008463, 1.8068696938, 2.9785790792", \
                            "1.4302256511, 1.4552139459, 1.5412777039, 1.864963196, 3.0399935785", \
                            "1.6344431549, 1.6578669166, 1.7645922846, 2.0594096235, 3.2577981477", \
                            "2.4317470229, 2.4553544786, 2.5370565672, 2.8486451107, 4.0245929992");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0954283127, 0.1136469373, 0.1906590538, 0.5425302826, 2.0756072029", \
                            "0.0960010341, 0.1139643693, 0.1906748311, 0.5424364414, 2.0756236239", \
                            "0.0960506828, 0.1134686911, 0.1907383855, 0.5425046752, 2.0756332088", \
                            "0.095862453, 0.1140491594, 0.1906500155, 0.5424354062, 2.0756162767", \
                            "0.0951553309, 0.113740292, 0.1906255494, 0.5424088624, 2.0756127501");
                }
            }
        }
    }

    cell ("rcdrv_a1_4") {
        area : 23.7728;
        cell_leakage_power : 764.11547579;
        leakage_power () {
            when : "!A";
            value : 0.01595158;
        }
        leakage_power () {
            when : "A";
            value : 1528.215;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.0015865924;
            rise_capacitance : 0.0015865924;
            fall_capacitance : 0.0015865504;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0, 0.0, 0.0, 0.0, 0.0");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0, 0.0, 0.0, 0.0, 0.0");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.3;
            output_voltage : "output_swing_0v88";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0214171654, 0.0214432751, 0.0213879486, 0.020649626, 0.013066406", \
                            "0.0212754374, 0.0213004901, 0.021256634, 0.0205313372, 0.0129321168", \
                            "0.0207039451, 0.0207220632, 0.0206913958, 0.0200369539, 0.0124269758", \
                            "0.0193980021, 0.0194002353, 0.0193427277, 0.0187306132, 0.0110366906", \
                            "0.0161254213, 0.0161138197, 0.0160174749, 0.0153790474, 0.0072490647");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0170304723, 0.0168027124, 0.016797626, 0.0168377072, 0.0168578168", \
                            "0.0169682195, 0.0167391824, 0.0167339875, 0.0167743116, 0.0167945288", \
                            "0.0171051385, 0.0168771001, 0.0168720645, 0.0169119525, 0.0169318597", \
                            "0.0179685887, 0.0177674713, 0.017776407, 0.0178221267, 0.0178440753", \
                            "0.0213803333, 0.0211970276, 0.021241909, 0.0213263959, 0.0213679061");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.3181207167, 0.3240475323, 0.3436264004, 0.3898195922, 0.4980088429", \
                            "0.3286715013, 0.3345898954, 0.3541616841, 0.4003950801, 0.5086369781", \
                            "0.363100679, 0.3689950619, 0.388504486, 0.4348087075, 0.5432183287", \
                            "0.4489408264, 0.4548137508, 0.4743275684, 0.520754842, 0.6295664853", \
                            "0.5998705206, 0.6057575349, 0.6253173947, 0.6719987194, 0.7814445215");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.1419286605, 0.1442351332, 0.1549409243, 0.192896478, 0.3564740572", \
                            "0.1420391761, 0.1443295717, 0.1550459619, 0.1931113909, 0.3570489095", \
                            "0.1426138492, 0.1448546521, 0.155467692, 0.193811085, 0.3588729604", \
                            "0.1433811643, 0.1455785589, 0.1563595068, 0.1954226549, 0.3631304385", \
                            "0.1453745292, 0.147507089, 0.1584399115, 0.198589844, 0.3701528597");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.1941648222, 0.2023712136, 0.2345273489, 0.3279447938, 0.6081060617", \
                            "0.2063041184, 0.2144917093, 0.2466536972, 0.3400650637, 0.6202271337", \
                            "0.2543334122, 0.2625473215, 0.2946837655, 0.3880985876, 0.668258531", \
                            "0.4389235765, 0.4471920874, 0.4794095013, 0.5728420811, 0.8529926468", \
                            "1.0205921105, 1.0317823068, 1.0733110132, 1.1786417327, 1.4616731981");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0440690449, 0.0503367413, 0.0801354624, 0.1805503197, 0.5451343354", \
                            "0.0440923622, 0.0504207087, 0.0800672712, 0.1805657449, 0.5451422728", \
                            "0.0441510802, 0.0503946255, 0.0801334702, 0.1805461501, 0.5451398985", \
                            "0.0441166073, 0.0504061179, 0.0802037963, 0.1805475344, 0.5451301667", \
                            "0.0620928132, 0.0692507341, 0.1006263462, 0.1944112398, 0.5470145211");
                }
            }
        }
    }
}
