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
                    values ("0.0097981715, 0.0098493081, 0.0095553416, 0.0091686877, 0.0088967342");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0160328977, 0.0159297714, 0.0158441147, 0.0156929376, 0.0157874121");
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
                    values ("0.0149998873, 0.0150391649, 0.015117729, 0.0152329752, 0.0162635898", \
                            "0.0149747349, 0.0150149371, 0.0150962734, 0.0152160089, 0.0162441056", \
                            "0.0149243023, 0.014962214, 0.0150443379, 0.0151785365, 0.0162082647", \
                            "0.0148724705, 0.0148998661, 0.0149658629, 0.0151183285, 0.0161652349", \
                            "0.0147565318, 0.014762499, 0.0147938527, 0.0149792606, 0.0160928418");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0111558301, 0.0111895073, 0.0111233941, 0.0108696549, 0.0107020744", \
                            "0.0111623351, 0.01119681, 0.0111314831, 0.0108762004, 0.0107056604", \
                            "0.0111873973, 0.0112210923, 0.0111575306, 0.0108985478, 0.0107276458", \
                            "0.0112014646, 0.0112384317, 0.0111803701, 0.0109165522, 0.0107383046", \
                            "0.0110756544, 0.0111143023, 0.0110882639, 0.0108480245, 0.0106453747");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3458117588, 0.3862090041, 0.5368593233, 1.1339026878, 3.6153614095", \
                            "0.3607589389, 0.4011968407, 0.5519493391, 1.149069285, 3.6305074786", \
                            "0.4162861298, 0.4567755418, 0.6076872175, 1.2050853426, 3.6865214852", \
                            "0.6068039736, 0.6472791627, 0.7983213497, 1.3960573909, 3.8777250386", \
                            "1.2062574717, 1.2474604837, 1.3990351118, 1.9974202712, 4.4800961627");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1353123305, 0.1801767623, 0.3598344494, 1.0090864863, 3.5631220199", \
                            "0.1350129351, 0.1800507972, 0.3598777729, 1.0090206303, 3.5631054661", \
                            "0.1349258067, 0.1808112698, 0.3601134227, 1.0091186894, 3.5631171324", \
                            "0.1358876372, 0.180758866, 0.3603925118, 1.0091092322, 3.5631132775", \
                            "0.1419744292, 0.1865909446, 0.3623714875, 1.0092230029, 3.5631279374");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4776120231, 0.5010851949, 0.5901488251, 0.9511604517, 2.4626485061", \
                            "0.4938415173, 0.5173619854, 0.6065524846, 0.9675120824, 2.4789771371", \
                            "0.5529538549, 0.5765680029, 0.6657051512, 1.0266830535, 2.5381293585", \
                            "0.7458944456, 0.7696017519, 0.8589577332, 1.2198839376, 2.7312399544", \
                            "1.3470851173, 1.3707793926, 1.4604284751, 1.8216697971, 3.3328256337");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0772616976, 0.1031241035, 0.2142609065, 0.7049176348, 2.7810513678", \
                            "0.0765941403, 0.1031407446, 0.214597203, 0.7048417471, 2.7810068573", \
                            "0.0771696462, 0.1025951057, 0.2146091018, 0.7049768672, 2.7810825267", \
                            "0.0765208985, 0.1030533319, 0.2148252767, 0.7049516536, 2.7810767461", \
                            "0.0777962359, 0.1034173846, 0.2146065359, 0.704998459, 2.7810716476");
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
                    values ("0.0111558301, 0.0112435397, 0.0114377752, 0.0116468687, 0.0127080725", \
                            "0.0111623351, 0.0112499898, 0.0114445554, 0.0116580626, 0.0127180191", \
                            "0.0111873973, 0.011268429, 0.0114638356, 0.0116912801, 0.0127549713", \
                            "0.0112014646, 0.0112770324, 0.0114556969, 0.0116995468, 0.0127781001", \
                            "0.0110756544, 0.011125352, 0.0112641455, 0.0115368281, 0.0126835805");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0149998873, 0.0150586624, 0.015098545, 0.0150286307, 0.0149626456", \
                            "0.0149747349, 0.0150341933, 0.0150739587, 0.0150020956, 0.0149348904", \
                            "0.0149243023, 0.0149857386, 0.0150249107, 0.0149472563, 0.0148787101", \
                            "0.0148724705, 0.0149349929, 0.0149780588, 0.0148948787, 0.0148207818", \
                            "0.0147565318, 0.0148213038, 0.0148898187, 0.0148295411, 0.014745224");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3728028614, 0.4139950616, 0.5662150796, 1.164511464, 3.6452517278", \
                            "0.389073267, 0.4302955007, 0.5826487777, 1.1810191068, 3.6617631808", \
                            "0.44772413, 0.4890450708, 0.6417906925, 1.240425453, 3.7211914551", \
                            "0.6405472554, 0.6818977892, 0.8346274882, 1.4335631037, 3.91455882", \
                            "1.2411331223, 1.2828001724, 1.4355021488, 2.0348546197, 4.5168488084");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.143294814, 0.1884795142, 0.3632191476, 1.0074137914, 3.5576834311", \
                            "0.14403809, 0.1887680229, 0.3633575191, 1.0075028106, 3.5576836013", \
                            "0.1445595143, 0.1890795457, 0.363649035, 1.0074921793, 3.5576975103", \
                            "0.1453040918, 0.1897939628, 0.3640542022, 1.0075636634, 3.5576946181", \
                            "0.1495645313, 0.1938219779, 0.365372341, 1.0074967823, 3.5576854084");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4519677913, 0.4754925448, 0.5650953327, 0.9279376364, 2.4405947009", \
                            "0.4670650425, 0.4905398266, 0.5801578235, 0.9430273046, 2.4556611865", \
                            "0.5226922005, 0.5462093312, 0.6359879366, 0.9987726111, 2.5113699285", \
                            "0.7136317115, 0.7372429251, 0.827013094, 1.1898252722, 2.7023853038", \
                            "1.3133125369, 1.3369832629, 1.4272615225, 1.7903110635, 3.3027692437");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0781904636, 0.1037651195, 0.2162489728, 0.7081470794, 2.7843974999", \
                            "0.0783386761, 0.1041798614, 0.2161408652, 0.7081079724, 2.784423431", \
                            "0.0779685198, 0.1043523389, 0.2165328434, 0.7081245763, 2.7844159966", \
                            "0.0784960893, 0.1042037247, 0.2163983323, 0.7081812119, 2.7844152748", \
                            "0.0783240685, 0.1047735294, 0.2168552102, 0.7082039126, 2.7844520029");
                }
            }
        }
    }
}
