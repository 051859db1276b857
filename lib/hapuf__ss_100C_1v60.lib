/* hapuf at ss_100C_1v60, written by char/liberty.tcl from ngspice runs of the extracted cells */
library ("hapuf__ss_100C_1v60") {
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
    nom_temperature : 100.0;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0;
        voltage : 1.6;
        temperature : 100.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0.0);
    input_voltage ("clock_swing_0v88") {
        vil : 0.0;
        vih : 0.88;
        vimin : 0.0;
        vimax : 0.88;
    }
    output_voltage ("output_swing_0v98") {
        vol : 0.0;
        voh : 0.98;
        vomin : 0.0;
        vomax : 0.98;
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
        cell_leakage_power : 25.1939161625;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.1345226;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.1345225;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.1276172;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.127617;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 50.26198;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 50.25845;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 50.25461;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 50.25201;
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
            capacitance : 0.0059519666;
            rise_capacitance : 0.0059519666;
            fall_capacitance : 0.0058954594;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v88";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0096744779, 0.009683357, 0.0094434511, 0.0091180274, 0.0088387107");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0158973744, 0.0157921383, 0.0157267531, 0.0155640065, 0.0156186928");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2762189128, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.8820999623, 1.1302561919, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023587383;
            rise_capacitance : 0.0023504717;
            fall_capacitance : 0.0023587383;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013229398, 0.0012514853, 0.0011179944, 0.0010186586, 0.0013953208");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0062552921, 0.0060621437, 0.0059292886, 0.0059264914, 0.0063102271");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0411842651, 0.1650657349, 0.7563630218", \
                            "-0.3424653773, -0.2421006775, 0.2397709257", \
                            "-0.7966874077, -0.7599314471, -0.6323443541");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.00056946, 0.2185777105, 0.5178456385", \
                            "-0.3071543615, -0.1234415766, 0.1676886451", \
                            "-0.7751464116, -0.7344813688, -0.4480834129");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1024585658, 0.159471892, 0.2584191709", \
                            "0.4022746303, 0.4153584031, 0.5389344285", \
                            "0.8589339016, 0.8589339016, 1.0342400058");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2395732345, 0.4355107345, 0.9931688973", \
                            "0.5085068673, 0.6930860426, 1.1360631259", \
                            "0.8251256259, 1.1990217481, 1.4921524494");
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
                    values ("0.0146408473, 0.0146807571, 0.0147606773, 0.0148759089, 0.0159316442", \
                            "0.014614406, 0.0146545339, 0.0147368017, 0.0148563527, 0.0159055218", \
                            "0.0145456181, 0.0145841695, 0.0146681601, 0.0148017662, 0.0158538337", \
                            "0.0144709089, 0.0144995568, 0.0145673901, 0.0147189947, 0.015794405", \
                            "0.0144057868, 0.0144102907, 0.0144440685, 0.0146289364, 0.0157697526");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0111329086, 0.0111674187, 0.0111035046, 0.0108516942, 0.0107053376", \
                            "0.0111438235, 0.0111775494, 0.0111137555, 0.0108600942, 0.010711285", \
                            "0.0111677382, 0.0112025287, 0.011141627, 0.0108841038, 0.0107347968", \
                            "0.0111883612, 0.0112250676, 0.0111701841, 0.0109074233, 0.0107502788", \
                            "0.0110578718, 0.0110961872, 0.0110706778, 0.0108329755, 0.0106545726");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3465792614, 0.3869380151, 0.5374221939, 1.1343982208, 3.6168860022", \
                            "0.3615892335, 0.4019836551, 0.5525221191, 1.1495750213, 3.6321457866", \
                            "0.4171160515, 0.4575523575, 0.6082426777, 1.2055944005, 3.6882905761", \
                            "0.6095915897, 0.6500207899, 0.8008168404, 1.3984716433, 3.881668868", \
                            "1.2220305052, 1.2631608355, 1.4145647889, 2.0128432096, 4.4975253601");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1353617716, 0.1800963664, 0.3596308972, 1.0090158735, 3.5633646848", \
                            "0.1350586329, 0.1801393326, 0.3596671455, 1.0089454909, 3.5633454489", \
                            "0.1348674066, 0.1808155279, 0.3598840255, 1.009056848, 3.5633715021", \
                            "0.1355945046, 0.180573899, 0.3601246054, 1.0089951095, 3.5633479394", \
                            "0.1424270856, 0.1862939792, 0.3619411155, 1.009098942, 3.5633707212");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4824517695, 0.5059440247, 0.5950754073, 0.9560430159, 2.468274866", \
                            "0.4990773196, 0.5227452133, 0.6118253466, 0.9727817583, 2.4851044892", \
                            "0.5591851691, 0.5827132907, 0.6718489172, 1.0328074642, 2.5451659445", \
                            "0.7554114492, 0.7790075087, 0.8682276605, 1.2291763759, 2.7417174442", \
                            "1.368233987, 1.3918884576, 1.4814941843, 1.8426982841, 3.3554657474");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0766390241, 0.103097478, 0.2144761026, 0.7048213647, 2.7810553289", \
                            "0.076526118, 0.1024840834, 0.2145605779, 0.7049005814, 2.7810367348", \
                            "0.0774041881, 0.1032201034, 0.2143119824, 0.7049338628, 2.7810324196", \
                            "0.0775571513, 0.1031834347, 0.2144875579, 0.7049657829, 2.7810711386", \
                            "0.0777259186, 0.1034077462, 0.2144583204, 0.7049619848, 2.7810622424");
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
                    values ("0.0111329086, 0.0112218899, 0.0114152896, 0.011629331, 0.0127124682", \
                            "0.0111438235, 0.0112284162, 0.0114239527, 0.0116427393, 0.0127250976", \
                            "0.0111677382, 0.0112483938, 0.0114442087, 0.0116772604, 0.0127643405", \
                            "0.0111883612, 0.0112612995, 0.0114417048, 0.0116899672, 0.0127923983", \
                            "0.0110578718, 0.0111074482, 0.0112452771, 0.0115182443, 0.0126914396");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0146408473, 0.0146992175, 0.0147400584, 0.0146745343, 0.0146413202", \
                            "0.014614406, 0.0146728135, 0.0147134546, 0.0146466567, 0.0146062498", \
                            "0.0145456181, 0.0146063947, 0.0146465278, 0.0145735845, 0.0145340802", \
                            "0.0144709089, 0.0145329542, 0.0145773639, 0.0144988225, 0.0144595281", \
                            "0.0144057868, 0.0144693641, 0.0145385658, 0.0144834159, 0.0144312441");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.377995549, 0.4192471043, 0.5715976611, 1.1700057214, 3.6515819307", \
                            "0.3945396056, 0.4358311351, 0.5883810823, 1.1868744577, 3.6685480409", \
                            "0.4541500989, 0.4955617728, 0.6483332021, 1.2471498439, 3.7289418159", \
                            "0.6499929264, 0.6914590579, 0.8443423866, 1.4434424717, 3.9257232863", \
                            "1.2623797435, 1.3041270054, 1.4567531904, 2.05618785, 4.5398973455");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1443076939, 0.1889976343, 0.363398382, 1.0074583019, 3.5579078516", \
                            "0.1446122779, 0.1888275399, 0.3634841347, 1.0074633849, 3.5579207874", \
                            "0.1445937287, 0.1896528246, 0.3638441474, 1.0074330501, 3.5578916274", \
                            "0.1451170804, 0.1903029309, 0.3642225919, 1.0074215139, 3.5579006901", \
                            "0.1496875062, 0.1937753148, 0.3653729225, 1.0074881746, 3.5578916957");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4522624811, 0.4757250197, 0.5652154308, 0.928019804, 2.4417120874", \
                            "0.4673734725, 0.4907875981, 0.5802958345, 0.9431251563, 2.4568611354", \
                            "0.5229878782, 0.5464447913, 0.6361106776, 0.998856836, 2.5127103313", \
                            "0.7158931818, 0.7394089277, 0.8290708409, 1.1918506045, 2.7059083552", \
                            "1.3287983591, 1.3523921918, 1.4424561242, 1.805502193, 3.3199926427");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0781067335, 0.1036378493, 0.2160574906, 0.7080898768, 2.7844268716", \
                            "0.0782195277, 0.1040416338, 0.2159549316, 0.7080491889, 2.7844388339", \
                            "0.0777996008, 0.1041830404, 0.2163317642, 0.7080663801, 2.7844159602", \
                            "0.0783924397, 0.104190425, 0.2161036791, 0.7080940284, 2.7844340854", \
                            "0.0787574414, 0.1046255519, 0.2164135409, 0.7080947691, 2.7844464019");
                }
            }
        }
    }

    cell ("rcdrv_a1_4") {
        area : 23.7728;
        cell_leakage_power : 981.4362387;
        leakage_power () {
            when : "!A";
            value : 0.1824774;
        }
        leakage_power () {
            when : "A";
            value : 1962.69;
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
            capacitance : 0.0016645615;
            rise_capacitance : 0.0016645028;
            fall_capacitance : 0.0016645615;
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
            output_voltage : "output_swing_0v98";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0240085489, 0.0240185015, 0.0238724193, 0.0227042176, 0.0100100144", \
                            "0.0238146693, 0.0238264128, 0.0236901633, 0.0225287586, 0.0098067267", \
                            "0.0231114974, 0.0231147976, 0.0230030028, 0.0219039331, 0.0091238633", \
                            "0.021527371, 0.021517655, 0.021394876, 0.020352012, 0.0073536743", \
                            "0.0178883205, 0.0178664017, 0.0177027434, 0.0166492681, 0.0028539876");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0176087487, 0.0173873798, 0.017320827, 0.0173243404, 0.0173285952", \
                            "0.0175516658, 0.0173296293, 0.0172628863, 0.017266364, 0.0172705709", \
                            "0.0176827497, 0.0174678325, 0.0174052607, 0.0174103202, 0.0174150243", \
                            "0.0187579374, 0.0185692926, 0.0185301308, 0.0185490233, 0.0185596105", \
                            "0.0231373068, 0.0228897033, 0.0228368084, 0.0228666783, 0.0228844727");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.2573573204, 0.2633071454, 0.2836178636, 0.3337403083, 0.4620154884", \
                            "0.2670008878, 0.272949321, 0.2932756002, 0.3434463091, 0.4717790009", \
                            "0.298652968, 0.304579935, 0.324895189, 0.3751925194, 0.5037543494", \
                            "0.3733079856, 0.3792348574, 0.3995930094, 0.4501347905, 0.5792002379", \
                            "0.474355366, 0.4802674365, 0.5006672881, 0.551539539, 0.681327256");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.1278445056, 0.131565997, 0.1478958132, 0.2063699098, 0.4786717438", \
                            "0.1279868471, 0.1317374502, 0.1480764431, 0.2068074258, 0.4798234843", \
                            "0.128737038, 0.1324131574, 0.1488860187, 0.2082540667, 0.4835436919", \
                            "0.1304701071, 0.1340731292, 0.1507559642, 0.2115568813, 0.4919878345", \
                            "0.1333460928, 0.1369367175, 0.1539690888, 0.2164551346, 0.5028152593");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.1553198647, 0.1639377823, 0.1988546526, 0.3114268825, 0.685487257", \
                            "0.1655868488, 0.1742097253, 0.2091258335, 0.32169554, 0.6957592007", \
                            "0.2049446003, 0.213589347, 0.2485166846, 0.3610950083, 0.7351533856", \
                            "0.351122997, 0.3604108968, 0.3966186583, 0.5098830624, 0.8839455496", \
                            "0.6834587243, 0.6973082319, 0.7486604023, 0.882516134, 1.2625708288");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0475029213, 0.0553330986, 0.0949238134, 0.2395515007, 0.7755198941", \
                            "0.0475002358, 0.0552895353, 0.0949348024, 0.2395596791, 0.7755210794", \
                            "0.0475432259, 0.0554241524, 0.0949564759, 0.2395719913, 0.775519927", \
                            "0.051667556, 0.0593420972, 0.0976115818, 0.2402472812, 0.7755360388", \
                            "0.0820890121, 0.0910231225, 0.1325255571, 0.2646666468, 0.7799257185");
                }
            }
        }
    }
}
