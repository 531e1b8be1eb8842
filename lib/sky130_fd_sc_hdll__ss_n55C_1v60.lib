library ("sky130_fd_sc_hdll__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 399ca89195b9. Made with extracted netlists and the combined device models. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C. Bias of the combined device models against the kit at the nearest shipped corner, median signed error of ss_n40C_1v44 (make study at commit 4b4bd0f06345): cell_rise -6.5 %, cell_fall +1.0 %, rise_transition -1.4 %, fall_transition -9.2 %, clear -17.8 %, setup +2.0 %, hold +11.0 %. Spread of the discrete against the combined device models here for dfrtp_4, at the smallest and largest slews: setup -4.4 to +116.6 ps, hold -20.9 to +13.2 ps, clock-to-Q +63.0 to +125.9 ps";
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
    lu_table_template ("vio_6_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_7_6_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("vio_7_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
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
                    values("0.2434278326, 0.3269334455, 0.3999550129, 0.4688232604, 0.5324380892, 0.6455342749", \
                        "0.1517573247, 0.2352468058, 0.3086927828, 0.3782229889, 0.4416349131, 0.5552033958", \
                        "0.1126313841, 0.1977465571, 0.2721653085, 0.3414808794, 0.4045467306, 0.5177513155", \
                        "0.0786868975, 0.1637733535, 0.2396609940, 0.3092320030, 0.3723217879, 0.4855667008", \
                        "0.0221057090, 0.1060991980, 0.1820492452, 0.2524225535, 0.3158287029, 0.4293230333", \
                        "-0.0241535664, 0.0595641639, 0.1339987558, 0.2043490693, 0.2676549482, 0.3810486887", \
                        "-0.0997946173, -0.0166324503, 0.0557033814, 0.1243514016, 0.1866170290, 0.2995306766");
                }
                fall_constraint ("vio_8_6_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2294898372, 0.2806196013, 0.3358582145, 0.4483796588, 0.6793614493, 0.9085777097", \
                        "0.2024459620, 0.2535697013, 0.3088060454, 0.4213368106, 0.6525577509, 0.8827625640", \
                        "0.1799342230, 0.2308808650, 0.2861885176, 0.3987718413, 0.6303953025, 0.8605266595", \
                        "0.1422926902, 0.1927124695, 0.2477359091, 0.3602606984, 0.5919294797, 0.8211139063", \
                        "0.0733582320, 0.1238382417, 0.1779192877, 0.2889960141, 0.5191258551, 0.7460469239", \
                        "0.0103637935, 0.0612349078, 0.1159842363, 0.2269976660, 0.4553886466, 0.6804330227", \
                        "-0.0470412333, 0.0042318734, 0.0591837719, 0.1706312436, 0.3982917039, 0.6215792123", \
                        "-0.1516911569, -0.0994545660, -0.0438923385, 0.0682356727, 0.2950755491, 0.5161969921");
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
                    values("-0.0763864807, -0.1596107590, -0.2309779346, -0.2945905468, -0.3526015042, -0.4570758902", \
                        "-0.0354111596, -0.1212050246, -0.1928516649, -0.2560618053, -0.3134575726, -0.4169777200", \
                        "-0.0070485290, -0.0925812773, -0.1645817905, -0.2274750824, -0.2844138641, -0.3870456830", \
                        "0.0381138220, -0.0452538339, -0.1172227111, -0.1801439876, -0.2368949151, -0.3389932461", \
                        "0.1131619276, 0.0312980211, -0.0383559907, -0.1010058744, -0.1577046324, -0.2595813667", \
                        "0.1775387748, 0.0963383993, 0.0277413817, -0.0337967815, -0.0901216818, -0.1918939123");
                }
                fall_constraint ("vio_8_10_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0253125000, 0.0406250000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0062695678, -0.0115317905, -0.0174690715, -0.0300448627, -0.0563028400, -0.1095078446, -0.2146537407, -0.4204389825, -0.5122102579, -0.5964490653", \
                        "0.0337049821, 0.0280003117, 0.0219005834, 0.0094169088, -0.0161299745, -0.0685624659, -0.1737282719, -0.3801248416, -0.4728827871, -0.5575348437", \
                        "0.0755206182, 0.0690268323, 0.0621465627, 0.0486108402, 0.0220079857, -0.0306929764, -0.1353320203, -0.3445992778, -0.4400847339, -0.5271359913", \
                        "0.1568282179, 0.1494358682, 0.1417853749, 0.1263931750, 0.0974160245, 0.0431882655, -0.0623088226, -0.2755023573, -0.3762681102, -0.4714390709", \
                        "0.2330892363, 0.2247109598, 0.2155721375, 0.1985138539, 0.1676491179, 0.1111989230, 0.0038029794, -0.2112797393, -0.3139385898, -0.4122016745", \
                        "0.3058029793, 0.2977716322, 0.2867183143, 0.2665072432, 0.2330167744, 0.1739630718, 0.0640523523, -0.1524034717, -0.2561579224, -0.3557968171", \
                        "0.3715342521, 0.3665645481, 0.3567944733, 0.3327919862, 0.2951978270, 0.2332773762, 0.1208649844, -0.0972433143, -0.2015014504, -0.3019257592", \
                        "0.4294104571, 0.4257972024, 0.4185512686, 0.3971558168, 0.3548639829, 0.2896608274, 0.1745690058, -0.0452127500, -0.1497307333, -0.2506280856");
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
                when : "!CLK";
                sdf_cond : "CLK == 1'b0";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5650142329, 0.5723389494, 0.5903583307, 0.6285550218, 0.7020378079, 0.8379195785, 1.0966138455", \
                        "0.5701596212, 0.5774740367, 0.5954929957, 0.6337117177, 0.7072157133, 0.8431087073, 1.1018111702", \
                        "0.5829471368, 0.5902746907, 0.6082991332, 0.6465230522, 0.7200474223, 0.8559711440, 1.1146699674", \
                        "0.6132036365, 0.6205242480, 0.6385402099, 0.6767712799, 0.7503111883, 0.8862931232, 1.1450314484", \
                        "0.6847670530, 0.6920852206, 0.7100935156, 0.7483059398, 0.8218193858, 0.9578344154, 1.2165769771", \
                        "0.8532519435, 0.8605689676, 0.8785761321, 0.9167775190, 0.9902473133, 1.1262517730, 1.3850094092", \
                        "1.2462055943, 1.2535146641, 1.2714968316, 1.3096298040, 1.3830029044, 1.5189282703, 1.7777013996");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1181833978, 0.1219322819, 0.1322618170, 0.1586388403, 0.2232033186, 0.3322505038, 0.6853980687", \
                        "0.1181888832, 0.1219367105, 0.1322643151, 0.1586443814, 0.2232021540, 0.3322650346, 0.6854036854", \
                        "0.1181960842, 0.1219440192, 0.1322719810, 0.1586511926, 0.2232004381, 0.3322955381, 0.6854140671", \
                        "0.1182068035, 0.1219552331, 0.1322881662, 0.1586611142, 0.2232007106, 0.3323487295, 0.6854283132", \
                        "0.1182188069, 0.1219702750, 0.1323001594, 0.1586760529, 0.2232136494, 0.3324074171, 0.6854470592", \
                        "0.1182167139, 0.1219687708, 0.1322996569, 0.1586831545, 0.2232595352, 0.3324448708, 0.6854472583", \
                        "0.1181772635, 0.1219308154, 0.1322876541, 0.1587647583, 0.2234724704, 0.3323784463, 0.6853884898");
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
                    values("0.5649981370, 0.5724415549, 0.5908679097, 0.6299937796, 0.7020290325, 0.8386214315, 1.1010472640", \
                        "0.5702264465, 0.5776806077, 0.5961305235, 0.6352941132, 0.7073456880, 0.8438418389, 1.1060590132", \
                        "0.5830512414, 0.5905138297, 0.6089865063, 0.6481915473, 0.7202685052, 0.8566358757, 1.1186039343", \
                        "0.6134568041, 0.6209226000, 0.6394060147, 0.6786303285, 0.7507227918, 0.8869255219, 1.1486242527", \
                        "0.6851689664, 0.6926452636, 0.7111498273, 0.7503889796, 0.8224661179, 0.9583681994, 1.2197409578", \
                        "0.8540759985, 0.8616042421, 0.8802066178, 0.9195180091, 0.9917282548, 1.1260345563, 1.3862554822", \
                        "1.2488519734, 1.2564415864, 1.2750747152, 1.3140640902, 1.3891112212, 1.5137637126, 1.7717203558");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1202584553, 0.1244565176, 0.1357686789, 0.1610902645, 0.2203351955, 0.3370418111, 0.6896875889", \
                        "0.1203647654, 0.1245597555, 0.1358701950, 0.1611546002, 0.2205863575, 0.3366066117, 0.6893899195", \
                        "0.1204954530, 0.1246937089, 0.1359994595, 0.1612326325, 0.2208898993, 0.3360594117, 0.6890281080", \
                        "0.1206531726, 0.1248581222, 0.1361553865, 0.1613210801, 0.2212322292, 0.3354252070, 0.6886282892", \
                        "0.1209068527, 0.1251140202, 0.1363824677, 0.1614574293, 0.2217095995, 0.3345105613, 0.6881217359", \
                        "0.1218034756, 0.1259779450, 0.1370830984, 0.1619448817, 0.2228583705, 0.3307183149, 0.6862500988", \
                        "0.1234428417, 0.1273019134, 0.1380158364, 0.1655177714, 0.2189033248, 0.3150341650, 0.6817304527");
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
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1358889689, 0.1759879033, 0.2092887391, 0.2696599187, 0.3229084607, 0.3716570027, 0.4596064890", \
                        "0.0884588147, 0.1288377298, 0.1622349409, 0.2229661976, 0.2763493296, 0.3250321230, 0.4132587942", \
                        "0.0539943977, 0.0955206448, 0.1301891557, 0.1907085821, 0.2437792741, 0.2918421873, 0.3785177018", \
                        "0.0053794716, 0.0456476837, 0.0801656813, 0.1418431345, 0.1953248444, 0.2430565544, 0.3281600890", \
                        "-0.0338109612, 0.0063615898, 0.0397125952, 0.1004574648, 0.1541086623, 0.2016470211, 0.2864504064", \
                        "-0.0685019869, -0.0284847078, 0.0050095091, 0.0641092952, 0.1172983915, 0.1647374878, 0.2492407238", \
                        "-0.1301853370, -0.0905650603, -0.0575567575, 0.0003505807, 0.0521062642, 0.0993619478, 0.1828632523");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2234522216, 0.2483052271, 0.2757086889, 0.3323091694, 0.4471924730, 0.6811892372, 0.9108513558", \
                        "0.1694338465, 0.1942838640, 0.2218453234, 0.2781268293, 0.3929596933, 0.6282754481, 0.8601511188", \
                        "0.1477743733, 0.1719994468, 0.1997829187, 0.2562622950, 0.3712541535, 0.6067369560, 0.8381554909", \
                        "0.1283037952, 0.1526799491, 0.1799148219, 0.2360258485, 0.3510332183, 0.5860756413, 0.8168257534", \
                        "0.0915967931, 0.1160439134, 0.1430254607, 0.1984228010, 0.3125112866, 0.5465963095, 0.7756856206", \
                        "0.0566582220, 0.0815646982, 0.1086906494, 0.1643721891, 0.2778739636, 0.5107115881, 0.7384036216", \
                        "-0.0067949341, 0.0181500496, 0.0454791344, 0.1016324784, 0.2152894978, 0.4466264277, 0.6716626815", \
                        "-0.0643766341, -0.0393567866, -0.0117127764, 0.0446427676, 0.1585279135, 0.3890249247, 0.6124982432", \
                        "-0.1686929118, -0.1432829868, -0.1152455803, -0.0584714340, 0.0557206165, 0.2852434564, 0.5067428648");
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
                    values("-0.0713054870, -0.1117447290, -0.1449335346, -0.2013968827, -0.2504507792, -0.2950228332, -0.3746338552", \
                        "-0.0317525007, -0.0734938463, -0.1078020314, -0.1645835936, -0.2136720323, -0.2578124465, -0.3364604545", \
                        "-0.0043939274, -0.0452002486, -0.0801301953, -0.1379337860, -0.1869156226, -0.2307225924, -0.3085452485", \
                        "0.0385218684, -0.0014966284, -0.0351572568, -0.0931355212, -0.1426856346, -0.1864857480, -0.2640572081", \
                        "0.1099073595, 0.0702487597, 0.0374437313, -0.0186343043, -0.0678014758, -0.1117561080, -0.1893987356", \
                        "0.1714447808, 0.1320513022, 0.0996009004, 0.0440398146, -0.0039569647, -0.0475209838, -0.1250111483");
                }
                fall_constraint ("vio_8_10_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0253125000, 0.0406250000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0014037286, -0.0065458775, -0.0126692655, -0.0256393341, -0.0525021478, -0.1065197959, -0.2142290226, -0.4268403048, -0.5249008350, -0.6164515870", \
                        "0.0401461033, 0.0342126928, 0.0277716384, 0.0146483022, -0.0119124892, -0.0652821869, -0.1727050025, -0.3856695244, -0.4841440473, -0.5767907008", \
                        "0.0819833008, 0.0756607424, 0.0686204947, 0.0545862819, 0.0270680974, -0.0268887915, -0.1337192450, -0.3482330521, -0.4486605568, -0.5433380616", \
                        "0.1612465579, 0.1545674405, 0.1469589874, 0.1318049731, 0.1026199981, 0.0474322760, -0.0602422421, -0.2762518406, -0.3789386400, -0.4775087530", \
                        "0.2338215877, 0.2268512914, 0.2185804714, 0.2024372374, 0.1721462301, 0.1152616505, 0.0059990207, -0.2111453252, -0.3145171745, -0.4144586158", \
                        "0.3024431258, 0.2958963514, 0.2866449907, 0.2685490475, 0.2364004245, 0.1773410250, 0.0663426544, -0.1517888099, -0.2556885039, -0.3559084786", \
                        "0.3657945463, 0.3611854256, 0.3525376445, 0.3323682905, 0.2971573058, 0.2358761439, 0.1225475258, -0.0966365789, -0.2007637723, -0.3014397101", \
                        "0.4233959667, 0.4199137683, 0.4129380056, 0.3938067306, 0.3555688393, 0.2916130524, 0.1759638173, -0.0445146604, -0.1489606947, -0.2495384086");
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
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                when : "!CLK";
                sdf_cond : "CLK == 1'b0";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.5320070783, 0.5403187896, 0.5614871684, 0.6166944437, 0.7648243516, 1.1667010321, 2.2622318198", \
                        "0.5369964078, 0.5453074625, 0.5664779886, 0.6216843610, 0.7698148581, 1.1716905014, 2.2672224070", \
                        "0.5496920799, 0.5580032800, 0.5791736808, 0.6343797769, 0.7825116087, 1.1843874212, 2.2799199485", \
                        "0.5801745183, 0.5884862967, 0.6096551030, 0.6648625702, 0.8129940181, 1.2148720191, 2.3104047972", \
                        "0.6522475469, 0.6605595272, 0.6817284599, 0.7369365698, 0.8850686458, 1.2869481963, 2.3824819771", \
                        "0.8213488237, 0.8296604622, 0.8508315811, 0.9060390947, 1.0541716080, 1.4560497960, 2.5515851886", \
                        "1.2146934206, 1.2230048353, 1.2441724595, 1.2993793463, 1.4475066323, 1.8493712901, 2.9449065831");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0490486711, 0.0608063193, 0.0937582061, 0.1867940388, 0.4450770376, 1.1543783860, 3.0970062175", \
                        "0.0490486112, 0.0607943812, 0.0937478019, 0.1867897464, 0.4450834543, 1.1543910105, 3.0970075078", \
                        "0.0490450913, 0.0607987377, 0.0937456048, 0.1867860333, 0.4450848433, 1.1543901969, 3.0970102285", \
                        "0.0490454609, 0.0608082753, 0.0937574347, 0.1867874654, 0.4450862296, 1.1543908985, 3.0970108760", \
                        "0.0490493139, 0.0608091754, 0.0937590726, 0.1867874046, 0.4450855148, 1.1543903200, 3.0970107541", \
                        "0.0490565815, 0.0607981014, 0.0937524781, 0.1867880935, 0.4450848471, 1.1543921539, 3.0970105623", \
                        "0.0490540503, 0.0607910797, 0.0937575110, 0.1867785530, 0.4450837091, 1.1543912269, 3.0970105843");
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
                    values("0.6393362734, 0.6475253493, 0.6686183351, 0.7239497705, 0.8723206447, 1.2742796530, 2.3698024942", \
                        "0.6440789762, 0.6522639682, 0.6733518673, 0.7286806828, 0.8770520685, 1.2790110284, 2.3745343485", \
                        "0.6562377717, 0.6644214402, 0.6855092176, 0.7408358649, 0.8892037087, 1.2911629824, 2.3866847272", \
                        "0.6865844564, 0.6947662505, 0.7158515137, 0.7711754798, 0.9195420783, 1.3214984556, 2.4170187715", \
                        "0.7596874861, 0.7678691342, 0.7889529825, 0.8442749034, 0.9926356505, 1.3945863628, 2.4901005594", \
                        "0.9299954140, 0.9381760219, 0.9592574533, 1.0145745679, 1.1629259305, 1.5648627016, 2.6603631294", \
                        "1.3199855018, 1.3281637634, 1.3492431573, 1.4045514869, 1.5528871749, 1.9547996203, 3.0502727000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0469360140, 0.0590253375, 0.0926180656, 0.1863288843, 0.4449518015, 1.1543870373, 3.0970131922", \
                        "0.0469196573, 0.0589879847, 0.0926082049, 0.1863124725, 0.4449491056, 1.1543823975, 3.0970124491", \
                        "0.0468941075, 0.0589905864, 0.0925855392, 0.1863033636, 0.4449385888, 1.1543840096, 3.0970128150", \
                        "0.0468818365, 0.0589853149, 0.0925820411, 0.1862956309, 0.4449406660, 1.1543783076, 3.0970117360", \
                        "0.0468884387, 0.0589706087, 0.0925785217, 0.1862919465, 0.4449337607, 1.1543834629, 3.0970124685", \
                        "0.0468864643, 0.0589662657, 0.0925764456, 0.1862890336, 0.4449322568, 1.1543826808, 3.0970121074", \
                        "0.0468543702, 0.0589779297, 0.0925641515, 0.1862875846, 0.4449298092, 1.1543799922, 3.0970124198");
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
