library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 5abce97485ba";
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
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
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
            capacitance : 0.0020708846;
            rise_capacitance : 0.0020705801;
            fall_capacitance : 0.0020711890;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0021523404;
            rise_capacitance : 0.0021525685;
            fall_capacitance : 0.0021521123;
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
                    values("0.0897149155, 0.2037463655, 0.2825311582", \
                        "0.0076623862, 0.1132556618, 0.1799758332", \
                        "0.0020080352, 0.1026876820, 0.1632200800");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1182486667, 0.3410368975, 0.6751808141", \
                        "0.0154785834, 0.2327102316, 0.5605747374", \
                        "-0.0514356964, 0.1631636747, 0.4860794639");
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
                    values("-0.0362067536, -0.1371649559, -0.1854746436", \
                        "0.0225225812, -0.0729550885, -0.1183527169", \
                        "0.0268104188, -0.0666439776, -0.1123246023");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0145983969, -0.2033822872, -0.4149894646", \
                        "0.0918438960, -0.1058800442, -0.3620397342", \
                        "0.1541057740, -0.0401342300, -0.3029212985");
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
                    values("0.3703535025, 0.3758537775, 0.3904136408, 0.4247356615, 0.5053680206, 0.7281734402, 1.4281583703", \
                        "0.3751405192, 0.3805656433, 0.3951776040, 0.4294600614, 0.5101046289, 0.7328976014, 1.4328930485", \
                        "0.3863543787, 0.3918533529, 0.4064138230, 0.4407342940, 0.5213636609, 0.7441651088, 1.4441518147", \
                        "0.4117187678, 0.4172426113, 0.4317686716, 0.4660872228, 0.5467073687, 0.7695215252, 1.4694760620", \
                        "0.4581848314, 0.4636661367, 0.4782421487, 0.5125519595, 0.5931756875, 0.8159721089, 1.5159446341", \
                        "0.5215223128, 0.5269798337, 0.5415808123, 0.5758588930, 0.6564817994, 0.8792779519, 1.5792560181", \
                        "0.5945044123, 0.5999397630, 0.6145574162, 0.6488530570, 0.7294794126, 0.9522385748, 1.6522240516");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0413084543, 0.0449419339, 0.0554494452, 0.0842465177, 0.1725070822, 0.4720274529, 1.4652350167", \
                        "0.0407109296, 0.0448520920, 0.0553516768, 0.0842890081, 0.1724892467, 0.4720462331, 1.4652502224", \
                        "0.0413022971, 0.0449368285, 0.0554481086, 0.0842465391, 0.1725086147, 0.4720269126, 1.4652393949", \
                        "0.0414272728, 0.0449169391, 0.0553629110, 0.0841989491, 0.1724494781, 0.4720565292, 1.4652504385", \
                        "0.0411910560, 0.0448978254, 0.0553954482, 0.0842472950, 0.1725242430, 0.4720231162, 1.4652372768", \
                        "0.0409861209, 0.0444264336, 0.0550847909, 0.0840750536, 0.1724609385, 0.4720637686, 1.4652517803", \
                        "0.0409537644, 0.0449716417, 0.0554273645, 0.0843505662, 0.1725471524, 0.4720389070, 1.4652477256");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.4651052661, 0.4705411283, 0.4849569288, 0.5168731139, 0.5795870266, 0.7071602249, 1.0265948558", \
                        "0.4698452732, 0.4753174718, 0.4896803680, 0.5216320618, 0.5843693944, 0.7119141159, 1.0313468379", \
                        "0.4809053625, 0.4863300671, 0.5007506590, 0.5326653545, 0.5953770320, 0.7229492641, 1.0423816275", \
                        "0.5058452482, 0.5112642610, 0.5256834815, 0.5576387323, 0.6203168555, 0.7478863572, 1.0673120912", \
                        "0.5508282710, 0.5562385409, 0.5706839586, 0.6025897832, 0.6652892995, 0.7928572103, 1.1122830377", \
                        "0.6115406920, 0.6170233880, 0.6313836391, 0.6633348220, 0.7260652838, 0.8536094550, 1.1730293062", \
                        "0.6799675489, 0.6854499650, 0.6998177752, 0.7317750733, 0.7945150572, 0.9220473189, 1.2414584655");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0535813216, 0.0565226335, 0.0642873979, 0.0822435753, 0.1237165996, 0.2373196601, 0.6137082416", \
                        "0.0535802481, 0.0563681892, 0.0642002007, 0.0823405264, 0.1237651291, 0.2373996843, 0.6136869060", \
                        "0.0535807702, 0.0565322294, 0.0642872878, 0.0822441695, 0.1237210517, 0.2373164854, 0.6137081265", \
                        "0.0534969201, 0.0564986876, 0.0642689292, 0.0823271994, 0.1236885632, 0.2373469211, 0.6137000027", \
                        "0.0535723731, 0.0565653672, 0.0642579279, 0.0822621534, 0.1237340029, 0.2373344191, 0.6137052217", \
                        "0.0535757739, 0.0563421364, 0.0642233638, 0.0823093827, 0.1237675373, 0.2373909297, 0.6136999076", \
                        "0.0536085193, 0.0563834222, 0.0642140260, 0.0823567988, 0.1237810310, 0.2374021024, 0.6136952115");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.2752183228, 0.2809244315, 0.2960295424, 0.3293051682, 0.3957320767, 0.5158306088, 0.8231035935", \
                        "0.2814219469, 0.2871499439, 0.3022535023, 0.3355558026, 0.4019514223, 0.5219743117, 0.8292485849", \
                        "0.2948620827, 0.3005947940, 0.3156795237, 0.3490288776, 0.4153151709, 0.5351139953, 0.8423854425", \
                        "0.3264798625, 0.3321657062, 0.3473279899, 0.3805910204, 0.4467629090, 0.5658475978, 0.8731295047", \
                        "0.4016222077, 0.4073372126, 0.4224966385, 0.4558189653, 0.5216926262, 0.6377863164, 0.9450776629", \
                        "0.5790526960, 0.5846744771, 0.5997130534, 0.6338589773, 0.6962927375, 0.8125580743, 1.1192707730", \
                        "0.9228441140, 0.9277056742, 0.9401762707, 0.9798363803, 1.0576936479, 1.1763644357, 1.4824186744");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0562856664, 0.0594737024, 0.0676484390, 0.0863454592, 0.1247224372, 0.2209305946, 0.5971606627", \
                        "0.0563812353, 0.0593796272, 0.0675112222, 0.0863756112, 0.1247276078, 0.2208946368, 0.5971580850", \
                        "0.0565001632, 0.0593059260, 0.0675083305, 0.0864235150, 0.1246941062, 0.2204412107, 0.5971115977", \
                        "0.0564368644, 0.0597247061, 0.0678342559, 0.0867476299, 0.1247933216, 0.2194760325, 0.5970686099", \
                        "0.0570207856, 0.0602002384, 0.0682529871, 0.0875257771, 0.1229333207, 0.2162166603, 0.5968518523", \
                        "0.0582131223, 0.0614731026, 0.0701763890, 0.0860010087, 0.1249536953, 0.2165166004, 0.5968436604", \
                        "0.0650841040, 0.0649007133, 0.0652925170, 0.1158592368, 0.1462272656, 0.2223007942, 0.5974913443");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0037781876;
            rise_capacitance : 0.0037912990;
            fall_capacitance : 0.0037650762;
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
            capacitance : 0.0020617349;
            rise_capacitance : 0.0020614260;
            fall_capacitance : 0.0020620437;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024772804;
            rise_capacitance : 0.0024771995;
            fall_capacitance : 0.0024773614;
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
                    values("0.0556921534, 0.1505763184, 0.2075183412", \
                        "-0.0039944699, 0.0813756810, 0.1222665038", \
                        "-0.0097207564, 0.0723209773, 0.1081798658");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0818200358, 0.2823992113, 0.5507094576", \
                        "-0.0188318213, 0.1740451773, 0.4353860047", \
                        "-0.0820784267, 0.1053948555, 0.3640905187");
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
                    values("-0.0286766946, -0.1097470805, -0.1331137781", \
                        "0.0249464380, -0.0539433395, -0.0791501161", \
                        "0.0253663568, -0.0528543872, -0.0798567937");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0073202799, -0.1478957782, -0.3128543236", \
                        "0.1211476100, -0.0438680392, -0.2444799678", \
                        "0.1833993461, 0.0215460561, -0.1845362822");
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
                    values("0.4917119657, 0.4980665180, 0.5126094677, 0.5455995587, 0.6348382670, 0.8935460111, 1.6471168225", \
                        "0.4958814794, 0.5021958981, 0.5167491917, 0.5497634971, 0.6390689807, 0.8979044117, 1.6516350567", \
                        "0.5045552340, 0.5110244018, 0.5254923753, 0.5585266102, 0.6478989786, 0.9068878181, 1.6609206435", \
                        "0.5290102482, 0.5353434712, 0.5498911336, 0.5829246961, 0.6722822235, 0.9312535720, 1.6852762892", \
                        "0.5731736023, 0.5795786165, 0.5940712259, 0.6271069515, 0.7164639937, 0.9754314336, 1.7294443352", \
                        "0.6344062174, 0.6408270787, 0.6553465906, 0.6883787220, 0.7777274133, 1.0366954171, 1.7907129448", \
                        "0.7054494444, 0.7117175171, 0.7263086358, 0.7593311707, 0.8486681074, 1.1076125791, 1.8616202665");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0309881480, 0.0347171744, 0.0458968122, 0.0825015055, 0.2045766627, 0.5712708530, 1.6446414995", \
                        "0.0311180869, 0.0347914396, 0.0457992098, 0.0822796617, 0.2045012281, 0.5712784265, 1.6446586630", \
                        "0.0300465121, 0.0347594254, 0.0457221039, 0.0824615312, 0.2045832523, 0.5712561952, 1.6446485676", \
                        "0.0310763632, 0.0348100723, 0.0457803941, 0.0822963166, 0.2045093185, 0.5712773895, 1.6446538949", \
                        "0.0308725739, 0.0348800066, 0.0458236181, 0.0823236669, 0.2045405350, 0.5712763207, 1.6446533472", \
                        "0.0306363566, 0.0344540954, 0.0457269363, 0.0825217070, 0.2045860671, 0.5712708919, 1.6446426128", \
                        "0.0312193395, 0.0348722284, 0.0459594774, 0.0823859169, 0.2045383707, 0.5712803061, 1.6446657801");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.3553665439, 0.3593527125, 0.3688179547, 0.3886252748, 0.4322459828, 0.5460936668, 0.8749429615", \
                        "0.3599551892, 0.3642878378, 0.3736534489, 0.3933868235, 0.4369916869, 0.5508314553, 0.8796812648", \
                        "0.3711674277, 0.3751451576, 0.3846110235, 0.4044184181, 0.4480387617, 0.5618862391, 0.8907355866", \
                        "0.3962051433, 0.4002712333, 0.4097215665, 0.4295067141, 0.4731077811, 0.5869383015, 0.9157948549", \
                        "0.4417811860, 0.4457401606, 0.4552067068, 0.4750131367, 0.5186301429, 0.6324743177, 0.9613220665", \
                        "0.5035461435, 0.5074865558, 0.5169738568, 0.5367559373, 0.5803651297, 0.6942070225, 1.0230550838", \
                        "0.5729057239, 0.5771087770, 0.5865379426, 0.6063028273, 0.6499015242, 0.7637368679, 1.0925889784");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0191549969, 0.0222382017, 0.0276008548, 0.0439100326, 0.0899795864, 0.2333928083, 0.6649236075", \
                        "0.0201287858, 0.0211767365, 0.0281960500, 0.0436632064, 0.0897901284, 0.2333465338, 0.6648992143", \
                        "0.0190390643, 0.0222609537, 0.0276106089, 0.0439112101, 0.0899802326, 0.2333944852, 0.6649241810", \
                        "0.0189692063, 0.0222247277, 0.0281508614, 0.0437760639, 0.0898838906, 0.2333970156, 0.6649236362", \
                        "0.0187103696, 0.0223090943, 0.0276332945, 0.0439099646, 0.0899780242, 0.2333979098, 0.6649254582", \
                        "0.0185944012, 0.0223582183, 0.0278382741, 0.0434899716, 0.0898123992, 0.2333571789, 0.6649024568", \
                        "0.0195350557, 0.0218848033, 0.0283206999, 0.0438154076, 0.0897904123, 0.2333874873, 0.6649176726");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.3321078918, 0.3371077950, 0.3493299158, 0.3811106426, 0.4707614209, 0.7296474009, 1.4836630791", \
                        "0.3379169185, 0.3426961015, 0.3549873798, 0.3867983181, 0.4764402454, 0.7353245462, 1.4893504520", \
                        "0.3509918625, 0.3557371864, 0.3679829111, 0.3997695558, 0.4894324315, 0.7483307271, 1.5023540556", \
                        "0.3831335375, 0.3881157047, 0.4003370377, 0.4320995392, 0.5217371465, 0.7806144813, 1.5346327370", \
                        "0.4584259705, 0.4634410367, 0.4756321061, 0.5073933414, 0.5970400074, 0.8559195238, 1.6099237717", \
                        "0.6183567366, 0.6231259360, 0.6353512141, 0.6671050690, 0.7567762069, 1.0156503897, 1.7696478551", \
                        "0.9081416650, 0.9130942169, 0.9256050690, 0.9574622543, 1.0470948882, 1.3060758923, 2.0602172463");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0213401401, 0.0259758614, 0.0385983226, 0.0789577057, 0.2036931002, 0.5708520798, 1.6446035222", \
                        "0.0223774549, 0.0261056011, 0.0383836539, 0.0790173101, 0.2036954571, 0.5708669514, 1.6445954305", \
                        "0.0218864382, 0.0256257589, 0.0381233988, 0.0790494175, 0.2037178055, 0.5708428775, 1.6445923528", \
                        "0.0222204113, 0.0261370477, 0.0386964431, 0.0788141769, 0.2036378430, 0.5708614062, 1.6446011230", \
                        "0.0215458014, 0.0259156806, 0.0386097184, 0.0788749919, 0.2036722967, 0.5708638909, 1.6446050846", \
                        "0.0215944231, 0.0257037377, 0.0381506613, 0.0790231923, 0.2037212255, 0.5708344655, 1.6445948491", \
                        "0.0234487655, 0.0272519412, 0.0391984527, 0.0793684589, 0.2038005569, 0.5708930567, 1.6446129641");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0038610668;
            rise_capacitance : 0.0038747662;
            fall_capacitance : 0.0038473673;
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
            capacitance : 0.0020370504;
            rise_capacitance : 0.0020367660;
            fall_capacitance : 0.0020373347;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018295078;
            rise_capacitance : 0.0018297148;
            fall_capacitance : 0.0018293008;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0929188916, 0.2031993756, 0.2763781044", \
                        "0.0072898297, 0.1080583342, 0.1682056001", \
                        "0.0037020031, 0.0988193388, 0.1518873773");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1226585433, 0.3449028300, 0.6740543314", \
                        "0.0169180276, 0.2350085936, 0.5614009729", \
                        "-0.0526524187, 0.1648848065, 0.4880557894");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0297408240, -0.1237518136, -0.1595208289", \
                        "0.0267242814, -0.0621723142, -0.0983926902", \
                        "0.0271670838, -0.0597281196, -0.0966864400");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0154779366, -0.2070488984, -0.4248005143", \
                        "0.0893147016, -0.1128933823, -0.3751089615", \
                        "0.1532934565, -0.0460048853, -0.3132145880");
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
                    values("0.2719329733, 0.2792301486, 0.2963433888, 0.3386314922, 0.4472962429, 0.7295335707, 1.4674151056", \
                        "0.2768346867, 0.2839704949, 0.3011208914, 0.3433820779, 0.4520710183, 0.7343078682, 1.4721945732", \
                        "0.2879176436, 0.2952138093, 0.3123293809, 0.3546164393, 0.4632763496, 0.7455144838, 1.4833910750", \
                        "0.3132248073, 0.3205221982, 0.3375495683, 0.3798771676, 0.4885435867, 0.7707723575, 1.5086445633", \
                        "0.3589177802, 0.3662140030, 0.3833299607, 0.4256109873, 0.5342771255, 0.8164866181, 1.5543550524", \
                        "0.4215393377, 0.4288364992, 0.4459076881, 0.4882354143, 0.5968825236, 0.8791093667, 1.6169741934", \
                        "0.4943535088, 0.5016446447, 0.5187958275, 0.5610524664, 0.6697145532, 0.9519303663, 1.6898119156");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0272692499, 0.0341475616, 0.0543408921, 0.1109961659, 0.2633699598, 0.6640792728, 1.7151643497", \
                        "0.0268660185, 0.0342167909, 0.0543655065, 0.1109569539, 0.2633784089, 0.6641053716, 1.7151763590", \
                        "0.0272764096, 0.0341538174, 0.0543438280, 0.1109957103, 0.2633678494, 0.6640801694, 1.7151644857", \
                        "0.0265659862, 0.0341055346, 0.0541433870, 0.1110437970, 0.2633277520, 0.6640939204, 1.7151729916", \
                        "0.0272874843, 0.0341634698, 0.0543483766, 0.1109965084, 0.2633841794, 0.6640785644, 1.7151700246", \
                        "0.0273617824, 0.0342245269, 0.0541951802, 0.1109573655, 0.2633868024, 0.6641227053, 1.7151931159", \
                        "0.0275299010, 0.0343548415, 0.0544310798, 0.1109974760, 0.2634188784, 0.6640895859, 1.7151851427");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2867434060, 0.2920979197, 0.3033236776, 0.3258947978, 0.3755019802, 0.4987728448, 0.8206514271", \
                        "0.2914090562, 0.2968312634, 0.3079710505, 0.3306131325, 0.3802402107, 0.5035005041, 0.8253840289", \
                        "0.3025372581, 0.3078745487, 0.3190914614, 0.3416790546, 0.3912878468, 0.5145585002, 0.8364364066", \
                        "0.3275005684, 0.3326465404, 0.3438504328, 0.3665223102, 0.4161254423, 0.5393983431, 0.8612783051", \
                        "0.3718265677, 0.3770049944, 0.3882219678, 0.4108810437, 0.4604744164, 0.5837508784, 0.9056270680", \
                        "0.4317661565, 0.4370264051, 0.4482542033, 0.4708823173, 0.5204979168, 0.6437649855, 0.9656372317", \
                        "0.4992761784, 0.5047493828, 0.5158794667, 0.5384726872, 0.5880910661, 0.7113534805, 1.0332185231");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0201539999, 0.0229655435, 0.0320602620, 0.0530157244, 0.1103609640, 0.2691732311, 0.6921373915", \
                        "0.0200826189, 0.0234218161, 0.0316703586, 0.0530201400, 0.1105461456, 0.2692043900, 0.6921187285", \
                        "0.0201033225, 0.0230075097, 0.0320585462, 0.0530326463, 0.1103739430, 0.2691767181, 0.6921379564", \
                        "0.0189430553, 0.0235695374, 0.0316762920, 0.0531761388, 0.1105368542, 0.2692159428, 0.6921394657", \
                        "0.0191802312, 0.0234093879, 0.0318960975, 0.0531522635, 0.1104905225, 0.2692063826, 0.6921409121", \
                        "0.0194001473, 0.0236330101, 0.0318346190, 0.0531549621, 0.1104430447, 0.2691511911, 0.6921326112", \
                        "0.0203796579, 0.0229687487, 0.0320725073, 0.0529271019, 0.1103959442, 0.2691530215, 0.6921344930");
                }
            }
        }
    }
}
