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
        cell_leakage_power : 25.1920103;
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
            value : 50.26212;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 50.25781;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 50.25429;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 50.25183;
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
            capacitance : 0.0059450408;
            rise_capacitance : 0.0059450408;
            fall_capacitance : 0.0058903064;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v88";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0087519403, 0.0087770751, 0.0085379281, 0.0081836953, 0.0080091368");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0156419199, 0.015519465, 0.0154477833, 0.0152928281, 0.0153649418");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2645979167, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.7864981229, 1.0534383265, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023595554;
            rise_capacitance : 0.0023497428;
            fall_capacitance : 0.0023595554;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013127381, 0.0012477679, 0.0011111293, 0.0010130479, 0.0013919142");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0062814836, 0.0060866244, 0.0059557989, 0.0059487889, 0.0063222955");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0396095791, 0.1666404209, 0.7701978359", \
                            "-0.3383959141, -0.2336943425, 0.2473143971", \
                            "-0.7891439362, -0.7512299048, -0.6276527517");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0061645984, 0.2261028595, 0.5276644929", \
                            "-0.3129892503, -0.1131774034, 0.1794869417", \
                            "-0.7684455438, -0.7210863215, -0.436096143");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1202919146, 0.1617510802, 0.2514246709", \
                            "0.4061121709, 0.4202015863, 0.5306053812", \
                            "0.8569734409, 0.8569734409, 1.029722859");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2261773901, 0.4324273901, 0.9858988965", \
                            "0.5062961423, 0.6821003149, 1.1250773983", \
                            "0.8412094967, 1.1846571823, 1.4693804794");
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
                    values ("0.0144547666, 0.0144998992, 0.0145760283, 0.0146742404, 0.015718008", \
                            "0.0144376893, 0.0144829617, 0.0145607374, 0.0146629156, 0.015699005", \
                            "0.014383984, 0.0144271139, 0.0145081513, 0.0146219443, 0.0156620988", \
                            "0.0143212124, 0.0143531736, 0.014418929, 0.0145561102, 0.0156202854", \
                            "0.0142450548, 0.0142526435, 0.0142884132, 0.0144693958, 0.0156042686");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0111679004, 0.0111991309, 0.0111289002, 0.0108783188, 0.0107328295", \
                            "0.0111728532, 0.0112041907, 0.011135313, 0.0108832486, 0.0107383722", \
                            "0.0111874278, 0.0112205092, 0.0111532517, 0.0108969308, 0.0107512133", \
                            "0.0111878609, 0.0112217211, 0.0111601693, 0.0108990669, 0.0107464693", \
                            "0.0110482645, 0.0110865551, 0.0110600787, 0.0108236486, 0.0106478919");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3310437892, 0.3708625335, 0.5201582114, 1.1165560818, 3.5989527255", \
                            "0.3458842658, 0.3857284943, 0.5350630514, 1.131544654, 3.6139475056", \
                            "0.4009069631, 0.4408167601, 0.5903392038, 1.1870837941, 3.6695838718", \
                            "0.5930506466, 0.6329268986, 0.7825541344, 1.3796803649, 3.8626338103", \
                            "1.2037817609, 1.2446171233, 1.3951807859, 1.9930953004, 4.4776143505");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1331255814, 0.1779433682, 0.3582311656, 1.0088402098, 3.5633587076", \
                            "0.1329079389, 0.1784310964, 0.3582753587, 1.0088437557, 3.5633595874", \
                            "0.133432517, 0.1788767199, 0.3585266928, 1.0089289163, 3.5633745193", \
                            "0.1336087779, 0.1788942118, 0.3587470773, 1.0088653891, 3.5633573122", \
                            "0.1413688847, 0.1851650953, 0.3610239151, 1.0089705803, 3.5633744784");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4690179096, 0.4925567076, 0.5814370433, 0.9423411701, 2.4546807061", \
                            "0.4852943779, 0.508712721, 0.5975572241, 0.9584847001, 2.470888858", \
                            "0.5435634584, 0.5670195454, 0.6560592059, 1.0169160146, 2.529316751", \
                            "0.7382682537, 0.7617600704, 0.8508438434, 1.2116960069, 2.7242229655", \
                            "1.3514667992, 1.3750785918, 1.464660861, 1.8257895643, 3.3385932649");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.07650829, 0.1021262444, 0.2143589488, 0.7048550045, 2.7810790282", \
                            "0.077159516, 0.1026571012, 0.2142179627, 0.7048701001, 2.7810322525", \
                            "0.0767089714, 0.103062477, 0.2143859949, 0.7048229742, 2.7810225089", \
                            "0.07725435, 0.1031568963, 0.2142372467, 0.7048883711, 2.7810586055", \
                            "0.0773879818, 0.1034080912, 0.2144931181, 0.7048772834, 2.7810711432");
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
                    values ("0.0111679004, 0.0112591715, 0.011452394, 0.0116538725, 0.0127281155", \
                            "0.0111728532, 0.0112621675, 0.0114585758, 0.0116641108, 0.0127389623", \
                            "0.0111874278, 0.0112747469, 0.0114709273, 0.0116887228, 0.012766371", \
                            "0.0111878609, 0.0112654155, 0.0114470159, 0.0116824599, 0.0127754229", \
                            "0.0110482645, 0.0111009694, 0.011240855, 0.0115119192, 0.012683135");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0144547666, 0.0145131295, 0.0145531924, 0.0144933576, 0.0144599319", \
                            "0.0144376893, 0.014496125, 0.0145358796, 0.0144744941, 0.0144346174", \
                            "0.014383984, 0.014443418, 0.0144815127, 0.0144149825, 0.0143777987", \
                            "0.0143212124, 0.0143817407, 0.0144237773, 0.0143511678, 0.0143151608", \
                            "0.0142450548, 0.0143079585, 0.0143757833, 0.0143243152, 0.0142737849");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3649805377, 0.4058424476, 0.5573947803, 1.1552979262, 3.6368119748", \
                            "0.3809922808, 0.4219186935, 0.5735669612, 1.1715626879, 3.6531383373", \
                            "0.4391805645, 0.4801772031, 0.6320120389, 1.2302600781, 3.7118955525", \
                            "0.6334812926, 0.6745141249, 0.8264070053, 1.424980036, 3.9070469528", \
                            "1.2461335667, 1.2875608979, 1.4394987825, 2.0386294855, 4.5222856592");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1428306164, 0.1869677327, 0.3622225703, 1.0073000138, 3.5579044094", \
                            "0.1424616193, 0.1873670069, 0.3623030464, 1.0072429647, 3.5578919648", \
                            "0.1433907806, 0.1880746035, 0.3626590047, 1.007313323, 3.5578835981", \
                            "0.143569108, 0.1885803151, 0.3629892698, 1.0072836712, 3.5578800891", \
                            "0.149359762, 0.1928137523, 0.3644985463, 1.0073760433, 3.5578908663");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4360723779, 0.4593941324, 0.5487159349, 0.9115184936, 2.4252314579", \
                            "0.4508795825, 0.4742070357, 0.5636306999, 0.926397675, 2.4401437061", \
                            "0.5060130806, 0.5294000918, 0.618953772, 0.9816803862, 2.4955278975", \
                            "0.6986015561, 0.7220192654, 0.8115707132, 1.1742966548, 2.6882788246", \
                            "1.3100284672, 1.3335791982, 1.4235697537, 1.7865798001, 3.3009732219");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0779503426, 0.1037269696, 0.2156834234, 0.7079877831, 2.7844349488", \
                            "0.0776716398, 0.1038777508, 0.2159441724, 0.7079517731, 2.7844050127", \
                            "0.0771042117, 0.1037429593, 0.2161613623, 0.7080402142, 2.784419329", \
                            "0.077985844, 0.1040466431, 0.2160591499, 0.7079891581, 2.7844445789", \
                            "0.0784352647, 0.104527186, 0.2163640477, 0.7080306351, 2.784447898");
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
