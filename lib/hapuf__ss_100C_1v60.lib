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
            capacitance : 0.0059574195;
            rise_capacitance : 0.0059574195;
            fall_capacitance : 0.0059004326;
            max_transition : 1.5;
            input_voltage : "clock_swing_0v88";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0097398442, 0.0097497014, 0.0094970318, 0.009168217, 0.008906746");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0158679343, 0.0157644265, 0.0156912317, 0.0155311962, 0.0155878157");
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
                    values ("0.8898744717, 1.1365802542, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002348367;
            rise_capacitance : 0.0023396853;
            fall_capacitance : 0.002348367;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0010005392, 0.000918677, 0.0007824378, 0.0006893121, 0.0010745164");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0062896712, 0.0061096837, 0.0059652562, 0.0059716931, 0.0063613312");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0437481415, 0.1325707675, 0.7539844355", \
                            "-0.3462630351, -0.2512414743, 0.2035820601", \
                            "-0.8126001456, -0.7681934735, -0.6437608903");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0069920977, 0.2089968, 0.5023137215", \
                            "-0.3226862785, -0.1332531065, 0.1530341991", \
                            "-0.7920862436, -0.7454164335, -0.4641365877");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1098371327, 0.1664489891, 0.2621354069", \
                            "0.4057280415, 0.4238189869, 0.5445684399", \
                            "0.8688236151, 0.8688236151, 1.0523306711");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2398818787, 0.4358193787, 0.9927676034", \
                            "0.51204277, 0.6958567304, 1.1388338137", \
                            "0.8442654912, 1.2045082943, 1.4964259556");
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
                    values ("0.0149568849, 0.0149960518, 0.0150759032, 0.0151949673, 0.0162566961", \
                            "0.0149360712, 0.0149761712, 0.0150578738, 0.0151815357, 0.0162372879", \
                            "0.0148875777, 0.014924312, 0.015007449, 0.0151455629, 0.0162046709", \
                            "0.0148322957, 0.0148611592, 0.0149274794, 0.0150823673, 0.0161645154", \
                            "0.0147240815, 0.0147284636, 0.0147583112, 0.0149454092, 0.0160921796");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0111271853, 0.0111618426, 0.0110978323, 0.0108448652, 0.0106973557", \
                            "0.0111364097, 0.0111699994, 0.0111059735, 0.0108513652, 0.0107021967", \
                            "0.0111576473, 0.0111925221, 0.0111313305, 0.0108730362, 0.0107227142", \
                            "0.0111749061, 0.0112114519, 0.0111559561, 0.0108927393, 0.0107348529", \
                            "0.0110506684, 0.0110893102, 0.0110640226, 0.0108254782, 0.0106450827");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3508715598, 0.3914450582, 0.5423787616, 1.1396070679, 3.6221555301", \
                            "0.3660375394, 0.4066287386, 0.5575980336, 1.1549298647, 3.6375617278", \
                            "0.4218690676, 0.4625265261, 0.6137704098, 1.2113463852, 3.694124724", \
                            "0.614916931, 0.655563467, 0.8068062687, 1.4047525633, 3.888035822", \
                            "1.2275442801, 1.2687898896, 1.4204931009, 2.0190192313, 4.5037803449");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.135589271, 0.1808474806, 0.3601961036, 1.0090139651, 3.5633390676", \
                            "0.1353289046, 0.1813124034, 0.3603023288, 1.0090965574, 3.5633567021", \
                            "0.1362886395, 0.1816745511, 0.3605553135, 1.0091446562, 3.5633628512", \
                            "0.1358450745, 0.181929424, 0.3608229606, 1.0091557758, 3.5633593625", \
                            "0.1424534082, 0.1869611388, 0.3625603871, 1.0092252185, 3.5633643719");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4829513051, 0.5064840673, 0.5957016763, 0.956716491, 2.4688558592", \
                            "0.4994480258, 0.5231376328, 0.6122850231, 0.9732927331, 2.4855378252", \
                            "0.559057557, 0.5826210285, 0.6718322185, 1.0328447611, 2.5451050976", \
                            "0.7547983871, 0.7784331985, 0.8677245949, 1.228726462, 2.7411525484", \
                            "1.3689130638, 1.3926029819, 1.4823111286, 1.8435625422, 3.3562210161");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0766272936, 0.1031731238, 0.2146223371, 0.7048564074, 2.7810539711", \
                            "0.076704803, 0.1025239874, 0.2146749693, 0.7049437147, 2.7810323396", \
                            "0.0775029889, 0.1033249578, 0.2144326467, 0.7049727803, 2.7810324146", \
                            "0.0776406995, 0.1032371148, 0.2146274835, 0.7050077728, 2.7810689484", \
                            "0.0777997509, 0.1035674101, 0.2145816718, 0.7049945708, 2.7810570236");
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
                    values ("0.0111271853, 0.0112155929, 0.0114088655, 0.0116230174, 0.0127051781", \
                            "0.0111364097, 0.0112207499, 0.0114161314, 0.0116345665, 0.0127163661", \
                            "0.0111576473, 0.0112384159, 0.0114341166, 0.0116663029, 0.0127519561", \
                            "0.0111749061, 0.0112479538, 0.0114281998, 0.0116753895, 0.0127758663", \
                            "0.0110506684, 0.011099894, 0.0112367323, 0.01151022, 0.0126826419");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0149568849, 0.0150164304, 0.0150576733, 0.0149883175, 0.0149551592", \
                            "0.0149360712, 0.0149966488, 0.0150373705, 0.0149665228, 0.0149271961", \
                            "0.0148875777, 0.0149490949, 0.0149894205, 0.0149123372, 0.0148737847", \
                            "0.0148322957, 0.0148960111, 0.0149405379, 0.0148575937, 0.0148184443", \
                            "0.0147240815, 0.0147897709, 0.014859129, 0.0148000424, 0.0147466866");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.3783019667, 0.419654965, 0.5722328627, 1.1707101835, 3.6521943115", \
                            "0.3946908643, 0.4360839179, 0.5888572701, 1.1874185906, 3.6690072614", \
                            "0.4538241081, 0.4953417879, 0.6483326789, 1.2472054534, 3.7288872393", \
                            "0.649183389, 0.6907577898, 0.8438656192, 1.4430145985, 3.9251518819", \
                            "1.2628546855, 1.3047066675, 1.4575427802, 2.0570704113, 4.5406932411");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1446593658, 0.1893417862, 0.3636754244, 1.0074894039, 3.5578981455", \
                            "0.1449311621, 0.1891985691, 0.3637694578, 1.0074862243, 3.5579088381", \
                            "0.1449233228, 0.1900323279, 0.3641342987, 1.007461556, 3.5578801994", \
                            "0.1455532445, 0.1906632501, 0.3645078214, 1.0074411333, 3.5578911164", \
                            "0.1501185006, 0.1941674983, 0.3656928413, 1.0075365883, 3.557884298");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.4570176486, 0.4804888568, 0.5701479146, 0.9330332215, 2.4466831367", \
                            "0.472143375, 0.4956322554, 0.5853927801, 0.9482357815, 2.4619681229", \
                            "0.5281140788, 0.5517640706, 0.6415671175, 1.0043817166, 2.5182601732", \
                            "0.7215610046, 0.7451542937, 0.8350972737, 1.1978948999, 2.7119414192", \
                            "1.3346231123, 1.358306783, 1.4486289309, 1.8117091422, 3.326183615");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0783519411, 0.1042577901, 0.2162230632, 0.7080978527, 2.7844403284", \
                            "0.0779221691, 0.1043209464, 0.2164889191, 0.7081215319, 2.7844476645", \
                            "0.0774002088, 0.1039662225, 0.2166350759, 0.7082003875, 2.7844269955", \
                            "0.0780403472, 0.1044994617, 0.2167036937, 0.7081750296, 2.7844482676", \
                            "0.0781033975, 0.1046905435, 0.21687965, 0.7082285791, 2.7844472973");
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
