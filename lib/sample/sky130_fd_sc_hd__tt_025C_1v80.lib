library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make sample at commit 3f6228f00f5a. Made with extracted netlists and the combined device models";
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
                    values("0.0931687091, 0.1329429743, 0.1632027117, 0.2036520270, 0.2312788923, 0.2510913149, 0.2764779528", \
                        "0.0662499273, 0.1064160834, 0.1371296471, 0.1780599977, 0.2058479220, 0.2256580090, 0.2504729731", \
                        "0.0464729169, 0.0865678176, 0.1162321745, 0.1560378458, 0.1832189641, 0.2026187294, 0.2271836653", \
                        "0.0253122169, 0.0649109984, 0.0928915595, 0.1301000587, 0.1554606442, 0.1738974703, 0.1966499169", \
                        "0.0145068018, 0.0535305216, 0.0807422170, 0.1164009842, 0.1406965914, 0.1578571482, 0.1792141690", \
                        "0.0079778964, 0.0464998294, 0.0732581196, 0.1081862052, 0.1317290110, 0.1482194285, 0.1684683371", \
                        "0.0012297925, 0.0389484713, 0.0652193905, 0.0992390435, 0.1218341615, 0.1376010356, 0.1565459807", \
                        "-0.0006098452, 0.0365517421, 0.0624098522, 0.0960238318, 0.1180697185, 0.1332563281, 0.1514603251", \
                        "0.0043830822, 0.0405325114, 0.0659222116, 0.0989046803, 0.1202867184, 0.1348485347, 0.1519920326");
                }
                fall_constraint ("vio_10_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1233481103, 0.1780352074, 0.2357235307, 0.3442681875, 0.4413443077, 0.5263643830, 0.6031284386, 0.6734863965", \
                        "0.1013050780, 0.1559733340, 0.2138292735, 0.3221088171, 0.4183889787, 0.5030614738, 0.5797322319, 0.6502160255", \
                        "0.0836248331, 0.1381384330, 0.1959389022, 0.3035158386, 0.3991865591, 0.4834681399, 0.5599663054, 0.6306147208", \
                        "0.0558669163, 0.1103403436, 0.1675902546, 0.2740058612, 0.3692926679, 0.4534511842, 0.5301372481, 0.6011076017", \
                        "0.0350851056, 0.0896793682, 0.1468631428, 0.2523184415, 0.3472097679, 0.4311404847, 0.5079140795, 0.5790886152", \
                        "0.0181726411, 0.0733055961, 0.1303329245, 0.2348753268, 0.3295716964, 0.4134327414, 0.4900572640, 0.5613455237", \
                        "-0.0082390818, 0.0477215765, 0.1045984953, 0.2082992201, 0.3021868734, 0.3858075250, 0.4622718728, 0.5336543142", \
                        "-0.0276810338, 0.0289777710, 0.0858661320, 0.1890064532, 0.2826935850, 0.3659186944, 0.4422217397, 0.5132034999", \
                        "-0.0414458112, 0.0151973783, 0.0721141485, 0.1749669675, 0.2683579054, 0.3514824755, 0.4274453558, 0.4985970802", \
                        "-0.0513397842, 0.0053280799, 0.0620539494, 0.1647052121, 0.2579176723, 0.3407541199, 0.4167015583, 0.4876702331");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0299809631, -0.0690375148, -0.0935069607, -0.1233413047, -0.1411083211, -0.1515895668, -0.1590476231", \
                        "-0.0126710431, -0.0515448711, -0.0752472065, -0.1044725352, -0.1220160905, -0.1326058456, -0.1406593548", \
                        "-0.0014254177, -0.0398787554, -0.0633765069, -0.0920139390, -0.1092709363, -0.1197402278, -0.1280988649", \
                        "0.0122202387, -0.0254614154, -0.0488569186, -0.0771902616, -0.0942924051, -0.1047277462, -0.1132331166", \
                        "0.0260893471, -0.0104717244, -0.0338787043, -0.0620480690, -0.0790377301, -0.0894493537, -0.0982689758", \
                        "0.0317791910, -0.0040085489, -0.0273917665, -0.0556452070, -0.0726094522, -0.0830611710, -0.0920453098", \
                        "0.0327988060, -0.0024497963, -0.0258026167, -0.0541248975, -0.0711391383, -0.0815883623, -0.0907148296", \
                        "0.0264939899, -0.0080269039, -0.0312097117, -0.0596785587, -0.0768332179, -0.0873394701, -0.0966407206");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0171234641, -0.1226808581, -0.1675626838, -0.2067801213, -0.2736274374, -0.3289113573, -0.3784550761, -0.4247096577", \
                        "0.0014215904, -0.1024121826, -0.1479626680, -0.1879000546, -0.2573402893, -0.3144454161, -0.3652998002, -0.4122475663", \
                        "0.0196734104, -0.0854709225, -0.1316021695, -0.1725047328, -0.2448642328, -0.3066876359, -0.3600711995, -0.4091231897", \
                        "0.0494884647, -0.0587300359, -0.1056616468, -0.1474336132, -0.2221286402, -0.2872327697, -0.3454958375, -0.3993827948", \
                        "0.0714023730, -0.0385847692, -0.0858431939, -0.1278641320, -0.2037488617, -0.2704106039, -0.3308893385, -0.3859336069", \
                        "0.0882734020, -0.0225091816, -0.0699381342, -0.1119434724, -0.1885337952, -0.2565560335, -0.3173186809, -0.3742156977", \
                        "0.1136358020, 0.0031691530, -0.0448482877, -0.0875123377, -0.1645182546, -0.2326111140, -0.2948374115, -0.3520201776", \
                        "0.1307973196, 0.0214490561, -0.0266813176, -0.0699025536, -0.1468715425, -0.2153897915, -0.2780867747, -0.3360422996", \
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
