library ("sky130_fd_sc_hdll__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit ee11fbc42215. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
    nom_temperature : -55.0000000000;
    operating_conditions ("ss_n55C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -55.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n55C_1v60";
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
    lu_table_template ("vio_6_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_7_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_8_10_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
    lu_table_template ("vio_8_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6");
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
            capacitance : 0.0019972582;
            rise_capacitance : 0.0019972693;
            fall_capacitance : 0.0019972471;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0021491419;
            rise_capacitance : 0.0021492167;
            fall_capacitance : 0.0021490671;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "RESET_B";
                sdf_cond : "RESET_B == 1'b1";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_7_6_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.2442296110, 0.3270091777, 0.4001495717, 0.4687326329, 0.5322483446, 0.6456198636", \
                        "0.1517448611, 0.2352065317, 0.3089197915, 0.3781332956, 0.4415722206, 0.5551980018", \
                        "0.1125868740, 0.1976972143, 0.2721086550, 0.3413848602, 0.4044768495, 0.5176899857", \
                        "0.0785483895, 0.1637697788, 0.2393168662, 0.3091249276, 0.3723249181, 0.4855371594", \
                        "0.0220528380, 0.1060568666, 0.1819926787, 0.2523151147, 0.3157725837, 0.4292613642", \
                        "-0.0240829743, 0.0593387873, 0.1341198748, 0.2041525097, 0.2675348362, 0.3810242289", \
                        "-0.0997935320, -0.0170026306, 0.0556775141, 0.1240286597, 0.1868628705, 0.2997583217");
                }
                fall_constraint ("vio_8_6_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2294138736, 0.2805870435, 0.3358449397, 0.4483407488, 0.6792728340, 0.9085731749", \
                        "0.2024096435, 0.2535378905, 0.3087866770, 0.4213061821, 0.6525243156, 0.8827119782", \
                        "0.1798643840, 0.2308836115, 0.2861036794, 0.3986858100, 0.6302980532, 0.8605215638", \
                        "0.1422395327, 0.1926655836, 0.2477238094, 0.3602662605, 0.5918505286, 0.8210484867", \
                        "0.0733723572, 0.1237723952, 0.1778848071, 0.2890025904, 0.5191101930, 0.7460124997", \
                        "0.0103259233, 0.0612280806, 0.1159308355, 0.2269529306, 0.4553586476, 0.6804039509", \
                        "-0.0470448695, 0.0041670676, 0.0591647483, 0.1706302749, 0.3982327244, 0.6215790392", \
                        "-0.1516372889, -0.0994062221, -0.0439511052, 0.0682014707, 0.2950454820, 0.5161804114");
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
                    values("-0.0763840115, -0.1596175661, -0.2309689785, -0.2945834761, -0.3525877384, -0.4570721107", \
                        "-0.0354038481, -0.1211931909, -0.1928391799, -0.2560527826, -0.3134556349, -0.4169805663", \
                        "-0.0070502724, -0.0925819477, -0.1645814874, -0.2274702724, -0.2844063790, -0.3870534027", \
                        "0.0381149798, -0.0452456385, -0.1172288245, -0.1801440435, -0.2368929699, -0.3390136378", \
                        "0.1131693786, 0.0313020015, -0.0383450680, -0.1010049309, -0.1576976265, -0.2595898244", \
                        "0.1775440231, 0.0963585719, 0.0277440125, -0.0337905501, -0.0901199175, -0.1918981273");
                }
                fall_constraint ("vio_8_10_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0253125000, 0.0406250000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0063242778, -0.0115522040, -0.0174984114, -0.0300542494, -0.0563276574, -0.1095393760, -0.2148213045, -0.4207243251, -0.5122571223, -0.5965396683", \
                        "0.0336882612, 0.0279704030, 0.0218778567, 0.0093985800, -0.0161505696, -0.0685869241, -0.1737134118, -0.3803428259, -0.4729730235, -0.5581098437", \
                        "0.0755111687, 0.0690191971, 0.0621386830, 0.0485916779, 0.0219901607, -0.0307206102, -0.1352636643, -0.3446206878, -0.4401519688, -0.5275859913", \
                        "0.1567998600, 0.1494432130, 0.1415516678, 0.1261891212, 0.0972412306, 0.0430726775, -0.0625094939, -0.2755100691, -0.3764015271, -0.4714446552", \
                        "0.2328365701, 0.2244566443, 0.2153392352, 0.1983350561, 0.1675104071, 0.1110003825, 0.0035992316, -0.2115128751, -0.3141293996, -0.4123869787", \
                        "0.3057864637, 0.2976164318, 0.2865038105, 0.2663816286, 0.2329945311, 0.1738227178, 0.0640409086, -0.1525866946, -0.2563023097, -0.3559031414", \
                        "0.3712151504, 0.3662356169, 0.3564387188, 0.3326525808, 0.2951329670, 0.2331383702, 0.1207185387, -0.0974414523, -0.2016689898, -0.3020955391", \
                        "0.4292574841, 0.4255183616, 0.4183722046, 0.3967950650, 0.3548304035, 0.2896559344, 0.1745734731, -0.0452312730, -0.1498297974, -0.2507222456");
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
                    values("0.7266497556, 0.7348462953, 0.7561522872, 0.8074166643, 0.9333129895, 1.2822176385, 2.3196108171", \
                        "0.7313719312, 0.7395679934, 0.7608730134, 0.8121350709, 0.9380270829, 1.2869287140, 2.3243198771", \
                        "0.7422214120, 0.7504169218, 0.7717179450, 0.8229786673, 0.9488623505, 1.2977522667, 2.3351364201", \
                        "0.7673249225, 0.7755195389, 0.7968145479, 0.8480661481, 0.9739332456, 1.3227954736, 2.3601593343", \
                        "0.8257041830, 0.8338976993, 0.8551883014, 0.9064255366, 1.0322573454, 1.3810641960, 2.4183859138", \
                        "0.9472285460, 0.9554221337, 0.9767102593, 1.0279364408, 1.1537315738, 1.5024811341, 2.5397569057", \
                        "1.1624094981, 1.1706042650, 1.1918951040, 1.2431175153, 1.3688828255, 1.7175791494, 2.7548068145");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0833557081, 0.0917684883, 0.1153416860, 0.1802856093, 0.3716283032, 0.9705343463, 2.8048184101", \
                        "0.0833622375, 0.0917620828, 0.1153320276, 0.1802896333, 0.3716282701, 0.9705344422, 2.8048180897", \
                        "0.0833638850, 0.0917622553, 0.1153332049, 0.1802914146, 0.3716289594, 0.9705346482, 2.8048190018", \
                        "0.0833685695, 0.0917676224, 0.1153384774, 0.1802949876, 0.3716309010, 0.9705351145, 2.8048191570", \
                        "0.0833849723, 0.0917845194, 0.1153544221, 0.1803105366, 0.3716398998, 0.9705362540, 2.8048192134", \
                        "0.0833941786, 0.0918073937, 0.1153802212, 0.1803209281, 0.3716447659, 0.9705365884, 2.8048192248", \
                        "0.0834188647, 0.0918271413, 0.1154023168, 0.1803434659, 0.3716505295, 0.9705381851, 2.8048192594");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("1.0357583275, 1.0430404120, 1.0610184783, 1.0988566102, 1.1688708455, 1.2992667104, 1.5797563572", \
                        "1.0404521025, 1.0477360930, 1.0657192158, 1.1035559720, 1.1735757119, 1.3039657411, 1.5844614011", \
                        "1.0511019293, 1.0583863650, 1.0763677980, 1.1142103758, 1.1842283946, 1.3146224448, 1.5951156451", \
                        "1.0750730464, 1.0823577473, 1.1003410007, 1.1381861521, 1.2082040579, 1.3385959021, 1.6190854665", \
                        "1.1304583792, 1.1377442293, 1.1557276787, 1.1935794493, 1.2635965587, 1.3939825632, 1.6744671704", \
                        "1.2491975067, 1.2564854734, 1.2744706872, 1.3123313925, 1.3823504239, 1.5127281226, 1.7932014786", \
                        "1.4623453407, 1.4696342526, 1.4876226639, 1.5254965831, 1.5955169141, 1.7258886438, 2.0063485775");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1167387289, 0.1205812172, 0.1308264681, 0.1548241367, 0.2088529005, 0.3413983976, 0.7280988120", \
                        "0.1167369421, 0.1205804071, 0.1308330207, 0.1548264582, 0.2088563265, 0.3414027157, 0.7281021210", \
                        "0.1167408766, 0.1205849978, 0.1308377868, 0.1548326035, 0.2088592407, 0.3414037597, 0.7281019303", \
                        "0.1167513602, 0.1205907000, 0.1308482753, 0.1548379222, 0.2088628220, 0.3414036910, 0.7281018635", \
                        "0.1167590702, 0.1206024147, 0.1308667989, 0.1548614127, 0.2088740719, 0.3414074009, 0.7281026299", \
                        "0.1167788595, 0.1206173341, 0.1308939577, 0.1548860827, 0.2088861046, 0.3414105209, 0.7281032165", \
                        "0.1168047479, 0.1206427357, 0.1309279068, 0.1549244882, 0.2089077313, 0.3414153807, 0.7281036546");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5650142329, 0.5724415549, 0.5908679097, 0.6299937796, 0.7020378079, 0.8386214315, 1.1010472640", \
                        "0.5702264465, 0.5776806077, 0.5961305235, 0.6352941132, 0.7073456880, 0.8438418389, 1.1060590132", \
                        "0.5830512414, 0.5905138297, 0.6089865063, 0.6481915473, 0.7202685052, 0.8566358757, 1.1186039343", \
                        "0.6134568041, 0.6209226000, 0.6394060147, 0.6786303285, 0.7507227918, 0.8869255219, 1.1486242527", \
                        "0.6851689664, 0.6926452636, 0.7111498273, 0.7503889796, 0.8224661179, 0.9583681994, 1.2197409578", \
                        "0.8540759985, 0.8616042421, 0.8802066178, 0.9195180091, 0.9917282548, 1.1262517730, 1.3862554822", \
                        "1.2488509035, 1.2564403060, 1.2750742047, 1.3140885534, 1.3891144794, 1.5189283800, 1.7777017403");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1181833978, 0.1244565176, 0.1357686789, 0.1610902645, 0.2232033186, 0.3370418111, 0.6896875889", \
                        "0.1203647654, 0.1245597555, 0.1358701950, 0.1611546002, 0.2205863575, 0.3366066117, 0.6893899195", \
                        "0.1204954530, 0.1246937089, 0.1359994595, 0.1612326325, 0.2208898993, 0.3360594117, 0.6890281080", \
                        "0.1206531726, 0.1248581222, 0.1361553865, 0.1613210801, 0.2212322292, 0.3354252070, 0.6886282892", \
                        "0.1209068527, 0.1251140202, 0.1363824677, 0.1614574293, 0.2217095995, 0.3345105613, 0.6881217359", \
                        "0.1218034756, 0.1259779450, 0.1370830984, 0.1619448817, 0.2228583705, 0.3324448708, 0.6862500988", \
                        "0.1234399556, 0.1273031415, 0.1380195515, 0.1655242976, 0.2189037997, 0.3323786055, 0.6853901302");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0037817844;
            rise_capacitance : 0.0037961716;
            fall_capacitance : 0.0037673971;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
