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
            capacitance : 0.0054868314;
            rise_capacitance : 0.0054868314;
            fall_capacitance : 0.0054542031;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v79";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0088831133, 0.0088587278, 0.0087169804, 0.0086028264, 0.0084743152");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0142166702, 0.0141258981, 0.0141159594, 0.0140605336, 0.0139180919");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.8165952311, 1.3874820964, 2.785859375");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.2136021123, 1.6073361639, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022771835;
            rise_capacitance : 0.0022704425;
            fall_capacitance : 0.0022771835;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013667675, 0.0013363431, 0.0012412877, 0.0010942914, 0.0010061538");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0059979669, 0.0057857008, 0.0057324332, 0.0056848073, 0.0056454709");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1104575537, -0.0462428175, 0.4980833845", \
                            "-0.4913720211, -0.4335595211, -0.2357170608", \
                            "-1.2287722482, -1.1762967557, -1.1220885974");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1002914381, 0.1839151747, 0.7057934525", \
                            "-0.4775659225, -0.23055427, 0.2912790633", \
                            "-1.2094910658, -1.0381122608, -0.5228185663");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1425789448, 0.1425789448, 0.4909513071", \
                            "0.5237588791, 0.4852172124, 0.7754759904", \
                            "1.2561144467, 1.2076769467, 1.300794916");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.6209677105, 0.7855879291, 1.1800086965", \
                            "0.5612586965, 1.121493005, 1.4726779645", \
                            "1.2377774159, 1.8282798913, 2.1285946667");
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
                    values ("0.0138030639, 0.0138093172, 0.0138626778, 0.0139864242, 0.0140381967", \
                            "0.0137945984, 0.013803433, 0.0138558388, 0.0139814146, 0.014034456", \
                            "0.0137798118, 0.0137852478, 0.0138414813, 0.013969708, 0.0140297329", \
                            "0.0137658259, 0.0137683008, 0.0138088196, 0.0139396941, 0.0140223356", \
                            "0.0137421671, 0.0137434327, 0.0137875845, 0.0139051983, 0.0140048069");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0104868022, 0.0105304179, 0.0105551875, 0.0103282839, 0.0100744793", \
                            "0.0104959656, 0.0105332365, 0.010554882, 0.010327386, 0.0100747619", \
                            "0.0104911904, 0.0105355854, 0.0105617678, 0.0103320366, 0.0100784386", \
                            "0.0105134049, 0.0105518069, 0.0105756709, 0.0103426208, 0.0100839946", \
                            "0.010498661, 0.0105450719, 0.0105723707, 0.0103396505, 0.0100805619");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.8592016751, 0.926843148, 1.1525049353, 2.0165965626, 5.6142878828", \
                            "0.8763773577, 0.9441371373, 1.1698489098, 2.033980056, 5.6317094366", \
                            "0.9369785983, 1.0047618527, 1.23059105, 2.0948841011, 5.692715685", \
                            "1.1622947071, 1.2302481027, 1.4564296124, 2.3207785097, 5.9189620025", \
                            "1.9420948903, 2.0102204133, 2.2365796944, 3.1008074165, 6.6995665578");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2419490233, 0.2970524629, 0.5069211984, 1.4158393145, 5.1227076599", \
                            "0.2413035519, 0.2974843923, 0.5070210379, 1.4158063143, 5.1226873647", \
                            "0.2423339384, 0.297462349, 0.5073136623, 1.4158694329, 5.1227024377", \
                            "0.2421798287, 0.2981754904, 0.507687458, 1.415825773, 5.1226945063", \
                            "0.2424016678, 0.298494867, 0.5081398331, 1.4159185122, 5.1227159003");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.0508334845, 1.0716787469, 1.1453946544, 1.4267745878, 2.595231732", \
                            "1.0687445988, 1.0896567249, 1.1634820412, 1.4448582062, 2.6132833013", \
                            "1.131445113, 1.1523108749, 1.2260543794, 1.5074270566, 2.6757931816", \
                            "1.3602622954, 1.3812256428, 1.4551281738, 1.7364869618, 2.9047139", \
                            "2.142368284, 2.1632654733, 2.2370854409, 2.5184688193, 3.6869565328");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0679820029, 0.0859940097, 0.1650741244, 0.5228292641, 2.0564390021", \
                            "0.0678016279, 0.0863307848, 0.1653746386, 0.5229191857, 2.0564242288", \
                            "0.0680991539, 0.0859331882, 0.1650760024, 0.522876562, 2.0564487415", \
                            "0.0679220337, 0.0862342303, 0.1654850129, 0.5229842965, 2.0564151443", \
                            "0.0680688928, 0.0860837416, 0.1652432355, 0.5228976349, 2.0564491146");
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
                    values ("0.0104868022, 0.0105230343, 0.0106631659, 0.0108888999, 0.0110030716", \
                            "0.0104959656, 0.0105303032, 0.0106585457, 0.0108884923, 0.0110063213", \
                            "0.0104911904, 0.0105267673, 0.0106625864, 0.0108917192, 0.0110153802", \
                            "0.0105134049, 0.0105440163, 0.0106620075, 0.0108923703, 0.011028465", \
                            "0.010498661, 0.0105280971, 0.0106513319, 0.0108680061, 0.0110178366");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0138030639, 0.0138523629, 0.0139203387, 0.01386817, 0.013793279", \
                            "0.0137945984, 0.0138436758, 0.0139151384, 0.0138618094, 0.0137855071", \
                            "0.0137798118, 0.0138338753, 0.0139046349, 0.013848673, 0.0137704106", \
                            "0.0137658259, 0.0138158616, 0.0138873039, 0.0138267738, 0.0137467706", \
                            "0.0137421671, 0.0137990693, 0.013875492, 0.0138143685, 0.0137276341");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9324862336, 1.0007178788, 1.228001215, 2.0934746447, 5.6914416704", \
                            "0.9504911371, 1.0187088861, 1.246125591, 2.1116059315, 5.7095753563", \
                            "1.0128819458, 1.0812554587, 1.3087357286, 2.174307798, 5.7723429609", \
                            "1.2416097386, 1.3100872227, 1.537871445, 2.403423021, 6.0016445211", \
                            "2.0233063088, 2.0919243822, 2.319809585, 3.1852299856, 6.7839816499");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2540354558, 0.3071974039, 0.5117800557, 1.4138356048, 5.1153977613", \
                            "0.2539612946, 0.3077375313, 0.5118348296, 1.4138452429, 5.1154057662", \
                            "0.2544039708, 0.3076307463, 0.5120554542, 1.4138356271, 5.1153891123", \
                            "0.2543833463, 0.3088326585, 0.5123960844, 1.4138490761, 5.115405812", \
                            "0.2547605461, 0.308418314, 0.5127919614, 1.4138815938, 5.1153917219");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.9772121697, 0.9976957724, 1.0708891032, 1.353190861, 2.5232373915", \
                            "0.994452401, 1.0149645744, 1.0882100912, 1.3704950768, 2.5405193789", \
                            "1.0552771767, 1.0757384403, 1.1489107193, 1.431203312, 2.6012112431", \
                            "1.280805994, 1.3013656333, 1.3747091041, 1.6569941025, 2.8269233921", \
                            "2.0610476348, 2.0815544791, 2.154858265, 2.4371908938, 3.6072937395");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0678895698, 0.08643744, 0.1659608812, 0.5256024268, 2.0598248702", \
                            "0.0680996254, 0.0858662261, 0.1659174678, 0.5256129822, 2.0598523288", \
                            "0.0677288063, 0.0864246097, 0.1658342693, 0.5255773941, 2.0598354603", \
                            "0.0680222254, 0.0863018819, 0.1661389899, 0.5256887279, 2.0598448487", \
                            "0.0682645799, 0.0862078856, 0.1659209987, 0.5256085494, 2.0598533151");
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
