library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make sample";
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
