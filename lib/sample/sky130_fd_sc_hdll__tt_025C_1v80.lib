library ("sky130_fd_sc_hdll__tt_025C_1v80") {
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
    lu_table_template ("vio_10_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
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
                    values("0.1064223471, 0.1379370136, 0.1640619514, 0.2040282605, 0.2329073984, 0.2549778502, 0.2862325230", \
                        "0.0691754911, 0.1009056713, 0.1274219672, 0.1677349691, 0.1967822524, 0.2188871578, 0.2500695866", \
                        "0.0449771135, 0.0768761933, 0.1030576914, 0.1418772162, 0.1700483950, 0.1915803111, 0.2221196523", \
                        "0.0312012943, 0.0631835804, 0.0885678928, 0.1261019157, 0.1531030209, 0.1741945377, 0.2036703124", \
                        "0.0223671788, 0.0539345052, 0.0790876463, 0.1156770148, 0.1421999109, 0.1624383247, 0.1911996346", \
                        "0.0120252514, 0.0430568846, 0.0676506084, 0.1034300044, 0.1290097541, 0.1483318290, 0.1757885369", \
                        "0.0070813759, 0.0378340194, 0.0619460988, 0.0974591200, 0.1225133663, 0.1414580959, 0.1679674525", \
                        "0.0064947825, 0.0365177218, 0.0599330546, 0.0949298170, 0.1194939507, 0.1379169700, 0.1637384230");
                }
                fall_constraint ("vio_10_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1253445803, 0.1665329757, 0.2112088590, 0.3006990103, 0.3868931986, 0.4659381945, 0.6062330127", \
                        "0.1090108294, 0.1502110766, 0.1949481242, 0.2846656155, 0.3703597005, 0.4490414387, 0.5887201118", \
                        "0.0957881342, 0.1370146674, 0.1818340299, 0.2713610123, 0.3566277640, 0.4348375165, 0.5738916360", \
                        "0.0725398089, 0.1133387434, 0.1578382342, 0.2469110817, 0.3313788105, 0.4091287156, 0.5473215214", \
                        "0.0541182487, 0.0948693205, 0.1392994732, 0.2275977756, 0.3112041457, 0.3885447006, 0.5265271442", \
                        "0.0391321736, 0.0799428889, 0.1242980165, 0.2120666258, 0.2950225118, 0.3719125298, 0.5093614108", \
                        "0.0146483445, 0.0561052409, 0.1003763862, 0.1871691280, 0.2691295079, 0.3456243974, 0.4822417657", \
                        "-0.0040978036, 0.0378938097, 0.0823808203, 0.1685010930, 0.2496667760, 0.3255180691, 0.4615760041", \
                        "-0.0189315580, 0.0235140065, 0.0680701027, 0.1538526295, 0.2345728153, 0.3100412721, 0.4455729495", \
                        "-0.0305015963, 0.0122418147, 0.0569278096, 0.1423705755, 0.2225879116, 0.2976370582, 0.4327329244");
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
                    values("-0.0408046468, -0.0723187462, -0.0969027006, -0.1302384479, -0.1531252243, -0.1695966630, -0.1904644573", \
                        "-0.0157604810, -0.0477865073, -0.0715947190, -0.1034184197, -0.1254278237, -0.1413188670, -0.1615538087", \
                        "-0.0020791597, -0.0336548402, -0.0572632620, -0.0885262021, -0.1099323302, -0.1253671101, -0.1450510277", \
                        "0.0132533694, -0.0174652514, -0.0407087702, -0.0717838958, -0.0928612757, -0.1079890800, -0.1272917313", \
                        "0.0255327790, -0.0041075985, -0.0267330288, -0.0578713308, -0.0788342983, -0.0938085668, -0.1128393812", \
                        "0.0258720817, -0.0031274259, -0.0252578211, -0.0564344586, -0.0774574760, -0.0924095702, -0.1113889999");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0159712634, -0.0978219443, -0.1736018576, -0.2374277805, -0.2912944931, -0.3368794084, -0.3794279454", \
                        "0.0131010020, -0.0680683769, -0.1438942039, -0.2093802996, -0.2655118485, -0.3134606638, -0.3573184150", \
                        "0.0399224857, -0.0435826589, -0.1204405980, -0.1871818644, -0.2461552261, -0.2989010060, -0.3465102807", \
                        "0.0771470304, -0.0087117949, -0.0862839207, -0.1542210121, -0.2152202767, -0.2701771234, -0.3211566326", \
                        "0.1030511384, 0.0167679703, -0.0610520769, -0.1297095636, -0.1909928958, -0.2471559151, -0.2993825388", \
                        "0.1220267521, 0.0360854555, -0.0423445845, -0.1111098770, -0.1727449152, -0.2292571495, -0.2814724025", \
                        "0.1476864274, 0.0632010495, -0.0154860888, -0.0845209277, -0.1466072586, -0.2034313726, -0.2562523575");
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
                when : "!CLK";
                sdf_cond : "CLK == 1'b0";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.3095927651, 0.3151635983, 0.3292108698, 0.3594870626, 0.4177691116, 0.5166191181, 0.7262037900", \
                        "0.3137563184, 0.3193305057, 0.3333840070, 0.3636730054, 0.4219682631, 0.5208326852, 0.7304203689", \
                        "0.3238858384, 0.3294568503, 0.3435082156, 0.3738043000, 0.4321127429, 0.5310024865, 0.7405956223", \
                        "0.3480351354, 0.3536041512, 0.3676507620, 0.3979372654, 0.4562381636, 0.5551546817, 0.7647534968", \
                        "0.4055254001, 0.4110934405, 0.4251380292, 0.4554172232, 0.5136827796, 0.6125878527, 0.8221952067", \
                        "0.5413804196, 0.5469423345, 0.5609668525, 0.5911886198, 0.6493561018, 0.7481564680, 0.9577908662", \
                        "0.8449200999, 0.8510065753, 0.8662879721, 0.8987063074, 0.9592971390, 1.0583429646, 1.2677637392");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0796266226, 0.0837171310, 0.0939694734, 0.1166778258, 0.1626273537, 0.2460252147, 0.5590846866", \
                        "0.0796319269, 0.0837230040, 0.0939768291, 0.1166849392, 0.1626364154, 0.2460338088, 0.5590863056", \
                        "0.0796372572, 0.0837282511, 0.0939946205, 0.1166962938, 0.1626481263, 0.2460576623, 0.5590887191", \
                        "0.0796537744, 0.0837485898, 0.0940140544, 0.1167196851, 0.1626862446, 0.2460850492, 0.5590932144", \
                        "0.0796566409, 0.0837497148, 0.0940117884, 0.1167182256, 0.1627175729, 0.2461240486, 0.5590967060", \
                        "0.0795713959, 0.0836574016, 0.0939183630, 0.1166717386, 0.1627349434, 0.2461043901, 0.5590806134", \
                        "0.0946723236, 0.0985772466, 0.1083100133, 0.1295298784, 0.1709087938, 0.2480931440, 0.5592483933");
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
                    values("0.3088850063, 0.3143650733, 0.3281815710, 0.3579508806, 0.4146134287, 0.5174544802, 0.7286531935", \
                        "0.3130758272, 0.3185609419, 0.3323893671, 0.3621776020, 0.4188865950, 0.5215167368, 0.7326458352", \
                        "0.3232532654, 0.3287410066, 0.3425745373, 0.3723745875, 0.4291374123, 0.5315032960, 0.7425541621", \
                        "0.3475099472, 0.3530010749, 0.3668389289, 0.3966390780, 0.4534805611, 0.5553317477, 0.7662695315", \
                        "0.4053064047, 0.4108178106, 0.4246818349, 0.4545030695, 0.5117102005, 0.6114433560, 0.8219842350", \
                        "0.5424323983, 0.5479338933, 0.5617438370, 0.5915808751, 0.6492460843, 0.7416776395, 0.9513913869", \
                        "0.8537830302, 0.8598436579, 0.8737760280, 0.8994111551, 0.9429079832, 1.0277057229, 1.2368788289");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0787389796, 0.0827351617, 0.0928021857, 0.1148424936, 0.1627268216, 0.2531026220, 0.5608098014", \
                        "0.0787968613, 0.0827923084, 0.0928547990, 0.1148939067, 0.1626537202, 0.2527111324, 0.5606970545", \
                        "0.0788693823, 0.0828613058, 0.0929270114, 0.1149696618, 0.1625526616, 0.2522299887, 0.5605600880", \
                        "0.0790215699, 0.0830100394, 0.0930435174, 0.1150967604, 0.1623219271, 0.2513507200, 0.5603392925", \
                        "0.0795046605, 0.0834590356, 0.0934313675, 0.1155964916, 0.1611037173, 0.2479644214, 0.5595833254", \
                        "0.0805013549, 0.0843064696, 0.0942299203, 0.1179292920, 0.1541076758, 0.2364761567, 0.5577361826", \
                        "0.0939858866, 0.0953666179, 0.0981866067, 0.1026026366, 0.1244086816, 0.2216970592, 0.5554788448");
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
