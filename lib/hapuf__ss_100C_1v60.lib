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
    input_voltage ("clock_swing_0v89") {
        vil : 0.0;
        vih : 0.89;
        vimin : 0.0;
        vimax : 0.89;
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
        cell_leakage_power : 21.4702149125;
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
            value : 42.81451;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 42.81111;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 42.80727;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 42.80455;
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
            capacitance : 0.0059449352;
            rise_capacitance : 0.0059449352;
            fall_capacitance : 0.0058883355;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v89";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0097555169, 0.0097977489, 0.0095257076, 0.0091500933, 0.008896261");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0159141308, 0.0158023658, 0.0157279463, 0.01556133, 0.0156125616");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2704084147, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.8898744717, 1.1431485494, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023483693;
            rise_capacitance : 0.0023396857;
            fall_capacitance : 0.0023483693;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0010005467, 0.0009186947, 0.0007824517, 0.0006893217, 0.0010745434");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.006289686, 0.0061097042, 0.0059652796, 0.0059717119, 0.0063613704");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.040050429, 0.1383275832, 0.7615508722", \
                            "-0.3382819439, -0.2420119187, 0.2150091185", \
                            "-0.7909891126, -0.7466478081, -0.6154581607");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0013169792, 0.2123545549, 0.5047202072", \
                            "-0.3202797928, -0.1249966691, 0.1614670364", \
                            "-0.7713454636, -0.7201965603, -0.4393111186");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1076358724, 0.1624707818, 0.2576560481", \
                            "0.3979657488, 0.4169457708, 0.5368819444", \
                            "0.8478194444, 0.8478194444, 1.0111722575");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2349430481, 0.4308805481, 0.9943163382", \
                            "0.5028913732, 0.6878929399, 1.1308700233", \
                            "0.8268958793, 1.1815594153, 1.4778396122");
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
                    values ("0.0149677128, 0.0150068496, 0.0150851073, 0.0152013798, 0.0162635898", \
                            "0.0149492972, 0.0149884434, 0.0150697523, 0.0151898852, 0.0162441056", \
                            "0.014896402, 0.0149335422, 0.0150156186, 0.0151495668, 0.0162082647", \
                            "0.0148382218, 0.0148657297, 0.0149310434, 0.0150830405, 0.0161652349", \
                            "0.014724537, 0.0147293228, 0.0147602297, 0.0149465828, 0.0160928418");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0111341532, 0.01116782, 0.0111019134, 0.0108480667, 0.0107020744", \
                            "0.0111411983, 0.0111757414, 0.0111105556, 0.0108550837, 0.0107056604", \
                            "0.0111657924, 0.0111998012, 0.0111360434, 0.010876659, 0.0107276458", \
                            "0.0111801363, 0.0112170868, 0.0111590631, 0.0108939751, 0.0107383046", \
                            "0.0110522223, 0.0110907292, 0.0110651673, 0.0108256049, 0.0106453747");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3450303023, 0.3854303671, 0.5360706564, 1.1331078342, 3.6153614095", \
                            "0.3598472121, 0.4002927146, 0.5510649002, 1.1481758417, 3.6305074786", \
                            "0.4152187921, 0.4557093555, 0.6066309227, 1.204009065, 3.6865214852", \
                            "0.6054715377, 0.645936753, 0.7969347844, 1.3946552503, 3.8777250386", \
                            "1.2043682512, 1.2456165775, 1.3972119831, 1.9955742786, 4.4800961627");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1353176623, 0.1802557198, 0.3597708759, 1.0089668234, 3.5631220199", \
                            "0.1351048479, 0.179915709, 0.359806954, 1.0089109806, 3.5631054661", \
                            "0.1350003387, 0.1806983165, 0.3600142223, 1.0089716054, 3.5631171324", \
                            "0.1359230995, 0.1808906534, 0.3603115664, 1.0090026058, 3.5631132775", \
                            "0.1420592359, 0.1865391922, 0.3623043295, 1.0090764247, 3.5631279374");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4770521081, 0.5005330085, 0.5895933503, 0.9506060655, 2.4626485061", \
                            "0.4932028451, 0.5167241591, 0.6059045376, 0.9668721439, 2.4789771371", \
                            "0.5521177416, 0.575768675, 0.6649192047, 1.0258846627, 2.5381293585", \
                            "0.7448243817, 0.7684735174, 0.8578747056, 1.2187952565, 2.7312399544", \
                            "1.3455335318, 1.3692402069, 1.4588960866, 1.8201305248, 3.3328256337");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0773268373, 0.1031190834, 0.2143022916, 0.7049247161, 2.7810513678", \
                            "0.0767522123, 0.1031864449, 0.2145860987, 0.7048539495, 2.7810068573", \
                            "0.0770817392, 0.1025858295, 0.2146574334, 0.7049753687, 2.7810825267", \
                            "0.0766502082, 0.1031976978, 0.2148281954, 0.7049355407, 2.7810767461", \
                            "0.0777739898, 0.103299613, 0.2146808333, 0.7050089659, 2.7810716476");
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
                    values ("0.0111341532, 0.0112216572, 0.0114156425, 0.0116260974, 0.0127080725", \
                            "0.0111411983, 0.0112286508, 0.0114233277, 0.0116380088, 0.0127180191", \
                            "0.0111657924, 0.0112471078, 0.0114420562, 0.0116703517, 0.0127549713", \
                            "0.0111801363, 0.0112554951, 0.011433973, 0.0116786088, 0.0127781001", \
                            "0.0110522223, 0.0111013176, 0.0112391085, 0.0115122757, 0.0126835805");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0149677128, 0.0150264733, 0.015066055, 0.0149951745, 0.0149626456", \
                            "0.0149492972, 0.0150084308, 0.0150476323, 0.014974672, 0.0149348904", \
                            "0.014896402, 0.0149572993, 0.0149959543, 0.0149175123, 0.0148787101", \
                            "0.0148382218, 0.0149005727, 0.0149432753, 0.0148596348, 0.0148207818", \
                            "0.014724537, 0.0147892599, 0.0148573912, 0.014797986, 0.014745224");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3723469917, 0.4135521451, 0.5657989901, 1.164096283, 3.6452517278", \
                            "0.3885399304, 0.4297726375, 0.5821380202, 1.1805134011, 3.6617631808", \
                            "0.447056775, 0.4883900409, 0.64113839, 1.2397702338, 3.7211914551", \
                            "0.6395946878, 0.6809465691, 0.8336654461, 1.4325998826, 3.91455882", \
                            "1.239709576, 1.2813737038, 1.4341107923, 2.0334513361, 4.5168488084");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1432648782, 0.1884654055, 0.363151704, 1.0072728989, 3.5576834311", \
                            "0.1439985096, 0.1887843881, 0.3633050138, 1.0073688409, 3.5576836013", \
                            "0.1446017553, 0.1890376915, 0.3635805975, 1.0073721258, 3.5576975103", \
                            "0.1452519181, 0.1898311659, 0.363976157, 1.0074351965, 3.5576946181", \
                            "0.1497811525, 0.1938324013, 0.3653121092, 1.0073924854, 3.5576854084");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4510155292, 0.4745595502, 0.5641755771, 0.9270065611, 2.4405947009", \
                            "0.4660392825, 0.489524773, 0.5791190128, 0.9419950492, 2.4556611865", \
                            "0.5215220321, 0.5450384122, 0.6347903039, 0.997573799, 2.5113699285", \
                            "0.7120881667, 0.7357225513, 0.8255001814, 1.1882852962, 2.7023853038", \
                            "1.3113566546, 1.3350270059, 1.425272673, 1.7883408249, 3.3027692437");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0781193544, 0.1037239743, 0.2163097797, 0.7081541867, 2.7843974999", \
                            "0.0783826241, 0.1041332723, 0.2161615462, 0.7081231196, 2.784423431", \
                            "0.0781581671, 0.1043873097, 0.2164843729, 0.7081019142, 2.7844159966", \
                            "0.0784176817, 0.1040469371, 0.2164573945, 0.708194506, 2.7844152748", \
                            "0.0786074661, 0.1048516423, 0.2167935248, 0.7081726627, 2.7844520029");
                }
            }
        }
    }
}
