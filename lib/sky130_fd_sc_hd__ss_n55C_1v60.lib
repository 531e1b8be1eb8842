library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 274b686174bd. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1992924661, 0.3995560389, 0.6966274424", \
                        "0.0055945778, 0.2110653711, 0.5063016509", \
                        "-0.1794244006, 0.0162860638, 0.3050755715");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2715536443, 0.5657259924, 1.1685749746", \
                        "0.0600249750, 0.3504994110, 0.9481338643", \
                        "-0.2124309555, 0.0828101368, 0.6663044831");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0685591812, -0.2628621854, -0.5321022410", \
                        "0.0692991654, -0.1237860280, -0.3876332124", \
                        "0.2381589678, 0.0511682253, -0.2110819097");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0202154167, -0.3006689255, -0.7654054285", \
                        "0.1798370550, -0.1114473921, -0.6286961801", \
                        "0.4907986556, 0.1666606090, -0.3797857631");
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
    cell ("sky130_fd_sc_hd__dfstp_2") {
        area : 26.2752000000;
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
            capacitance : 0.0019270799;
            rise_capacitance : 0.0019270727;
            fall_capacitance : 0.0019270871;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023031256;
            rise_capacitance : 0.0023031601;
            fall_capacitance : 0.0023030911;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SET_B";
                sdf_cond : "SET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1166956871, 0.2843872047, 0.5140892926", \
                        "-0.0318672391, 0.1364184647, 0.3561104483", \
                        "-0.1930001251, -0.0310847569, 0.1830517062");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2221729504, 0.5166334405, 1.0920100403", \
                        "0.0033816439, 0.2949007703, 0.8625626565", \
                        "-0.2698007799, 0.0235641514, 0.5757476752");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SET_B";
                sdf_cond : "SET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0549335064, -0.2136898047, -0.4117648438", \
                        "0.0765408323, -0.0826746883, -0.2788405756", \
                        "0.2371220595, 0.0816050409, -0.1146614305");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0021622430, -0.2717682950, -0.7188098577", \
                        "0.2112014764, -0.0761991292, -0.5693396164", \
                        "0.5193644877, 0.2042785971, -0.3021803772");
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
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.9819970282, 0.9913240029, 1.0147309110, 1.0764942253, 1.2531268731, 1.7662379064, 3.2616068574", \
                        "0.9883732932, 0.9976986424, 1.0211064341, 1.0828697115, 1.2595034778, 1.7726145967, 3.2679848830", \
                        "1.0028675947, 1.0121935954, 1.0356010516, 1.0973625384, 1.2739963729, 1.7871059115, 3.2824737576", \
                        "1.0299761167, 1.0393035995, 1.0627117367, 1.1244776386, 1.3011160955, 1.8142357533, 3.3096150505", \
                        "1.1047319506, 1.1140589097, 1.1374674713, 1.1992332197, 1.3758714959, 1.8889906393, 3.3843694660", \
                        "1.2472872218, 1.2566127391, 1.2800219940, 1.3417875880, 1.5184261380, 2.0315449298, 3.5269236384", \
                        "1.5017403546, 1.5110685906, 1.5344775019, 1.5962432801, 1.7728764462, 2.2859984971, 3.7813746825");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0408306933, 0.0486855971, 0.0728407494, 0.1499321123, 0.3858332718, 1.0794863846, 3.1091591168", \
                        "0.0408198026, 0.0486980886, 0.0728401525, 0.1499353575, 0.3858461009, 1.0794931089, 3.1091602800", \
                        "0.0408335995, 0.0486983542, 0.0728379423, 0.1499360964, 0.3858457165, 1.0794910501, 3.1091599416", \
                        "0.0408321969, 0.0486922995, 0.0728432667, 0.1499317266, 0.3858465379, 1.0794891103, 3.1091590233", \
                        "0.0408289243, 0.0486930629, 0.0728415992, 0.1499340781, 0.3858470519, 1.0794906189, 3.1091603041", \
                        "0.0408281850, 0.0487024320, 0.0728406901, 0.1499366441, 0.3858465652, 1.0794931743, 3.1091601784", \
                        "0.0408381793, 0.0486935298, 0.0728459604, 0.1499330718, 0.3858473740, 1.0794933047, 3.1091602422");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.6476764544, 0.6532420097, 0.6657904196, 0.6914769799, 0.7464553324, 0.8863928900, 1.2888063683", \
                        "0.6538946185, 0.6594570113, 0.6720097169, 0.6976941306, 0.7526735882, 0.8926113291, 1.2950249499", \
                        "0.6680425165, 0.6736080111, 0.6861566947, 0.7118432720, 0.7668227532, 0.9067607084, 1.3091744965", \
                        "0.7001168480, 0.7056813152, 0.7182310676, 0.7439170763, 0.7988966283, 0.9388339566, 1.3412473544", \
                        "0.7751985666, 0.7807632318, 0.7933121514, 0.8189978652, 0.8739766411, 1.0139132698, 1.4163255925", \
                        "0.9204274393, 0.9259911915, 0.9385405745, 0.9642253896, 1.0192035254, 1.1591386369, 1.5615485386", \
                        "1.1766945144, 1.1822560273, 1.1948072806, 1.2204900085, 1.2754678287, 1.4154045939, 1.8178132321");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0262649341, 0.0294410765, 0.0374444687, 0.0573221577, 0.1125690959, 0.2839365590, 0.8039915169", \
                        "0.0262503960, 0.0294490396, 0.0374501207, 0.0573277254, 0.1125682482, 0.2839388801, 0.8039914210", \
                        "0.0262656266, 0.0294452825, 0.0374516765, 0.0573216277, 0.1125657796, 0.2839381857, 0.8039911980", \
                        "0.0262617504, 0.0294511351, 0.0374552161, 0.0573192395, 0.1125654743, 0.2839388362, 0.8039914832", \
                        "0.0262626972, 0.0294484258, 0.0374534321, 0.0573199515, 0.1125645707, 0.2839386489, 0.8039913407", \
                        "0.0262579920, 0.0294498594, 0.0374535870, 0.0573191367, 0.1125654608, 0.2839390417, 0.8039914919", \
                        "0.0262457845, 0.0294443678, 0.0374460374, 0.0573253802, 0.1125694182, 0.2839386519, 0.8039916757");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.6226483210, 0.6308351439, 0.6530060485, 0.7148464492, 0.8920486486, 1.4052676193, 2.9006216928", \
                        "0.6291057798, 0.6372900840, 0.6594591288, 0.7212949418, 0.8984906082, 1.4117149578, 2.9070692629", \
                        "0.6456093327, 0.6537922965, 0.6759593121, 0.7377925258, 0.9149868960, 1.4282102163, 2.9235634477", \
                        "0.6866048384, 0.6947858267, 0.7169506986, 0.7787827977, 0.9559744470, 1.4691942288, 2.9645450557", \
                        "0.7841471336, 0.7923276417, 0.8144918421, 0.8763194964, 1.0535051260, 1.5667169969, 3.0620609887", \
                        "1.0105748178, 1.0187540478, 1.0409143216, 1.1027357013, 1.2799074111, 1.7931013136, 3.2884292539", \
                        "1.5211628246, 1.5293411719, 1.5514979737, 1.6133089505, 1.7904604293, 2.3036200729, 3.7989082678");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0311442435, 0.0401258448, 0.0669292637, 0.1473313662, 0.3844842525, 1.0789713325, 3.1091354104", \
                        "0.0311330056, 0.0400972194, 0.0669192163, 0.1473219834, 0.3844809900, 1.0789718192, 3.1091350338", \
                        "0.0311244547, 0.0400902156, 0.0669094423, 0.1473118226, 0.3844776376, 1.0789777693, 3.1091350719", \
                        "0.0311048947, 0.0400965657, 0.0668995108, 0.1473088106, 0.3844748082, 1.0789725006, 3.1091354442", \
                        "0.0311010166, 0.0400927312, 0.0668969167, 0.1473030467, 0.3844732854, 1.0789758707, 3.1091354284", \
                        "0.0311086389, 0.0400887992, 0.0668989666, 0.1473049103, 0.3844727803, 1.0789714922, 3.1091354578", \
                        "0.0311076339, 0.0400827320, 0.0668965711, 0.1472979057, 0.3844718943, 1.0789767778, 3.1091354007");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0036494483;
            rise_capacitance : 0.0036622969;
            fall_capacitance : 0.0036365997;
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
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1985986263, 0.3953395960, 0.6871230813", \
                        "-0.0008545206, 0.2002874118, 0.4867712005", \
                        "-0.1808557447, 0.0111417614, 0.2890751031");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2829581188, 0.5776661292, 1.1783918550", \
                        "0.0623314941, 0.3545220387, 0.9526510833", \
                        "-0.2181254203, 0.0788163110, 0.6641869716");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0586090291, -0.2484223879, -0.5050526015", \
                        "0.0761549624, -0.1113404383, -0.3639813871", \
                        "0.2421309016, 0.0596136601, -0.1912973821");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0261436812, -0.3112389539, -0.7924594652", \
                        "0.1681877201, -0.1256156252, -0.6644190148", \
                        "0.4666114053, 0.1464911817, -0.4066996218");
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
