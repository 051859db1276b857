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
            capacitance : 0.0061627783;
            rise_capacitance : 0.0061627783;
            fall_capacitance : 0.0061270968;
            max_transition : 1.5;
            input_voltage : "clock_swing_1v01";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0126754365, 0.0127717178, 0.0123309916, 0.0114039219, 0.0116530854");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0200784435, 0.0197996789, 0.0196576284, 0.0195586738, 0.0202128729");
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
                    values ("0.6010294027, 0.8757403056, 2.5025");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024001994;
            rise_capacitance : 0.0023951579;
            fall_capacitance : 0.0024001994;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.0017808134, 0.0014037595, 0.0012565909, 0.001481278, 0.0034878951");
                }
                fall_power ("input_energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    values ("0.007816798, 0.0074222243, 0.0073959637, 0.0077301352, 0.0096124609");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.017998665, 0.2245020284, 0.7585254153", \
                            "-0.2211620847, -0.1650912679, 0.2345000778", \
                            "-0.4780650264, -0.4780650264, -0.3989273491");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0098964417, 0.2004233328, 0.4571463286", \
                            "-0.2096980146, -0.0520517729, 0.1946775708", \
                            "-0.4595867521, -0.424982059, -0.1892248602");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0542895402, 0.1268643102, 0.2850062281", \
                            "0.255029817, 0.3321131504, 0.4854521413", \
                            "0.5047237884, 0.5370154551, 0.8117812626");
                }
                fall_constraint ("constraint_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1222936702, 0.3380429203, 0.864452607", \
                            "0.330831446, 0.4806300374, 0.8324629679", \
                            "0.4803302418, 0.7903038612, 1.0072059504");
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
                    values ("0.0185064149, 0.0186060993, 0.0187563994, 0.0192588649, 0.0223206018", \
                            "0.0184711436, 0.0185675509, 0.0187216636, 0.0192309131, 0.0223050384", \
                            "0.0183498414, 0.0184287102, 0.0185817737, 0.0191174776, 0.0222083741", \
                            "0.0182728666, 0.0183344748, 0.0184420111, 0.0190091433, 0.0221327734", \
                            "0.0182010069, 0.0182023516, 0.0182835309, 0.0188651028, 0.0220919759");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0141000059, 0.014144167, 0.0140293156, 0.0137225338, 0.0135503348", \
                            "0.0141049181, 0.0141475766, 0.0140369463, 0.0137290799, 0.0135654011", \
                            "0.0141994286, 0.0142450501, 0.0141345954, 0.0138173729, 0.0136564294", \
                            "0.0140874193, 0.0141270296, 0.0140351295, 0.0137212185, 0.0135441555", \
                            "0.0138333193, 0.0138747683, 0.0138711784, 0.0136162602, 0.0133986912");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.1874321111, 0.2130400464, 0.3111924243, 0.7091787366, 2.3397173143", \
                            "0.1995115639, 0.2251482109, 0.32334795, 0.7213839318, 2.3519464186", \
                            "0.2460338041, 0.2714208235, 0.3698057846, 0.768139658, 2.3988847863", \
                            "0.3897835608, 0.4153261345, 0.5131829842, 0.9116593212, 2.542896145", \
                            "0.8025305002, 0.8308117526, 0.9320423685, 1.3315613933, 2.9637856485");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0878129035, 0.1181374199, 0.2267163596, 0.6334393549, 2.2559105032", \
                            "0.0880053567, 0.1181342454, 0.2267549731, 0.6334563815, 2.2559031319", \
                            "0.0877534346, 0.1184364377, 0.2267573623, 0.6333930353, 2.2559176371", \
                            "0.088943932, 0.1185987286, 0.2269032643, 0.6334618713, 2.2558904968", \
                            "0.1074800954, 0.1335433327, 0.2329669786, 0.6341995219, 2.2559209092");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.261584529, 0.2755983951, 0.3266358331, 0.5319557463, 1.3891643754", \
                            "0.2742739045, 0.2882840102, 0.339345078, 0.5446919807, 1.4019169722", \
                            "0.3238677778, 0.3379279964, 0.3890622771, 0.594386437, 1.4517674729", \
                            "0.4650477321, 0.4790433617, 0.5302579453, 0.7355183892, 1.5929279723", \
                            "0.8829278035, 0.8968179817, 0.9490420676, 1.1545300323, 2.0119298168");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0468952983, 0.0603760437, 0.1229431305, 0.3983378856, 1.569627056", \
                            "0.0466160924, 0.0605556687, 0.1231036186, 0.3983786725, 1.5696240062", \
                            "0.046900839, 0.060312231, 0.1231428113, 0.3983847115, 1.5695962956", \
                            "0.0470372365, 0.0610719723, 0.1231894025, 0.3983980366, 1.5696175843", \
                            "0.0486224273, 0.0630387845, 0.1235859577, 0.398220427, 1.5695796038");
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
                    values ("0.0141000059, 0.0142465035, 0.0145571962, 0.0151971226, 0.0183097029", \
                            "0.0141049181, 0.0142570799, 0.0145669453, 0.0152139962, 0.0183320962", \
                            "0.0141994286, 0.0143329901, 0.0146306992, 0.0153041149, 0.0184399863", \
                            "0.0140874193, 0.0142066078, 0.0144589198, 0.0151454269, 0.0183172521", \
                            "0.0138333193, 0.0138720671, 0.0140932284, 0.0148028023, 0.018099277");
                }
                fall_power ("energy_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0185064149, 0.0185860066, 0.0186258618, 0.0185407241, 0.0184899768", \
                            "0.0184711436, 0.0185479136, 0.0185879591, 0.0184991689, 0.0184637037", \
                            "0.0183498414, 0.0184321318, 0.0184591786, 0.0183613713, 0.0183255388", \
                            "0.0182728666, 0.0183524558, 0.0184140178, 0.0183311178, 0.018279149", \
                            "0.0182010069, 0.0182817914, 0.0184024669, 0.0183765496, 0.0183119609");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2063586042, 0.2324467241, 0.3317333929, 0.7302237462, 2.3578612433", \
                            "0.2190015542, 0.2451859616, 0.3445090269, 0.7430727439, 2.3707223997", \
                            "0.2683575, 0.2944993383, 0.3939723419, 0.7928061302, 2.4207434852", \
                            "0.409947682, 0.4358630197, 0.5347078869, 0.9335501232, 2.5619054699", \
                            "0.8270821131, 0.8551548358, 0.9567679711, 1.3564795578, 2.985851922");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0934808958, 0.1226010112, 0.2281812234, 0.6325018492, 2.2532597297", \
                            "0.0935608276, 0.1226686835, 0.2282592539, 0.6325333382, 2.2532519061", \
                            "0.0940858258, 0.1231362687, 0.2284982609, 0.6325322781, 2.253256234", \
                            "0.0941221082, 0.1229838638, 0.2283765991, 0.6325452178, 2.2532401786", \
                            "0.1100031211, 0.1358376637, 0.2338611136, 0.6331466309, 2.2532622235");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.2438464439, 0.2577739378, 0.3090448714, 0.5152556687, 1.3731854796", \
                            "0.2559337471, 0.2698453204, 0.3211775542, 0.5273586054, 1.3853362684", \
                            "0.3026466051, 0.3165814275, 0.3678668797, 0.5740391393, 1.4321559567", \
                            "0.4462867451, 0.4601849915, 0.5116419229, 0.7177879916, 1.57595955", \
                            "0.8597100924, 0.8737912365, 0.9260422564, 1.1324957084, 1.9907931277");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.035, 0.12, 0.43, 1.5");
                    index_2 ("0.0005, 0.0021, 0.0089, 0.038, 0.16");
                    values ("0.0468710313, 0.061087386, 0.1238604876, 0.4001837583, 1.5716134426", \
                            "0.0472984955, 0.0614059886, 0.1239201979, 0.4001944653, 1.5716064229", \
                            "0.0471730842, 0.0609281152, 0.1237844576, 0.4001794306, 1.5715819708", \
                            "0.0475379911, 0.0616335323, 0.1238940956, 0.4001806848, 1.571595324", \
                            "0.0494830942, 0.0632890383, 0.1245290618, 0.4000499489, 1.5715709438");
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
