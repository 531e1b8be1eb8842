library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 4e84f6831a5b. Made with extracted netlists and the combined device models. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C. Bias of the combined device models against the kit at the nearest shipped corners, median signed error of ss_n40C_1v60 / ss_100C_1v60 (make study at commit 4b4bd0f06345): cell_rise -12.0 / -13.0 %, cell_fall -6.8 / -12.1 %, rise_transition -4.9 / -10.5 %, fall_transition -12.7 / -17.1 %, clear -18.6 / -19.0 %, setup -3.1 / +6.7 %, hold +9.5 / +7.5 %. Spread of the discrete against the combined device models here for dfxtp_1, at the smallest and largest slews: setup +1.8 to +96.7 ps, hold -12.5 to +22.5 ps, clock-to-Q +23.9 to +159.9 ps";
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
    lu_table_template ("vio_7_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_8_11_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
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
            capacitance : 0.0019362009;
            rise_capacitance : 0.0019362088;
            fall_capacitance : 0.0019361929;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0020510888;
            rise_capacitance : 0.0020511465;
            fall_capacitance : 0.0020510311;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1993501051, 0.2558332837, 0.3058425618, 0.3992075427, 0.4830554916, 0.5588386373, 0.6969137090", \
                        "0.1359285951, 0.1927625531, 0.2434305062, 0.3372454238, 0.4213264023, 0.4974591233, 0.6352580481", \
                        "0.0825627060, 0.1412410298, 0.1930518448, 0.2870626257, 0.3707159242, 0.4462237077, 0.5831430012", \
                        "0.0402285478, 0.0980774100, 0.1511027858, 0.2461443653, 0.3298564440, 0.4053275788, 0.5417328484", \
                        "0.0060468880, 0.0630848948, 0.1156980382, 0.2109941577, 0.2949461730, 0.3701629553, 0.5063357749", \
                        "-0.0504764959, 0.0059484221, 0.0573677457, 0.1511558672, 0.2344537807, 0.3097518462, 0.4453102914", \
                        "-0.0980302263, -0.0415090006, 0.0088667375, 0.1006290036, 0.1836971884, 0.2584361904, 0.3932969585", \
                        "-0.1789429922, -0.1225909615, -0.0730586744, 0.0161138496, 0.0974509389, 0.1715630504, 0.3053410527");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2715726310, 0.3051115655, 0.3412103512, 0.4152721746, 0.5652602409, 0.8708302315, 1.1680242334", \
                        "0.2032846908, 0.2367139290, 0.2726580618, 0.3467340816, 0.4970210730, 0.8044767417, 1.1044633137", \
                        "0.1738436422, 0.2070212845, 0.2428899114, 0.3169902384, 0.4674827715, 0.7748713419, 1.0739524362", \
                        "0.1479307684, 0.1801738972, 0.2158028238, 0.2897438232, 0.4400779114, 0.7466631602, 1.0447096043", \
                        "0.1021934699, 0.1348278198, 0.1700906692, 0.2426923231, 0.3920277822, 0.6971973985, 0.9929265830", \
                        "0.0603668765, 0.0935573450, 0.1291051801, 0.2018344731, 0.3502561784, 0.6539096045, 0.9479218502", \
                        "-0.0161644812, 0.0171656849, 0.0531130832, 0.1264756804, 0.2746683990, 0.5756600636, 0.8668751238", \
                        "-0.0856903335, -0.0519924024, -0.0158824580, 0.0578989779, 0.2062894042, 0.5058696275, 0.7946763388", \
                        "-0.2120134026, -0.1775473607, -0.1408374325, -0.0663634228, 0.0824726300, 0.3798160970, 0.6660155532");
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
                    values("-0.0684592573, -0.1253073058, -0.1759114112, -0.2624040801, -0.3389617811, -0.4080708536, -0.5316948806", \
                        "-0.0404431031, -0.0986812389, -0.1497883272, -0.2359659387, -0.3119828049, -0.3806866607, -0.5039738725", \
                        "-0.0188910204, -0.0778479316, -0.1294206121, -0.2152661176, -0.2906115016, -0.3587425831, -0.4811941724", \
                        "0.0145004722, -0.0429424392, -0.0947651008, -0.1809233998, -0.2558492948, -0.3235207614, -0.4451875717", \
                        "0.0688258992, 0.0125672422, -0.0375059732, -0.1238628455, -0.1988091160, -0.2663309226, -0.3876844599", \
                        "0.1165449327, 0.0607009466, 0.0116103766, -0.0737029186, -0.1486668853, -0.2162344103, -0.3375383332", \
                        "0.1597961305, 0.1042551614, 0.0556072557, -0.0285972595, -0.1034040060, -0.1709321181, -0.2922639584", \
                        "0.2376391140, 0.1825407229, 0.1343747826, 0.0511565593, -0.0223962501, -0.0897793976, -0.2110793950");
                }
                fall_constraint ("vio_8_11_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0253125000, 0.0406250000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0206569764, -0.0281170651, -0.0362837356, -0.0534313812, -0.0891583130, -0.1610883416, -0.3003722660, -0.4305099502, -0.5460639087, -0.6570383001, -0.7648590056", \
                        "0.0308999501, 0.0232315461, 0.0150277382, -0.0018920686, -0.0366541043, -0.1076930389, -0.2471746575, -0.3807071283, -0.4980333706, -0.6098505548, -0.7183497558", \
                        "0.0837771463, 0.0750954327, 0.0660837118, 0.0482103340, 0.0124721476, -0.0583835099, -0.1990897119, -0.3379383562, -0.4626313374, -0.5750518278, -0.6845075947", \
                        "0.1790833769, 0.1695096668, 0.1595136460, 0.1398350050, 0.1020604873, 0.0301498720, -0.1112841062, -0.2537725235, -0.3886884164, -0.5142393386, -0.6280099715", \
                        "0.2642919999, 0.2539852588, 0.2432242683, 0.2225408499, 0.1834117660, 0.1096074096, -0.0333669832, -0.1768868966, -0.3142018679, -0.4444164088, -0.5685159689", \
                        "0.3445612823, 0.3336053506, 0.3215080700, 0.2992308971, 0.2585785356, 0.1826381700, 0.0374708220, -0.1065661399, -0.2448773836, -0.3766019277, -0.5032751967", \
                        "0.4208798585, 0.4106219510, 0.3972720991, 0.3722375650, 0.3293368023, 0.2511957100, 0.1038766320, -0.0410876834, -0.1798319692, -0.3123210360, -0.4401309427", \
                        "0.4897039349, 0.4823626254, 0.4702013058, 0.4425542447, 0.3965947106, 0.3164069207, 0.1666793519, 0.0207027217, -0.1182877947, -0.2514682965, -0.3799745403");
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
                    values("0.6676691605, 0.6758060083, 0.6978979129, 0.7532173823, 0.8981461168, 1.3340170491, 2.7219220972", \
                        "0.6739399689, 0.6820767090, 0.7041678635, 0.7594847995, 0.9044086633, 1.3402756901, 2.7281797367", \
                        "0.6883553055, 0.6964912582, 0.7185789120, 0.7738916874, 0.9188039448, 1.3546566248, 2.7425552686", \
                        "0.7215479981, 0.7296826043, 0.7517658620, 0.8070647068, 0.9519505662, 1.3877713816, 2.7756472689", \
                        "0.7982973999, 0.8064308563, 0.8285097039, 0.8837929552, 1.0286398513, 1.4644131445, 2.8522594236", \
                        "0.9446061395, 0.9527394640, 0.9748169950, 1.0300893901, 1.1749037915, 1.6106283363, 2.9984433569", \
                        "1.2023793653, 1.2105143261, 1.2325964555, 1.2878651955, 1.4326560352, 1.8683370593, 3.2561217928");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0574142874, 0.0636615106, 0.0822049701, 0.1365133703, 0.3098500009, 0.8895655993, 2.7711840722", \
                        "0.0574093663, 0.0636681768, 0.0822055299, 0.1365154008, 0.3098521840, 0.8895661063, 2.7711842044", \
                        "0.0574092573, 0.0636717061, 0.0821987107, 0.1365145227, 0.3098527753, 0.8895656146, 2.7711840641", \
                        "0.0574172691, 0.0636674069, 0.0822110351, 0.1365215821, 0.3098526839, 0.8895663455, 2.7711840840", \
                        "0.0574223956, 0.0636741606, 0.0822203442, 0.1365278205, 0.3098560158, 0.8895661957, 2.7711840528", \
                        "0.0574220002, 0.0636896754, 0.0822242631, 0.1365328151, 0.3098592611, 0.8895661988, 2.7711841019", \
                        "0.0574348785, 0.0637062678, 0.0822458559, 0.1365475057, 0.3098651172, 0.8895671169, 2.7711841175");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.9267798661, 0.9348626123, 0.9555956475, 0.9998277051, 1.0839313206, 1.2496441333, 1.6476616645", \
                        "0.9330153769, 0.9410984503, 0.9618323034, 1.0060649405, 1.0901734443, 1.2558831190, 1.6539005673", \
                        "0.9471172479, 0.9552009430, 0.9759342255, 1.0201699058, 1.1042719282, 1.2699873816, 1.6680061702", \
                        "0.9791244624, 0.9872098326, 1.0079433785, 1.0521852196, 1.1362890950, 1.3019968880, 1.7000127591", \
                        "1.0537277582, 1.0618144863, 1.0825509120, 1.1267982461, 1.2108986942, 1.3766011527, 1.7746093821", \
                        "1.1973377745, 1.2054262611, 1.2261645638, 1.2704248499, 1.3545252076, 1.5202168775, 1.9182130564", \
                        "1.4512549260, 1.4593452916, 1.4800900895, 1.5243651817, 1.6084658999, 1.7741437797, 2.1721271121");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0882354984, 0.0915121763, 0.1004768378, 0.1221609912, 0.1733967918, 0.3098008466, 0.7558774164", \
                        "0.0882382812, 0.0915156599, 0.1004795301, 0.1221640443, 0.1733964498, 0.3097994828, 0.7558786668", \
                        "0.0882426336, 0.0915189809, 0.1004835510, 0.1221703145, 0.1734008476, 0.3098039458, 0.7558798548", \
                        "0.0882495907, 0.0915265372, 0.1004930596, 0.1221801168, 0.1734054177, 0.3098048860, 0.7558802584", \
                        "0.0882575551, 0.0915347945, 0.1005116935, 0.1221936119, 0.1734101920, 0.3098061463, 0.7558796354", \
                        "0.0882752722, 0.0915529471, 0.1005343660, 0.1222192952, 0.1734208557, 0.3098089398, 0.7558804867", \
                        "0.0882961865, 0.0915744802, 0.1005663427, 0.1222516625, 0.1734335981, 0.3098114247, 0.7558808657");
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
                    values("0.5427774238, 0.5508735764, 0.5715504441, 0.6165927497, 0.7066727537, 0.8681005003, 1.2444175621", \
                        "0.5498020902, 0.5578944881, 0.5785928146, 0.6236477528, 0.7137409500, 0.8751953911, 1.2515195618", \
                        "0.5668231071, 0.5749156168, 0.5956110068, 0.6406784377, 0.7307922733, 0.8922932912, 1.2686160435", \
                        "0.6072183598, 0.6153066836, 0.6359918448, 0.6810467681, 0.7711596293, 0.9327261544, 1.3090549395", \
                        "0.7028666839, 0.7109547903, 0.7316380804, 0.7766775436, 0.8667542280, 1.0283644946, 1.4046940506", \
                        "0.9277772124, 0.9358643477, 0.9565447751, 1.0015628062, 1.0915814526, 1.2531662142, 1.6295183355", \
                        "1.4506967597, 1.4587635767, 1.4793906623, 1.5243075573, 1.6142778498, 1.7756265495, 2.1520440284");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0890835154, 0.0922612997, 0.1015036113, 0.1261341413, 0.1852395182, 0.2889495798, 0.7270455742", \
                        "0.0890874315, 0.0922655748, 0.1015088083, 0.1261376214, 0.1852500835, 0.2889696447, 0.7270475416", \
                        "0.0890963737, 0.0922747880, 0.1015178771, 0.1261439751, 0.1852707947, 0.2890078457, 0.7270510724", \
                        "0.0891096493, 0.0922899823, 0.1015307225, 0.1261580272, 0.1853041206, 0.2890620420, 0.7270559667", \
                        "0.0891208646, 0.0923025015, 0.1015391400, 0.1261691342, 0.1853432045, 0.2891082503, 0.7270590972", \
                        "0.0891156403, 0.0922965595, 0.1015343401, 0.1261845407, 0.1853907785, 0.2890923216, 0.7270550871", \
                        "0.0891274383, 0.0923260549, 0.1016223686, 0.1263702141, 0.1854420842, 0.2888160497, 0.7270244260");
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
                    values("0.5420138470, 0.5499857981, 0.5703741907, 0.6146512615, 0.7005871626, 0.8702249193, 1.2494103267", \
                        "0.5490868854, 0.5570678350, 0.5774832563, 0.6218119449, 0.7077768798, 0.8771923161, 1.2562727264", \
                        "0.5661697665, 0.5741559128, 0.5945899338, 0.6389658454, 0.7249675630, 0.8941110294, 1.2730741848", \
                        "0.6066630061, 0.6146522947, 0.6350965834, 0.6794943489, 0.7655135687, 0.9343556469, 1.3132102911", \
                        "0.7024439978, 0.7104505533, 0.7309372148, 0.7753981769, 0.8614282054, 1.0295967503, 1.4083004275", \
                        "0.9277499289, 0.9358283249, 0.9564875515, 1.0011444926, 1.0875399580, 1.2524578172, 1.6306182476", \
                        "1.4528200580, 1.4609917286, 1.4817110551, 1.5260709310, 1.6165024306, 1.7667513791, 2.1443641107");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0883685448, 0.0915610767, 0.1007432434, 0.1241278721, 0.1816846237, 0.3010841950, 0.7292423335", \
                        "0.0884406572, 0.0916392803, 0.1008339214, 0.1241963118, 0.1818494117, 0.3007075363, 0.7291395107", \
                        "0.0885329762, 0.0917387422, 0.1009446886, 0.1242772841, 0.1820277505, 0.3002510664, 0.7290193821", \
                        "0.0886410860, 0.0918530003, 0.1010697487, 0.1243611561, 0.1821949318, 0.2997644496, 0.7289002561", \
                        "0.0888728841, 0.0921009866, 0.1013258230, 0.1245260923, 0.1824656825, 0.2987933371, 0.7286919809", \
                        "0.0897851241, 0.0930275414, 0.1021761994, 0.1250789427, 0.1823782548, 0.2945404325, 0.7279133750", \
                        "0.0915414580, 0.0945202136, 0.1033152466, 0.1293291059, 0.1748374083, 0.2783566093, 0.7263388606");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0035832804;
            rise_capacitance : 0.0035974025;
            fall_capacitance : 0.0035691584;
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
                    values("0.1960571663, 0.2521282851, 0.3024281598, 0.3940988016, 0.4768451932, 0.5518789962, 0.6866591909", \
                        "0.1313878374, 0.1883608642, 0.2384915325, 0.3305184015, 0.4125683574, 0.4872454827, 0.6224407299", \
                        "0.0774038922, 0.1350906342, 0.1860351220, 0.2778302984, 0.3592658506, 0.4333898748, 0.5675714831", \
                        "0.0340620708, 0.0913112067, 0.1431475769, 0.2355582197, 0.3167338742, 0.3902658312, 0.5233148120", \
                        "-0.0004485778, 0.0563459724, 0.1076474909, 0.2003969163, 0.2813407070, 0.3543628186, 0.4866194537", \
                        "-0.0564042698, -0.0000001402, 0.0503912827, 0.1412581300, 0.2213584561, 0.2942017651, 0.4255158621", \
                        "-0.1024368501, -0.0464172099, 0.0034698927, 0.0922529198, 0.1720884271, 0.2440886423, 0.3744845070", \
                        "-0.1803601094, -0.1249042861, -0.0758658675, 0.0109809484, 0.0891648426, 0.1602204761, 0.2891281561");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3162500000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2829581188, 0.3167688377, 0.3530126534, 0.4272040224, 0.5772157742, 0.8824501507, 1.1778996504", \
                        "0.2163183641, 0.2499656059, 0.2862159998, 0.3605198195, 0.5107635938, 0.8176256091, 1.1156935248", \
                        "0.1546170015, 0.1874467448, 0.2237020809, 0.2978376688, 0.4484336477, 0.7552591692, 1.0528670126", \
                        "0.1292106802, 0.1621524153, 0.1977973587, 0.2716012519, 0.4218395153, 0.7280907653, 1.0247759730", \
                        "0.1058368324, 0.1389853018, 0.1746800005, 0.2481060786, 0.3979053722, 0.7033990421, 0.9991173621", \
                        "0.0626899740, 0.0960868972, 0.1318927366, 0.2052344899, 0.3543393307, 0.6583185598, 0.9524168204", \
                        "-0.0162728917, 0.0173904043, 0.0534690679, 0.1270727630, 0.2759951854, 0.5777227183, 0.8691376136", \
                        "-0.0877378729, -0.0536001187, -0.0173360042, 0.0565513303, 0.2055553075, 0.5058944268, 0.7952711856", \
                        "-0.2176697890, -0.1825019401, -0.1454394491, -0.0706085919, 0.0785458058, 0.3769078549, 0.6639755508");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0585784074, -0.1149191534, -0.1645849083, -0.2479706957, -0.3212769139, -0.3871880373, -0.5046417070", \
                        "-0.0316381671, -0.0892756227, -0.1391630210, -0.2219390536, -0.2947063017, -0.3603225700, -0.4777258698", \
                        "-0.0108785538, -0.0688428872, -0.1189548819, -0.2012986266, -0.2734458033, -0.3386292529, -0.4554991576", \
                        "0.0220721245, -0.0347348421, -0.0848606947, -0.1673132220, -0.2391351919, -0.3038904000, -0.4201260694", \
                        "0.0757416525, 0.0198735824, -0.0288996938, -0.1113042500, -0.1830830268, -0.2477798372, -0.3639475109", \
                        "0.1652484756, 0.1102279609, 0.0625578332, -0.0183593584, -0.0897707831, -0.1543364644, -0.2706340389", \
                        "0.2416023214, 0.1871107144, 0.1399317209, 0.0596590702, -0.0108730601, -0.0752600252, -0.1913040991");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0263176122, -0.0955485365, -0.1687263932, -0.3108401944, -0.4469970282, -0.5691130910, -0.6823721043, -0.7918956081", \
                        "-0.0015382403, -0.0687683793, -0.1416291479, -0.2835835835, -0.4209771459, -0.5432277322, -0.6577872848, -0.7683662338", \
                        "0.0235648372, -0.0440936823, -0.1163805093, -0.2588026751, -0.3980198113, -0.5229322973, -0.6386005217, -0.7501041494", \
                        "0.0745244819, 0.0032950884, -0.0686785751, -0.2115837631, -0.3540488907, -0.4875278539, -0.6086163705, -0.7220211572", \
                        "0.1231642272, 0.0484673698, -0.0238168048, -0.1664152932, -0.3104066849, -0.4472498710, -0.5760337383, -0.6953699447", \
                        "0.1674823992, 0.0902525212, 0.0173975270, -0.1255436844, -0.2699146062, -0.4082615881, -0.5394268444, -0.6645405622", \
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
