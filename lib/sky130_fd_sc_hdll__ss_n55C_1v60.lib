library ("sky130_fd_sc_hdll__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 274b686174bd. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2442075175, 0.4006409178, 0.6459410442", \
                        "0.0783348912, 0.2396443808, 0.4856998775", \
                        "-0.1000394440, 0.0557085625, 0.3000014621");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2290582196, 0.4489607724, 0.9090014169", \
                        "0.0726080891, 0.2892745194, 0.7462210904", \
                        "-0.1524611885, 0.0684533305, 0.5163852423");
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
                    values("-0.0764350142, -0.2314425509, -0.4574056510", \
                        "0.0384147286, -0.1172804212, -0.3390089482", \
                        "0.1779269894, 0.0277354835, -0.1918268319");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0061376953, -0.2150031052, -0.5971359736", \
                        "0.1580897904, -0.0627793612, -0.4710876881", \
                        "0.4307401503, 0.1745457833, -0.2507495991");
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
                        "1.2488509035, 1.2564403060, 1.2750742047, 1.3140885534, 1.3891144794, 1.5189342440, 1.7777017403");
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
                        "0.1234399556, 0.1273031415, 0.1380195515, 0.1655242976, 0.2189037997, 0.3323748278, 0.6853901302");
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
            capacitance : 0.0019651449;
            rise_capacitance : 0.0019651425;
            fall_capacitance : 0.0019651473;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024499872;
            rise_capacitance : 0.0024500423;
            fall_capacitance : 0.0024499322;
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
                    values("0.1350497807, 0.2698592604, 0.4600735793", \
                        "0.0046087421, 0.1415272204, 0.3286616450", \
                        "-0.1312362707, 0.0002407794, 0.1828788520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2231713963, 0.4476105223, 0.9116061085", \
                        "0.0559807936, 0.2781187953, 0.7389168004", \
                        "-0.1694727543, 0.0561218800, 0.5070730821");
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
                    values("-0.0712913859, -0.2017458038, -0.3749784648", \
                        "0.0388429848, -0.0932096427, -0.2640785098", \
                        "0.1719373740, 0.0440276036, -0.1250491823");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0011706422, -0.2147544991, -0.6167592878", \
                        "0.1619575648, -0.0604462621, -0.4777611361", \
                        "0.4242700836, 0.1756179433, -0.2500155958");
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
                    values("1.0096710224, 1.0187079711, 1.0407386936, 1.0961234964, 1.2440988652, 1.6460744921, 2.7419537510", \
                        "1.0144988502, 1.0235363483, 1.0455601170, 1.1009432098, 1.2489209090, 1.6508867417, 2.7467668945", \
                        "1.0255489819, 1.0345855072, 1.0566134133, 1.1119917184, 1.2599558654, 1.6619176626, 2.7577907943", \
                        "1.0496756036, 1.0587098342, 1.0807340643, 1.1361031342, 1.2840473435, 1.6859806900, 2.7818285964", \
                        "1.1027970195, 1.1118299905, 1.1338517453, 1.1892073405, 1.3371245666, 1.7390098535, 2.8348235300", \
                        "1.2212329143, 1.2302636279, 1.2522770795, 1.3076192870, 1.4555036331, 1.8573439647, 2.9531076752", \
                        "1.4323613643, 1.4413898871, 1.4634001781, 1.5187334380, 1.6666003495, 2.0684014988, 3.1641153010");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0578650141, 0.0687614186, 0.0996317081, 0.1898651499, 0.4468809087, 1.1553081366, 3.0971077010", \
                        "0.0578715573, 0.0687437646, 0.0996354854, 0.1898675752, 0.4469068938, 1.1553071140, 3.0971118123", \
                        "0.0578795546, 0.0687370958, 0.0996360622, 0.1898665218, 0.4469053234, 1.1553075850, 3.0971116466", \
                        "0.0578654732, 0.0687614743, 0.0996331077, 0.1898640981, 0.4469038280, 1.1553081295, 3.0971116606", \
                        "0.0578796071, 0.0687367354, 0.0996361710, 0.1898667921, 0.4469055697, 1.1553073336, 3.0971118927", \
                        "0.0578813256, 0.0687435044, 0.0996383561, 0.1898659400, 0.4469054747, 1.1553076147, 3.0971107662", \
                        "0.0578782679, 0.0687572208, 0.0996402278, 0.1898628494, 0.4469050044, 1.1553083904, 3.0971118437");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.7583876004, 0.7636668545, 0.7751534351, 0.7977716985, 0.8425322048, 0.9431716676, 1.2057193391", \
                        "0.7631239627, 0.7684001535, 0.7798861122, 0.8025057793, 0.8472673851, 0.9479068820, 1.2104546859", \
                        "0.7737677948, 0.7790448225, 0.7905312735, 0.8131502101, 0.8579115498, 0.9585514724, 1.2210994582", \
                        "0.7978076872, 0.8030867187, 0.8145693647, 0.8371913989, 0.8819506927, 0.9825906652, 1.2451368938", \
                        "0.8534301923, 0.8587046747, 0.8701891352, 0.8928092905, 0.9375699136, 1.0382093024, 1.3007566105", \
                        "0.9732453803, 0.9785223547, 0.9900078711, 1.0126255378, 1.0573855041, 1.1580236713, 1.4205693046", \
                        "1.1882255845, 1.1935011214, 1.2049858703, 1.2276041329, 1.2723641959, 1.3730022453, 1.6355469076");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0385827517, 0.0424746486, 0.0518125398, 0.0737052954, 0.1286830275, 0.2831458994, 0.7300148764", \
                        "0.0385863935, 0.0424582141, 0.0518179346, 0.0737035277, 0.1286890388, 0.2831449313, 0.7300145156", \
                        "0.0385854728, 0.0424589771, 0.0518179835, 0.0737053456, 0.1286880912, 0.2831443878, 0.7300147260", \
                        "0.0385851535, 0.0424801749, 0.0518189510, 0.0736981624, 0.1286838267, 0.2831482250, 0.7300140453", \
                        "0.0385835328, 0.0424675702, 0.0518124003, 0.0736968731, 0.1286887162, 0.2831465968, 0.7300138355", \
                        "0.0385821210, 0.0424570092, 0.0518147912, 0.0737034473, 0.1286870055, 0.2831443024, 0.7300149171", \
                        "0.0385816579, 0.0424533942, 0.0518132334, 0.0737002714, 0.1286880061, 0.2831452629, 0.7300146464");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0038008367;
            rise_capacitance : 0.0038140336;
            fall_capacitance : 0.0037876399;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
