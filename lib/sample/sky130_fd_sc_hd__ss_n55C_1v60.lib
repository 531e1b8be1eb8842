library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "twin-margin: make sample at commit 3f6228f00f5a. Made with extracted netlists and the combined device models. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C. Bias of the combined device models against the kit at the nearest shipped corners, median signed error of ss_n40C_1v60 / ss_100C_1v60 (make study at commit 4b4bd0f06345): cell_rise -12.0 / -13.0 %, cell_fall -6.8 / -12.1 %, rise_transition -4.9 / -10.5 %, fall_transition -12.7 / -17.1 %, clear -18.6 / -19.0 %, setup -3.1 / +6.7 %, hold +9.5 / +7.5 %. Spread of the discrete against the combined device models here for dfxtp_1, at the smallest and largest slews: setup +1.8 to +96.7 ps, hold -12.6 to +22.5 ps, clock-to-Q +23.9 to +159.9 ps";
    define(violation_delay_degrade_pct,timing,float);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.6000000000;
    nom_temperature : -55.0000000000;
    operating_conditions ("ss_n55C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -55.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n55C_1v60";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_10_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_7_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_8_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_9_8_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192000000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0019023630;
            rise_capacitance : 0.0019023633;
            fall_capacitance : 0.0019023627;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017282841;
            rise_capacitance : 0.0017283330;
            fall_capacitance : 0.0017282351;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1994068819, 0.2557821950, 0.3060387041, 0.3975978705, 0.4796039712, 0.5540823212, 0.6885841909", \
                        "0.1330794688, 0.1895119240, 0.2399270293, 0.3322615256, 0.4144503455, 0.4891704827, 0.6241125367", \
                        "0.0781633485, 0.1358293091, 0.1870398272, 0.2790549218, 0.3603843526, 0.4344731218, 0.5684097433", \
                        "0.0345307349, 0.0917877247, 0.1437586545, 0.2362590649, 0.3174248296, 0.3911146802, 0.5242220631", \
                        "-0.0000222708, 0.0567919249, 0.1084057083, 0.2006821332, 0.2816621687, 0.3550469074, 0.4875308141", \
                        "-0.0564042698, -0.0000001402, 0.0507037810, 0.1412581300, 0.2217058586, 0.2942017651, 0.4258452694", \
                        "-0.1024368501, -0.0461518014, 0.0034698927, 0.0926454886, 0.1720884271, 0.2443449351, 0.3747615953", \
                        "-0.1803601094, -0.1249042861, -0.0758658675, 0.0109809484, 0.0889695483, 0.1602204761, 0.2891281561");
                }
                fall_constraint ("vio_10_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3162500000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2829581188, 0.3167688377, 0.3530126534, 0.4272040224, 0.5772157742, 0.8824501507, 1.1778996504", \
                        "0.2163183641, 0.2499656059, 0.2862159998, 0.3605198195, 0.5107635938, 0.8176256091, 1.1156935248", \
                        "0.1834269165, 0.2170787495, 0.2533458142, 0.3276647313, 0.4782473465, 0.7855837264, 1.0836585608", \
                        "0.1546170015, 0.1874467448, 0.2234754098, 0.2978376688, 0.4484336477, 0.7552591692, 1.0528670126", \
                        "0.1292106802, 0.1621524153, 0.1977973587, 0.2716012519, 0.4218395153, 0.7280907653, 1.0247759730", \
                        "0.1058368324, 0.1389853018, 0.1746800005, 0.2478996074, 0.3979053722, 0.7033990421, 0.9991173621", \
                        "0.0626899740, 0.0960868972, 0.1318927366, 0.2052344899, 0.3543393307, 0.6583185598, 0.9524168204", \
                        "-0.0162728917, 0.0173904043, 0.0534690679, 0.1270727630, 0.2759951854, 0.5775207942, 0.8691376136", \
                        "-0.0877378729, -0.0536001187, -0.0173360042, 0.0565513303, 0.2055553075, 0.5058944268, 0.7952711856", \
                        "-0.2176697890, -0.1825019401, -0.1454394491, -0.0707592952, 0.0785458058, 0.3769078549, 0.6639755508");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0585784074, -0.1149441534, -0.1645849083, -0.2479707005, -0.3212769139, -0.3871880373, -0.5046417070", \
                        "-0.0316381671, -0.0892768865, -0.1391380210, -0.2219390536, -0.2947063017, -0.3603225700, -0.4777258698", \
                        "-0.0109085888, -0.0688428872, -0.1189548819, -0.2012986266, -0.2734458033, -0.3386292529, -0.4554991576", \
                        "0.0220471245, -0.0347641576, -0.0848883867, -0.1673403811, -0.2391351919, -0.3038904000, -0.4201260694", \
                        "0.0756900201, 0.0198485824, -0.0289306722, -0.1113042500, -0.1830830268, -0.2477798372, -0.3639475109", \
                        "0.1652072725, 0.1101911473, 0.0625301776, -0.0183899098, -0.0897707831, -0.1543734457, -0.2706340389", \
                        "0.2415674921, 0.1870654588, 0.1398873361, 0.0596201412, -0.0109048839, -0.0752640001, -0.1913040991");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0263176122, -0.0958799106, -0.1687263932, -0.3108401944, -0.4469970282, -0.5691130910, -0.6823721043, -0.7918956081", \
                        "-0.0018639070, -0.0690460045, -0.1416291479, -0.2835835835, -0.4209771459, -0.5432277322, -0.6577872848, -0.7683662338", \
                        "0.0232679873, -0.0440936823, -0.1163805093, -0.2588026751, -0.3980198113, -0.5229322973, -0.6386005217, -0.7501041494", \
                        "0.0745244819, 0.0032950884, -0.0686785751, -0.2115837631, -0.3540488907, -0.4875278539, -0.6086163705, -0.7220211572", \
                        "0.1231642272, 0.0484673698, -0.0238168048, -0.1664152932, -0.3104066849, -0.4472498710, -0.5760337383, -0.6953699447", \
                        "0.1674823992, 0.0902525212, 0.0173975270, -0.1255436844, -0.2699146062, -0.4081615881, -0.5394268444, -0.6645405622", \
                        "0.2494790714, 0.1690146037, 0.0946137365, -0.0491972135, -0.1943260712, -0.3340396713, -0.4671630232, -0.5953626390", \
                        "0.3251246140, 0.2418235175, 0.1656640162, 0.0201458638, -0.1251900272, -0.2655901070, -0.3998198688, -0.5287211679", \
                        "0.4654092205, 0.3753098727, 0.2959500223, 0.1467362877, -0.0000727624, -0.1414065997, -0.2764139468, -0.4065494871");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.4967869047, 0.5097030804, 0.5421864751, 0.6253752642, 0.8405109724, 1.4002760337, 2.8638792375", \
                        "0.5030912865, 0.5160062013, 0.5484885742, 0.6316766197, 0.8468069281, 1.4065666288, 2.8701650343", \
                        "0.5175258155, 0.5304424704, 0.5629218010, 0.6461049335, 0.8612250764, 1.4209705734, 2.8845549618", \
                        "0.5507792424, 0.5636942643, 0.5961697326, 0.6793404469, 0.8944382224, 1.4541483198, 2.9176936224", \
                        "0.6269946347, 0.6399065186, 0.6723755836, 0.7555326106, 0.9705995182, 1.5302621736, 2.9937521495", \
                        "0.7714400682, 0.7843538314, 0.8168185230, 0.8999615246, 1.1150012756, 1.6746224281, 3.1380618984", \
                        "1.0272145788, 1.0401304345, 1.0725917384, 1.1557199598, 1.3707357031, 1.9303331382, 3.3937454370");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0429211676, 0.0583142626, 0.0994899643, 0.2091749830, 0.4978626204, 1.2557515739, 3.2431312741", \
                        "0.0429329046, 0.0583166112, 0.0994841549, 0.2091784802, 0.4978735725, 1.2557515904, 3.2431311616", \
                        "0.0429358267, 0.0583082225, 0.0994903699, 0.2091795289, 0.4978770212, 1.2557538678, 3.2431312064", \
                        "0.0429351830, 0.0583146614, 0.0994937262, 0.2091811748, 0.4978777805, 1.2557541026, 3.2431312821", \
                        "0.0429478245, 0.0583265296, 0.0994924957, 0.2091841862, 0.4978805031, 1.2557553924, 3.2431311453", \
                        "0.0429563249, 0.0583244657, 0.0995015702, 0.2091831296, 0.4978772059, 1.2557525004, 3.2431312911", \
                        "0.0429918860, 0.0583559164, 0.0995151003, 0.2091879781, 0.4978813938, 1.2557562702, 3.2431312936");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5665290421, 0.5737009375, 0.5883827922, 0.6174414343, 0.6794074210, 0.8305580465, 1.2244617215", \
                        "0.5727527055, 0.5799241661, 0.5946071924, 0.6236640586, 0.6856307358, 0.8367815431, 1.2306849946", \
                        "0.5868839688, 0.5940528122, 0.6087382163, 0.6377960381, 0.6997623269, 0.8509126853, 1.2448153253", \
                        "0.6188282641, 0.6259966149, 0.6406841007, 0.6697416878, 0.7317075489, 0.8828558031, 1.2767563937", \
                        "0.6930826387, 0.7002616272, 0.7149447626, 0.7440044509, 0.8059690034, 0.9571151377, 1.3510125010", \
                        "0.8354547893, 0.8426275796, 0.8573213639, 0.8863792040, 0.9483437036, 1.0994869537, 1.4933798095", \
                        "1.0877659911, 1.0949556625, 1.1096599622, 1.1387238332, 1.2006883508, 1.3518304290, 1.7457191547");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0263229282, 0.0310348575, 0.0418342703, 0.0678147863, 0.1362591371, 0.3262895805, 0.8362424900", \
                        "0.0263238127, 0.0310249854, 0.0418192299, 0.0678085296, 0.1362614785, 0.3262890202, 0.8362436393", \
                        "0.0263149857, 0.0310325673, 0.0418401912, 0.0678136192, 0.1362565052, 0.3262909211, 0.8362443647", \
                        "0.0263125383, 0.0310381989, 0.0418427208, 0.0678130252, 0.1362576548, 0.3262906176, 0.8362443947", \
                        "0.0263373620, 0.0310456723, 0.0418358303, 0.0678185837, 0.1362628933, 0.3262904417, 0.8362439056", \
                        "0.0263300765, 0.0310525651, 0.0418487702, 0.0678123792, 0.1362632021, 0.3262899368, 0.8362443862", \
                        "0.0263561208, 0.0310669144, 0.0418539684, 0.0678280652, 0.1362664912, 0.3262914565, 0.8362440517");
                }
            }
        }
    }
}
