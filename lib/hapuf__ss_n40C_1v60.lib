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
