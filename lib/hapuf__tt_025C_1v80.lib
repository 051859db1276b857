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
    input_voltage ("clock_swing_1v01") {
        vil : 0.0;
        vih : 1.01;
        vimin : 0.0;
        vimax : 1.01;
    }
    output_voltage ("output_swing_1v13") {
        vol : 0.0;
        voh : 1.13;
        vomin : 0.0;
        vomax : 1.13;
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
        cell_leakage_power : 15.2137926388;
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
            value : 30.35532;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 30.35522;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 30.35628;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 30.35638;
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
            capacitance : 0.006168129;
            rise_capacitance : 0.006168129;
            fall_capacitance : 0.0061322708;
            max_transition : 1.5;
            input_voltage : "clock_swing_1v01";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0127477429, 0.0128318172, 0.0123747975, 0.0114701175, 0.0117449197");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0200362545, 0.0197567964, 0.0196257339, 0.0195176666, 0.020170061");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1367669596, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.6064767446, 0.8807539113, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023898774;
            rise_capacitance : 0.0023846753;
            fall_capacitance : 0.0023898774;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0013056782, 0.0009898349, 0.0008345112, 0.0010720137, 0.0030984629");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0078332495, 0.0075044423, 0.0074398205, 0.0077949906, 0.0096948958");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0201529373, 0.2170751478, 0.7559865064", \
                            "-0.2237009936, -0.1709067898, 0.2330652735", \
                            "-0.4877718915, -0.4877718915, -0.4087474248");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0056301019, 0.1926289434, 0.4457616028", \
                            "-0.2152480638, -0.0595045298, 0.1835054059", \
                            "-0.4727179782, -0.4329738794, -0.2006253315");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0568164971, 0.1301613099, 0.2875385661", \
                            "0.2574367408, 0.3345200742, 0.4880881599", \
                            "0.5139996182, 0.5462912849, 0.8120080175");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1231445045, 0.3371223774, 0.8606925832", \
                            "0.3342647434, 0.4820816998, 0.8352427964", \
                            "0.4935977712, 0.7921711929, 1.0092240367");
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
                    values ("0.0189760372, 0.0190655091, 0.0192191967, 0.0197240328, 0.0227933142", \
                            "0.0189562295, 0.0190359008, 0.0191975016, 0.0197072759, 0.0227877474", \
                            "0.0188660459, 0.0189512475, 0.0190959603, 0.0196398195, 0.0227380297", \
                            "0.0187471922, 0.0187858097, 0.0189004085, 0.0194655912, 0.0225989971", \
                            "0.018593501, 0.0185795097, 0.0186565517, 0.0192408311, 0.0224762339");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0140839936, 0.0141259353, 0.0140096979, 0.0137020227, 0.0135295108", \
                            "0.0140860419, 0.0141286124, 0.0140165685, 0.0137076597, 0.0135420982", \
                            "0.0141718342, 0.0142171035, 0.0141036538, 0.0137857016, 0.0136221866", \
                            "0.014059448, 0.0141002179, 0.0140072627, 0.0136928155, 0.013515823", \
                            "0.013825506, 0.0138667064, 0.0138624491, 0.0136061354, 0.0133871858");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1899342373, 0.2156165359, 0.3140283207, 0.712128133, 2.3427167621", \
                            "0.2021186393, 0.2277565745, 0.3262291133, 0.724381204, 2.3550228896", \
                            "0.2487737568, 0.274474049, 0.3730697017, 0.7715078532, 2.4023280154", \
                            "0.3925183257, 0.4180441083, 0.5161324751, 0.9147010889, 2.5460434425", \
                            "0.805834469, 0.8340922487, 0.9354904721, 1.3350957497, 2.9673040306");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0884522485, 0.118411674, 0.2270223331, 0.633483543, 2.2558820535", \
                            "0.0885687424, 0.1184089987, 0.2270610602, 0.6334871684, 2.2558705402", \
                            "0.0882966022, 0.1187673097, 0.2271816401, 0.6334781918, 2.2558965018", \
                            "0.0891353545, 0.1189205988, 0.2271698846, 0.6334783025, 2.2558836208", \
                            "0.1070690319, 0.1336797244, 0.233136502, 0.6341159235, 2.2559154564");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2613501884, 0.2753774995, 0.326469206, 0.5318301624, 1.3890112477", \
                            "0.273935657, 0.2879669468, 0.3390695748, 0.5444610547, 1.4016531839", \
                            "0.3230815299, 0.33715109, 0.3883302934, 0.5936852898, 1.4510220515", \
                            "0.4647383766, 0.4787591108, 0.5300087639, 0.735313809, 1.5926844661", \
                            "0.883338308, 0.8972313791, 0.9495172412, 1.1550654316, 2.0124425997");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0469632432, 0.0605149798, 0.123011072, 0.3983673727, 1.5696112657", \
                            "0.046724715, 0.060515938, 0.123178702, 0.398407196, 1.5696221077", \
                            "0.0470528689, 0.0606389134, 0.1231588988, 0.3984012578, 1.5696006419", \
                            "0.0469874791, 0.0610607123, 0.1232579969, 0.3984279488, 1.5696160818", \
                            "0.0486858332, 0.0630986877, 0.1236352904, 0.398262813, 1.5695824233");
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
                    values ("0.0140839936, 0.0142281059, 0.0145385323, 0.0151756124, 0.0182855927", \
                            "0.0140860419, 0.0142379728, 0.0145476968, 0.0151925504, 0.0183077349", \
                            "0.0141718342, 0.0143020534, 0.0146013221, 0.0152711446, 0.0184024145", \
                            "0.014059448, 0.0141787168, 0.0144307582, 0.0151165378, 0.0182873561", \
                            "0.013825506, 0.0138619737, 0.0140799765, 0.014790149, 0.0180879448");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0189760372, 0.0190499521, 0.0190899042, 0.0189985281, 0.0189482271", \
                            "0.0189562295, 0.0190263605, 0.0190634013, 0.0189690404, 0.0189305664", \
                            "0.0188660459, 0.0189475757, 0.0189811223, 0.0188773853, 0.0188402256", \
                            "0.0187471922, 0.0188190844, 0.0188740847, 0.0187841105, 0.0187347661", \
                            "0.018593501, 0.0186701702, 0.0187838607, 0.0187528914, 0.018687769");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2060394008, 0.2321629553, 0.3315642614, 0.7300705111, 2.3576608424", \
                            "0.2185800351, 0.2447946946, 0.3442312548, 0.7428100391, 2.3704042982", \
                            "0.2675006291, 0.2936427725, 0.3932306139, 0.7920620421, 2.4199227851", \
                            "0.4095278324, 0.4355044466, 0.5344513858, 0.9333171059, 2.5616115816", \
                            "0.827402195, 0.855500161, 0.9571988667, 1.3569532254, 2.9862997508");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0936267272, 0.1227734607, 0.2283142399, 0.6325063138, 2.2532517939", \
                            "0.0937387135, 0.1228428573, 0.2283933255, 0.6325379144, 2.2532466212", \
                            "0.0942125199, 0.123296111, 0.2286106625, 0.6325273566, 2.2532531837", \
                            "0.0942711226, 0.1231582319, 0.2285137744, 0.6325510363, 2.2532352349", \
                            "0.110047023, 0.1359487009, 0.2339762701, 0.6331530951, 2.2532557031");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2464457262, 0.2603607594, 0.311881181, 0.5180997965, 1.3760332671", \
                            "0.2585875839, 0.2724728532, 0.3240574793, 0.5302539467, 1.3882282728", \
                            "0.3056535283, 0.319664304, 0.3711158842, 0.5773741651, 1.4354874176", \
                            "0.4491293456, 0.4629159321, 0.5145942584, 0.7207607611, 1.5789521232", \
                            "0.8633227029, 0.8771293175, 0.9295689506, 1.1360785143, 1.9943769202");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0477293115, 0.0618666508, 0.1241048052, 0.4002511563, 1.5715933191", \
                            "0.0477859759, 0.0620687742, 0.1241208578, 0.4002494989, 1.5715829129", \
                            "0.0471096478, 0.0614004999, 0.1241729769, 0.4002873644, 1.5715694757", \
                            "0.047519647, 0.0621543207, 0.1240147401, 0.4002129977, 1.5715834562", \
                            "0.0491702947, 0.0635626991, 0.1244620052, 0.4000423598, 1.5715980494");
                }
            }
        }
    }

    cell ("rcdrv_a1_4") {
        area : 23.7728;
        cell_leakage_power : 2689.77016592;
        leakage_power () {
            when : "!A";
            value : 0.04433184;
        }
        leakage_power () {
            when : "A";
            value : 5379.496;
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
            capacitance : 0.0017068565;
            rise_capacitance : 0.0017067148;
            fall_capacitance : 0.0017068565;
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
            output_voltage : "output_swing_1v13";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0302973532, 0.03035678, 0.030347407, 0.0294933775, 0.0244280832", \
                            "0.0297951722, 0.0298503522, 0.0298592818, 0.029039339, 0.0239847017", \
                            "0.0283795845, 0.0284175707, 0.0284279035, 0.0277062196, 0.0227166187", \
                            "0.0252605225, 0.0252748424, 0.0252489815, 0.0245730839, 0.0196626807", \
                            "0.0174186272, 0.0174097051, 0.0173198353, 0.0166026547, 0.0117199351");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0226368789, 0.0223734486, 0.0223215775, 0.0223398853, 0.0223516192", \
                            "0.0226174281, 0.0223554224, 0.0223034334, 0.0223211932, 0.0223326142", \
                            "0.0233090399, 0.0230745725, 0.0230448934, 0.0230751232, 0.0230914489", \
                            "0.0267806412, 0.0265634462, 0.0265598998, 0.026620223, 0.0266517172", \
                            "0.0394930535, 0.0391933993, 0.0391514863, 0.0392276998, 0.0392747115");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.1572452611, 0.1611033847, 0.1751653341, 0.2115836692, 0.3040104974", \
                            "0.1652653898, 0.1691192371, 0.1831523951, 0.2195924522, 0.3120469943", \
                            "0.187143998, 0.1909893133, 0.2049796308, 0.2414514844, 0.334051948", \
                            "0.2105458404, 0.2143481132, 0.2283035327, 0.2648118834, 0.3575618305", \
                            "0.1745239389, 0.1782955692, 0.1921504072, 0.2285735695, 0.321245357");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0783096499, 0.0800834383, 0.0890806328, 0.1266857668, 0.2942047144", \
                            "0.0784630368, 0.0801591469, 0.089118288, 0.1268198485, 0.2946764141", \
                            "0.0789005371, 0.0805747696, 0.0894833137, 0.1272498717, 0.2958605828", \
                            "0.0797474186, 0.0814095785, 0.0902648671, 0.1279774933, 0.2972754696", \
                            "0.081449426, 0.0829865368, 0.091573575, 0.1286230069, 0.2959341009");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0995029349, 0.1055978469, 0.1304702121, 0.2099331654, 0.4726219198", \
                            "0.1093441156, 0.1154345, 0.1403239614, 0.2197869272, 0.4824731171", \
                            "0.1482410076, 0.1543459051, 0.1792816944, 0.2587550181, 0.5214425098", \
                            "0.2704448211, 0.2780404455, 0.3069868114, 0.3901515843, 0.6530200428", \
                            "0.5377260142, 0.5489027909, 0.59123135, 0.6945414541, 0.9632734159");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.004, 0.02, 0.08, 0.3");
                    values ("0.0317712488, 0.0371348268, 0.0644196715, 0.1610366912, 0.5211660045", \
                            "0.031745581, 0.0371304918, 0.0644409438, 0.1610229626, 0.5211718183", \
                            "0.0317265522, 0.0371543548, 0.0643778927, 0.1610377789, 0.5211707139", \
                            "0.0409731166, 0.0464797734, 0.0728855743, 0.1648317722, 0.5212992258", \
                            "0.0642517178, 0.0717728241, 0.104196965, 0.1889576636, 0.5263560624");
                }
            }
        }
    }
}
