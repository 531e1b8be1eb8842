library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 4e84f6831a5b. Made with extracted netlists and the combined device models";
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
                    values("0.0900732699, 0.1301412922, 0.1615257126, 0.2035170344, 0.2330114275, 0.2543574057, 0.2821694344", \
                        "0.0648941395, 0.1053360800, 0.1369760140, 0.1796360632, 0.2089457273, 0.2304231474, 0.2579660623", \
                        "0.0462859425, 0.0868784030, 0.1176771661, 0.1590993644, 0.1879582975, 0.2086053642, 0.2356571826", \
                        "0.0259466417, 0.0662266805, 0.0954668822, 0.1347873948, 0.1620392101, 0.1816228588, 0.2073156915", \
                        "0.0150131405, 0.0547689550, 0.0834207190, 0.1214790331, 0.1473826468, 0.1663534226, 0.1904552563", \
                        "0.0081926784, 0.0474906091, 0.0758344201, 0.1131700988, 0.1384101414, 0.1567646491, 0.1799583664", \
                        "0.0007833789, 0.0393760973, 0.0671912195, 0.1039807052, 0.1286087205, 0.1460434531, 0.1679494108", \
                        "-0.0014954838, 0.0364600184, 0.0640664168, 0.1004621055, 0.1245795317, 0.1416344756, 0.1627816584", \
                        "0.0026102104, 0.0396188736, 0.0666020745, 0.1027598955, 0.1263722839, 0.1427859430, 0.1631467710");
                }
                fall_constraint ("vio_10_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1188984375, 0.1732249552, 0.2309341947, 0.3405295902, 0.4381287787, 0.5243605439, 0.6024015610, 0.6747554414", \
                        "0.0979664163, 0.1523737827, 0.2102496193, 0.3191734858, 0.4160532268, 0.5017488447, 0.5795674847, 0.6515114263", \
                        "0.0807396393, 0.1348655867, 0.1927342115, 0.3008876175, 0.3971784969, 0.4822479326, 0.5597588904, 0.6314263677", \
                        "0.0533704842, 0.1073168354, 0.1645065485, 0.2713062329, 0.3670227443, 0.4517883858, 0.5290579208, 0.6007970194", \
                        "0.0331333117, 0.0870893667, 0.1440168637, 0.2497023469, 0.3448821054, 0.4294722551, 0.5065034352, 0.5784161330", \
                        "0.0167498690, 0.0710988129, 0.1277518316, 0.2324910216, 0.3272109179, 0.4113864481, 0.4884526223, 0.5603200745", \
                        "-0.0089024418, 0.0463189581, 0.1024520846, 0.2060067066, 0.2999923060, 0.3838632249, 0.4607663801, 0.5322854561", \
                        "-0.0273502008, 0.0282515066, 0.0844108084, 0.1869390928, 0.2804813472, 0.3638794486, 0.4404139050, 0.5117184460", \
                        "-0.0406544976, 0.0150085036, 0.0711128773, 0.1730708120, 0.2662344008, 0.3494659822, 0.4256040503, 0.4969984574", \
                        "-0.0501293734, 0.0054751053, 0.0614205751, 0.1628011723, 0.2557162265, 0.3386249712, 0.4147109570, 0.4858203225");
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
                    values("-0.0362898512, -0.0762625153, -0.1029511348, -0.1367278650, -0.1579266796, -0.1716208685, -0.1850067766", \
                        "-0.0186551709, -0.0587470533, -0.0846108985, -0.1174313905, -0.1381977720, -0.1516274190, -0.1650123932", \
                        "-0.0071568932, -0.0469668612, -0.0725157764, -0.1045361035, -0.1247916151, -0.1380136931, -0.1511669357", \
                        "0.0070831792, -0.0319797877, -0.0574414494, -0.0889863027, -0.1089080289, -0.1218356313, -0.1348110717", \
                        "0.0220128697, -0.0158791373, -0.0413911844, -0.0727906663, -0.0924613958, -0.1052406705, -0.1182182229", \
                        "0.0287297600, -0.0083061726, -0.0338617375, -0.0653975371, -0.0849773930, -0.0976822626, -0.1107152450", \
                        "0.0306863413, -0.0057027524, -0.0311468978, -0.0628375465, -0.0825036074, -0.0952108995, -0.1082877105", \
                        "0.0262055154, -0.0093992568, -0.0345283364, -0.0665697904, -0.0863521542, -0.0991444010, -0.1122550802");
                }
                fall_constraint ("vio_8_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0159004706, -0.1200392384, -0.1644016724, -0.2032158589, -0.2677754645, -0.3212983350, -0.3695534089, -0.4151640752", \
                        "0.0030659948, -0.0995884794, -0.1442568664, -0.1835830305, -0.2507773898, -0.3051454687, -0.3543740578, -0.4002621480", \
                        "0.0220264979, -0.0819357493, -0.1274515350, -0.1674321908, -0.2380464317, -0.2968097102, -0.3470359793, -0.3939716717", \
                        "0.0518367675, -0.0544120654, -0.1003682704, -0.1415923635, -0.2149477261, -0.2780371608, -0.3350690299, -0.3849661272", \
                        "0.0903535511, -0.0175622792, -0.0639795185, -0.1056336374, -0.1806964131, -0.2471911443, -0.3066459610, -0.3616140028", \
                        "0.1154290118, 0.0078335387, -0.0391320755, -0.0805921274, -0.1563956130, -0.2232253865, -0.2841815218, -0.3406417489", \
                        "0.1324751272, 0.0258252648, -0.0208638651, -0.0629993212, -0.1388007232, -0.2060917254, -0.2674634834, -0.3241231198", \
                        "0.1525839148, 0.0480876873, 0.0017666857, -0.0398969797, -0.1157508133, -0.1827900775, -0.2450698223, -0.3026831753");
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
                when : "!CLK";
                sdf_cond : "CLK == 1'b0";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.2760507303, 0.2817166346, 0.2967409401, 0.3303124545, 0.3970751326, 0.5133729193, 0.8200009889", \
                        "0.2814875234, 0.2871536322, 0.3021831118, 0.3357680031, 0.4025452556, 0.5188556817, 0.8254851493", \
                        "0.2945823902, 0.3002463162, 0.3152722657, 0.3488563933, 0.4156448993, 0.5319762618, 0.8386083721", \
                        "0.3258747369, 0.3315380159, 0.3465596588, 0.3801339883, 0.4469099026, 0.5632558255, 0.8698932680", \
                        "0.4004972190, 0.4061580678, 0.4211680912, 0.4547171908, 0.5214214150, 0.6377411535, 0.9443999728", \
                        "0.5759036162, 0.5815295036, 0.5964447280, 0.6298332686, 0.6963690347, 0.8125301785, 1.1192480880", \
                        "0.9133445030, 0.9202864184, 0.9387970545, 0.9798757889, 1.0578396698, 1.1763399258, 1.4823974051");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0553301396, 0.0584589600, 0.0668773418, 0.0867863068, 0.1244407063, 0.2162841327, 0.5968280372", \
                        "0.0553357421, 0.0584616580, 0.0668802014, 0.0867941689, 0.1244481812, 0.2162942099, 0.5968297579", \
                        "0.0553451938, 0.0584722623, 0.0668920108, 0.0868044610, 0.1244673256, 0.2163054803, 0.5968305164", \
                        "0.0553508990, 0.0584827717, 0.0669057997, 0.0868113006, 0.1244974016, 0.2163150357, 0.5968304667", \
                        "0.0553328060, 0.0584608305, 0.0668764240, 0.0867996692, 0.1245099069, 0.2163173071, 0.5968301466", \
                        "0.0559699146, 0.0590146158, 0.0673058331, 0.0871922334, 0.1246458013, 0.2162558215, 0.5968231593", \
                        "0.0833076487, 0.0864090562, 0.0950303238, 0.1157503488, 0.1459927339, 0.2220143212, 0.5974435337");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                when : "CLK";
                sdf_cond : "CLK == 1'b1";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.2764160482, 0.2821394223, 0.2972771064, 0.3305634700, 0.3963600177, 0.5171341841, 0.8244221013", \
                        "0.2818853202, 0.2876118085, 0.3027569798, 0.3360650397, 0.4019267306, 0.5224173419, 0.8296926097", \
                        "0.2950436790, 0.3007722636, 0.3159189542, 0.3492342041, 0.4151683696, 0.5352889070, 0.8425617757", \
                        "0.3264887870, 0.3322262955, 0.3473865698, 0.3807105024, 0.4467739043, 0.5658840308, 0.8731698555", \
                        "0.4015957832, 0.4073561080, 0.4225338056, 0.4558746777, 0.5218185079, 0.6377693963, 0.9450654136", \
                        "0.5790216441, 0.5846660683, 0.5997034856, 0.6339757238, 0.6927664899, 0.8034136898, 1.1108934532", \
                        "0.9231560295, 0.9279994801, 0.9404329299, 0.9666625223, 1.0170576814, 1.1270308273, 1.4355172459");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0560621446, 0.0591435317, 0.0673052601, 0.0860440746, 0.1263930519, 0.2208902729, 0.5971363175", \
                        "0.0561140693, 0.0591853806, 0.0673434182, 0.0861040835, 0.1262214672, 0.2205841426, 0.5971155756", \
                        "0.0561812459, 0.0592493427, 0.0674014443, 0.0861812403, 0.1259908136, 0.2201910856, 0.5970891338", \
                        "0.0563505742, 0.0594144914, 0.0675461007, 0.0863989794, 0.1253176989, 0.2191577482, 0.5970230250", \
                        "0.0568819280, 0.0598981886, 0.0679193838, 0.0872915269, 0.1226085340, 0.2159194810, 0.5968138900", \
                        "0.0580938398, 0.0611756216, 0.0699337260, 0.0857134021, 0.1113219316, 0.2098035695, 0.5964036683", \
                        "0.0648253864, 0.0646688047, 0.0647078988, 0.0705794791, 0.1003090141, 0.2089181843, 0.5967542650");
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
                    values("0.0927030759, 0.1321464863, 0.1625201234, 0.2027933087, 0.2307987200, 0.2504232523, 0.2759029528", \
                        "0.0661030641, 0.1061294278, 0.1367693256, 0.1776125263, 0.2054299647, 0.2252940228, 0.2504729731", \
                        "0.0461321042, 0.0863347939, 0.1158434934, 0.1555674552, 0.1827915770, 0.2021621141, 0.2267944048", \
                        "0.0253122169, 0.0646305097, 0.0926853891, 0.1299060730, 0.1554606442, 0.1735821991, 0.1966499169", \
                        "0.0145068018, 0.0533489103, 0.0805784982, 0.1164009842, 0.1406965914, 0.1578571482, 0.1792141690", \
                        "0.0079778964, 0.0464998294, 0.0732581196, 0.1081862052, 0.1317290110, 0.1482194285, 0.1684683371", \
                        "0.0012297925, 0.0389484713, 0.0652193905, 0.0992390435, 0.1218341615, 0.1376010356, 0.1565459807", \
                        "-0.0006098452, 0.0365517421, 0.0624098522, 0.0960238318, 0.1178607682, 0.1332563281, 0.1514603251", \
                        "0.0043830822, 0.0405325114, 0.0659222116, 0.0989046803, 0.1202867184, 0.1348485347, 0.1519920326");
                }
                fall_constraint ("vio_10_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1233481103, 0.1780352074, 0.2357235307, 0.3442681875, 0.4413443077, 0.5263643830, 0.6031284386, 0.6734863965", \
                        "0.1013050780, 0.1561405732, 0.2138292735, 0.3221088171, 0.4183889787, 0.5030614738, 0.5797322319, 0.6502160255", \
                        "0.0836248331, 0.1381384330, 0.1959389022, 0.3035158386, 0.3991865591, 0.4834681399, 0.5599663054, 0.6306147208", \
                        "0.0558669163, 0.1103403436, 0.1675902546, 0.2740058612, 0.3692926679, 0.4534511842, 0.5301372481, 0.6011076017", \
                        "0.0350851056, 0.0898844793, 0.1468631428, 0.2523184415, 0.3472097679, 0.4311404847, 0.5079140795, 0.5790886152", \
                        "0.0181726411, 0.0733055961, 0.1303329245, 0.2348753268, 0.3295716964, 0.4134327414, 0.4900572640, 0.5613455237", \
                        "-0.0082390818, 0.0477215765, 0.1045984953, 0.2082992201, 0.3021868734, 0.3858075250, 0.4622718728, 0.5336543142", \
                        "-0.0276810338, 0.0289777710, 0.0858661320, 0.1890064532, 0.2826935850, 0.3659186944, 0.4422217397, 0.5132034999", \
                        "-0.0414458112, 0.0151973783, 0.0721141485, 0.1749669675, 0.2683579054, 0.3514824755, 0.4274453558, 0.4985970802", \
                        "-0.0513397842, 0.0053280799, 0.0623268015, 0.1647052121, 0.2579176723, 0.3407541199, 0.4167015583, 0.4876702331");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0299366800, -0.0690375148, -0.0935069607, -0.1233413047, -0.1411083211, -0.1515895668, -0.1590476231", \
                        "-0.0126458789, -0.0515041503, -0.0752472065, -0.1044725352, -0.1220160905, -0.1326058456, -0.1406593548", \
                        "-0.0013928568, -0.0398787554, -0.0633403520, -0.0920139390, -0.1092709363, -0.1197402278, -0.1280988649", \
                        "0.0122565882, -0.0254203032, -0.0488258383, -0.0771902616, -0.0942484807, -0.1046745525, -0.1132331166", \
                        "0.0261269088, -0.0104334569, -0.0338787043, -0.0620480690, -0.0790377301, -0.0894493537, -0.0982689758", \
                        "0.0318146340, -0.0039875439, -0.0273917665, -0.0556452070, -0.0726094522, -0.0830562044, -0.0920453098", \
                        "0.0328112649, -0.0024079618, -0.0257749674, -0.0540943028, -0.0711391383, -0.0815883623, -0.0907148296", \
                        "0.0265280744, -0.0079995838, -0.0311834164, -0.0596373732, -0.0768001614, -0.0873394701, -0.0966407206");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0171234641, -0.1226808581, -0.1675626838, -0.2067801213, -0.2736274374, -0.3289113573, -0.3784550761, -0.4247096577", \
                        "0.0014215904, -0.1024121826, -0.1479626680, -0.1879000546, -0.2573402893, -0.3144454161, -0.3652998002, -0.4122475663", \
                        "0.0196734104, -0.0854709225, -0.1316021695, -0.1725047328, -0.2448642328, -0.3066876359, -0.3600711995, -0.4091231897", \
                        "0.0494884647, -0.0587300359, -0.1056616468, -0.1474336132, -0.2221286402, -0.2872327697, -0.3454958375, -0.3993827948", \
                        "0.0714023730, -0.0385847692, -0.0858431939, -0.1278641320, -0.2037488617, -0.2704106039, -0.3308893385, -0.3859336069", \
                        "0.0882734020, -0.0225091816, -0.0699381342, -0.1119434724, -0.1885337952, -0.2565560335, -0.3173186809, -0.3741896133", \
                        "0.1136358020, 0.0031691530, -0.0448482877, -0.0875123377, -0.1645182546, -0.2326111140, -0.2948374115, -0.3520201776", \
                        "0.1307973196, 0.0214490561, -0.0266813176, -0.0699025536, -0.1468715425, -0.2153897915, -0.2772625060, -0.3360422996", \
                        "0.1517330393, 0.0444882053, -0.0033981139, -0.0458616349, -0.1234441605, -0.1916943177, -0.2546137830, -0.3140303735");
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
