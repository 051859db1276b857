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
        cell_leakage_power : 15.21111455;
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
            value : 30.35532;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 30.35512;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 30.35618;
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
            capacitance : 0.0061546827;
            rise_capacitance : 0.0061546827;
            fall_capacitance : 0.0061191814;
            max_transition : 1.5;
            input_voltage : "clock_swing_1v01";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0113312665, 0.0114174829, 0.0108534696, 0.0101849846, 0.0105767117");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0197175869, 0.0194492069, 0.0193282703, 0.0192269182, 0.0199029036");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1309564616, 0.8341666667, 2.5025");
                }
                fall_constraint ("pulse_width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.5370777827, 0.8341666667, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024010914;
            rise_capacitance : 0.0023943283;
            fall_capacitance : 0.0024010914;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0017764367, 0.0013853092, 0.001246198, 0.001475259, 0.0034848246");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.007852032, 0.007452712, 0.0074216192, 0.0077614945, 0.0096308259");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0169690838, 0.2201342572, 0.7733303051", \
                            "-0.2179057357, -0.1618310085, 0.2271236591", \
                            "-0.4679112194, -0.4679112194, -0.3979612539");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0155253187, 0.2066917748, 0.4704318906", \
                            "-0.206445706, -0.0470476947, 0.2018665393", \
                            "-0.4558999989, -0.4158077859, -0.181905407");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.06875, 0.1252917549, 0.28005922", \
                            "0.2574705892, 0.3252541195, 0.4788144207", \
                            "0.4994956259, 0.5346810089, 0.8030264237");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1148813491, 0.3363062294, 0.8629779761", \
                            "0.3296670241, 0.4721046021, 0.8099412895", \
                            "0.4820709533, 0.778748494, 0.9886890883");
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
                    values ("0.0183525909, 0.018399593, 0.0185762497, 0.0190348883, 0.0220728184", \
                            "0.0183064988, 0.0183560299, 0.0185370467, 0.0190047079, 0.0220615297", \
                            "0.0182081062, 0.0182508547, 0.0184169177, 0.0189119179, 0.0219819552", \
                            "0.018120673, 0.0181494448, 0.0182781619, 0.0188228252, 0.0219347179", \
                            "0.0180383384, 0.0180189028, 0.0180875136, 0.0186735104, 0.0218955277");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0141983248, 0.0142189517, 0.0140906356, 0.0137882315, 0.0136150724", \
                            "0.0141962672, 0.0142150758, 0.0140835954, 0.0137792736, 0.01362255", \
                            "0.0142423845, 0.0142608087, 0.0141363603, 0.0138245479, 0.013672839", \
                            "0.0140981843, 0.0141303832, 0.0140183797, 0.0137053068, 0.013532125", \
                            "0.0138189194, 0.0138798289, 0.0138758031, 0.0136216395, 0.0134045378");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1785112669, 0.2035674336, 0.3012534557, 0.6988401097, 2.3293521326", \
                            "0.1905664452, 0.2156191016, 0.3134156535, 0.7110833138, 2.341567714", \
                            "0.2367634576, 0.2618529574, 0.3595717673, 0.7574501871, 2.3880700117", \
                            "0.3812980823, 0.406404804, 0.5040699543, 0.9023564808, 2.5334552883", \
                            "0.7904474412, 0.8183262798, 0.9190212541, 1.3184327876, 2.9505418237");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0865466503, 0.1170929078, 0.226054418, 0.633358427, 2.2559053413", \
                            "0.0863129344, 0.1172081904, 0.2260609801, 0.6333279077, 2.2559173439", \
                            "0.087289802, 0.1170896299, 0.2262513062, 0.6334254237, 2.2558917997", \
                            "0.0877361238, 0.1180188507, 0.2263277801, 0.6332665845, 2.2559248582", \
                            "0.1062354461, 0.132758646, 0.2324117159, 0.6341993917, 2.2559176801");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2529084054, 0.2663595961, 0.3175843233, 0.5227554879, 1.3799938699", \
                            "0.265606976, 0.2790704777, 0.3302878194, 0.5354573101, 1.3927310168", \
                            "0.3135836144, 0.3271088944, 0.3783961414, 0.5835593917, 1.440932834", \
                            "0.4569230121, 0.4706565219, 0.5218011958, 0.7269371782, 1.5843619999", \
                            "0.8727078068, 0.887025418, 0.9388569915, 1.1443785407, 2.0017515542");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0472099026, 0.0617579147, 0.122831275, 0.3982920481, 1.5695083365", \
                            "0.0472541846, 0.061695332, 0.1226583429, 0.3982530108, 1.5695732926", \
                            "0.0472303939, 0.0618513788, 0.1230222242, 0.3983380711, 1.5695688738", \
                            "0.0472501774, 0.0614777496, 0.1224077715, 0.3981833279, 1.569614037", \
                            "0.0482279275, 0.0615634405, 0.1234780594, 0.3981787288, 1.569618111");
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
                    values ("0.0141983248, 0.0143168168, 0.0146454513, 0.0152480937, 0.0183326537", \
                            "0.0141962672, 0.0143017276, 0.0146386042, 0.0152481403, 0.0183492002", \
                            "0.0142423845, 0.0143474625, 0.0146685565, 0.0153038275, 0.0184224871", \
                            "0.0140981843, 0.0141823046, 0.0144587366, 0.0151292645, 0.018291688", \
                            "0.0138189194, 0.0138905431, 0.0140862008, 0.0148064424, 0.0181015921");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0183525909, 0.0184122988, 0.0184374725, 0.0183622622, 0.0183063137", \
                            "0.0183064988, 0.0183702225, 0.0183921287, 0.0183147626, 0.0182798414", \
                            "0.0182081062, 0.0182669469, 0.0182952736, 0.0182101768, 0.0181786067", \
                            "0.018120673, 0.0182011946, 0.0182479396, 0.0181690966, 0.0181191418", \
                            "0.0180383384, 0.0181170381, 0.0182218456, 0.0181955641, 0.0181310262");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1980411913, 0.223696659, 0.3225346149, 0.7206631474, 2.348335252", \
                            "0.2106277842, 0.2362768096, 0.3352163328, 0.733424046, 2.3610695804", \
                            "0.2585409292, 0.2842605856, 0.3832445877, 0.7816732486, 2.4095647288", \
                            "0.4017631899, 0.4272718389, 0.5259283537, 0.9245975123, 2.5528563503", \
                            "0.8170655735, 0.8450186255, 0.9461828632, 1.345783387, 2.9751091267");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0921099769, 0.1214906777, 0.2275456921, 0.6324355891, 2.2532280776", \
                            "0.0923128775, 0.1216818518, 0.2275555968, 0.6323908638, 2.2532452105", \
                            "0.0925305555, 0.1218756385, 0.2278201967, 0.6324647043, 2.2532291917", \
                            "0.0929299512, 0.1223405563, 0.227769414, 0.6323317111, 2.2532557275", \
                            "0.1095297393, 0.1349468843, 0.2336328299, 0.6332996277, 2.2532234568");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2346050684, 0.2479659552, 0.2994067263, 0.5054455175, 1.3634257862", \
                            "0.2467366665, 0.2602089041, 0.3115649968, 0.5176139671, 1.3756133575", \
                            "0.2928745709, 0.3063591707, 0.3578198964, 0.5638659632, 1.4219142041", \
                            "0.4379951235, 0.4517222788, 0.5030475311, 0.7091277683, 1.5672833441", \
                            "0.847673429, 0.8615500987, 0.9136911668, 1.1200746585, 1.9783560177");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0473537748, 0.0618268318, 0.1232148873, 0.3999608219, 1.5716160348", \
                            "0.0473366431, 0.0617330751, 0.1230791314, 0.399934026, 1.5716211814", \
                            "0.0473362712, 0.0619847903, 0.1236515253, 0.4000867813, 1.5715629948", \
                            "0.0472444929, 0.0614073188, 0.1232459316, 0.4000309136, 1.5715982916", \
                            "0.0489567745, 0.063053641, 0.1240081891, 0.3999003164, 1.5716063772");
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
