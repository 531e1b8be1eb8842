library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit ee11fbc42215";
    define(violation_delay_degrade_pct,timing,string);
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
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_10_8_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("vio_8_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_8_8_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("vio_9_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_9_8_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776000000;
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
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
            capacitance : 0.0020710996;
            rise_capacitance : 0.0020711133;
            fall_capacitance : 0.0020710858;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0021523652;
            rise_capacitance : 0.0021524435;
            fall_capacitance : 0.0021522869;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0900400566, 0.1300934944, 0.1613260732, 0.2036557224, 0.2329864663, 0.2543368081, 0.2822822907", \
                        "0.0648780732, 0.1053219996, 0.1369623637, 0.1796210929, 0.2089307012, 0.2301593979, 0.2577264489", \
                        "0.0462627281, 0.0868738507, 0.1175467130, 0.1591169519, 0.1878273906, 0.2086134593, 0.2356502212", \
                        "0.0259118204, 0.0661608284, 0.0953938546, 0.1346323456, 0.1618752042, 0.1815988672, 0.2070879793", \
                        "0.0149859790, 0.0547988392, 0.0834005226, 0.1213716282, 0.1474686016, 0.1663047439, 0.1904296886", \
                        "0.0081636515, 0.0475643605, 0.0758313355, 0.1131328384, 0.1385415919, 0.1567624489, 0.1798400306", \
                        "0.0007913764, 0.0394162042, 0.0672458297, 0.1039087683, 0.1284885964, 0.1460043081, 0.1679298179", \
                        "-0.0015050298, 0.0364687644, 0.0639704094, 0.1003587019, 0.1244505158, 0.1415383595, 0.1627768021", \
                        "0.0026055751, 0.0396229548, 0.0665592831, 0.1027227071, 0.1262742149, 0.1427881396, 0.1631474113");
                }
                fall_constraint ("vio_10_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1187934223, 0.1731988088, 0.2308659786, 0.3403895362, 0.4382108679, 0.5243411600, 0.6025149813, 0.6746473770", \
                        "0.0979460630, 0.1523648085, 0.2102188580, 0.3191434055, 0.4160637440, 0.5016126110, 0.5794514731, 0.6514154436", \
                        "0.0806850763, 0.1348600649, 0.1926600595, 0.3008291796, 0.3971703984, 0.4822310176, 0.5596856412, 0.6314197986", \
                        "0.0533478540, 0.1072798723, 0.1645782268, 0.2713122201, 0.3670749810, 0.4518406576, 0.5291491349, 0.6008724069", \
                        "0.0331022360, 0.0870780608, 0.1439978725, 0.2496822814, 0.3448619509, 0.4293519476, 0.5065736831, 0.5783341752", \
                        "0.0167419503, 0.0710518033, 0.1276181888, 0.2324203812, 0.3272373098, 0.4114733814, 0.4885332322, 0.5602394798", \
                        "-0.0089090355, 0.0461863073, 0.1024448217, 0.2058775317, 0.2999359664, 0.3837839422, 0.4606269762, 0.5322274720", \
                        "-0.0273492658, 0.0282030462, 0.0843624493, 0.1869414535, 0.2804385907, 0.3638849065, 0.4404594224, 0.5118857873", \
                        "-0.0406732466, 0.0149897338, 0.0710908861, 0.1730392575, 0.2661388427, 0.3492997991, 0.4256305304, 0.4968853822", \
                        "-0.0501694934, 0.0054290413, 0.0614154056, 0.1628542244, 0.2556351578, 0.3385635370, 0.4147128196, 0.4858190181");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0362968697, -0.0762844242, -0.1029733774, -0.1367113429, -0.1579318411, -0.1716048957, -0.1850301689", \
                        "-0.0186651304, -0.0587530718, -0.0846154241, -0.1173932086, -0.1381827916, -0.1516401643, -0.1650071701", \
                        "-0.0071769101, -0.0469634295, -0.0725128407, -0.1045088080, -0.1248128152, -0.1379971496, -0.1511645064", \
                        "0.0070787077, -0.0319921961, -0.0574716926, -0.0889953918, -0.1088939016, -0.1218395649, -0.1348212673", \
                        "0.0220006690, -0.0158977770, -0.0413854402, -0.0727975161, -0.0924426498, -0.1052164387, -0.1182127348", \
                        "0.0287066821, -0.0083296247, -0.0338525457, -0.0653476117, -0.0849553127, -0.0976840499, -0.1107176856", \
                        "0.0306862476, -0.0057301210, -0.0311588866, -0.0628331707, -0.0824808555, -0.0952033734, -0.1082617064", \
                        "0.0261970263, -0.0093916994, -0.0345332392, -0.0665694722, -0.0863494603, -0.0991193360, -0.1122620335");
                }
                fall_constraint ("vio_8_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0159775354, -0.1200345767, -0.1645820477, -0.2032497836, -0.2684059453, -0.3217463360, -0.3701284089, -0.4152443074", \
                        "0.0030158479, -0.0996332422, -0.1445876195, -0.1838623573, -0.2509832939, -0.3057537206, -0.3548235087, -0.4006572036", \
                        "0.0219440418, -0.0819919039, -0.1275021669, -0.1677122946, -0.2381833898, -0.2969100287, -0.3476109793, -0.3942377696", \
                        "0.0518415898, -0.0544775309, -0.1006095850, -0.1416498722, -0.2150056254, -0.2786450905, -0.3351372223, -0.3859266768", \
                        "0.0903290016, -0.0175647548, -0.0642403373, -0.1057870984, -0.1808004753, -0.2468601297, -0.3067450411, -0.3619617408", \
                        "0.1153423567, 0.0077591409, -0.0391771418, -0.0809698594, -0.1566081894, -0.2234551944, -0.2843172264, -0.3407916900", \
                        "0.1324595600, 0.0257619522, -0.0211927908, -0.0630131330, -0.1389067325, -0.2061618088, -0.2675558347, -0.3245731198", \
                        "0.1528079083, 0.0480648653, 0.0014068232, -0.0401537443, -0.1158557471, -0.1833650775, -0.2451827245, -0.3027675372");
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
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.3705898267, 0.3760684265, 0.3906353976, 0.4249179194, 0.5055522864, 0.7284000047, 1.4284040858", \
                        "0.3753555784, 0.3808352205, 0.3954020326, 0.4296869567, 0.5103224192, 0.7331668532, 1.4331712398", \
                        "0.3863784293, 0.3918571212, 0.4064249827, 0.4407089870, 0.5213432024, 0.7441853470, 1.4441859120", \
                        "0.4117215610, 0.4172017392, 0.4317698893, 0.4660514807, 0.5466775081, 0.7695127303, 1.4695078665", \
                        "0.4580690298, 0.4635459075, 0.4781166981, 0.5123979995, 0.5930209748, 0.8158475032, 1.5158385525", \
                        "0.5213954807, 0.5268744057, 0.5414404051, 0.5757229279, 0.6563438931, 0.8791625198, 1.5791576678", \
                        "0.5943616316, 0.5998408007, 0.6144138594, 0.6487061756, 0.7293219344, 0.9521308948, 1.6521304428");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0403578087, 0.0440960835, 0.0546949521, 0.0838050903, 0.1723104302, 0.4720175736, 1.4652386538", \
                        "0.0403533152, 0.0441009198, 0.0546968781, 0.0838115566, 0.1723162354, 0.4720186575, 1.4652388749", \
                        "0.0403514377, 0.0441031125, 0.0546980240, 0.0838126754, 0.1723165236, 0.4720187395, 1.4652387918", \
                        "0.0403483618, 0.0441181165, 0.0547019182, 0.0838161092, 0.1723146695, 0.4720181951, 1.4652388076", \
                        "0.0403739269, 0.0441087069, 0.0546956818, 0.0838096935, 0.1723251420, 0.4720181876, 1.4652380137", \
                        "0.0403640366, 0.0441340675, 0.0547144174, 0.0838301321, 0.1723328582, 0.4720210791, 1.4652392428", \
                        "0.0404184536, 0.0441488716, 0.0547506319, 0.0838617804, 0.1723420040, 0.4720235317, 1.4652384764");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.4652691327, 0.4707325972, 0.4851468584, 0.5171023083, 0.5798018771, 0.7073446808, 1.0267759024", \
                        "0.4699898729, 0.4754534877, 0.4898676487, 0.5218233016, 0.5845232360, 0.7120651228, 1.0314958848", \
                        "0.4808498669, 0.4863141728, 0.5007294025, 0.5326837517, 0.5953837978, 0.7229235929, 1.0423531843", \
                        "0.5057088288, 0.5111751238, 0.5255901019, 0.5575460163, 0.6202440863, 0.7477820954, 1.0672111663", \
                        "0.5505969300, 0.5560640166, 0.5704813699, 0.6024386458, 0.6651351594, 0.7926692251, 1.1120935622", \
                        "0.6113461645, 0.6168103031, 0.6312330279, 0.6631936097, 0.7258900316, 0.8534200617, 1.1728378390", \
                        "0.6797782677, 0.6852462972, 0.6996742939, 0.7316408188, 0.7943419632, 0.9218668958, 1.2412763733");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0532957644, 0.0561898711, 0.0639863387, 0.0820162968, 0.1234726619, 0.2372165851, 0.6136592246", \
                        "0.0532990456, 0.0561928141, 0.0639877054, 0.0820163726, 0.1234740415, 0.2372153575, 0.6136593185", \
                        "0.0533042291, 0.0561968984, 0.0639897850, 0.0820164149, 0.1234753626, 0.2372143630, 0.6136592126", \
                        "0.0533083454, 0.0561977279, 0.0639861529, 0.0820185431, 0.1234716229, 0.2372177063, 0.6136602771", \
                        "0.0533140956, 0.0561999501, 0.0639982960, 0.0820265348, 0.1234741305, 0.2372186617, 0.6136596822", \
                        "0.0533215590, 0.0562144647, 0.0640127407, 0.0820365459, 0.1234785781, 0.2372192154, 0.6136594883", \
                        "0.0533454063, 0.0562376044, 0.0640235429, 0.0820464529, 0.1234850541, 0.2372211925, 0.6136608636");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.2764160482, 0.2821394223, 0.2972771064, 0.3305634700, 0.3970751326, 0.5171341841, 0.8244221013", \
                        "0.2818853202, 0.2876118085, 0.3027569798, 0.3360650397, 0.4025452556, 0.5224173419, 0.8296926097", \
                        "0.2950436790, 0.3007722636, 0.3159189542, 0.3492342041, 0.4156448993, 0.5352889070, 0.8425617757", \
                        "0.3264887870, 0.3322262955, 0.3473865698, 0.3807105024, 0.4469099026, 0.5658840308, 0.8731698555", \
                        "0.4015957832, 0.4073561080, 0.4225338056, 0.4558746777, 0.5218185079, 0.6377693963, 0.9450654136", \
                        "0.5790216441, 0.5846660683, 0.5997034856, 0.6339757238, 0.6963690347, 0.8125301785, 1.1192480880", \
                        "0.9231560295, 0.9279994801, 0.9404329299, 0.9798757889, 1.0578396698, 1.1763399258, 1.4823974051");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0560621446, 0.0591435317, 0.0673052601, 0.0860440746, 0.1244407063, 0.2208902729, 0.5971363175", \
                        "0.0561140693, 0.0591853806, 0.0673434182, 0.0861040835, 0.1244481812, 0.2205841426, 0.5971155756", \
                        "0.0561812459, 0.0592493427, 0.0674014443, 0.0861812403, 0.1244673256, 0.2201910856, 0.5970891338", \
                        "0.0563505742, 0.0594144914, 0.0675461007, 0.0863989794, 0.1244974016, 0.2191577482, 0.5970230250", \
                        "0.0568819280, 0.0598981886, 0.0679193838, 0.0872915269, 0.1226085340, 0.2159194810, 0.5968138900", \
                        "0.0580938398, 0.0611756216, 0.0699337260, 0.0857134021, 0.1246458013, 0.2162558215, 0.5968231593", \
                        "0.0648253864, 0.0646688047, 0.0647078988, 0.1157503488, 0.1459927339, 0.2220143212, 0.5974435337");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0037782054;
            rise_capacitance : 0.0037915649;
            fall_capacitance : 0.0037648460;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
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
            capacitance : 0.0020372487;
            rise_capacitance : 0.0020372482;
            fall_capacitance : 0.0020372492;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018295145;
            rise_capacitance : 0.0018295532;
            fall_capacitance : 0.0018294759;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0927325075, 0.1322197712, 0.1623697770, 0.2027786298, 0.2305073289, 0.2504125215, 0.2758969590", \
                        "0.0658734451, 0.1058952329, 0.1365279183, 0.1773770318, 0.2052115632, 0.2250968214, 0.2502972986", \
                        "0.0462125892, 0.0862389283, 0.1158477801, 0.1555658574, 0.1827249188, 0.2021674396, 0.2267945914", \
                        "0.0253033426, 0.0647369073, 0.0926945950, 0.1298448988, 0.1553568928, 0.1735815054, 0.1965163386", \
                        "0.0144990723, 0.0534173328, 0.0806229136, 0.1163214430, 0.1405897157, 0.1578296145, 0.1791989580", \
                        "0.0079617958, 0.0464440043, 0.0732444501, 0.1081415348, 0.1316472447, 0.1482211859, 0.1684485138", \
                        "0.0011720375, 0.0388873880, 0.0651767174, 0.0992158053, 0.1217983695, 0.1375921892, 0.1565402681", \
                        "-0.0006022495, 0.0364848670, 0.0624127226, 0.0959661959, 0.1179892292, 0.1332906447, 0.1514705265", \
                        "0.0043469224, 0.0405352147, 0.0658815686, 0.0989090793, 0.1202133315, 0.1348477329, 0.1519892592");
                }
                fall_constraint ("vio_10_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1233261148, 0.1780349840, 0.2356489631, 0.3443769367, 0.4413916697, 0.5263688877, 0.6030831943, 0.6734806610", \
                        "0.1012795036, 0.1560127036, 0.2138019202, 0.3220845225, 0.4183700787, 0.5030532906, 0.5797122619, 0.6501868485", \
                        "0.0835936480, 0.1381443087, 0.1958943969, 0.3034789554, 0.3991548653, 0.4834498523, 0.5599958584, 0.6306009689", \
                        "0.0558205427, 0.1103090493, 0.1676291894, 0.2739791911, 0.3692517479, 0.4534238811, 0.5301025015, 0.6011238017", \
                        "0.0350527292, 0.0897178684, 0.1468372190, 0.2523029204, 0.3471080791, 0.4311536547, 0.5078851064, 0.5791165079", \
                        "0.0181724252, 0.0732550564, 0.1301858023, 0.2349311907, 0.3294972258, 0.4133549955, 0.4900222149, 0.5613090496", \
                        "-0.0084015170, 0.0475742998, 0.1044258186, 0.2081529495, 0.3021108752, 0.3857030904, 0.4622608884, 0.5335574146", \
                        "-0.0275827983, 0.0288975420, 0.0858031367, 0.1890113570, 0.2825387593, 0.3658101396, 0.4421429388, 0.5133297633", \
                        "-0.0414887334, 0.0151638817, 0.0720859768, 0.1749380056, 0.2682304435, 0.3512684090, 0.4273914225, 0.4984226584", \
                        "-0.0513740465, 0.0052409316, 0.0620938624, 0.1646459796, 0.2577675091, 0.3406484903, 0.4166241056, 0.4875076001");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0299535382, -0.0690324502, -0.0934793837, -0.1233288999, -0.1410913144, -0.1515711979, -0.1590490129", \
                        "-0.0126433071, -0.0515260051, -0.0752554612, -0.1044385518, -0.1220349871, -0.1325975422, -0.1406974793", \
                        "-0.0013939286, -0.0398749021, -0.0633639603, -0.0919771613, -0.1092639845, -0.1197365341, -0.1280884232", \
                        "0.0122583709, -0.0254378288, -0.0488362520, -0.0771589277, -0.0942500087, -0.1046927824, -0.1132512359", \
                        "0.0261245853, -0.0104500353, -0.0338479600, -0.0620205204, -0.0790246705, -0.0894552497, -0.0982656382", \
                        "0.0318077607, -0.0039865457, -0.0273863189, -0.0556317128, -0.0725821186, -0.0830306760, -0.0920314728", \
                        "0.0328063315, -0.0024278743, -0.0257849152, -0.0541046046, -0.0711401204, -0.0816115330, -0.0907000063", \
                        "0.0265170803, -0.0080035914, -0.0311776137, -0.0596621195, -0.0768166413, -0.0873622489, -0.0966251892");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0169740613, -0.1226832804, -0.1677076025, -0.2069059539, -0.2743054395, -0.3296656641, -0.3788617683, -0.4247620728", \
                        "0.0013943639, -0.1026820898, -0.1481825627, -0.1880813258, -0.2574937398, -0.3152354174, -0.3657498002, -0.4125351179", \
                        "0.0197205269, -0.0857275225, -0.1318122485, -0.1726822896, -0.2449562596, -0.3068021632, -0.3609406478, -0.4096981897", \
                        "0.0494125766, -0.0589843950, -0.1057921571, -0.1474541461, -0.2221787015, -0.2875343428, -0.3463417297, -0.4002507936", \
                        "0.0711704632, -0.0388284947, -0.0860123342, -0.1280415237, -0.2038029428, -0.2705047197, -0.3309565125, -0.3867685950", \
                        "0.0881210655, -0.0225091478, -0.0700458340, -0.1123355658, -0.1885759440, -0.2559810335, -0.3173673498, -0.3741896133", \
                        "0.1133808032, 0.0029357223, -0.0450538754, -0.0876776170, -0.1646096719, -0.2327046288, -0.2948879891, -0.3527720981", \
                        "0.1307896829, 0.0212364780, -0.0267989009, -0.0696023115, -0.1469351622, -0.2154451027, -0.2780746936, -0.3364014874", \
                        "0.1517135300, 0.0441794374, -0.0035163219, -0.0461317880, -0.1234892600, -0.1923240335, -0.2553423753, -0.3141546113");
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
                    values("0.2719984275, 0.2792165481, 0.2963542880, 0.3387255005, 0.4474640283, 0.7297123029, 1.4675953000", \
                        "0.2767598712, 0.2839784077, 0.3011156799, 0.3434859164, 0.4522241178, 0.7344717020, 1.4723545907", \
                        "0.2877770374, 0.2949957988, 0.3121328343, 0.3545034811, 0.4632387385, 0.7454844259, 1.4833657676", \
                        "0.3130078170, 0.3202294116, 0.3373637316, 0.3797335866, 0.4884658247, 0.7707060138, 1.5085816683", \
                        "0.3586199806, 0.3658401465, 0.3829765317, 0.4253425002, 0.5340678200, 0.8163030712, 1.5541740982", \
                        "0.4212560210, 0.4284807357, 0.4456222020, 0.4879816161, 0.5967019459, 0.8789380109, 1.6168110834", \
                        "0.4940762886, 0.5013141268, 0.5184605589, 0.5608087458, 0.6695215243, 0.9517697473, 1.6896572717");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0255651039, 0.0331556750, 0.0538305365, 0.1108393204, 0.2633302047, 0.6640913299, 1.7151887936", \
                        "0.0255657832, 0.0331573195, 0.0538293891, 0.1108370973, 0.2633293216, 0.6640920338, 1.7151887199", \
                        "0.0255685071, 0.0331582922, 0.0538292139, 0.1108399845, 0.2633282826, 0.6640825649, 1.7151886802", \
                        "0.0255967172, 0.0331668220, 0.0538169393, 0.1108427117, 0.2633283632, 0.6640906284, 1.7151888870", \
                        "0.0255815544, 0.0331664971, 0.0538329648, 0.1108431712, 0.2633271464, 0.6640758997, 1.7151886077", \
                        "0.0256171875, 0.0332027571, 0.0538605264, 0.1108498133, 0.2633322250, 0.6640942326, 1.7151936088", \
                        "0.0257539952, 0.0332794196, 0.0539171274, 0.1108660964, 0.2633358088, 0.6640842996, 1.7151935320");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2869657108, 0.2922614955, 0.3033653696, 0.3259487048, 0.3755729731, 0.4988658279, 0.8207548210", \
                        "0.2916828796, 0.2969814219, 0.3080837924, 0.3306679231, 0.3802918655, 0.5035847141, 0.8254732417", \
                        "0.3025389870, 0.3078401972, 0.3189405842, 0.3415261285, 0.3911497396, 0.5144418918, 0.8363296983", \
                        "0.3273023244, 0.3325991559, 0.3436987062, 0.3662848812, 0.4159089987, 0.5391996568, 0.8610854750", \
                        "0.3715835081, 0.3768852875, 0.3879863711, 0.4105719239, 0.4601944015, 0.5834847701, 0.9053695362", \
                        "0.4315841895, 0.4368919765, 0.4479905588, 0.4705789838, 0.5202021544, 0.6434906971, 0.9653729007", \
                        "0.4991792767, 0.5044801655, 0.5155864396, 0.5381774615, 0.5878031561, 0.7110906889, 1.0329725167");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0182837893, 0.0220036379, 0.0307578632, 0.0524682449, 0.1102625037, 0.2691256144, 0.6921037975", \
                        "0.0182797417, 0.0220068859, 0.0307595606, 0.0524649027, 0.1102644366, 0.2691266221, 0.6921041633", \
                        "0.0182967642, 0.0220075918, 0.0307586297, 0.0524619694, 0.1102663508, 0.2691268395, 0.6920996657", \
                        "0.0183237596, 0.0219727045, 0.0307680435, 0.0524724605, 0.1102637463, 0.2691261879, 0.6921038341", \
                        "0.0182966271, 0.0220126197, 0.0307627642, 0.0524637630, 0.1102663069, 0.2691268355, 0.6921038592", \
                        "0.0183289658, 0.0220049687, 0.0307571136, 0.0524624311, 0.1102679669, 0.2691270581, 0.6921041569", \
                        "0.0183449881, 0.0220014761, 0.0307863030, 0.0524834697, 0.1102684578, 0.2691277986, 0.6921019857");
                }
            }
        }
    }
}
