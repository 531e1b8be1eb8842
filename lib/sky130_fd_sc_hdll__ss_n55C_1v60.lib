library ("sky130_fd_sc_hdll__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 4e84f6831a5b. Made with extracted netlists and the combined device models. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C. Bias of the combined device models against the kit at the nearest shipped corner, median signed error of ss_n40C_1v44 (make study at commit 4b4bd0f06345): cell_rise -6.5 %, cell_fall +1.0 %, rise_transition -1.4 %, fall_transition -9.2 %, clear -17.8 %, setup +2.0 %, hold +11.0 %. Spread of the discrete against the combined device models here for dfrtp_4, at the smallest and largest slews: setup -4.4 to +116.6 ps, hold -20.9 to +13.2 ps, clock-to-Q +63.0 to +125.9 ps";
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
                    values("0.2442576432, 0.3269334455, 0.4007245717, 0.4688232604, 0.5324380892, 0.6462053676", \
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
                        "-0.1516911569, -0.0993269645, -0.0438923385, 0.0682356727, 0.2950755491, 0.5161969921");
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
                        "-0.0354111596, -0.1212050246, -0.1928516649, -0.2560589035, -0.3134575726, -0.4169777200", \
                        "-0.0070485290, -0.0925762470, -0.1645817905, -0.2274758241, -0.2844138641, -0.3870456830", \
                        "0.0381138220, -0.0452538339, -0.1172255648, -0.1801439876, -0.2368949151, -0.3390182461", \
                        "0.1131619276, 0.0312980211, -0.0383559907, -0.1010058744, -0.1577046324, -0.2595813667", \
                        "0.1775387748, 0.0963383993, 0.0277413817, -0.0337967815, -0.0901204175, -0.1918939123");
                }
                fall_constraint ("vio_8_10_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.0253125000, 0.0406250000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0062695678, -0.0115317905, -0.0174690715, -0.0300448627, -0.0563028400, -0.1095078446, -0.2149658342, -0.4204389825, -0.5122102579, -0.5964490653", \
                        "0.0337049821, 0.0280003117, 0.0219005834, 0.0094169088, -0.0161299745, -0.0685624659, -0.1737282719, -0.3801248416, -0.4728827871, -0.5575348437", \
                        "0.0755206182, 0.0690268323, 0.0621465627, 0.0486108402, 0.0220079857, -0.0306929764, -0.1353320203, -0.3445992778, -0.4400847339, -0.5271359913", \
                        "0.1568282179, 0.1494358682, 0.1417853749, 0.1261754230, 0.0974160245, 0.0431882655, -0.0623088226, -0.2755023573, -0.3762681102, -0.4714390709", \
                        "0.2330892363, 0.2247109598, 0.2155721375, 0.1985138539, 0.1676491179, 0.1111989230, 0.0038029794, -0.2112797393, -0.3139385898, -0.4122016745", \
                        "0.3058029793, 0.2977716322, 0.2867183143, 0.2665072432, 0.2330167744, 0.1739630718, 0.0640523523, -0.1524034717, -0.2561579224, -0.3557968171", \
                        "0.3709436900, 0.3665645481, 0.3561770212, 0.3327919862, 0.2951978270, 0.2332773762, 0.1208649844, -0.0972433143, -0.2015014504, -0.3019257592", \
                        "0.4294104571, 0.4254249504, 0.4185512686, 0.3965808168, 0.3548639829, 0.2896608274, 0.1745690058, -0.0452127500, -0.1497307333, -0.2506280856");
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
                        "1.2462055030, 1.2535144935, 1.2714969497, 1.3096296883, 1.3830031024, 1.5189283800, 1.7777017403");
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
                        "0.1181762029, 0.1219318830, 0.1322868359, 0.1587653717, 0.2234727599, 0.3323786055, 0.6853901302");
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
                        "1.2488509035, 1.2564403060, 1.2750742047, 1.3140885534, 1.3891144794, 1.5137635804, 1.7717203746");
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
                        "0.1234399556, 0.1273031415, 0.1380195515, 0.1655242976, 0.2189037997, 0.3150366428, 0.6817318272");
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
