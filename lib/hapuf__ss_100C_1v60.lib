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
    input_voltage ("clock_swing_0v943") {
        vil : 0.0;
        vih : 0.943;
        vimin : 0.0;
        vimax : 0.943;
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
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template ("input_energy_template") {
        variable_1 : input_transition_time;
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "rcdrv_a1_4_row";
        index_1 ("0.2937272835");
        index_2 ("0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.905, 0.91, 0.915, 0.92, 0.925, 0.93, 0.935, 0.94, 0.945, 0.95, 0.955, 0.96, 0.965, 0.97, 0.975, 0.98, 0.985, 0.99, 0.995, 1.0");
        values ("0.0, 0.013755, 0.034387, 0.055919, 0.087524, 0.114975, 0.142331, 0.172074, 0.207561, 0.258313, 0.38119, 0.544417, 0.915138, 0.959508, 1.00247, 1.050531, 1.102222, 1.158939, 1.215634, 1.271334, 1.331999, 1.402434, 1.485715, 1.583015, 1.694698, 1.82159, 1.965451, 2.129134, 2.316208, 2.531205, 2.780028, 3.070619, 3.414073");
    }

    cell ("rcsff_1") {
        area : 20.0192;
        cell_leakage_power : 8.8547428;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.1309609;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.1309609;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.1240553;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.1240553;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 17.58718;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 17.58368;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 17.58016;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 17.57689;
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
            capacitance : 0.0058741823;
            rise_capacitance : 0.0058741823;
            fall_capacitance : 0.0058112872;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v943";
            driver_waveform_rise : "rcdrv_a1_4_row";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0085003142, 0.0083892425, 0.008220873, 0.0081203324, 0.0086913267");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0159175006, 0.0157417807, 0.0156660473, 0.0154762584, 0.0154368558");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.2548, 0.3, 1.5");
                    values ("0.2529769206, 0.6342588906, 0.6937949219, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.2548, 0.3, 1.5");
                    values ("0.7864981229, 0.9165138324, 0.9411428642, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002359567;
            rise_capacitance : 0.0023497464;
            fall_capacitance : 0.002359567;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013127718, 0.0012478557, 0.0011112254, 0.0010130673, 0.001392057");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0062816034, 0.0060867154, 0.005955898, 0.0059489396, 0.0063224656");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2548, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("-0.0432769458, -0.0317759536, -0.0203559116, 0.7756790746", \
                            "-0.2155729714, -0.2015714897, -0.1956255101, 0.3171418133", \
                            "-0.2381135151, -0.2272704698, -0.2200072446, 0.2549927554", \
                            "-0.6259968279, -0.6216016792, -0.6160923025, -0.5514194869");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2548, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.0033313031, 0.0144251215, 0.0335247908, 0.5260737823", \
                            "-0.2014560051, -0.2014560051, -0.1886254222, 0.2816137445", \
                            "-0.2121362555, -0.2241202702, -0.2151619368, 0.2598380632", \
                            "-0.6065014901, -0.6065014901, -0.6414962737, -0.3153343529");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2548, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.1284807061, 0.1171003235, 0.1049400377, 0.2572823737", \
                            "0.325802442, 0.325802442, 0.3093003929, 0.4896040173", \
                            "0.3460265357, 0.3460265357, 0.3278729259, 0.5191681397", \
                            "0.766993515, 0.766993515, 0.766993515, 1.0361712021");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2548, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.2244704592, 0.2337207299, 0.2452083438, 1.008519953", \
                            "0.4712203243, 0.4897455149, 0.5094097325, 1.036208039", \
                            "0.5085388704, 0.5204460669, 0.5393879101, 1.0509775958", \
                            "0.7400400958, 0.7605968315, 0.8028460948, 1.5350960948");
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
                    values ("0.0144837691, 0.014531342, 0.0146019682, 0.0146885805, 0.0157301144", \
                            "0.0144413986, 0.0144847203, 0.0145601415, 0.0146612675, 0.0156917096", \
                            "0.0143681171, 0.0143983174, 0.0144729243, 0.0146104674, 0.015643606", \
                            "0.0142316657, 0.0142486254, 0.0143154728, 0.0145055194, 0.0156155101", \
                            "0.0141492031, 0.0141471408, 0.0141866678, 0.0144008877, 0.0155827142");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0112042761, 0.0112333834, 0.0111535889, 0.0108995085, 0.01075741", \
                            "0.0111871387, 0.0112159515, 0.0111401109, 0.0108853151, 0.0107430283", \
                            "0.0111398405, 0.0111692036, 0.0111083858, 0.01085467, 0.0107094723", \
                            "0.0110602927, 0.0111003267, 0.0110760509, 0.0108364919, 0.0106657203", \
                            "0.0109309742, 0.0109775871, 0.0110074148, 0.0108294157, 0.010635452");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3234626966, 0.3625272338, 0.5104006817, 1.1060951114, 3.5874520652", \
                            "0.3677155458, 0.4068896675, 0.5550460422, 1.1510166283, 3.6325582433", \
                            "0.4679021577, 0.5078886583, 0.6576490893, 1.2546887858, 3.7367775343", \
                            "0.6969306895, 0.7392677163, 0.8927926734, 1.4920925123, 3.9760926591", \
                            "1.2274277058, 1.2763167916, 1.440219225, 2.0435360848, 4.5316163419");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1297897736, 0.174987542, 0.3563312166, 1.0084347464, 3.5623732902", \
                            "0.1299143481, 0.1756561653, 0.3564727323, 1.0084004778, 3.5623645639", \
                            "0.1341596585, 0.1791633616, 0.3587507266, 1.0088631124, 3.5623783297", \
                            "0.1465688191, 0.1907940878, 0.3649297105, 1.0100817281, 3.5630048727", \
                            "0.1782385301, 0.2205288006, 0.3817050802, 1.0129320532, 3.5652977016");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4597434375, 0.4830603364, 0.5717683456, 0.9325291142, 2.444814723", \
                            "0.5050822664, 0.5283895901, 0.6170517578, 0.9778425459, 2.4902344495", \
                            "0.6087986446, 0.632234051, 0.7213283913, 1.0821539631, 2.5948082523", \
                            "0.8482873209, 0.8720258977, 0.961837043, 1.3229636278, 2.8357530575", \
                            "1.3998977177, 1.4242627892, 1.5153496076, 1.8776980718, 3.3911601937");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.076369029, 0.1027202415, 0.2140376194, 0.7047505669, 2.7810810128", \
                            "0.0768323737, 0.1026309034, 0.2139149662, 0.7048068664, 2.7810789544", \
                            "0.0757977464, 0.1019973067, 0.2142932457, 0.7046806409, 2.7810851744", \
                            "0.0776642306, 0.103844655, 0.2147942562, 0.7048153228, 2.7808531534", \
                            "0.0800707761, 0.1054568816, 0.2162131127, 0.7053351787, 2.7807965692");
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
                    values ("0.0112042761, 0.0112996289, 0.0114897263, 0.0116759922, 0.012742654", \
                            "0.0111871387, 0.011276217, 0.0114682332, 0.0116689588, 0.0127410473", \
                            "0.0111398405, 0.0112166379, 0.011400168, 0.0116377419, 0.012732941", \
                            "0.0110602927, 0.0111202669, 0.0112902791, 0.0115796539, 0.0127170026", \
                            "0.0109309742, 0.0109679725, 0.0111067006, 0.0114243019, 0.0126463779");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0144837691, 0.014540441, 0.0145736426, 0.0145102841, 0.0144817787", \
                            "0.0144413986, 0.0144996318, 0.0145354813, 0.0144724555, 0.0144303788", \
                            "0.0143681171, 0.0144265289, 0.0144693637, 0.0144072085, 0.0143511313", \
                            "0.0142316657, 0.014294758, 0.0143620581, 0.0143093435, 0.0142802945", \
                            "0.0141492031, 0.0142143764, 0.0143138519, 0.014303774, 0.0142622567");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3563110653, 0.3963810909, 0.5462997664, 1.1434240393, 3.6239500427", \
                            "0.4010777102, 0.4413836785, 0.5915359569, 1.1888514259, 3.6695572068", \
                            "0.5045600994, 0.5454821734, 0.6970907539, 1.2954498688, 3.7767598728", \
                            "0.7420952353, 0.7851527526, 0.9405336679, 1.5411194829, 4.0242182012", \
                            "1.2891367709, 1.338088038, 1.5031731135, 2.1078132305, 4.5947852041");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1389362434, 0.1838094253, 0.3599464409, 1.0067524209, 3.5570240907", \
                            "0.1387496205, 0.184076842, 0.3601267447, 1.0067568049, 3.5570398182", \
                            "0.143221274, 0.1880419979, 0.3622563179, 1.0072332515, 3.5570276382", \
                            "0.1561107334, 0.1993434183, 0.3691736879, 1.0085014021, 3.5576417078", \
                            "0.1861677599, 0.2278074339, 0.3856467347, 1.0114687887, 3.5597228761");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4278062623, 0.4511878543, 0.5403720834, 0.9030100422, 2.4166730288", \
                            "0.4723025189, 0.4955824801, 0.5849416917, 0.9475837434, 2.4613988993", \
                            "0.5729812207, 0.5964728325, 0.685963266, 1.0487136326, 2.5627838313", \
                            "0.8042109197, 0.8278260734, 0.9179076219, 1.280933877, 2.7953221154", \
                            "1.3395124117, 1.36373487, 1.455002798, 1.8191159834, 3.3344588903");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0772353634, 0.1028912795, 0.2157855026, 0.7079835395, 2.7844570241", \
                            "0.076731604, 0.1034072015, 0.2158657366, 0.7079588522, 2.7844666628", \
                            "0.0769474451, 0.1029686392, 0.2156676085, 0.7079433803, 2.7844572835", \
                            "0.0789758506, 0.1047742091, 0.216522757, 0.7080356268, 2.784230596", \
                            "0.0810771426, 0.1066639263, 0.2180882829, 0.7085491118, 2.7841483651");
                }
            }
        }
    }

    cell ("sapuf_1") {
        area : 21.2704;
        cell_leakage_power : 25.183098425;
        leakage_power () {
            when : "!CLK&!Q";
            value : 0.1177468;
        }
        leakage_power () {
            when : "!CLK&Q";
            value : 0.1177469;
        }
        leakage_power () {
            when : "CLK&!Q";
            value : 50.24845;
        }
        leakage_power () {
            when : "CLK&Q";
            value : 50.24845;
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
            capacitance : 0.0073215734;
            rise_capacitance : 0.0073215734;
            fall_capacitance : 0.0072457511;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v88";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0171795245, 0.0166751045, 0.0155960389, 0.0144762077, 0.014434266");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0188564827, 0.0187249857, 0.0186152727, 0.0184078178, 0.0183870707");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.6171014648, 0.9502945964, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.6126334635, 1.7051261393, 2.5025");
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
                    values ("0.0097832991, 0.0115998761, 0.0115399013, 0.0116198334, 0.0129022684", \
                            "0.0100831255, 0.0096600107, 0.0116294329, 0.0117218159, 0.0130069311", \
                            "0.0105953749, 0.0104400944, 0.0096969175, 0.0119968612, 0.0133098053", \
                            "0.0110904266, 0.0110536252, 0.0109215491, 0.0106689179, 0.0114885477", \
                            "0.0104247541, 0.010358479, 0.0116095427, 0.0117481186, 0.0130541445");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0114199202, 0.0129995907, 0.0130709994, 0.012729612, 0.0122651653", \
                            "0.0116339122, 0.011422515, 0.0131073742, 0.0127702426, 0.0123168319", \
                            "0.0120139827, 0.0120056731, 0.0115657653, 0.0128572678, 0.0124455265", \
                            "0.012428511, 0.0124912971, 0.0125039799, 0.0119359114, 0.0110665561", \
                            "0.0120011979, 0.012039048, 0.013100231, 0.0128004718, 0.0123311569");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.6308925662, 0.6265323573, 0.772394972, 1.3689605649, 3.8512250597", \
                            "0.6394937704, 0.6752295557, 0.7808855191, 1.3774147522, 3.8596815232", \
                            "0.6846933462, 0.7213660828, 0.865837433, 1.4226909304, 3.9049598497", \
                            "0.8747939863, 0.9122144415, 1.0587927459, 1.6540429269, 4.1356200443", \
                            "1.4891626559, 1.526649061, 1.6461040089, 2.2432012023, 4.7276296111");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1901332398, 0.2308140699, 0.4170656752, 1.0857915258, 3.6599619825", \
                            "0.1899567557, 0.2328667773, 0.4169462717, 1.0857844294, 3.6599626685", \
                            "0.1895586251, 0.2327410569, 0.4177508911, 1.0858393242, 3.6599819462", \
                            "0.1893476801, 0.2329368272, 0.4178948304, 1.0858929164, 3.659977487", \
                            "0.1865845185, 0.2309679792, 0.4165495507, 1.0857749013, 3.6599781417");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.8846587696, 0.819016982, 0.9312687207, 1.311985937, 2.8303524141", \
                            "0.8798024582, 0.926552315, 0.9320722158, 1.3122157766, 2.8304427407", \
                            "0.9056076133, 0.943918827, 1.0780563588, 1.3362027541, 2.8537312223", \
                            "1.0846095387, 1.1169846067, 1.2312436754, 1.6259215878, 3.1571841195", \
                            "1.7202030502, 1.7507970272, 1.7819624573, 2.1573360465, 3.6816947377");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1057441615, 0.1299172865, 0.2391096348, 0.7267256732, 2.8027445798", \
                            "0.1055189956, 0.1305080914, 0.2389466011, 0.7268001965, 2.8027990141", \
                            "0.10553979, 0.1303552167, 0.2389463484, 0.7267885372, 2.802730156", \
                            "0.105498889, 0.1302419053, 0.2391650472, 0.726782288, 2.8028242643", \
                            "0.1053008996, 0.1299934301, 0.2390183381, 0.7267487982, 2.802816172");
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
                    values ("0.0114199202, 0.0121522187, 0.0122398146, 0.0127343402, 0.0146563433", \
                            "0.0116339122, 0.0122316937, 0.0123504778, 0.0128780388, 0.0147475201", \
                            "0.0120139827, 0.0123870251, 0.0124077015, 0.0129060177, 0.0147719368", \
                            "0.012428511, 0.0110683953, 0.0124351002, 0.0126489438, 0.0146512571", \
                            "0.0120011979, 0.0121995711, 0.0126887512, 0.0134706369, 0.0144946552");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0097832991, 0.0107014753, 0.0109005777, 0.0112931007, 0.0115131807", \
                            "0.0100831255, 0.0108528557, 0.0111031488, 0.0115982951, 0.0117847415", \
                            "0.0105953749, 0.0110924653, 0.0111859112, 0.0115954647, 0.0117773923", \
                            "0.0110904266, 0.009579601, 0.0111185405, 0.0109432145, 0.0111995953", \
                            "0.0104247541, 0.0107012557, 0.0112512509, 0.0114833722, 0.0104505166");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.7430942131, 0.771020898, 0.9631353567, 1.5902696438, 4.0551947572", \
                            "0.7383205993, 0.7682578651, 0.9578084967, 1.5824683335, 4.0501362941", \
                            "0.7642632688, 0.7979174515, 0.9906922309, 1.6176617299, 4.0863552821", \
                            "0.9433373701, 1.0499388933, 1.1827400285, 1.8270068485, 4.2933252191", \
                            "1.5790604271, 1.6156520165, 1.7581479058, 2.3453121494, 4.8977580484");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2020805312, 0.2420417259, 0.4233873647, 1.0875307167, 3.6604159442", \
                            "0.1999313378, 0.241000144, 0.4230518608, 1.0875229777, 3.6604238181", \
                            "0.1982748766, 0.2397693774, 0.4227187019, 1.0875360181, 3.6604221234", \
                            "0.1971438889, 0.2433896529, 0.4227465848, 1.0874676779, 3.6604067304", \
                            "0.1953775866, 0.2378688384, 0.4214374613, 1.0873994512, 3.6604172909");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.7716353777, 0.805653282, 0.9590914379, 1.4303963724, 2.9750310755", \
                            "0.7801936059, 0.814008078, 0.9684433833, 1.446834296, 2.9950711533", \
                            "0.8253218215, 0.8569677106, 1.0073600032, 1.4819448379, 3.0291590325", \
                            "1.0154368654, 1.0761224116, 1.1863834958, 1.6380218839, 3.176349364", \
                            "1.629420967, 1.6561801835, 1.7547348535, 2.1283189469, 3.7017388987");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1050338355, 0.1305313106, 0.2393037855, 0.7274982396, 2.8035263933", \
                            "0.1052901612, 0.1304236831, 0.2391974685, 0.7275803301, 2.8035717367", \
                            "0.1054425841, 0.1303498918, 0.2395862108, 0.7274984463, 2.803527049", \
                            "0.1048741518, 0.1304096449, 0.239579416, 0.7275624189, 2.8035917305", \
                            "0.1047915057, 0.1302975888, 0.2393665611, 0.7275421203, 2.8035830098");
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
