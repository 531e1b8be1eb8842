library ("sky130_fd_sc_hdll__ss_150C_1v60") {
    comment : "twin-margin: make libs at commit 3f6228f00f5a. Made with extracted netlists and the combined device models. The device models extrapolate at ss_150C_1v60: 150 C lies outside the qualified range of -40 C to 125 C. Bias of the combined device models against the kit at the nearest shipped corner, median signed error of ss_n40C_1v44 (make study at commit 4b4bd0f06345): cell_rise -6.5 %, cell_fall +1.0 %, rise_transition -1.4 %, fall_transition -9.2 %, clear -17.8 %, setup +2.0 %, hold +11.0 %. Spread of the discrete against the combined device models here for dfrtp_4, at the smallest and largest slews: setup +0.8 to +51.5 ps, hold -4.2 to +31.8 ps, clock-to-Q +68.6 to +169.9 ps";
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
    slew_derate_from_library : 0.7500000000;
    default_max_transition : 1.5000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.6000000000;
    nom_temperature : 150.0000000000;
    operating_conditions ("ss_150C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 150.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_150C_1v60";
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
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
    lu_table_template ("vio_6_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_6_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_7_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_8_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_8_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_8_9_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    cell ("sky130_fd_sc_hdll__dfrtp_4") {
        area : 31.2800000000;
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
            capacitance : 0.0021353626;
            rise_capacitance : 0.0021353644;
            fall_capacitance : 0.0021353607;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022335032;
            rise_capacitance : 0.0022337147;
            fall_capacitance : 0.0022332918;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_6_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1961775582, 0.2662701167, 0.3249462233, 0.3786341197, 0.4236407318, 0.4987380858", \
                        "0.1536747590, 0.2237697413, 0.2834514978, 0.3368891787, 0.3825070050, 0.4580618765", \
                        "0.1189613452, 0.1894699658, 0.2490725172, 0.3018252523, 0.3465627360, 0.4220774934", \
                        "0.0935836375, 0.1647713068, 0.2238282920, 0.2755296882, 0.3194066555, 0.3932463926", \
                        "0.0745211653, 0.1461858113, 0.2046884061, 0.2556615582, 0.2990475985, 0.3711540758", \
                        "0.0464177766, 0.1177188364, 0.1758888279, 0.2257018013, 0.2678352378, 0.3381031146", \
                        "0.0254812603, 0.0966184850, 0.1543321435, 0.2036819708, 0.2450876888, 0.3137551490", \
                        "-0.0050340003, 0.0651081370, 0.1224047651, 0.1713116827, 0.2120880301, 0.2793562221");
                }
                fall_constraint ("vio_10_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.6250000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2677469801, 0.2863690287, 0.3075756596, 0.3517417621, 0.4419882814, 0.6216769541, 0.7876657224", \
                        "0.2241995837, 0.2431463763, 0.2640164318, 0.3081421089, 0.3983442944, 0.5789178115, 0.7463304325", \
                        "0.1878326762, 0.2061625092, 0.2273909543, 0.2717566616, 0.3620146811, 0.5426232951, 0.7085168588", \
                        "0.1559815367, 0.1743206639, 0.1955161716, 0.2393309294, 0.3297630774, 0.5097441578, 0.6744135462", \
                        "0.1280683723, 0.1463579940, 0.1673944013, 0.2112204303, 0.3012968010, 0.4805549274, 0.6440385858", \
                        "0.1027459098, 0.1206621660, 0.1419838382, 0.1857727370, 0.2757280546, 0.4537429202, 0.6165265051", \
                        "0.0798147972, 0.0980083556, 0.1188710931, 0.1628183483, 0.2525181608, 0.4297220409, 0.5916236635", \
                        "0.0390490005, 0.0575973871, 0.0785155701, 0.1224187811, 0.2113999812, 0.3872688098, 0.5475974511", \
                        "0.0035863199, 0.0221959712, 0.0433755651, 0.0871032153, 0.1759112513, 0.3501181496, 0.5095960498", \
                        "-0.0284163669, -0.0095787882, 0.0116350206, 0.0556048014, 0.1441259696, 0.3170152703, 0.4755843009");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_6_6_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0890405580, -0.1590312817, -0.2157321440, -0.2616488829, -0.3003686915, -0.3637549625", \
                        "-0.0565393620, -0.1275155359, -0.1838227091, -0.2291972261, -0.2673791784, -0.3299482298", \
                        "-0.0342826955, -0.1059512392, -0.1617511002, -0.2063708274, -0.2437168705, -0.3051269984", \
                        "-0.0033293837, -0.0745528368, -0.1302318725, -0.1744040014, -0.2110759952, -0.2710767929", \
                        "0.0384182423, -0.0314354274, -0.0869308908, -0.1311889725, -0.1677024284, -0.2267634421", \
                        "0.0673195924, -0.0014154149, -0.0565899052, -0.1012098820, -0.1378061578, -0.1965969347");
                }
                fall_constraint ("vio_8_9_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0412938439, -0.0595231937, -0.0806427386, -0.1242562157, -0.2080821033, -0.2879769105, -0.3583199074, -0.4204373328, -0.4759652244", \
                        "-0.0101217284, -0.0275233844, -0.0478655845, -0.0901094406, -0.1740007220, -0.2540483694, -0.3249463239, -0.3883187418, -0.4449772073", \
                        "0.0204190030, 0.0026338922, -0.0178234510, -0.0598683536, -0.1429808183, -0.2235733428, -0.2958515217, -0.3607001508, -0.4197391902", \
                        "0.0776318500, 0.0579569890, 0.0365870834, -0.0060741056, -0.0883270505, -0.1691736271, -0.2432324939, -0.3095192657, -0.3700560374", \
                        "0.1243538134, 0.1044318866, 0.0824502535, 0.0392027570, -0.0436374833, -0.1242226069, -0.1982975126, -0.2656730352, -0.3283227169", \
                        "0.1637255407, 0.1437753262, 0.1215686618, 0.0778996096, -0.0053957199, -0.0860013055, -0.1603610142, -0.2279752053, -0.2910893964", \
                        "0.1979108607, 0.1780753887, 0.1558268045, 0.1120054957, 0.0281186001, -0.0525383887, -0.1271141208, -0.1950881729, -0.2583914018", \
                        "0.2285198286, 0.2086100061, 0.1864254974, 0.1425716239, 0.0585771589, -0.0223908842, -0.0965665475, -0.1654188446, -0.2285211418");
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
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.7326586235, 0.7417168194, 0.7648822684, 0.8168407670, 0.9260786428, 1.1803207177, 1.8901242491", \
                        "0.7366582373, 0.7457167642, 0.7688789716, 0.8208387082, 0.9300808730, 1.1843170566, 1.8941244395", \
                        "0.7458246281, 0.7548819855, 0.7780452320, 0.8300048943, 0.9392445024, 1.1934877035, 1.9032984044", \
                        "0.7670214013, 0.7760767396, 0.7992376685, 0.8511952139, 0.9604318395, 1.2146847033, 1.9245020002", \
                        "0.8161969568, 0.8252553123, 0.8484113931, 0.9003701127, 1.0096046099, 1.2638494925, 1.9736615484", \
                        "0.9167801663, 0.9258341106, 0.9489886014, 1.0009544379, 1.1101962353, 1.3644523968, 2.0742724955", \
                        "1.0761885603, 1.0852414935, 1.1084035812, 1.1603941613, 1.2696739682, 1.5239850529, 2.2338962786");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1010495295, 0.1090114435, 0.1300108437, 0.1818111556, 0.3166408826, 0.7249589544, 2.0244545986", \
                        "0.1010439986, 0.1090046909, 0.1300115280, 0.1818100934, 0.3166464445, 0.7249573110, 2.0244544243", \
                        "0.1010505822, 0.1090146140, 0.1300063996, 0.1818165074, 0.3166423417, 0.7249603428, 2.0244539651", \
                        "0.1010492890, 0.1090143921, 0.1300056561, 0.1818237569, 0.3166454298, 0.7249595403, 2.0244513783", \
                        "0.1010294161, 0.1090033210, 0.1300093598, 0.1818282523, 0.3166616845, 0.7249622058, 2.0244548666", \
                        "0.1010346336, 0.1089973699, 0.1300201622, 0.1818497032, 0.3166739108, 0.7249709654, 2.0244564602", \
                        "0.1010848209, 0.1090508684, 0.1300540474, 0.1819060356, 0.3167069116, 0.7249826502, 2.0244597852");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.9191351262, 0.9276444989, 0.9493280637, 0.9964114795, 1.0865782599, 1.2573677061, 1.6264351038", \
                        "0.9231008572, 0.9316155320, 0.9533037889, 1.0003875251, 1.0905576924, 1.2613456914, 1.6304090220", \
                        "0.9322060482, 0.9407177222, 0.9624128686, 1.0095019972, 1.0996720197, 1.2704601144, 1.6395241198", \
                        "0.9532719809, 0.9617868938, 0.9834809843, 1.0305712011, 1.1207403033, 1.2915208188, 1.6605775422", \
                        "1.0020362346, 1.0105534334, 1.0322511197, 1.0793547599, 1.1695228065, 1.3402947337, 1.7093480314", \
                        "1.1009108071, 1.1094274276, 1.1311286911, 1.1782437522, 1.2684126697, 1.4391796201, 1.8082150052", \
                        "1.2560868372, 1.2646059778, 1.2863138129, 1.3334478562, 1.4236266815, 1.5943852613, 1.9634045600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1272533294, 0.1334643481, 0.1491177627, 0.1838547153, 0.2592959838, 0.4440953275, 0.9792224129", \
                        "0.1272553196, 0.1334656976, 0.1491207206, 0.1838567672, 0.2593011851, 0.4440953717, 0.9792230095", \
                        "0.1272635970, 0.1334764663, 0.1491302484, 0.1838657628, 0.2593047347, 0.4440964955, 0.9792229801", \
                        "0.1272713746, 0.1334852548, 0.1491416540, 0.1838768103, 0.2593086222, 0.4440982361, 0.9792228155", \
                        "0.1272868758, 0.1335064514, 0.1491626306, 0.1838958844, 0.2593219878, 0.4441003302, 0.9792244171", \
                        "0.1273077439, 0.1335316896, 0.1491975595, 0.1839348787, 0.2593420183, 0.4441046336, 0.9792256967", \
                        "0.1273475232, 0.1335761154, 0.1492584628, 0.1839947451, 0.2593660252, 0.4441160379, 0.9792268081");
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
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5416878319, 0.5503999773, 0.5725354423, 0.6210130597, 0.7156222461, 0.8868035629, 1.2288089022", \
                        "0.5456014090, 0.5543188961, 0.5764599246, 0.6249508435, 0.7195730878, 0.8907721456, 1.2327813333", \
                        "0.5557064909, 0.5644243385, 0.5865696106, 0.6350734430, 0.7297143586, 0.9009347406, 1.2429549968", \
                        "0.5798994009, 0.5886150903, 0.6107592213, 0.6592670963, 0.7539191094, 0.9251843740, 1.2672179287", \
                        "0.6371071307, 0.6458216793, 0.6679612242, 0.7164563607, 0.8110902892, 0.9823805019, 1.3244344766", \
                        "0.7722768783, 0.7809894749, 0.8031259004, 0.8516061979, 0.9461754301, 1.1173939735, 1.4594637809", \
                        "1.0894586247, 1.0981482763, 1.1202167968, 1.1685410184, 1.2628666326, 1.4337508569, 1.7758135060");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1304266660, 0.1368037518, 0.1531402245, 0.1903673221, 0.2728662871, 0.4244985298, 0.9273849196", \
                        "0.1304348578, 0.1368098968, 0.1531444717, 0.1903728760, 0.2728722225, 0.4245071197, 0.9273878677", \
                        "0.1304503125, 0.1368239252, 0.1531560678, 0.1903864030, 0.2728877294, 0.4245287038, 0.9273941070", \
                        "0.1304603242, 0.1368385787, 0.1531789856, 0.1904067001, 0.2729106633, 0.4245782328, 0.9274046247", \
                        "0.1304869562, 0.1368642924, 0.1531985540, 0.1904306006, 0.2729487862, 0.4246388222, 0.9274199563", \
                        "0.1304579809, 0.1368362713, 0.1531762576, 0.1904090126, 0.2729784565, 0.4246858421, 0.9274160570", \
                        "0.1303055355, 0.1366740917, 0.1530492571, 0.1904139134, 0.2731472007, 0.4245529013, 0.9273304965");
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
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5426044914, 0.5513859163, 0.5737329827, 0.6222956030, 0.7152539291, 0.8888791288, 1.2335328859", \
                        "0.5465441524, 0.5553309923, 0.5776910391, 0.6262785810, 0.7192718662, 0.8927095952, 1.2372225538", \
                        "0.5566789425, 0.5654681772, 0.5878408164, 0.6364590446, 0.7294999134, 0.9027088357, 1.2470671446", \
                        "0.5809576532, 0.5897472613, 0.6121219303, 0.6607586455, 0.7538514233, 0.9267454658, 1.2709020534", \
                        "0.6383566600, 0.6471539807, 0.6695487341, 0.7182305934, 0.8114359020, 0.9833210524, 1.3270153504", \
                        "0.7741248972, 0.7829523895, 0.8054344437, 0.8542855164, 0.9482620017, 1.1151333016, 1.4572015892", \
                        "1.0940367326, 1.1028326872, 1.1252377295, 1.1748528045, 1.2674332376, 1.4167986417, 1.7561833872");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1319305859, 0.1384195041, 0.1547079875, 0.1906615069, 0.2712627505, 0.4301283013, 0.9299291536", \
                        "0.1319761853, 0.1384659863, 0.1547626248, 0.1907148131, 0.2713082382, 0.4296935060, 0.9297314186", \
                        "0.1320385121, 0.1385364461, 0.1548273697, 0.1907859747, 0.2713569155, 0.4291548343, 0.9294958423", \
                        "0.1321266088, 0.1386258296, 0.1549268057, 0.1908785359, 0.2714032545, 0.4284431419, 0.9291976399", \
                        "0.1323736374, 0.1388796820, 0.1551990487, 0.1911403152, 0.2714068538, 0.4264306668, 0.9284431881", \
                        "0.1333233685, 0.1398252145, 0.1561115494, 0.1922676383, 0.2696756922, 0.4176753087, 0.9257687901", \
                        "0.1347100929, 0.1413840641, 0.1588301835, 0.1962975925, 0.2511521539, 0.3889505308, 0.9204978078");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0039504188;
            rise_capacitance : 0.0039642163;
            fall_capacitance : 0.0039366213;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("sky130_fd_sc_hdll__dfstp_2") {
        area : 28.7776000000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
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
            capacitance : 0.0021032324;
            rise_capacitance : 0.0021032143;
            fall_capacitance : 0.0021032505;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0026263796;
            rise_capacitance : 0.0026264103;
            fall_capacitance : 0.0026263490;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SET_B";
                sdf_cond : "SET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1469084238, 0.1802758028, 0.2077852299, 0.2547596604, 0.2928793120, 0.3249798559, 0.3782809128", \
                        "0.1077972707, 0.1410950552, 0.1687359300, 0.2157972822, 0.2536785340, 0.2857870296, 0.3385279131", \
                        "0.0817425521, 0.1162232658, 0.1434034496, 0.1893315788, 0.2264935561, 0.2570478278, 0.3081070099", \
                        "0.0635272761, 0.0979792600, 0.1255499054, 0.1709902070, 0.2073363065, 0.2375272901, 0.2867934006", \
                        "0.0494312935, 0.0835467687, 0.1112108951, 0.1564242515, 0.1923662489, 0.2220106866, 0.2699797913", \
                        "0.0264635845, 0.0606752677, 0.0883599938, 0.1332436252, 0.1687343215, 0.1974398824, 0.2442199626", \
                        "0.0085897239, 0.0424971107, 0.0700090924, 0.1145629990, 0.1501105744, 0.1786190782, 0.2244517486", \
                        "-0.0188435769, 0.0145519556, 0.0419161442, 0.0858617120, 0.1213700663, 0.1496428372, 0.1943115017");
                }
                fall_constraint ("vio_8_6_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2076216691, 0.3721178413, 0.4474058182, 0.5169351509, 0.5820483206, 0.6414114904", \
                        "0.1631650149, 0.3275141386, 0.4039253026, 0.4742127979, 0.5395748484, 0.5994044617", \
                        "0.1232083608, 0.2872514566, 0.3640636891, 0.4338654686, 0.4989982265, 0.5583809845", \
                        "0.0902517066, 0.2540682643, 0.3294825168, 0.3986941552, 0.4628308157, 0.5215707980", \
                        "0.0617950525, 0.2253850719, 0.2996036029, 0.3680228418, 0.4315167267, 0.4905106116", \
                        "0.0136995554, 0.1757416597, 0.2490707641, 0.3165251241, 0.3792157112, 0.4372396711", \
                        "-0.0268572788, 0.1340860911, 0.2066619222, 0.2732444118, 0.3353500065, 0.3929556013", \
                        "-0.0936408458, 0.0657871102, 0.1368984736, 0.2022598370, 0.2634241526, 0.3200884681");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SET_B";
                sdf_cond : "SET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_6_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0564510453, -0.0901617435, -0.1172774984, -0.1573483025, -0.1875309119, -0.2119635214, -0.2494341495", \
                        "-0.0263518887, -0.0609393081, -0.0881645182, -0.1279830186, -0.1582455272, -0.1824348818, -0.2198722207", \
                        "-0.0050362749, -0.0393763331, -0.0669055483, -0.1072193331, -0.1371972829, -0.1614252327, -0.1981095525", \
                        "0.0235929037, -0.0103110505, -0.0377226837, -0.0784687763, -0.1087099387, -0.1326846886, -0.1694497023", \
                        "0.0604481339, 0.0271914974, 0.0004285790, -0.0410200849, -0.0719670861, -0.0964115260, -0.1335742310", \
                        "0.0849617161, 0.0523941303, 0.0261681305, -0.0156400992, -0.0469806898, -0.0717546674, -0.1100024089");
                }
                fall_constraint ("vio_7_6_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0132317036, -0.0589886662, -0.1248819014, -0.1808429922, -0.2300713078, -0.3122607142", \
                        "0.0857081882, 0.0090356963, -0.0570328926, -0.1133622583, -0.1626358065, -0.2476712472", \
                        "0.1468107667, 0.0688515288, 0.0015658821, -0.0558688412, -0.1062084883, -0.1938328587", \
                        "0.1961742297, 0.1177980411, 0.0495930776, -0.0082198172, -0.0588991789, -0.1477658679", \
                        "0.2369386637, 0.1587056772, 0.0904666394, 0.0319177096, -0.0190286744, -0.1085994165", \
                        "0.2723541191, 0.1939191224, 0.1252182411, 0.0667448164, 0.0157070872, -0.0742358692", \
                        "0.3037285392, 0.2252836647, 0.1563673968, 0.0979092615, 0.0468103089, -0.0438454488");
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
                when : "SET_B";
                sdf_cond : "SET_B == 1'b1";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.9734422909, 0.9830667034, 1.0040197785, 1.0477602324, 1.1505835441, 1.4244411038, 2.1699784878", \
                        "0.9774784585, 0.9871013383, 1.0080551696, 1.0517963754, 1.1546273035, 1.4284922121, 2.1740423700", \
                        "0.9863913232, 0.9960170969, 1.0169735130, 1.0607246449, 1.1635808420, 1.4375017723, 2.1831531286", \
                        "1.0057606461, 1.0153930955, 1.0363597099, 1.0801421005, 1.1830816216, 1.4572045447, 2.2032308975", \
                        "1.0539158825, 1.0635474393, 1.0845116088, 1.1282868187, 1.2312119765, 1.5053154389, 2.2513282692", \
                        "1.1503006363, 1.1599303536, 1.1808934447, 1.2246659815, 1.3275895274, 1.6016977666, 2.3477350069", \
                        "1.3040946964, 1.3137211236, 1.3346868908, 1.3784650045, 1.4814060655, 1.7555592188, 2.5016969933");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0694400055, 0.0774372188, 0.0974048550, 0.1539242886, 0.3284731635, 0.8338964477, 2.2262951881", \
                        "0.0694296629, 0.0774346927, 0.0974044999, 0.1539244490, 0.3284730634, 0.8339094870, 2.2262991643", \
                        "0.0694386364, 0.0774363515, 0.0974039302, 0.1539238101, 0.3284736226, 0.8339199652, 2.2263021206", \
                        "0.0694546553, 0.0774363480, 0.0974103377, 0.1539201849, 0.3284757665, 0.8339105957, 2.2262955985", \
                        "0.0694547215, 0.0774342370, 0.0974089424, 0.1539187386, 0.3284755792, 0.8339084829, 2.2263014909", \
                        "0.0694574676, 0.0774298891, 0.0974076012, 0.1539151134, 0.3284756798, 0.8339196414, 2.2263109930", \
                        "0.0694197022, 0.0774249296, 0.0973973631, 0.1539204097, 0.3284741735, 0.8339203859, 2.2263112598");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.6594191756, 0.6653235987, 0.6784909075, 0.7055070254, 0.7612015899, 0.8912689169, 1.2359123224", \
                        "0.6634019561, 0.6693041209, 0.6824719909, 0.7094885834, 0.7651836982, 0.8952511486, 1.2398943150", \
                        "0.6725161803, 0.6784204562, 0.6915892264, 0.7186048532, 0.7743006977, 0.9043681295, 1.2490128867", \
                        "0.6935759021, 0.6994802839, 0.7126483759, 0.7396643709, 0.7953606944, 0.9254305085, 1.2700799915", \
                        "0.7424947668, 0.7483986365, 0.7615723147, 0.7885855214, 0.8442841802, 0.9743572347, 1.3190127839", \
                        "0.8419848767, 0.8478891653, 0.8610572927, 0.8880739758, 0.9437738989, 1.0738531612, 1.4185222944", \
                        "0.9977493255, 1.0036532291, 1.0168260664, 1.0438441174, 1.0995523093, 1.2296492825, 1.5743528434");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0408010778, 0.0457209045, 0.0577248443, 0.0869354240, 0.1628911917, 0.3783244240, 0.9917002250", \
                        "0.0407959063, 0.0457333243, 0.0577255717, 0.0869391508, 0.1628886753, 0.3783268419, 0.9916957970", \
                        "0.0408016038, 0.0457246612, 0.0577222908, 0.0869348300, 0.1628925632, 0.3783282126, 0.9916944407", \
                        "0.0408011187, 0.0457220525, 0.0577229157, 0.0869325365, 0.1628920123, 0.3783280838, 0.9916905453", \
                        "0.0408160876, 0.0457564733, 0.0577323982, 0.0869459024, 0.1628902012, 0.3783268535, 0.9916996064", \
                        "0.0407983300, 0.0457198516, 0.0577201224, 0.0869313128, 0.1628914678, 0.3783286738, 0.9916998326", \
                        "0.0408087456, 0.0457552991, 0.0577350117, 0.0869421974, 0.1628855670, 0.3783272314, 0.9917018066");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                when : "!CLK";
                sdf_cond : "CLK == 1'b0";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.5248669542, 0.5325597700, 0.5502909825, 0.5908776119, 0.6930836565, 0.9674238810, 1.7140978998", \
                        "0.5286090983, 0.5363020464, 0.5540348084, 0.5946218407, 0.6968274630, 0.9711685230, 1.7178420955", \
                        "0.5385849097, 0.5462795991, 0.5640088417, 0.6045952808, 0.7068016555, 0.9811416207, 1.7278163133", \
                        "0.5628835443, 0.5705768396, 0.5883083167, 0.6288952410, 0.7311006451, 1.0054413925, 1.7521154121", \
                        "0.6204943025, 0.6281892295, 0.6459211094, 0.6865082867, 0.7887131548, 1.0630527461, 1.8097260359", \
                        "0.7562192621, 0.7639158156, 0.7816481414, 0.8222352209, 0.9244377701, 1.1987714312, 1.9454442850", \
                        "1.0710644011, 1.0787723999, 1.0965158603, 1.1370916415, 1.2392472229, 1.5135572899, 2.2602702132");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0532854316, 0.0609724011, 0.0821186988, 0.1434702471, 0.3244091738, 0.8321683035, 2.2256790626", \
                        "0.0532761125, 0.0609919078, 0.0821104243, 0.1434665210, 0.3244133496, 0.8321688445, 2.2256811456", \
                        "0.0532515515, 0.0610067218, 0.0821060453, 0.1434761144, 0.3244193353, 0.8321708058, 2.2256800091", \
                        "0.0532879293, 0.0609761784, 0.0821199974, 0.1434700240, 0.3244105056, 0.8321676915, 2.2256788345", \
                        "0.0532747773, 0.0610059251, 0.0821095789, 0.1434699984, 0.3244146077, 0.8321690768, 2.2256812126", \
                        "0.0532587619, 0.0610271321, 0.0821163774, 0.1434823164, 0.3244185104, 0.8321711349, 2.2256770831", \
                        "0.0534471886, 0.0611996931, 0.0822393637, 0.1435451187, 0.3244318183, 0.8321708682, 2.2256814404");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                when : "CLK";
                sdf_cond : "CLK == 1'b1";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.6457439940, 0.6529313381, 0.6699578792, 0.7101158129, 0.8124485149, 1.0869684450, 1.8339278725", \
                        "0.6492639395, 0.6564450360, 0.6734641517, 0.7136143471, 0.8159455050, 1.0904644272, 1.8374231531", \
                        "0.6585853763, 0.6657626887, 0.6827733621, 0.7229149152, 0.8252408486, 1.0997575431, 1.8467150133", \
                        "0.6822141703, 0.6893895789, 0.7063926262, 0.7465263094, 0.8488459664, 1.1233579496, 1.8703116786", \
                        "0.7403858229, 0.7475583583, 0.7645560308, 0.8046819482, 0.9069928698, 1.1814937717, 1.9284370799", \
                        "0.8778093508, 0.8849755915, 0.9019674377, 0.9420821148, 1.0443772509, 1.3188536019, 2.0657682965", \
                        "1.1697858437, 1.1769457697, 1.1939224271, 1.2340178666, 1.3362858812, 1.6107095347, 2.3575512532");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0473434601, 0.0556110767, 0.0779487998, 0.1413188825, 0.3238891214, 0.8320906136, 2.2256817723", \
                        "0.0472815367, 0.0555685794, 0.0779231338, 0.1412968557, 0.3238825069, 0.8320894523, 2.2256730611", \
                        "0.0472638715, 0.0555401847, 0.0778870305, 0.1412766017, 0.3238743283, 0.8320868652, 2.2256813570", \
                        "0.0472506568, 0.0554969897, 0.0778437400, 0.1412542060, 0.3238650438, 0.8320837210, 2.2256728782", \
                        "0.0472335391, 0.0554772088, 0.0778253246, 0.1412418419, 0.3238601153, 0.8320822898, 2.2256813082", \
                        "0.0471819050, 0.0554767613, 0.0778325005, 0.1412352234, 0.3238578571, 0.8320823160, 2.2256823368", \
                        "0.0471242466, 0.0553759986, 0.0777607280, 0.1411890576, 0.3238432276, 0.8320793349, 2.2256795956");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0039824005;
            rise_capacitance : 0.0039972526;
            fall_capacitance : 0.0039675484;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
