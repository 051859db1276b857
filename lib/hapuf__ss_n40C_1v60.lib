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
                    values ("0.0089776, 0.0089518057, 0.0087968919, 0.0086858145, 0.0085553079");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0141823996, 0.0140906174, 0.0140867505, 0.0140269591, 0.0138868006");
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
                    values ("0.0140450538, 0.0140525182, 0.0141092592, 0.0142323484, 0.0142909698", \
                            "0.0140421893, 0.0140475729, 0.0141015486, 0.0142280894, 0.0142895607", \
                            "0.0140400943, 0.0140444335, 0.0140915949, 0.0142219888, 0.014290624", \
                            "0.0140306199, 0.0140313633, 0.0140763851, 0.0142063335, 0.0142962519", \
                            "0.0140372989, 0.0140345993, 0.0140625745, 0.0141843809, 0.0142915418");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0104770357, 0.01052074, 0.010544524, 0.0103163746, 0.0100610801", \
                            "0.0104854432, 0.0105215058, 0.0105446421, 0.0103157652, 0.0100610512", \
                            "0.0104812246, 0.0105260391, 0.0105512005, 0.0103201456, 0.0100642054", \
                            "0.0104988784, 0.0105382451, 0.0105636853, 0.0103294816, 0.0100690845", \
                            "0.0104878724, 0.0105343222, 0.0105605545, 0.0103266347, 0.0100648375");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.8681834098, 0.9365022549, 1.1631618134, 2.0274823806, 5.6253055671", \
                            "0.8855942995, 0.9538565826, 1.1805834841, 2.0449949084, 5.6428471173", \
                            "0.9464094176, 1.014807792, 1.2417272493, 2.1062236958, 5.7041965185", \
                            "1.1724860168, 1.2410216881, 1.4682287223, 2.3328695632, 5.9312126141", \
                            "1.9529586466, 2.0215738169, 2.2491044823, 3.1135925887, 6.7125107777");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2434006726, 0.299375376, 0.5083411344, 1.4159150764, 5.1226891055", \
                            "0.2440501124, 0.2992214248, 0.5084778796, 1.4159237396, 5.122689194", \
                            "0.2435059274, 0.2999474016, 0.5086439053, 1.4159037174, 5.1226777356", \
                            "0.2443458911, 0.3000436412, 0.5092382542, 1.415964673, 5.1226938397", \
                            "0.2440149317, 0.3006344079, 0.5095217541, 1.4159268369, 5.1226812837");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.0530527043, 1.0739302115, 1.147723011, 1.4291780375, 2.5975993075", \
                            "1.0709473195, 1.0919044256, 1.1658117483, 1.4472526284, 2.6156280825", \
                            "1.1336157325, 1.1545023483, 1.2283131925, 1.5097554519, 2.6780777209", \
                            "1.3621818171, 1.3831765292, 1.4571370804, 1.7385699031, 2.9067276968", \
                            "2.1440169024, 2.1649389454, 2.2388285804, 2.5202875317, 3.6886487656");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0677587202, 0.0863170825, 0.165231868, 0.5228949721, 2.0564329496", \
                            "0.0679292293, 0.0862510508, 0.1654937288, 0.5230160915, 2.0564124312", \
                            "0.0679503443, 0.0862410395, 0.1652550524, 0.5228873515, 2.0564426293", \
                            "0.0678900541, 0.0860813768, 0.1655418707, 0.5230639357, 2.0564255175", \
                            "0.0679328864, 0.0863600413, 0.1653835481, 0.5229463392, 2.0564448156");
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
                    values ("0.0104770357, 0.0105113371, 0.0106465247, 0.0108734441, 0.0109908178", \
                            "0.0104854432, 0.0105190396, 0.0106427376, 0.0108734228, 0.0109935344", \
                            "0.0104812246, 0.0105140089, 0.0106463195, 0.0108762707, 0.0110021464", \
                            "0.0104988784, 0.0105289171, 0.0106453882, 0.0108758368, 0.0110140619", \
                            "0.0104878724, 0.0105151322, 0.0106346113, 0.0108519741, 0.0110024066");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0140450538, 0.0140986721, 0.0141725044, 0.0141176565, 0.0140410221", \
                            "0.0140421893, 0.0140970181, 0.0141685284, 0.014112599, 0.0140356836", \
                            "0.0140400943, 0.014091423, 0.0141645278, 0.0141058322, 0.0140267194", \
                            "0.0140306199, 0.0140876994, 0.0141621951, 0.0140985306, 0.0140160321", \
                            "0.0140372989, 0.0140894699, 0.0141632885, 0.0140985578, 0.0140100137");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9345211329, 1.0029038115, 1.2305153941, 2.0960435573, 5.6940237077", \
                            "0.9524907624, 1.0209029218, 1.2486170229, 2.1141566476, 5.7121407733", \
                            "1.0148563917, 1.0833724382, 1.3111638233, 2.1768053656, 5.7748375724", \
                            "1.2433015136, 1.3119612759, 1.5400341606, 2.4056504702, 6.003847043", \
                            "2.024776741, 2.0935201744, 2.3217206115, 3.187199696, 6.7858464356");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2546248335, 0.3078980382, 0.5122246348, 1.4138616875, 5.1153907863", \
                            "0.2543786385, 0.3085884483, 0.5121971056, 1.4138438518, 5.1153972027", \
                            "0.2548967704, 0.3082559891, 0.5125160708, 1.4138650069, 5.1153788936", \
                            "0.2547810496, 0.309341201, 0.5127456143, 1.4138396428, 5.1153877638", \
                            "0.255065263, 0.3089538544, 0.5132116567, 1.4139080853, 5.1153823693");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9869333885, 1.0074682758, 1.0808056258, 1.3632501663, 2.5333101455", \
                            "1.0043741679, 1.0248847803, 1.0981879482, 1.3806427612, 2.5507300571", \
                            "1.0652759093, 1.0858687067, 1.1592965068, 1.441735684, 2.611747716", \
                            "1.2918047188, 1.3123532294, 1.3857503165, 1.6682016376, 2.8382091217", \
                            "2.0723975501, 2.0930545281, 2.166635345, 2.4491248342, 3.6192820571");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0684264392, 0.0861962204, 0.1659196212, 0.5257133953, 2.0598578982", \
                            "0.0679170625, 0.086613924, 0.1660692892, 0.5257256883, 2.0598393668", \
                            "0.0683122172, 0.0861075068, 0.1662188203, 0.5257946851, 2.0598541877", \
                            "0.0682166508, 0.0865807472, 0.1662400357, 0.5257655795, 2.0598478113", \
                            "0.0682882715, 0.0865804425, 0.1665086684, 0.5259017678, 2.0598509275");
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
