library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit ee11fbc42215. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
                    values("0.1991570406, 0.2557067549, 0.3062167218, 0.3991607325, 0.4829378924, 0.5588357402, 0.6965929683", \
                        "0.1358752992, 0.1926845659, 0.2433956752, 0.3372089125, 0.4212480820, 0.4973986826, 0.6352232087", \
                        "0.0825027264, 0.1410739857, 0.1930517323, 0.2870708377, 0.3705254593, 0.4462241336, 0.5831476694", \
                        "0.0401077594, 0.0978908318, 0.1509598133, 0.2460085032, 0.3296494337, 0.4052021964, 0.5416241376", \
                        "0.0059653858, 0.0630457866, 0.1157353296, 0.2109346056, 0.2946524031, 0.3701481906, 0.5063209910", \
                        "-0.0507172907, 0.0059155142, 0.0571586106, 0.1509652579, 0.2344179884, 0.3096109589, 0.4451873976", \
                        "-0.0980390190, -0.0416656560, 0.0088484674, 0.1006249647, 0.1836119321, 0.2584077027, 0.3933039145", \
                        "-0.1787865413, -0.1227850973, -0.0730547726, 0.0160722098, 0.0973386042, 0.1715452915, 0.3052322209");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2715752621, 0.3049486514, 0.3410807929, 0.4151792873, 0.5651744064, 0.8708501792, 1.1680215464", \
                        "0.2032670970, 0.2365131245, 0.2725938487, 0.3466918566, 0.4969806314, 0.8043884744, 1.1042900410", \
                        "0.1738120294, 0.2068350320, 0.2428487550, 0.3169620069, 0.4674392175, 0.7748335088, 1.0739140276", \
                        "0.1479444100, 0.1801350956, 0.2157839396, 0.2896753812, 0.4399385381, 0.7467181867, 1.0446852070", \
                        "0.1021559907, 0.1347712346, 0.1699745786, 0.2426774021, 0.3920006757, 0.6971799315, 0.9929218418", \
                        "0.0604600995, 0.0934980733, 0.1290645741, 0.2018147194, 0.3502294015, 0.6538933416, 0.9478151514", \
                        "-0.0161877272, 0.0171105349, 0.0530335505, 0.1264470562, 0.2746608430, 0.5756561726, 0.8667494596", \
                        "-0.0856841466, -0.0520528624, -0.0159303726, 0.0578870531, 0.2063338320, 0.5058043939, 0.7946696014", \
                        "-0.2120933500, -0.1776098203, -0.1408880867, -0.0664157975, 0.0824984237, 0.3798045317, 0.6659988930");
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
                    values("-0.0684534139, -0.1252914702, -0.1759106142, -0.2624040801, -0.3389795592, -0.4080972487, -0.5316863108", \
                        "-0.0404402862, -0.0986688512, -0.1497750605, -0.2359726313, -0.3119758462, -0.3806980283, -0.5039478561", \
                        "-0.0188979449, -0.0778566981, -0.1294141199, -0.2152824550, -0.2906112285, -0.3587660065, -0.4811803041", \
                        "0.0144983336, -0.0429453623, -0.0947678946, -0.1809330650, -0.2558561292, -0.3235220141, -0.4451653895", \
                        "0.0688334470, 0.0125746661, -0.0375161304, -0.1238597976, -0.1988070383, -0.2663288593, -0.3876426767", \
                        "0.1165499814, 0.0606988920, 0.0116128468, -0.0737060215, -0.1486897624, -0.2162320623, -0.3375269713", \
                        "0.1598101717, 0.1042569351, 0.0555941338, -0.0285897712, -0.1034028906, -0.1709290690, -0.2922531125", \
                        "0.2376458791, 0.1825330258, 0.1343775108, 0.0511789590, -0.0223896287, -0.0898063278, -0.2110961709");
                }
                fall_constraint ("vio_8_11_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0253125000, 0.0406250000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0206784662, -0.0280743241, -0.0362510225, -0.0533958229, -0.0891378903, -0.1610851163, -0.3003817434, -0.4309263022, -0.5467548613, -0.6576133001, -0.7649054181", \
                        "0.0309024780, 0.0232402418, 0.0150558542, -0.0018484002, -0.0366027315, -0.1076695530, -0.2474432314, -0.3807699029, -0.4984414946, -0.6102969939, -0.7186787936", \
                        "0.0835653123, 0.0748822500, 0.0658691730, 0.0479901227, 0.0122579467, -0.0586075847, -0.1989333702, -0.3379741526, -0.4625025119, -0.5755018278, -0.6847699268", \
                        "0.1788770481, 0.1693546244, 0.1593423638, 0.1396735024, 0.1019289496, 0.0300604822, -0.1113925747, -0.2538883202, -0.3887745861, -0.5142885442, -0.6287811409", \
                        "0.2641269677, 0.2538344292, 0.2430779506, 0.2224213299, 0.1833012925, 0.1094741845, -0.0334921850, -0.1770406405, -0.3143737714, -0.4445006610, -0.5686387088", \
                        "0.3445630031, 0.3334881458, 0.3214160227, 0.2991539953, 0.2585518212, 0.1825350215, 0.0374738804, -0.1066515787, -0.2449075264, -0.3767019506, -0.5033988599", \
                        "0.4204946694, 0.4106333060, 0.3972014230, 0.3721785350, 0.3293249311, 0.2511377283, 0.1037956372, -0.0411782767, -0.1799354364, -0.3124149404, -0.4402280332", \
                        "0.4896576132, 0.4821880335, 0.4698933911, 0.4425171144, 0.3965847033, 0.3161789381, 0.1665816339, 0.0206621250, -0.1186135430, -0.2515274580, -0.3798786230");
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
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.5427774238, 0.5508735764, 0.5715504441, 0.6165927497, 0.7066727537, 0.8702249193, 1.2494103267", \
                        "0.5498020902, 0.5578944881, 0.5785928146, 0.6236477528, 0.7137409500, 0.8771923161, 1.2562727264", \
                        "0.5668231071, 0.5749156168, 0.5956110068, 0.6406784377, 0.7307922733, 0.8941110294, 1.2730741848", \
                        "0.6072183598, 0.6153066836, 0.6359918448, 0.6810467681, 0.7711596293, 0.9343556469, 1.3132102911", \
                        "0.7028666839, 0.7109547903, 0.7316380804, 0.7766775436, 0.8667542280, 1.0295967503, 1.4083004275", \
                        "0.9277772124, 0.9358643477, 0.9565447751, 1.0015628062, 1.0915814526, 1.2531662142, 1.6306182476", \
                        "1.4528200580, 1.4609917286, 1.4817110551, 1.5260709310, 1.6165024306, 1.7756265495, 2.1520440284");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0890835154, 0.0922612997, 0.1015036113, 0.1261341413, 0.1852395182, 0.3010841950, 0.7292423335", \
                        "0.0890874315, 0.0922655748, 0.1015088083, 0.1261376214, 0.1852500835, 0.3007075363, 0.7291395107", \
                        "0.0890963737, 0.0922747880, 0.1015178771, 0.1261439751, 0.1852707947, 0.3002510664, 0.7290193821", \
                        "0.0891096493, 0.0922899823, 0.1015307225, 0.1261580272, 0.1853041206, 0.2997644496, 0.7289002561", \
                        "0.0891208646, 0.0923025015, 0.1015391400, 0.1261691342, 0.1853432045, 0.2987933371, 0.7286919809", \
                        "0.0891156403, 0.0922965595, 0.1015343401, 0.1261845407, 0.1853907785, 0.2890923216, 0.7279133750", \
                        "0.0915414580, 0.0945202136, 0.1033152466, 0.1293291059, 0.1748374083, 0.2888160497, 0.7270244260");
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
                    values("0.1960571663, 0.2520621976, 0.3027429836, 0.3940380388, 0.4768010308, 0.5514289962, 0.6863141521", \
                        "0.1313716490, 0.1882859953, 0.2384483086, 0.3304889434, 0.4124799776, 0.4872184700, 0.6223994890", \
                        "0.0774339666, 0.1349542592, 0.1860563285, 0.2779193835, 0.3591238220, 0.4331208956, 0.5671418510", \
                        "0.0339732316, 0.0911264541, 0.1430375301, 0.2354484015, 0.3165489528, 0.3901668320, 0.5232413121", \
                        "-0.0004606895, 0.0563017009, 0.1078726575, 0.2000704853, 0.2810268565, 0.3543543300, 0.4867599463", \
                        "-0.0564280182, -0.0000545925, 0.0503815201, 0.1410522009, 0.2213233490, 0.2940425166, 0.4253829010", \
                        "-0.1024339190, -0.0463684619, 0.0034317049, 0.0924070600, 0.1719468216, 0.2440632331, 0.3744490995", \
                        "-0.1805024913, -0.1248843119, -0.0758604085, 0.0109773272, 0.0889843116, 0.1602300297, 0.2890542730");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3162500000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2828850937, 0.3166118798, 0.3528916025, 0.4271080104, 0.5771657428, 0.8824689844, 1.1779027043", \
                        "0.2162232329, 0.2499071244, 0.2861677837, 0.3604162891, 0.5106441992, 0.8174639496, 1.1156661411", \
                        "0.1544977562, 0.1874231557, 0.2235217858, 0.2977865073, 0.4482991687, 0.7552599477, 1.0528649228", \
                        "0.1291635868, 0.1621284988, 0.1977658186, 0.2715524212, 0.4217874090, 0.7280530530, 1.0247450226", \
                        "0.1058189196, 0.1389395492, 0.1746140308, 0.2479255543, 0.3977277596, 0.7032398328, 0.9989677812", \
                        "0.0626699655, 0.0960401491, 0.1318516940, 0.2052178680, 0.3542180571, 0.6582961626, 0.9523533256", \
                        "-0.0162766916, 0.0173253733, 0.0533735148, 0.1270606221, 0.2759807998, 0.5775699402, 0.8690172307", \
                        "-0.0877362581, -0.0536797908, -0.0173967209, 0.0565864687, 0.2055340309, 0.5058623301, 0.7952403500", \
                        "-0.2177546655, -0.1825929342, -0.1455127547, -0.0707078094, 0.0785066677, 0.3768666088, 0.6639723778");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0585627507, -0.1149276418, -0.1645783244, -0.2479714267, -0.3212801978, -0.3871861684, -0.5046284242", \
                        "-0.0316162610, -0.0892584356, -0.1391367281, -0.2219529057, -0.2947060318, -0.3603373848, -0.4776977679", \
                        "-0.0108786784, -0.0688163594, -0.1189455620, -0.2012946330, -0.2734520762, -0.3386339556, -0.4554676844", \
                        "0.0220862498, -0.0347418325, -0.0848606966, -0.1673269452, -0.2391298742, -0.3038862781, -0.4201088098", \
                        "0.0757270672, 0.0198787656, -0.0288996437, -0.1113031714, -0.1830642808, -0.2477560254, -0.3639427530", \
                        "0.1652416187, 0.1102262852, 0.0625535052, -0.0183576526, -0.0897711884, -0.1543676503, -0.2705934850", \
                        "0.2416113103, 0.1870922118, 0.1399253042, 0.0596571628, -0.0108769501, -0.0752600027, -0.1912739110");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0262758725, -0.0957051519, -0.1689075069, -0.3109023137, -0.4475720282, -0.5690277537, -0.6828034047, -0.7927359683", \
                        "-0.0016847789, -0.0689179317, -0.1418186670, -0.2837630829, -0.4211359517, -0.5438027322, -0.6582372848, -0.7687328096", \
                        "0.0234183698, -0.0442516230, -0.1165859078, -0.2589913882, -0.3980964233, -0.5235540358, -0.6390287940, -0.7503137788", \
                        "0.0743566569, 0.0031430123, -0.0688090387, -0.2113418295, -0.3541328062, -0.4874366016, -0.6091913705, -0.7222595122", \
                        "0.1230207420, 0.0483114772, -0.0239783324, -0.1665762125, -0.3105147021, -0.4474138135, -0.5760543996, -0.6962484535", \
                        "0.1674493444, 0.0901431041, 0.0173380579, -0.1255722007, -0.2700159478, -0.4082865881, -0.5395339116, -0.6646838996", \
                        "0.2493275169, 0.1689035694, 0.0944791977, -0.0493404026, -0.1944406359, -0.3341779740, -0.4672616788, -0.5954935220", \
                        "0.3248090307, 0.2417622081, 0.1655585723, 0.0201644471, -0.1252705121, -0.2656734390, -0.3998745076, -0.5292961679", \
                        "0.4651303722, 0.3752879455, 0.2959340705, 0.1465759235, -0.0001498566, -0.1412810686, -0.2764761203, -0.4071244871");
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
