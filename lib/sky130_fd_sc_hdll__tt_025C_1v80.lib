library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 5abce97485ba";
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
            capacitance : 0.0021486530;
            rise_capacitance : 0.0021481858;
            fall_capacitance : 0.0021491202;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022565523;
            rise_capacitance : 0.0022567704;
            fall_capacitance : 0.0022563342;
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
                    values("0.1058032176, 0.2033882361, 0.2861217030", \
                        "0.0221961608, 0.1155321904, 0.1910939960", \
                        "0.0062600189, 0.0949489195, 0.1635617881");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1249897502, 0.3012033068, 0.6067092694", \
                        "0.0385368789, 0.2122430690, 0.5095750004", \
                        "-0.0310402705, 0.1426912278, 0.4330555915");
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
                    values("-0.0409423651, -0.1304429023, -0.1907958872", \
                        "0.0133411915, -0.0718412682, -0.1274656789", \
                        "0.0261327267, -0.0564842002, -0.1114340760");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0155222595, -0.1741828967, -0.3801472257", \
                        "0.0778954567, -0.0867023914, -0.3211283858", \
                        "0.1484772949, -0.0159414646, -0.2564802796");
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
                    values("0.4153247944, 0.4208752768, 0.4349293549, 0.4668339993, 0.5371415785, 0.7128006152, 1.2203154884", \
                        "0.4188284204, 0.4243086515, 0.4384151233, 0.4703016552, 0.5406026479, 0.7162608101, 1.2237718006", \
                        "0.4272514346, 0.4327448770, 0.4468423321, 0.4787375341, 0.5490426846, 0.7246901656, 1.2321977157", \
                        "0.4464861446, 0.4520770509, 0.4660969378, 0.4979916827, 0.5683065179, 0.7439538325, 1.2514552768", \
                        "0.4865882049, 0.4921758944, 0.5061984378, 0.5380931739, 0.6084084288, 0.7840492588, 1.2915398749", \
                        "0.5462636657, 0.5518587401, 0.5658747113, 0.5977662138, 0.6680700501, 0.8437042383, 1.3511918464", \
                        "0.6190522632, 0.6245489151, 0.6386622613, 0.6705356105, 0.7408334108, 0.9164462419, 1.4239302476");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0581926143, 0.0632845256, 0.0764416807, 0.1102820491, 0.2056726288, 0.5030753906, 1.4368933781", \
                        "0.0577554321, 0.0628637551, 0.0762253968, 0.1102603686, 0.2057107296, 0.5030931916, 1.4369060204", \
                        "0.0578384384, 0.0628841043, 0.0762888587, 0.1102374314, 0.2056979905, 0.5030932229, 1.4369039528", \
                        "0.0583646155, 0.0633146262, 0.0762695879, 0.1104907368, 0.2057588000, 0.5030304549, 1.4368828981", \
                        "0.0583668261, 0.0633442443, 0.0763127721, 0.1104874135, 0.2057592394, 0.5030513486, 1.4368858095", \
                        "0.0583722322, 0.0632869223, 0.0762098684, 0.1105284427, 0.2057757142, 0.5030497113, 1.4368889350", \
                        "0.0581750268, 0.0627478170, 0.0760726245, 0.1104697674, 0.2057576540, 0.5030683258, 1.4368992224");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5303117218, 0.5356637640, 0.5491819724, 0.5781095914, 0.6327818982, 0.7362103550, 0.9628767999", \
                        "0.5336758703, 0.5390679907, 0.5525396429, 0.5814581926, 0.6361643315, 0.7395962771, 0.9662543635", \
                        "0.5419819498, 0.5473638019, 0.5608492993, 0.5897693902, 0.6444774696, 0.7478989826, 0.9745570762", \
                        "0.5609365234, 0.5662618493, 0.5797709931, 0.6086751644, 0.6634040846, 0.7668107309, 0.9934770988", \
                        "0.6000402661, 0.6053722127, 0.6188763317, 0.6477858495, 0.7025266037, 0.8059240080, 1.0325856944", \
                        "0.6581517943, 0.6635246161, 0.6769987962, 0.7059267366, 0.7606694877, 0.8640662234, 1.0907178100", \
                        "0.7289584711, 0.7342922367, 0.7478308862, 0.7767515173, 0.8314372048, 0.9348501244, 1.1614947323");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0771258845, 0.0811322218, 0.0906688322, 0.1114323292, 0.1560082350, 0.2666613524, 0.5913123966", \
                        "0.0773243126, 0.0810338283, 0.0906628213, 0.1113765112, 0.1560024901, 0.2666750669, 0.5913261758", \
                        "0.0772933036, 0.0810692131, 0.0906803846, 0.1113976483, 0.1560101918, 0.2666791654, 0.5913199282", \
                        "0.0771470462, 0.0811011703, 0.0904771819, 0.1114022212, 0.1561195063, 0.2665329496, 0.5912976923", \
                        "0.0772387324, 0.0810615337, 0.0904494290, 0.1113723375, 0.1561518680, 0.2664858066, 0.5913131821", \
                        "0.0773787291, 0.0808811865, 0.0905520347, 0.1114272419, 0.1561547111, 0.2666164711, 0.5913350748", \
                        "0.0771408033, 0.0811895587, 0.0906952001, 0.1114825200, 0.1560178460, 0.2666274088, 0.5913226906");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.3090696195, 0.3146121473, 0.3286645785, 0.3589262053, 0.4171907389, 0.5168614519, 0.7280672587", \
                        "0.3129079786, 0.3184763793, 0.3324885979, 0.3627658276, 0.4210655976, 0.5205968566, 0.7317286106", \
                        "0.3235795668, 0.3291611910, 0.3431632370, 0.3734468120, 0.4317495620, 0.5311786375, 0.7422682313", \
                        "0.3479223251, 0.3534927824, 0.3675000563, 0.3977781768, 0.4560693194, 0.5552099532, 0.7661882134", \
                        "0.4055021655, 0.4110788042, 0.4250702631, 0.4553388821, 0.5136058259, 0.6125535553, 0.8221758629", \
                        "0.5424554103, 0.5479217812, 0.5617637183, 0.5915966993, 0.6493107567, 0.7481435533, 0.9578073441", \
                        "0.8535690448, 0.8595633888, 0.8734384043, 0.8992637652, 0.9592469780, 1.0583535577, 1.2678032600");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0797311192, 0.0840548296, 0.0943165320, 0.1169778602, 0.1628993657, 0.2533440916, 0.5608429272", \
                        "0.0799328688, 0.0840519288, 0.0943658890, 0.1170985954, 0.1629626966, 0.2528981711, 0.5607679682", \
                        "0.0800373688, 0.0840216558, 0.0943137825, 0.1170632755, 0.1629407164, 0.2524695099, 0.5607006207", \
                        "0.0800609499, 0.0840121510, 0.0942691626, 0.1170218508, 0.1629306911, 0.2515622484, 0.5604824686", \
                        "0.0799977301, 0.0840599735, 0.0943891619, 0.1171305069, 0.1630411110, 0.2464650781, 0.5591610449", \
                        "0.0806662844, 0.0846479714, 0.0945945486, 0.1180965335, 0.1629470065, 0.2464090320, 0.5592043068", \
                        "0.0939761871, 0.0954010713, 0.0983498379, 0.1032619806, 0.1711980168, 0.2484065996, 0.5593765184");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0039887126;
            rise_capacitance : 0.0040018266;
            fall_capacitance : 0.0039755986;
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
            capacitance : 0.0021165297;
            rise_capacitance : 0.0021160462;
            fall_capacitance : 0.0021170132;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0026516072;
            rise_capacitance : 0.0026513633;
            fall_capacitance : 0.0026518511;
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
                    values("0.0611261019, 0.1428693629, 0.2047036609", \
                        "0.0054047655, 0.0819072608, 0.1300356906", \
                        "-0.0056305992, 0.0678125485, 0.1118087522");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0905393379, 0.2642367180, 0.5343407572", \
                        "0.0055423246, 0.1753922844, 0.4371299099", \
                        "-0.0612545470, 0.1055921138, 0.3619969619");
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
                    values("-0.0336751390, -0.1071838958, -0.1442676382", \
                        "0.0161967202, -0.0553312966, -0.0902232237", \
                        "0.0242016269, -0.0456267319, -0.0814411231");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0035082803, -0.1434893078, -0.3348317072", \
                        "0.1022428776, -0.0513588575, -0.2600989922", \
                        "0.1731083113, 0.0208144403, -0.1914281625");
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
                    values("0.5568710782, 0.5629104452, 0.5764226907, 0.6055038973, 0.6782149704, 0.8746864231, 1.4096213284", \
                        "0.5603860708, 0.5663604267, 0.5798245404, 0.6089391865, 0.6816865960, 0.8781426849, 1.4130956885", \
                        "0.5665361603, 0.5725960226, 0.5860163637, 0.6152229918, 0.6880028159, 0.8846360852, 1.4198922039", \
                        "0.5840291555, 0.5901051805, 0.6035230859, 0.6326884467, 0.7054957273, 0.9021138694, 1.4374025964", \
                        "0.6222610925, 0.6282312537, 0.6417060422, 0.6708440699, 0.7436515098, 0.9402683650, 1.4755439596", \
                        "0.6789424433, 0.6850612437, 0.6984489917, 0.7276620623, 0.8004327919, 0.9970509553, 1.5323059707", \
                        "0.7489974180, 0.7550061030, 0.7684688814, 0.7976128415, 0.8704071827, 1.0670054900, 1.6022492684");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0434780084, 0.0483896544, 0.0619404976, 0.1027162077, 0.2304038780, 0.5923809232, 1.5858210045", \
                        "0.0435852781, 0.0485040159, 0.0619614265, 0.1027207836, 0.2303482291, 0.5923684290, 1.5858352384", \
                        "0.0434179777, 0.0483186688, 0.0615451630, 0.1027242088, 0.2304052913, 0.5923787234, 1.5858279349", \
                        "0.0433272152, 0.0481644603, 0.0618744440, 0.1029132222, 0.2302687747, 0.5923538187, 1.5858137707", \
                        "0.0435953816, 0.0485201087, 0.0619556765, 0.1026996326, 0.2303509023, 0.5923833491, 1.5858187363", \
                        "0.0430888102, 0.0479222862, 0.0614765016, 0.1027348342, 0.2304057051, 0.5923780536, 1.5858197700", \
                        "0.0435511941, 0.0484436029, 0.0619876607, 0.1025991508, 0.2304163735, 0.5923715373, 1.5858299895");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.4043438253, 0.4083876052, 0.4168885561, 0.4339300136, 0.4690115690, 0.5501787105, 0.7646405167", \
                        "0.4078025278, 0.4116962467, 0.4202222545, 0.4373402445, 0.4724005535, 0.5535719093, 0.7680272772", \
                        "0.4160847296, 0.4200259846, 0.4285629378, 0.4456421021, 0.4807102272, 0.5618805458, 0.7763371781", \
                        "0.4350697458, 0.4389059195, 0.4474300701, 0.4646371478, 0.4996772881, 0.5808465352, 0.7953129486", \
                        "0.4745492101, 0.4783558421, 0.4868851532, 0.5041083655, 0.5391408052, 0.6203118885, 0.8347754574", \
                        "0.5335169228, 0.5372452802, 0.5457934205, 0.5630320197, 0.5980509143, 0.6792266374, 0.8936837536", \
                        "0.6053346859, 0.6092794707, 0.6178162292, 0.6349219977, 0.6699628466, 0.7511329113, 0.9655891063");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0283223739, 0.0302264108, 0.0383308815, 0.0554305383, 0.1006544131, 0.2306292332, 0.6027304029", \
                        "0.0274768144, 0.0308162629, 0.0383434301, 0.0552229827, 0.1006612198, 0.2306731319, 0.6026958344", \
                        "0.0277008374, 0.0306117528, 0.0383213095, 0.0552957569, 0.1005939674, 0.2306693509, 0.6027051660", \
                        "0.0284007713, 0.0306454703, 0.0372338180, 0.0552248316, 0.1007206615, 0.2305548924, 0.6027450839", \
                        "0.0282697386, 0.0307656644, 0.0372686127, 0.0551399986, 0.1007120073, 0.2305409375, 0.6027447395", \
                        "0.0275027531, 0.0310651640, 0.0375689973, 0.0547843032, 0.1007878403, 0.2306096214, 0.6027385480", \
                        "0.0277204681, 0.0305946674, 0.0383195872, 0.0545802499, 0.1005887993, 0.2306700643, 0.6027443398");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.3660942580, 0.3709787310, 0.3819190226, 0.4101626279, 0.4831262423, 0.6796718657, 1.2148030591", \
                        "0.3693929739, 0.3741376705, 0.3855161471, 0.4133646048, 0.4863054664, 0.6828711291, 1.2179898883", \
                        "0.3797515994, 0.3843554266, 0.3957613172, 0.4236099914, 0.4965439310, 0.6931089942, 1.2282319841", \
                        "0.4043842324, 0.4089768284, 0.4203706157, 0.4482293946, 0.5211667984, 0.7177400322, 1.2528589181", \
                        "0.4635599470, 0.4681404044, 0.4795227395, 0.5073892620, 0.5803128659, 0.7768837180, 1.3119920072", \
                        "0.5936836298, 0.5982631173, 0.6096979740, 0.6375023437, 0.7104230259, 0.9069787794, 1.4420821354", \
                        "0.8626143577, 0.8674113109, 0.8788766560, 0.9066345481, 0.9796126593, 1.1762059292, 1.7113709645");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0307705804, 0.0364344850, 0.0522417372, 0.0975265732, 0.2287139197, 0.5915064208, 1.5855781134", \
                        "0.0310017216, 0.0361709247, 0.0520932461, 0.0975987350, 0.2287864493, 0.5915244176, 1.5855841729", \
                        "0.0311798197, 0.0359178070, 0.0516103795, 0.0976079675, 0.2288060657, 0.5915335282, 1.5855924614", \
                        "0.0314667874, 0.0365832776, 0.0513742217, 0.0975588896, 0.2288040645, 0.5915442852, 1.5855931815", \
                        "0.0313089738, 0.0362047761, 0.0514668465, 0.0975808356, 0.2288029376, 0.5915538699, 1.5855917277", \
                        "0.0312504534, 0.0360965874, 0.0521642969, 0.0975760222, 0.2287996521, 0.5915336208, 1.5855912399", \
                        "0.0319897661, 0.0375862964, 0.0526380605, 0.0974991644, 0.2288362688, 0.5915404502, 1.5856075442");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0040250211;
            rise_capacitance : 0.0040391995;
            fall_capacitance : 0.0040108426;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
