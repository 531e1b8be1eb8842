library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 399ca89195b9. Made with extracted netlists and the combined device models";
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
    lu_table_template ("vio_9_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6");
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
                    values("0.1059473471, 0.1374945652, 0.1634869514, 0.2034298454, 0.2324466947, 0.2542828742, 0.2862325230", \
                        "0.0687256721, 0.1005357033, 0.1269469672, 0.1672775055, 0.1964627451, 0.2184927220, 0.2500695866", \
                        "0.0449771135, 0.0768761933, 0.1026608533, 0.1414293760, 0.1697229467, 0.1912369046, 0.2221196523", \
                        "0.0312012943, 0.0628507393, 0.0883579705, 0.1258485582, 0.1531030209, 0.1739346796, 0.2036703124", \
                        "0.0223671788, 0.0539345052, 0.0788418220, 0.1156770148, 0.1421999109, 0.1624383247, 0.1911996346", \
                        "0.0118828267, 0.0430568846, 0.0674753954, 0.1034300044, 0.1290097541, 0.1483318290, 0.1757885369", \
                        "0.0070813759, 0.0378340194, 0.0619460988, 0.0974591200, 0.1222905245, 0.1414580959, 0.1679674525", \
                        "0.0064947825, 0.0363503329, 0.0599330546, 0.0949298170, 0.1194939507, 0.1379169700, 0.1637384230");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1253445803, 0.1665329757, 0.2112088590, 0.3006990103, 0.3868931986, 0.4659381945, 0.6062330127", \
                        "0.1090108294, 0.1502110766, 0.1949481242, 0.2846656155, 0.3703597005, 0.4490414387, 0.5887201118", \
                        "0.0957881342, 0.1370146674, 0.1818340299, 0.2713610123, 0.3566277640, 0.4348375165, 0.5738916360", \
                        "0.0725398089, 0.1133387434, 0.1578382342, 0.2469110817, 0.3313788105, 0.4091287156, 0.5473215214", \
                        "0.0541182487, 0.0948693205, 0.1392994732, 0.2275977756, 0.3112041457, 0.3885447006, 0.5265271442", \
                        "0.0391321736, 0.0799428889, 0.1242980165, 0.2120666258, 0.2950225118, 0.3719125298, 0.5093614108", \
                        "0.0146483445, 0.0561052409, 0.1003763862, 0.1871691280, 0.2691295079, 0.3456243974, 0.4822417657", \
                        "-0.0040978036, 0.0378938097, 0.0823808203, 0.1685010930, 0.2496667760, 0.3255180691, 0.4615760041", \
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
                        "-0.0020791597, -0.0336548402, -0.0572632620, -0.0884923686, -0.1099323302, -0.1253671101, -0.1450510277", \
                        "0.0132533694, -0.0174368172, -0.0407087702, -0.0717838958, -0.0928612757, -0.1079890800, -0.1272399068", \
                        "0.0255327790, -0.0040772322, -0.0267330288, -0.0578713308, -0.0788342983, -0.0938085668, -0.1128393812", \
                        "0.0258720817, -0.0031274259, -0.0252578211, -0.0563920989, -0.0774574760, -0.0924095702, -0.1113889999");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0159712634, -0.0978219443, -0.1736018576, -0.2374277805, -0.2912944931, -0.3368794084, -0.3794279454", \
                        "0.0131010020, -0.0680683769, -0.1438942039, -0.2093802996, -0.2655118485, -0.3134606638, -0.3573184150", \
                        "0.0399224857, -0.0435826589, -0.1204405980, -0.1871818644, -0.2461552261, -0.2989010060, -0.3456040231", \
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
            capacitance : 0.0021168601;
            rise_capacitance : 0.0021168482;
            fall_capacitance : 0.0021168720;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0026518918;
            rise_capacitance : 0.0026519022;
            fall_capacitance : 0.0026518813;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SET_B";
                sdf_cond : "SET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0617046794, 0.0902330069, 0.1121832647, 0.1431572594, 0.1659654065, 0.1825377239, 0.2047452717", \
                        "0.0454359209, 0.0742108451, 0.0958980641, 0.1264872397, 0.1487755922, 0.1652236137, 0.1870089089", \
                        "0.0342953735, 0.0632726760, 0.0845742204, 0.1137421362, 0.1347844005, 0.1505225809, 0.1710706702", \
                        "0.0206123208, 0.0496341072, 0.0704285102, 0.0984009534, 0.1178013345, 0.1320749426, 0.1504536067", \
                        "0.0059539888, 0.0344370458, 0.0547671122, 0.0820820887, 0.1003711056, 0.1135575612, 0.1300555670", \
                        "-0.0015283530, 0.0265296471, 0.0464613673, 0.0734735380, 0.0913432694, 0.1041498203, 0.1195336569", \
                        "-0.0050487145, 0.0225008547, 0.0422185116, 0.0691547464, 0.0867171628, 0.0992420793, 0.1141208219", \
                        "-0.0049215929, 0.0221178253, 0.0413567172, 0.0680188367, 0.0853291522, 0.0973843600, 0.1116209214");
                }
                fall_constraint ("vio_9_6_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0909097100, 0.1791402078, 0.2641422883, 0.3414422893, 0.4107352339, 0.5339094716", \
                        "0.0739387446, 0.1622781284, 0.2473363872, 0.3242810735, 0.3931999353, 0.5160287477", \
                        "0.0611909985, 0.1492654413, 0.2340127435, 0.3102000335, 0.3786359400, 0.5005907582", \
                        "0.0389231833, 0.1263624694, 0.2096331987, 0.2852376920, 0.3530192956, 0.4742841771", \
                        "0.0209465537, 0.1081912160, 0.1906085923, 0.2654184318, 0.3328719160, 0.4535094587", \
                        "0.0061688661, 0.0935863137, 0.1752537612, 0.2496119725, 0.3165877735, 0.4367529411", \
                        "-0.0177718538, 0.0697294492, 0.1504215366, 0.2239533344, 0.2905913490, 0.4100507983", \
                        "-0.0359625737, 0.0516225848, 0.1315063883, 0.2045441721, 0.2708407954, 0.3896266330", \
                        "-0.0606438921, 0.0263265755, 0.1053588902, 0.1776750351, 0.2430485940, 0.3614882979");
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
                    values("-0.0337135364, -0.0623003396, -0.0818175351, -0.1070800394, -0.1233102774, -0.1337905154, -0.1440201713", \
                        "-0.0099596409, -0.0388494578, -0.0580939857, -0.0823123065, -0.0978492392, -0.1079288787, -0.1181551345", \
                        "0.0025295721, -0.0260294305, -0.0452664475, -0.0693301450, -0.0845626118, -0.0944191601, -0.1044238234", \
                        "0.0159743852, -0.0119470207, -0.0311162326, -0.0553011874, -0.0706089657, -0.0802788451, -0.0902053471", \
                        "0.0254443080, -0.0014726408, -0.0203669782, -0.0447879091, -0.0601220011, -0.0700325480, -0.0799580955", \
                        "0.0238686055, -0.0026213510, -0.0212263564, -0.0456104358, -0.0611390475, -0.0710421586, -0.0812624500");
                }
                fall_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0040202422, -0.0749578279, -0.1427658938, -0.2002507071, -0.2504615260, -0.2956843421, -0.3351571583", \
                        "0.0369251656, -0.0442995440, -0.1117443785, -0.1701134603, -0.2215694840, -0.2679139783, -0.3095727091", \
                        "0.0647269526, -0.0181412601, -0.0864881246, -0.1456354739, -0.1984274421, -0.2465995596, -0.2908925177", \
                        "0.1025214466, 0.0188961766, -0.0503603555, -0.1104715726, -0.1642737699, -0.2137807075, -0.2599046187", \
                        "0.1284343284, 0.0451096583, -0.0246707155, -0.0849367843, -0.1392351433, -0.1892146767, -0.2357656875", \
                        "0.1475700042, 0.0647260290, -0.0050320812, -0.0654791036, -0.1199470729, -0.1703157662, -0.2173767562", \
                        "0.1733685619, 0.0912326309, 0.0218744632, -0.0384436974, -0.0929464193, -0.1436031047, -0.1911306769");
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
                    values("0.5571538026, 0.5632095746, 0.5764879343, 0.6055717918, 0.6783396733, 0.8748110971, 1.4097386305", \
                        "0.5607574773, 0.5668179920, 0.5801015047, 0.6091867270, 0.6819545494, 0.8784365505, 1.4133849154", \
                        "0.5668897105, 0.5729492731, 0.5862442372, 0.6153551089, 0.6881897511, 0.8848335498, 1.4200951327", \
                        "0.5842232529, 0.5902824525, 0.6035771874, 0.6326887007, 0.7055256916, 0.9021784078, 1.4374720654", \
                        "0.6223645507, 0.6284235806, 0.6417168146, 0.6708252516, 0.7436559493, 0.9402985800, 1.4755828375", \
                        "0.6791549250, 0.6852132408, 0.6985027929, 0.7276082598, 0.8004337880, 0.9970652078, 1.5323380257", \
                        "0.7491233158, 0.7551847901, 0.7684799053, 0.7975873006, 0.8704115567, 1.0670285955, 1.6022903317");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0413954254, 0.0466136003, 0.0604767022, 0.1022102317, 0.2302064704, 0.5923082415, 1.5858163315", \
                        "0.0413730272, 0.0465900240, 0.0604863483, 0.1022071112, 0.2302172572, 0.5923104845, 1.5858170290", \
                        "0.0414008887, 0.0466178630, 0.0604898893, 0.1022011114, 0.2302134600, 0.5923142984, 1.5858151224", \
                        "0.0413980575, 0.0466139052, 0.0604924277, 0.1022025843, 0.2302154377, 0.5923145760, 1.5858160778", \
                        "0.0413965796, 0.0466122405, 0.0604915989, 0.1022022616, 0.2302154503, 0.5923141997, 1.5858158141", \
                        "0.0413597870, 0.0465835003, 0.0604791305, 0.1022075525, 0.2302178232, 0.5923151094, 1.5858101439", \
                        "0.0413996117, 0.0466162016, 0.0605100275, 0.1022205894, 0.2302154871, 0.5923158924, 1.5858178887");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.4045233340, 0.4083885827, 0.4168729769, 0.4339895538, 0.4689988797, 0.5501870844, 0.7646643986", \
                        "0.4080974277, 0.4119610645, 0.4204449507, 0.4375657514, 0.4725737405, 0.5537617013, 0.7682397349", \
                        "0.4162719225, 0.4201362788, 0.4286160906, 0.4457335001, 0.4807423718, 0.5619303194, 0.7764077195", \
                        "0.4349778512, 0.4388417912, 0.4473287736, 0.4644418838, 0.4994512159, 0.5806390647, 0.7951160810", \
                        "0.4744615223, 0.4783235151, 0.4868090817, 0.5039264087, 0.5389349994, 0.6201222372, 0.8345985761", \
                        "0.5333708018, 0.5372347617, 0.5457216826, 0.5628347079, 0.5978437140, 0.6790305087, 0.8935054448", \
                        "0.6052833219, 0.6091483904, 0.6176332523, 0.6347494102, 0.6697590646, 0.7509470230, 0.9654227439");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0260679929, 0.0291130694, 0.0363683014, 0.0540625507, 0.1001540839, 0.2304483219, 0.6026714283", \
                        "0.0260363071, 0.0291195955, 0.0363577302, 0.0540777736, 0.1001560896, 0.2304531701, 0.6026718536", \
                        "0.0260661282, 0.0290682068, 0.0363684455, 0.0540796182, 0.1001518522, 0.2304525018, 0.6026732881", \
                        "0.0260791493, 0.0290871542, 0.0363777396, 0.0540673625, 0.1001498051, 0.2304503490, 0.6026725148", \
                        "0.0260430599, 0.0291205184, 0.0363496076, 0.0540655124, 0.1001536145, 0.2304517350, 0.6026725024", \
                        "0.0260794039, 0.0290876806, 0.0363783379, 0.0540680744, 0.1001505349, 0.2304516283, 0.6026720607", \
                        "0.0260727621, 0.0291116519, 0.0363738685, 0.0540682511, 0.1001578666, 0.2304522760, 0.6026718312");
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
                    values("0.3086123813, 0.3135362710, 0.3251496449, 0.3530780266, 0.4259486094, 0.6225301716, 1.1576721220", \
                        "0.3126652965, 0.3175894187, 0.3292026886, 0.3571312038, 0.4300007395, 0.6265834082, 1.1617252154", \
                        "0.3228305382, 0.3277530857, 0.3393680485, 0.3672969074, 0.4401650003, 0.6367489360, 1.1718905467", \
                        "0.3472241440, 0.3521439163, 0.3637592514, 0.3916875509, 0.4645566320, 0.6611388614, 1.1962811513", \
                        "0.4051212752, 0.4100434990, 0.4216584145, 0.4495863696, 0.5224557211, 0.7190357424, 1.2541768861", \
                        "0.5410518772, 0.5459752246, 0.5575875105, 0.5855133997, 0.6583756561, 0.8549450513, 1.3900902952", \
                        "0.8272424803, 0.8323582839, 0.8441938884, 0.8721776649, 0.9449320675, 1.1414967987, 1.6767788733");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0318558351, 0.0372489364, 0.0525913611, 0.0978484486, 0.2287830785, 0.5915026559, 1.5855864952", \
                        "0.0318595366, 0.0372393272, 0.0525897422, 0.0978458909, 0.2287810919, 0.5915089984, 1.5855879462", \
                        "0.0318366898, 0.0372347887, 0.0525632733, 0.0978478242, 0.2287798997, 0.5915010022, 1.5855714168", \
                        "0.0318054635, 0.0372735926, 0.0525838436, 0.0978550263, 0.2287781789, 0.5915041874, 1.5855707635", \
                        "0.0318389905, 0.0372725255, 0.0525931817, 0.0978549139, 0.2287793197, 0.5915073021, 1.5855710854", \
                        "0.0318591716, 0.0372474782, 0.0525913228, 0.0978475247, 0.2287779989, 0.5915121130, 1.5855848524", \
                        "0.0342306585, 0.0393395372, 0.0540440595, 0.0984840505, 0.2289439210, 0.5915498792, 1.5855877764");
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
                    values("0.3665106927, 0.3712326168, 0.3826235260, 0.4105317227, 0.4835393806, 0.6801330608, 1.2152631024", \
                        "0.3700574505, 0.3747719331, 0.3861541467, 0.4140557265, 0.4870617118, 0.6836551494, 1.2187856135", \
                        "0.3795975733, 0.3843083853, 0.3956823251, 0.4235787963, 0.4965830120, 0.6931766981, 1.2283063417", \
                        "0.4040404076, 0.4087467135, 0.4201168820, 0.4480093700, 0.5210117573, 0.7176034677, 1.2527319701", \
                        "0.4630778068, 0.4677830477, 0.4791478991, 0.5070374823, 0.5800379613, 0.7766260459, 1.3117489398", \
                        "0.5932766358, 0.5979794079, 0.6093405557, 0.6372263553, 0.7102231255, 0.9068053681, 1.4419144584", \
                        "0.8623710917, 0.8671161381, 0.8785289684, 0.9064227106, 0.9794014662, 1.1760221034, 1.7111983000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0290827817, 0.0348588040, 0.0509168501, 0.0971627413, 0.2286474981, 0.5914957675, 1.5855909177", \
                        "0.0289761345, 0.0348315765, 0.0509060037, 0.0971469617, 0.2286459018, 0.5914940991, 1.5855886557", \
                        "0.0289893235, 0.0347541652, 0.0508363160, 0.0971242366, 0.2286360904, 0.5914934132, 1.5855883743", \
                        "0.0289029597, 0.0347663066, 0.0508540486, 0.0971205528, 0.2286368443, 0.5914919560, 1.5855848456", \
                        "0.0289550593, 0.0346831670, 0.0508140200, 0.0971011464, 0.2286324435, 0.5914923663, 1.5855871300", \
                        "0.0289314234, 0.0346736802, 0.0507925421, 0.0970952150, 0.2286284731, 0.5914915344, 1.5855799694", \
                        "0.0295039145, 0.0351982752, 0.0511930107, 0.0972811610, 0.2286882101, 0.5915055127, 1.5855905135");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0040250007;
            rise_capacitance : 0.0040392003;
            fall_capacitance : 0.0040108012;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
