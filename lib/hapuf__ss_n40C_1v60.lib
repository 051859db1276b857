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
    input_voltage ("clock_swing_0v851") {
        vil : 0.0;
        vih : 0.851;
        vimin : 0.0;
        vimax : 0.851;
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
        index_1 ("0.2048012339");
        index_2 ("0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.905, 0.91, 0.915, 0.92, 0.925, 0.93, 0.935, 0.94, 0.945, 0.95, 0.955, 0.96, 0.965, 0.97, 0.975, 0.98, 0.985, 0.99, 0.995, 1.0");
        values ("0.0, 0.014873, 0.037182, 0.060505, 0.094111, 0.122082, 0.148543, 0.175746, 0.205967, 0.243094, 0.298912, 0.354141, 0.525488, 0.553669, 0.583084, 0.617876, 0.661347, 0.719367, 0.799428, 0.917598, 1.388577, 1.502547, 1.593702, 1.691578, 1.779509, 1.847384, 1.934103, 2.053421, 2.20071, 2.376539, 2.588303, 2.846778, 3.167815");
    }

    cell ("rcsff_1") {
        area : 20.0192;
        cell_leakage_power : 0.068153805;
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
            value : 0.09791879;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.09791898;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.09850231;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.0985025;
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
            capacitance : 0.0053964615;
            rise_capacitance : 0.0053964615;
            fall_capacitance : 0.0053557309;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v851";
            driver_waveform_rise : "rcdrv_a1_4_row";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0081244736, 0.0080725736, 0.0080011829, 0.0078540968, 0.0078528926");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.014209151, 0.0140954401, 0.0140706451, 0.013977195, 0.0137041413");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.2163, 0.3, 1.5");
                    values ("0.4214813639, 1.142012918, 1.3176103516, 3.583984375");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.2163, 0.3, 1.5");
                    values ("1.1026641135, 1.2955601305, 1.3672999387, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022782543;
            rise_capacitance : 0.0022699042;
            fall_capacitance : 0.0022782543;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.001370348, 0.0013375576, 0.0012375551, 0.0010915997, 0.0010024942");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0060291654, 0.005815236, 0.0057630764, 0.0057096101, 0.0056586346");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2163, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("-0.0993083111, -0.0883047345, -0.0791525447, 0.5178103162", \
                            "-0.3621809177, -0.3518148038, -0.3449727381, -0.1161914881", \
                            "-0.4648458715, -0.4575621619, -0.4499428437, -0.2822660222", \
                            "-1.3187243556, -1.3170320255, -1.3060176177, -1.3060176177");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2163, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("-0.0384539244, -0.0173171294, -0.0036265464, 0.7716938455", \
                            "-0.3772474065, -0.3772474065, -0.3772474065, 0.3632968545", \
                            "-0.4596198122, -0.4596198122, -0.4870818255, 0.2510690226", \
                            "-1.3163379216, -1.3163379216, -1.3565722966, -1.044606527");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2163, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.1539368646, 0.1397996553, 0.1397996553, 0.2993166266", \
                            "0.4464624599, 0.4464624599, 0.4464624599, 0.7589083444", \
                            "0.5349006748, 0.5349006748, 0.5349006748, 0.8304848306", \
                            "1.4523598306, 1.4523598306, 1.4523598306, 1.4612449807");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.2163, 0.3, 1.5");
                    index_2 ("0.01, 0.04, 0.08, 1.5");
                    values ("0.3721306735, 0.3822096395, 0.3898325926, 0.9701894561", \
                            "0.5287519561, 0.8805672346, 0.927960657, 1.390098782", \
                            "0.5671821153, 0.9715320591, 1.0373441459, 1.5123441459", \
                            "1.4086983126, 1.4267110507, 1.4535339674, 2.8061943772");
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
                    values ("0.0138174968, 0.0138355829, 0.013895287, 0.0139435308, 0.0139187855", \
                            "0.0137632567, 0.013765596, 0.0137989466, 0.013874048, 0.0138846899", \
                            "0.0136449998, 0.0136536222, 0.013701306, 0.0138091094, 0.0138616368", \
                            "0.0135743668, 0.0135686139, 0.0136007408, 0.0136995112, 0.0138101402", \
                            "0.0134603625, 0.0134495472, 0.0134671274, 0.0135538433, 0.013711606");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0107321331, 0.0107445483, 0.0106442994, 0.0103317374, 0.0101394585", \
                            "0.0106781884, 0.0107009249, 0.0106171869, 0.0103051124, 0.0101023958", \
                            "0.0105628133, 0.0105941096, 0.0105909442, 0.0103272592, 0.0100802261", \
                            "0.010503252, 0.0105401364, 0.0105658635, 0.0103422251, 0.0100734791", \
                            "0.0103859607, 0.0104254399, 0.0104940659, 0.0103750907, 0.0100868953");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4973715836, 0.549626707, 0.7573785448, 1.619705187, 5.2148020988", \
                            "0.6322556791, 0.6842486224, 0.89141106, 1.7542532408, 5.3501398204", \
                            "0.9349843729, 0.9926383855, 1.2035992269, 2.0664269116, 5.6636054888", \
                            "1.4416990847, 1.5066535116, 1.7264703315, 2.5893349985, 6.1883617735", \
                            "2.7318675337, 2.8160228874, 3.0692915862, 3.9352190783, 7.5351116472");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1677494349, 0.2335277234, 0.4796660909, 1.4145119843, 5.1223362552", \
                            "0.1685263388, 0.2342093355, 0.4797330579, 1.4144507136, 5.122336468", \
                            "0.2010356365, 0.2590554611, 0.4866113245, 1.4148004955, 5.1223561602", \
                            "0.2317306966, 0.286984483, 0.5002046012, 1.4155250919, 5.1230182001", \
                            "0.3173679202, 0.3674456458, 0.5476651891, 1.4183124546, 5.122898912");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.6450937054, 0.6645956907, 0.7355498752, 1.0150324623, 2.1822687107", \
                            "0.7803606819, 0.7998781364, 0.8709206623, 1.1503808416, 2.3175618251", \
                            "1.1095128994, 1.1294017081, 1.2014827582, 1.481485241, 2.6489292798", \
                            "1.6418734082, 1.6625466677, 1.7359490351, 2.0169299356, 3.184734868", \
                            "2.990253819, 3.012491021, 3.0889025279, 3.3726793072, 4.5415999786");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.061663067, 0.0811814324, 0.1618049174, 0.5215147417, 2.0564233515", \
                            "0.0626318846, 0.0798743669, 0.1617704441, 0.5216250195, 2.0563912184", \
                            "0.0636964101, 0.0816387362, 0.1623285395, 0.5217084225, 2.0564239814", \
                            "0.066724124, 0.0848326901, 0.1645617899, 0.5225639145, 2.0563457904", \
                            "0.0740043297, 0.0918021402, 0.1690785985, 0.52453986, 2.0564418092");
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
                    values ("0.0107321331, 0.0107736621, 0.0109223198, 0.0110671404, 0.0110838359", \
                            "0.0106781884, 0.0107258622, 0.0108365976, 0.0109955356, 0.0110537882", \
                            "0.0105628133, 0.0106099715, 0.0107278846, 0.0109229372, 0.0110324356", \
                            "0.010503252, 0.0105357287, 0.0106376527, 0.0108288891, 0.0109942292", \
                            "0.0103859607, 0.0104035686, 0.0104857679, 0.0106661804, 0.0108775944");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0138174968, 0.0138554134, 0.0138573473, 0.0137564769, 0.0136980986", \
                            "0.0137632567, 0.0138024815, 0.0138119646, 0.0137099986, 0.0136487456", \
                            "0.0136449998, 0.0136924036, 0.0137456455, 0.0136717757, 0.013598193", \
                            "0.0135743668, 0.0136207542, 0.0136929278, 0.0136380457, 0.013551506", \
                            "0.0134603625, 0.0135139524, 0.01361155, 0.0136152729, 0.0135201641");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.5409323066, 0.5938559388, 0.8030126927, 1.6668578425, 5.2620999489", \
                            "0.6760864129, 0.7289350047, 0.937229863, 1.8014056418, 5.3975594062", \
                            "1.0009814501, 1.0582137403, 1.2693990817, 2.1332921, 5.7307742242", \
                            "1.5261643721, 1.5910920542, 1.8119712291, 2.6758118797, 6.2745496846", \
                            "2.8588974053, 2.9414900875, 3.1927112258, 4.0585144222, 7.6575454046");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1773052983, 0.2417968933, 0.481791252, 1.4126902194, 5.1160269493", \
                            "0.1778395636, 0.2417556684, 0.4818627763, 1.4126712265, 5.1160374715", \
                            "0.2063174004, 0.2641940628, 0.4881434031, 1.4129672081, 5.1160492762", \
                            "0.241721432, 0.2954594978, 0.5036002697, 1.4137595438, 5.1167301003", \
                            "0.3214606537, 0.3693753946, 0.549246219, 1.4162984392, 5.11580018");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.6016980711, 0.6209379137, 0.6918045463, 0.9725320254, 2.1411228919", \
                            "0.736422281, 0.7557532326, 0.8267641856, 1.1074713348, 2.276075483", \
                            "1.0444546878, 1.0641208498, 1.1360225434, 1.4172194927, 2.5864599656", \
                            "1.5578430951, 1.5779957849, 1.6509148589, 1.9329142975, 3.1026123307", \
                            "2.8645321786, 2.8864569706, 2.9622801728, 3.2467110257, 4.417965532");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0614503171, 0.0815724026, 0.1624181563, 0.5242659028, 2.0598161449", \
                            "0.0628145228, 0.0810835673, 0.162700704, 0.5243900999, 2.059799698", \
                            "0.0638007756, 0.0821114355, 0.1635550364, 0.5246123428, 2.0598283974", \
                            "0.0666066785, 0.0852551507, 0.1652994911, 0.5253152752, 2.0597674805", \
                            "0.0748881198, 0.0924479076, 0.1700178635, 0.5273665039, 2.059850912");
                }
            }
        }
    }

    cell ("sapuf_1") {
        area : 21.2704;
        cell_leakage_power : 0.26976008;
        leakage_power () {
            when : "!CLK&!Q";
            value : 0.03167648;
        }
        leakage_power () {
            when : "!CLK&Q";
            value : 0.03167644;
        }
        leakage_power () {
            when : "CLK&!Q";
            value : 0.5078438;
        }
        leakage_power () {
            when : "CLK&Q";
            value : 0.5078436;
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
            capacitance : 0.0069251263;
            rise_capacitance : 0.0069251263;
            fall_capacitance : 0.0068612132;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v79";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0125144755, 0.01463603, 0.0128366562, 0.0111516698, 0.0117611695");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0168795682, 0.0168224534, 0.0168104267, 0.0167271974, 0.0165508404");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("1.1206779622, 1.6015218099, 3.0020703125");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("2.0619786458, 2.2191630046, 3.0365234375");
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
                    values ("0.0114016898, 0.0113821883, 0.011320681, 0.0111601126, 0.0110836687", \
                            "0.0091280638, 0.0117513465, 0.0117554883, 0.0117417862, 0.0117542444", \
                            "0.0105498048, 0.0104703015, 0.0115595554, 0.0114949034, 0.0114423794", \
                            "0.0116837484, 0.0116866923, 0.0117155223, 0.0117348469, 0.0117116151", \
                            "0.0109427546, 0.0119057649, 0.0119476919, 0.0120141156, 0.0120614349");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0127894495, 0.0129017511, 0.0130230074, 0.0126051715, 0.0119998741", \
                            "0.0106010212, 0.0131257166, 0.0132529468, 0.0129170042, 0.0124108839", \
                            "0.0119125242, 0.0119618032, 0.0130554167, 0.0127015127, 0.0121454768", \
                            "0.012907648, 0.0130019881, 0.0131134398, 0.0128028548, 0.0122714079", \
                            "0.0123005634, 0.0131750386, 0.0132727277, 0.0129642229, 0.0124669402");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.2097132252, 1.2699471526, 1.4878953289, 2.3496047213, 5.9479570054", \
                            "1.2292643612, 1.2707285793, 1.4890113414, 2.3510514327, 5.9496634292", \
                            "1.2767221838, 1.3370035297, 1.5437897634, 2.4054934802, 6.0042400721", \
                            "1.4810163789, 1.5415039445, 1.7601046005, 2.6223877216, 6.2211864503", \
                            "2.278262622, 2.3141635363, 2.5329342623, 3.3956995733, 6.995460526");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3036108069, 0.3625437283, 0.5904040647, 1.5018234632, 5.2112878015", \
                            "0.302259161, 0.363837165, 0.5905077852, 1.5018304944, 5.2112602057", \
                            "0.302937935, 0.3625402157, 0.5906445238, 1.5018130504, 5.2112553592", \
                            "0.3037975604, 0.3630141786, 0.59042252, 1.5018079718, 5.2112687136", \
                            "0.3001702998, 0.3625166365, 0.5904294798, 1.501815599, 5.2112495695");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.4173929187, 1.4461602997, 1.5411042456, 1.8413338552, 3.0115284845", \
                            "1.4506901829, 1.4298454911, 1.5179901081, 1.8102421965, 2.9792101394", \
                            "1.48538676, 1.5141455828, 1.5754403375, 1.8726314759, 3.0454227521", \
                            "1.6733529605, 1.6978558302, 1.7824278628, 2.076155339, 3.2502399069", \
                            "2.4914598478, 2.4659060028, 2.5473770615, 2.8358538905, 4.0081322758");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0957898836, 0.1140452072, 0.1909445457, 0.5421542558, 2.0750122205", \
                            "0.0955680689, 0.1146574882, 0.1910415104, 0.5421269743, 2.0750425547", \
                            "0.0958967113, 0.1137849011, 0.1909981537, 0.5422504026, 2.075068415", \
                            "0.0964764092, 0.1145501056, 0.1910265639, 0.5421661679, 2.0750365658", \
                            "0.0954825419, 0.1141458943, 0.1911042184, 0.5422442579, 2.0750468361");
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
                    values ("0.0127894495, 0.0129118819, 0.0123695152, 0.0126460644, 0.0131019942", \
                            "0.0106010212, 0.0121715887, 0.0128951042, 0.0130600424, 0.0133460458", \
                            "0.0119125242, 0.0123360074, 0.0128944183, 0.0128776167, 0.0132409123", \
                            "0.012907648, 0.0129607728, 0.0124675762, 0.0131256781, 0.0131803731", \
                            "0.0123005634, 0.0124573103, 0.0127956058, 0.0127743516, 0.0132701408");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0114016898, 0.0116373653, 0.0110414975, 0.0109886773, 0.0107861", \
                            "0.0091280638, 0.0108271567, 0.0117322653, 0.0115547403, 0.0111793249", \
                            "0.0105498048, 0.0110849538, 0.011787865, 0.0114183921, 0.0111419416", \
                            "0.0116837484, 0.011825468, 0.0112940301, 0.0116204835, 0.0109908591", \
                            "0.0109427546, 0.0111967963, 0.0116320018, 0.0111449144, 0.0109573243");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.2620828471, 1.3215837272, 1.5923301868, 2.4718631726, 6.0634519225", \
                            "1.2954103032, 1.3540838181, 1.5681279688, 2.4474300886, 6.043736338", \
                            "1.3300291995, 1.3896073849, 1.6057152922, 2.5002975676, 6.0959808983", \
                            "1.5179860405, 1.5782459576, 1.8407255279, 2.6975826552, 6.3233308588", \
                            "2.3362094926, 2.3956511303, 2.6127434118, 3.5095300464, 7.105698066");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.306124533, 0.3665797561, 0.5938649762, 1.5058461608, 5.2142493673", \
                            "0.3032252771, 0.3645309795, 0.5947851583, 1.5058687928, 5.214202108", \
                            "0.3053194255, 0.3661753082, 0.5950035334, 1.5058663215, 5.2142021633", \
                            "0.3083211177, 0.3683284377, 0.5945884185, 1.5058525417, 5.2142179963", \
                            "0.3016253469, 0.3632648214, 0.5944869106, 1.5058800991, 5.2141962657");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("1.3631150526, 1.3882945887, 1.4961230408, 1.8067497588, 2.9787267755", \
                            "1.3827480087, 1.4087157327, 1.4963008463, 1.8068696938, 2.9785790792", \
                            "1.4302256511, 1.4552139459, 1.5412777039, 1.864963196, 3.0399935785", \
                            "1.6344431549, 1.6578669166, 1.7645922846, 2.0594096235, 3.2577981477", \
                            "2.4317470229, 2.4553544786, 2.5370565672, 2.8486451107, 4.0245929992");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0954283127, 0.1136469373, 0.1906590538, 0.5425302826, 2.0756072029", \
                            "0.0960010341, 0.1139643693, 0.1906748311, 0.5424364414, 2.0756236239", \
                            "0.0960506828, 0.1134686911, 0.1907383855, 0.5425046752, 2.0756332088", \
                            "0.095862453, 0.1140491594, 0.1906500155, 0.5424354062, 2.0756162767", \
                            "0.0951553309, 0.113740292, 0.1906255494, 0.5424088624, 2.0756127501");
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
