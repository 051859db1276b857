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
    input_voltage ("clock_swing_1v126") {
        vil : 0.0;
        vih : 1.126;
        vimin : 0.0;
        vimax : 1.126;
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
        index_1 ("0.1942817191");
        index_2 ("0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.905, 0.91, 0.915, 0.92, 0.925, 0.93, 0.935, 0.94, 0.945, 0.95, 0.955, 0.96, 0.965, 0.97, 0.975, 0.98, 0.985, 0.99, 0.995, 1.0");
        values ("0.0, 0.008856, 0.022139, 0.036941, 0.059145, 0.078467, 0.097714, 0.1186, 0.144496, 0.186077, 0.253426, 0.310556, 0.412202, 0.426266, 0.442235, 0.461383, 0.480974, 0.503909, 0.530638, 0.561299, 0.596746, 0.633947, 0.673926, 0.721215, 0.780056, 0.853659, 0.944057, 1.054313, 1.189138, 1.356733, 1.570065, 1.852884, 2.25492");
    }

    cell ("rcsff_1") {
        area : 20.0192;
        cell_leakage_power : 1.473312925;
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.06594884;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.06594868;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.06700952;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.06700936;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 2.879618;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 2.879615;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 2.880677;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 2.880677;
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
            capacitance : 0.0060232948;
            rise_capacitance : 0.0060232948;
            fall_capacitance : 0.0059731194;
            max_transition : 1.5;
            input_voltage : "clock_swing_1v126";
            driver_waveform_rise : "rcdrv_a1_4_row";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0109367739, 0.0107617174, 0.0103806669, 0.0099760622, 0.0106522304");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0201954897, 0.0199029, 0.0196702714, 0.0195530525, 0.0200598577");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.1581, 0.3, 1.5");
                    values ("0.1251459635, 0.2637635, 0.5005, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.1581, 0.3, 1.5");
                    values ("0.5389049119, 0.6192076843, 0.703297699, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024011001;
            rise_capacitance : 0.0023943339;
            fall_capacitance : 0.0024011001;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0017767129, 0.0013851229, 0.0012459421, 0.0014756137, 0.0034845559");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0078523465, 0.0074526033, 0.0074214722, 0.007761895, 0.0096307107");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.1581, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("-0.0160252171, -0.0080866008, -0.0013503695, 0.7678732499", \
                            "-0.0722856231, -0.0646474828, -0.0607232973, 0.5763993319", \
                            "-0.1068678047, -0.0995629056, -0.0979572563, 0.4539958486", \
                            "-0.2715249847, -0.2715249847, -0.2661335986, 0.0015656589");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.1581, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.0156588049, 0.0270208878, 0.0465291768, 0.465451507", \
                            "-0.054758962, -0.0416169699, -0.0201637899, 0.3878954281", \
                            "-0.0956975586, -0.0926664365, -0.0718796867, 0.3310289814", \
                            "-0.2618277091, -0.2618277091, -0.2886506258, 0.0738493742");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.1581, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.0726920081, 0.0539805396, 0.0550469759, 0.2856091589", \
                            "0.1505883255, 0.1268494921, 0.1268494921, 0.3541079871", \
                            "0.1895246537, 0.1666800946, 0.1666800946, 0.4041800946", \
                            "0.3429202668, 0.3429202668, 0.3429202668, 0.6777861377");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.1581, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.1190744317, 0.1257068666, 0.1357154266, 0.867599409", \
                            "0.1950492312, 0.2042198498, 0.2130356398, 0.8055691359", \
                            "0.2491416956, 0.2606811402, 0.2694733145, 0.7767411968", \
                            "0.3621578635, 0.3621578635, 0.5711467303, 0.9346296733");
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
                    values ("0.0183695081, 0.0184344054, 0.0185913094, 0.0190551773, 0.0221101712", \
                            "0.0183057807, 0.0183775689, 0.0185308642, 0.0190018389, 0.0220630049", \
                            "0.0181946016, 0.0182409111, 0.0184009371, 0.0189081916, 0.0219838312", \
                            "0.0181052117, 0.0181235223, 0.0182426184, 0.0188127862, 0.0219336891", \
                            "0.0180203712, 0.0180008304, 0.0180874114, 0.0186811724, 0.0218974743");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0141597236, 0.0141880498, 0.0140672943, 0.01376191, 0.0136022191", \
                            "0.0141694371, 0.0141908632, 0.0140674324, 0.0137636992, 0.0136126497", \
                            "0.0141646644, 0.0141831638, 0.0140592256, 0.0137537025, 0.013612449", \
                            "0.0140621013, 0.0140777069, 0.0139854645, 0.0136763448, 0.0134919044", \
                            "0.0138347069, 0.0138903027, 0.0138881855, 0.0136359883, 0.013415261");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1753154221, 0.2002398146, 0.2974674998, 0.6949699117, 2.32520562", \
                            "0.1907803817, 0.2160336802, 0.3135507969, 0.7112867689, 2.3415481694", \
                            "0.2311251192, 0.2562993518, 0.3542001264, 0.7522985318, 2.3828408996", \
                            "0.3402339159, 0.3657574992, 0.4641473179, 0.8628537095, 2.4941792884", \
                            "0.5961144854, 0.624870773, 0.7269511606, 1.1268928431, 2.7597888524");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0861818255, 0.1159059502, 0.2256653625, 0.6333434204, 2.255703288", \
                            "0.0854397888, 0.1165548609, 0.2256868604, 0.6332327812, 2.2557435817", \
                            "0.086095028, 0.1177147392, 0.2258689429, 0.6334429235, 2.2557400763", \
                            "0.0901902931, 0.1209350816, 0.2276519979, 0.6335377972, 2.2559028961", \
                            "0.1097225739, 0.1359183714, 0.2342491954, 0.6345962207, 2.256302848");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.248477152, 0.2622995672, 0.313283277, 0.5183980882, 1.375533165", \
                            "0.2649244757, 0.2786778057, 0.3297499227, 0.53491654, 1.3921562011", \
                            "0.3058901903, 0.3195476614, 0.3707524251, 0.5760062311, 1.4333685002", \
                            "0.4164835635, 0.4301395897, 0.4816482551, 0.6867477789, 1.5441002878", \
                            "0.6806342663, 0.6949111902, 0.7469971409, 0.9526897716, 1.8100187031");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0470042368, 0.0611368572, 0.1229705125, 0.3983043247, 1.5696170707", \
                            "0.0452948864, 0.0597824539, 0.1222708593, 0.3981529447, 1.5696245688", \
                            "0.0445064063, 0.0594177904, 0.1221412913, 0.3981711685, 1.5695914158", \
                            "0.0459927757, 0.0616738396, 0.1228465368, 0.3981400793, 1.5694983451", \
                            "0.0488964132, 0.0626781125, 0.1234670921, 0.3983030027, 1.5692869668");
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
                    values ("0.0141597236, 0.014316458, 0.0146211187, 0.0152282598, 0.0183260383", \
                            "0.0141694371, 0.0143108722, 0.0146152227, 0.0152371654, 0.0183436173", \
                            "0.0141646644, 0.0142858717, 0.0145965925, 0.0152374726, 0.0183703843", \
                            "0.0140621013, 0.014120915, 0.0144033962, 0.0150934823, 0.0182643814", \
                            "0.0138347069, 0.0138907221, 0.0140904795, 0.0148266966, 0.0181176915");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0183695081, 0.0184315285, 0.0184649871, 0.0183856332, 0.0183451233", \
                            "0.0183057807, 0.0183673809, 0.0183979625, 0.0183221146, 0.018289888", \
                            "0.0181946016, 0.0182592391, 0.0182864007, 0.0182088648, 0.0181828751", \
                            "0.0181052117, 0.0181808232, 0.018225777, 0.0181527922, 0.0181039926", \
                            "0.0180203712, 0.0180959588, 0.0182137611, 0.0181908536, 0.018125249");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1939667801, 0.2195197882, 0.317878256, 0.7158948057, 2.3432321539", \
                            "0.2102538175, 0.2358604546, 0.3346447515, 0.732804541, 2.3602656989", \
                            "0.2511267525, 0.2768813218, 0.3758671254, 0.7744479789, 2.4021946637", \
                            "0.3615213017, 0.3874536587, 0.4868253482, 0.8859125956, 2.5143693615", \
                            "0.6246178974, 0.6533789839, 0.7560784752, 1.1563099347, 2.7862274135");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0913065713, 0.1203430404, 0.2270593728, 0.6324394191, 2.253105245", \
                            "0.0907179786, 0.1206546512, 0.2271397796, 0.6323139556, 2.2531259439", \
                            "0.0919428891, 0.1219469141, 0.2274741718, 0.632474341, 2.2531273775", \
                            "0.0960311896, 0.1248540059, 0.2290698017, 0.6325667514, 2.2532625388", \
                            "0.1129090499, 0.1386405933, 0.2358270994, 0.6337739071, 2.2535715665");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2310674166, 0.2446637012, 0.2959739153, 0.5019577381, 1.3598409829", \
                            "0.2467273611, 0.2603977441, 0.3117741292, 0.5179081771, 1.3758691065", \
                            "0.2870673946, 0.3006410583, 0.3520698849, 0.5582327621, 1.4163020888", \
                            "0.3967417519, 0.4103478687, 0.4618603224, 0.6679081245, 1.5260093526", \
                            "0.6537001712, 0.6675319405, 0.7199526694, 0.9265394878, 1.7847576069");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0470288368, 0.061722882, 0.1235776563, 0.4000587755, 1.5715779739", \
                            "0.0450635882, 0.0598493984, 0.1230350373, 0.4000470932, 1.5716354099", \
                            "0.0447832583, 0.0597581298, 0.1228458112, 0.3999159535, 1.5715763143", \
                            "0.0468529487, 0.0613354209, 0.1235942638, 0.3999814248, 1.5714860484", \
                            "0.0493057829, 0.0636649672, 0.124501312, 0.40011605, 1.5712745947");
                }
            }
        }
    }

    cell ("sapuf_1") {
        area : 21.2704;
        cell_leakage_power : 15.20344701;
        leakage_power () {
            when : "!CLK&!Q";
            value : 0.05622397;
        }
        leakage_power () {
            when : "!CLK&Q";
            value : 0.05622407;
        }
        leakage_power () {
            when : "CLK&!Q";
            value : 30.35067;
        }
        leakage_power () {
            when : "CLK&Q";
            value : 30.35067;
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
            capacitance : 0.0075296732;
            rise_capacitance : 0.0075296732;
            fall_capacitance : 0.0074768517;
            max_transition : 1.5;
            input_voltage : "clock_swing_1v01";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0227945501, 0.0227265452, 0.0213182317, 0.0190447714, 0.0179702352");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0237664295, 0.0235839522, 0.023277417, 0.0230872029, 0.0236756989");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.262661084, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.0354573242, 1.2371988932, 2.5025");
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
                    values ("0.0123750268, 0.0119613764, 0.0146040901, 0.0151087161, 0.0185050161", \
                            "0.0125083007, 0.0121750988, 0.0106585605, 0.0151784757, 0.0185870789", \
                            "0.0129283682, 0.0127844451, 0.0122298082, 0.0154713308, 0.0188985034", \
                            "0.0137447809, 0.013705023, 0.0136039271, 0.0137609428, 0.0167361794", \
                            "0.0133929698, 0.0133480269, 0.0131983411, 0.0154239802, 0.0189148811");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0142252882, 0.0140342726, 0.0161950515, 0.0156868951, 0.0151791927", \
                            "0.0142751567, 0.0141653974, 0.0129888112, 0.0157040356, 0.0152192587", \
                            "0.0145930255, 0.014606988, 0.0142503889, 0.0158270577, 0.0153765124", \
                            "0.0154222945, 0.0155023744, 0.0154801679, 0.0147714521, 0.0139073737", \
                            "0.015337742, 0.0154210941, 0.0153884656, 0.0162368642, 0.0157719688");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3196498572, 0.3430377067, 0.4225203005, 0.8222353857, 2.4707405822", \
                            "0.3300942578, 0.3536220053, 0.4497384355, 0.8327039518, 2.4812284106", \
                            "0.3727204961, 0.3966863949, 0.4933537523, 0.8757986471, 2.5242863809", \
                            "0.5127739534, 0.5366922918, 0.6334030533, 1.0327966379, 2.6814786191", \
                            "0.9270503303, 0.9515083745, 1.0487277282, 1.4395358104, 3.0896604733");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1249821992, 0.1546837483, 0.2681117253, 0.683933497, 2.3228117769", \
                            "0.1249480044, 0.1546018141, 0.268364416, 0.6839312894, 2.3228154468", \
                            "0.1249462487, 0.1544078099, 0.2683188781, 0.6838767822, 2.3228431754", \
                            "0.1229665508, 0.1528872924, 0.2679589662, 0.683832601, 2.3228431812", \
                            "0.1263463136, 0.1564539272, 0.2700747265, 0.6843341407, 2.3228358056");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.429268255, 0.4513898143, 0.4748696648, 0.6864122502, 1.5452619246", \
                            "0.4367174021, 0.4582866428, 0.5294479142, 0.695188966, 1.554089258", \
                            "0.4758198289, 0.4952112771, 0.5616854864, 0.7327128447, 1.5915963924", \
                            "0.6132603965, 0.6306618907, 0.6916960521, 0.9077230179, 1.7711693044", \
                            "1.0309340913, 1.0476208066, 1.1070468531, 1.2929337821, 2.1539955395");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0646316166, 0.0782097494, 0.138000321, 0.4110773364, 1.5818347917", \
                            "0.0647590026, 0.0773874169, 0.1384557302, 0.4110328688, 1.5818972633", \
                            "0.0638157391, 0.0784977669, 0.1385509757, 0.4110967648, 1.5819025841", \
                            "0.0638504921, 0.0778383108, 0.1380433543, 0.4110861279, 1.5819426834", \
                            "0.0640758301, 0.0789222118, 0.1381749483, 0.4108659411, 1.5819787376");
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
                    values ("0.0142252882, 0.0150363924, 0.015145185, 0.0159649067, 0.0201300095", \
                            "0.0142751567, 0.0150517944, 0.0151827983, 0.0160473125, 0.0201975011", \
                            "0.0145930255, 0.0151408999, 0.0150969475, 0.015912479, 0.0201371804", \
                            "0.0154222945, 0.0156924257, 0.01529346, 0.0157020758, 0.0202411129", \
                            "0.015337742, 0.0155544221, 0.0161226727, 0.0173765829, 0.0205739332");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0123750268, 0.0133961077, 0.0135898627, 0.0139141389, 0.0142327101", \
                            "0.0125083007, 0.0134658321, 0.0136951677, 0.0141193323, 0.0144477691", \
                            "0.0129283682, 0.0136079461, 0.0135371244, 0.0137711428, 0.0141588153", \
                            "0.0137447809, 0.0141061173, 0.0135230773, 0.012973485, 0.013598929", \
                            "0.0133929698, 0.0136844892, 0.014239956, 0.0144739136, 0.0133049335");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3520855102, 0.3741058823, 0.487723764, 0.9009027416, 2.5454556488", \
                            "0.3596002566, 0.3820619479, 0.4953767547, 0.9077645465, 2.5527055047", \
                            "0.3987900133, 0.4220892361, 0.5369020665, 0.950532584, 2.5954285039", \
                            "0.5363785074, 0.5600513814, 0.6774573268, 1.0968140361, 2.7416115352", \
                            "0.954393045, 0.9785381709, 1.0752905471, 1.4733653515, 3.1474226887");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.129752032, 0.1583224905, 0.2702494844, 0.6845792499, 2.3228985238", \
                            "0.1289978479, 0.1581299183, 0.2702045075, 0.6845562899, 2.3229012915", \
                            "0.1286138239, 0.1572421224, 0.2700286555, 0.6844472693, 2.3228634055", \
                            "0.1261784937, 0.1557254635, 0.2697271615, 0.6845454748, 2.3229014194", \
                            "0.1275588241, 0.1583917471, 0.2713698538, 0.6849629047, 2.3228805858");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3965268701, 0.4153697386, 0.4944709026, 0.7431363755, 1.6119838634", \
                            "0.4069746081, 0.4256917675, 0.5050263605, 0.755210476, 1.6248627849", \
                            "0.4497195239, 0.4674233851, 0.5446091419, 0.7914458616, 1.6600316849", \
                            "0.589553455, 0.6058660124, 0.6783855831, 0.9161583414, 1.7824454674", \
                            "1.0033799385, 1.0187440255, 1.0744522846, 1.2839245549, 2.1617598538");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0635770183, 0.0787694876, 0.1381911178, 0.4114046927, 1.5822298766", \
                            "0.0634590481, 0.0787203262, 0.1381322735, 0.4114339334, 1.5823072996", \
                            "0.0646815521, 0.0775218913, 0.1388887001, 0.4114979611, 1.5823523394", \
                            "0.0644473559, 0.0774341486, 0.1386463447, 0.4114340545, 1.5824105341", \
                            "0.0646885453, 0.0777573912, 0.139056198, 0.4113994133, 1.5823818582");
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
