library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit ee11fbc42215";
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
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_6_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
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
    lu_table_template ("vio_9_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7");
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
            capacitance : 0.0021489782;
            rise_capacitance : 0.0021489909;
            fall_capacitance : 0.0021489655;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022565331;
            rise_capacitance : 0.0022565681;
            fall_capacitance : 0.0022564981;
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
                    values("0.1058510761, 0.1372399826, 0.1632668904, 0.2032773902, 0.2321657049, 0.2542852608, 0.2860492918", \
                        "0.0686767095, 0.1003617610, 0.1268610649, 0.1671733555, 0.1962278080, 0.2183685211, 0.2499514850", \
                        "0.0447967053, 0.0767221593, 0.1026668485, 0.1414762188, 0.1696566434, 0.1912011836, 0.2218990678", \
                        "0.0311066888, 0.0628917206, 0.0882644411, 0.1257953589, 0.1530163172, 0.1739175376, 0.2036587369", \
                        "0.0222723376, 0.0538565025, 0.0788503436, 0.1155526391, 0.1420159151, 0.1622953257, 0.1911736067", \
                        "0.0118649372, 0.0430044939, 0.0674861351, 0.1033410075, 0.1288508444, 0.1482878974, 0.1757595704", \
                        "0.0070764810, 0.0377938364, 0.0619127983, 0.0973459233, 0.1223887803, 0.1413420915, 0.1679668284", \
                        "0.0063912371, 0.0364211561, 0.0599367410, 0.0948917800, 0.1195031967, 0.1379209675, 0.1636019391");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1252732141, 0.1664967893, 0.2111768377, 0.3006785531, 0.3867830346, 0.4659165553, 0.6061831802", \
                        "0.1089745417, 0.1502033931, 0.1949148016, 0.2846172559, 0.3703300222, 0.4490179834, 0.5887540574", \
                        "0.0957767048, 0.1369792617, 0.1817316871, 0.2713433234, 0.3565598371, 0.4348456951, 0.5737909540", \
                        "0.0725480890, 0.1133111246, 0.1578415157, 0.2469096616, 0.3312815823, 0.4090759938, 0.5473218476", \
                        "0.0540821797, 0.0948314851, 0.1392887361, 0.2275719220, 0.3111424614, 0.3885504909, 0.5263937324", \
                        "0.0390625336, 0.0799113584, 0.1242580239, 0.2120312568, 0.2949240835, 0.3719110511, 0.5093499330", \
                        "0.0146340380, 0.0560670403, 0.1003700381, 0.1871609672, 0.2690889113, 0.3455019715, 0.4821525628", \
                        "-0.0041865194, 0.0378536671, 0.0822706604, 0.1684394540, 0.2495672327, 0.3254607074, 0.4615813126", \
                        "-0.0304518694, 0.0122053830, 0.0568373592, 0.1423619927, 0.2224949754, 0.2976497500, 0.4327154908");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_6_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0407988586, -0.0723280156, -0.0968937525, -0.1302161714, -0.1531196605, -0.1695805868, -0.1904973264", \
                        "-0.0157593211, -0.0477871996, -0.0715938436, -0.1034296981, -0.1254198890, -0.1413057405, -0.1615646473", \
                        "-0.0020653167, -0.0336412168, -0.0572520538, -0.0885253736, -0.1099199606, -0.1253601896, -0.1450672843", \
                        "0.0132826984, -0.0174413727, -0.0407150905, -0.0717552193, -0.0928446500, -0.1079743322, -0.1272656338", \
                        "0.0255294020, -0.0040834975, -0.0267329705, -0.0578735556, -0.0788115399, -0.0937764155, -0.1128039855", \
                        "0.0258703252, -0.0031239168, -0.0252469934, -0.0564153387, -0.0774292399, -0.0923878426, -0.1113677441");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0159786395, -0.0980263002, -0.1736528345, -0.2374729223, -0.2913334282, -0.3375072705, -0.3796623274", \
                        "0.0130562603, -0.0681159217, -0.1441988222, -0.2095041795, -0.2657027845, -0.3143367323, -0.3577684150", \
                        "0.0396933741, -0.0438105354, -0.1204322299, -0.1872965646, -0.2462015171, -0.2989583939, -0.3464874204", \
                        "0.0770234015, -0.0088618961, -0.0862938319, -0.1543349913, -0.2150089370, -0.2703067236, -0.3213774921", \
                        "0.1029982255, 0.0167284195, -0.0613803584, -0.1299144805, -0.1911819483, -0.2472917991, -0.2995138702", \
                        "0.1220247256, 0.0361111924, -0.0423298780, -0.1112344255, -0.1728573092, -0.2293461608, -0.2820591926", \
                        "0.1475599682, 0.0629847837, -0.0155185660, -0.0846419911, -0.1466055288, -0.2035391873, -0.2567023575");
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
                    values("0.4154733870, 0.4210064953, 0.4350688959, 0.4669361704, 0.5372344501, 0.7129217156, 1.2204518986", \
                        "0.4190698349, 0.4246020806, 0.4386662817, 0.4705366987, 0.5408371889, 0.7165229160, 1.2240476555", \
                        "0.4273485134, 0.4328829597, 0.4469471056, 0.4788144843, 0.5491126032, 0.7247960623, 1.2323202338", \
                        "0.4464729100, 0.4520071241, 0.4660719692, 0.4979404937, 0.5682343182, 0.7439127663, 1.2514279526", \
                        "0.4865451813, 0.4920792966, 0.5061456268, 0.5380110938, 0.6082976241, 0.7839627203, 1.2914709551", \
                        "0.5462079492, 0.5517427168, 0.5658040864, 0.5976692193, 0.6679517484, 0.8436046763, 1.3511092807", \
                        "0.6189465961, 0.6244808385, 0.6385447932, 0.6704178210, 0.7406983581, 0.9163393291, 1.4238382140");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0570286576, 0.0619770619, 0.0752847978, 0.1097391385, 0.2054453514, 0.5030171024, 1.4368826726", \
                        "0.0570217545, 0.0619896351, 0.0752690886, 0.1097599548, 0.2054507929, 0.5030190404, 1.4368821617", \
                        "0.0570386577, 0.0619767352, 0.0752904686, 0.1097630600, 0.2054565955, 0.5030184663, 1.4368805326", \
                        "0.0570411059, 0.0619800704, 0.0752937616, 0.1097677086, 0.2054609471, 0.5030197785, 1.4368796754", \
                        "0.0570461556, 0.0619826326, 0.0753018410, 0.1097746076, 0.2054633886, 0.5030193211, 1.4368804339", \
                        "0.0570476067, 0.0619787564, 0.0753160368, 0.1097746915, 0.2054700866, 0.5030225803, 1.4368826051", \
                        "0.0570759753, 0.0620127922, 0.0753267032, 0.1098136193, 0.2054853334, 0.5030250246, 1.4368826891");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5303241761, 0.5356920946, 0.5492161232, 0.5781381276, 0.6328526288, 0.7362473949, 0.9629037184", \
                        "0.5338998184, 0.5392681040, 0.5527905714, 0.5817159947, 0.6364277043, 0.7398226864, 0.9664788876", \
                        "0.5420579557, 0.5474246056, 0.5609477933, 0.5898735520, 0.6445864331, 0.7479786822, 0.9746345362", \
                        "0.5607131339, 0.5660804003, 0.5796054789, 0.6085302008, 0.6632446546, 0.7666334986, 0.9932886614", \
                        "0.5998345846, 0.6052025020, 0.6187274571, 0.6476560068, 0.7023665971, 0.8057563167, 1.0324068232", \
                        "0.6579712908, 0.6633387919, 0.6768669082, 0.7058001129, 0.7605106155, 0.8638964755, 1.0905404869", \
                        "0.7287517002, 0.7341203666, 0.7476537084, 0.7765889546, 0.8313044315, 0.9346872225, 1.1613229163");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0769359608, 0.0807309693, 0.0902527215, 0.1110643677, 0.1557378267, 0.2663712742, 0.5912274778", \
                        "0.0769290908, 0.0807275450, 0.0902547657, 0.1110620304, 0.1557386703, 0.2663697584, 0.5912283797", \
                        "0.0769348517, 0.0807358484, 0.0902496381, 0.1110606158, 0.1557419540, 0.2663745821, 0.5912261637", \
                        "0.0769437140, 0.0807416475, 0.0902574476, 0.1110707408, 0.1557422504, 0.2663733383, 0.5912272867", \
                        "0.0769421176, 0.0807446743, 0.0902707393, 0.1110760508, 0.1557432139, 0.2663723810, 0.5912287644", \
                        "0.0769532219, 0.0807602829, 0.0902848156, 0.1110891093, 0.1557494824, 0.2663755800, 0.5912286934", \
                        "0.0769814761, 0.0807806479, 0.0903067772, 0.1111138681, 0.1557596489, 0.2663796260, 0.5912288586");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.3095927651, 0.3151635983, 0.3292108698, 0.3594870626, 0.4177691116, 0.5174544802, 0.7286531935", \
                        "0.3137563184, 0.3193305057, 0.3333840070, 0.3636730054, 0.4219682631, 0.5215167368, 0.7326458352", \
                        "0.3238858384, 0.3294568503, 0.3435082156, 0.3738043000, 0.4321127429, 0.5315032960, 0.7425541621", \
                        "0.3480351354, 0.3536041512, 0.3676507620, 0.3979372654, 0.4562381636, 0.5553317477, 0.7662695315", \
                        "0.4055254001, 0.4110934405, 0.4251380292, 0.4554172232, 0.5136827796, 0.6125878527, 0.8221952067", \
                        "0.5424323983, 0.5479338933, 0.5617438370, 0.5915808751, 0.6493561018, 0.7481564680, 0.9577908662", \
                        "0.8537848614, 0.8598456954, 0.8737797114, 0.8994164422, 0.9592972921, 1.0583430512, 1.2677637988");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0796266226, 0.0837171310, 0.0939694734, 0.1166778258, 0.1626273537, 0.2531026220, 0.5608098014", \
                        "0.0796319269, 0.0837230040, 0.0939768291, 0.1166849392, 0.1626364154, 0.2527111324, 0.5606970545", \
                        "0.0796372572, 0.0837282511, 0.0939946205, 0.1166962938, 0.1626481263, 0.2522299887, 0.5605600880", \
                        "0.0796537744, 0.0837485898, 0.0940140544, 0.1167196851, 0.1626862446, 0.2513507200, 0.5603392925", \
                        "0.0796566409, 0.0837497148, 0.0940117884, 0.1167182256, 0.1627175729, 0.2461240486, 0.5590967060", \
                        "0.0805013549, 0.0843064696, 0.0942299203, 0.1179292920, 0.1627349434, 0.2461043901, 0.5590806134", \
                        "0.0939871054, 0.0953602260, 0.0981857962, 0.1026010896, 0.1709127818, 0.2480936902, 0.5592490487");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0039887910;
            rise_capacitance : 0.0040023984;
            fall_capacitance : 0.0039751837;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
