library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 274b686174bd";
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
            capacitance : 0.0020710996;
            rise_capacitance : 0.0020711133;
            fall_capacitance : 0.0020710858;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0021523652;
            rise_capacitance : 0.0021524435;
            fall_capacitance : 0.0021522869;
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
                    values("0.3705898267, 0.3760684265, 0.3906353976, 0.4249179194, 0.5055522864, 0.7284000047, 1.4284040858", \
                        "0.3753555784, 0.3808352205, 0.3954020326, 0.4296869567, 0.5103224192, 0.7331668532, 1.4331712398", \
                        "0.3863784293, 0.3918571212, 0.4064249827, 0.4407089870, 0.5213432024, 0.7441853470, 1.4441859120", \
                        "0.4117215610, 0.4172017392, 0.4317698893, 0.4660514807, 0.5466775081, 0.7695127303, 1.4695078665", \
                        "0.4580690298, 0.4635459075, 0.4781166981, 0.5123979995, 0.5930209748, 0.8158475032, 1.5158385525", \
                        "0.5213954807, 0.5268744057, 0.5414404051, 0.5757229279, 0.6563438931, 0.8791625198, 1.5791576678", \
                        "0.5943616316, 0.5998408007, 0.6144138594, 0.6487061756, 0.7293219344, 0.9521308948, 1.6521304428");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0403578087, 0.0440960835, 0.0546949521, 0.0838050903, 0.1723104302, 0.4720175736, 1.4652386538", \
                        "0.0403533152, 0.0441009198, 0.0546968781, 0.0838115566, 0.1723162354, 0.4720186575, 1.4652388749", \
                        "0.0403514377, 0.0441031125, 0.0546980240, 0.0838126754, 0.1723165236, 0.4720187395, 1.4652387918", \
                        "0.0403483618, 0.0441181165, 0.0547019182, 0.0838161092, 0.1723146695, 0.4720181951, 1.4652388076", \
                        "0.0403739269, 0.0441087069, 0.0546956818, 0.0838096935, 0.1723251420, 0.4720181876, 1.4652380137", \
                        "0.0403640366, 0.0441340675, 0.0547144174, 0.0838301321, 0.1723328582, 0.4720210791, 1.4652392428", \
                        "0.0404184536, 0.0441488716, 0.0547506319, 0.0838617804, 0.1723420040, 0.4720235317, 1.4652384764");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.4652691327, 0.4707325972, 0.4851468584, 0.5171023083, 0.5798018771, 0.7073446808, 1.0267759024", \
                        "0.4699898729, 0.4754534877, 0.4898676487, 0.5218233016, 0.5845232360, 0.7120651228, 1.0314958848", \
                        "0.4808498669, 0.4863141728, 0.5007294025, 0.5326837517, 0.5953837978, 0.7229235929, 1.0423531843", \
                        "0.5057088288, 0.5111751238, 0.5255901019, 0.5575460163, 0.6202440863, 0.7477820954, 1.0672111663", \
                        "0.5505969300, 0.5560640166, 0.5704813699, 0.6024386458, 0.6651351594, 0.7926692251, 1.1120935622", \
                        "0.6113461645, 0.6168103031, 0.6312330279, 0.6631936097, 0.7258900316, 0.8534200617, 1.1728378390", \
                        "0.6797782677, 0.6852462972, 0.6996742939, 0.7316408188, 0.7943419632, 0.9218668958, 1.2412763733");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0532957644, 0.0561898711, 0.0639863387, 0.0820162968, 0.1234726619, 0.2372165851, 0.6136592246", \
                        "0.0532990456, 0.0561928141, 0.0639877054, 0.0820163726, 0.1234740415, 0.2372153575, 0.6136593185", \
                        "0.0533042291, 0.0561968984, 0.0639897850, 0.0820164149, 0.1234753626, 0.2372143630, 0.6136592126", \
                        "0.0533083454, 0.0561977279, 0.0639861529, 0.0820185431, 0.1234716229, 0.2372177063, 0.6136602771", \
                        "0.0533140956, 0.0561999501, 0.0639982960, 0.0820265348, 0.1234741305, 0.2372186617, 0.6136596822", \
                        "0.0533215590, 0.0562144647, 0.0640127407, 0.0820365459, 0.1234785781, 0.2372192154, 0.6136594883", \
                        "0.0533454063, 0.0562376044, 0.0640235429, 0.0820464529, 0.1234850541, 0.2372211925, 0.6136608636");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.2764160482, 0.2821394223, 0.2972771064, 0.3305634700, 0.3970751326, 0.5171341841, 0.8244221013", \
                        "0.2818853202, 0.2876118085, 0.3027569798, 0.3360650397, 0.4025452556, 0.5224173419, 0.8296926097", \
                        "0.2950436790, 0.3007722636, 0.3159189542, 0.3492342041, 0.4156448993, 0.5352889070, 0.8425617757", \
                        "0.3264887870, 0.3322262955, 0.3473865698, 0.3807105024, 0.4469099026, 0.5658840308, 0.8731698555", \
                        "0.4015957832, 0.4073561080, 0.4225338056, 0.4558746777, 0.5218185079, 0.6377693963, 0.9450654136", \
                        "0.5790216441, 0.5846660683, 0.5997034856, 0.6339757238, 0.6963690347, 0.8125301785, 1.1192480880", \
                        "0.9231560295, 0.9279994801, 0.9404329299, 0.9798757889, 1.0578396698, 1.1763399258, 1.4823974051");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0560621446, 0.0591435317, 0.0673052601, 0.0860440746, 0.1244407063, 0.2208902729, 0.5971363175", \
                        "0.0561140693, 0.0591853806, 0.0673434182, 0.0861040835, 0.1244481812, 0.2205841426, 0.5971155756", \
                        "0.0561812459, 0.0592493427, 0.0674014443, 0.0861812403, 0.1244673256, 0.2201910856, 0.5970891338", \
                        "0.0563505742, 0.0594144914, 0.0675461007, 0.0863989794, 0.1244974016, 0.2191577482, 0.5970230250", \
                        "0.0568819280, 0.0598981886, 0.0679193838, 0.0872915269, 0.1226085340, 0.2159194810, 0.5968138900", \
                        "0.0580938398, 0.0611756216, 0.0699337260, 0.0857134021, 0.1246458013, 0.2162558215, 0.5968231593", \
                        "0.0648253864, 0.0646688047, 0.0647078988, 0.1157503488, 0.1459927339, 0.2220143212, 0.5974435337");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0037782054;
            rise_capacitance : 0.0037915649;
            fall_capacitance : 0.0037648460;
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
            capacitance : 0.0020619722;
            rise_capacitance : 0.0020619572;
            fall_capacitance : 0.0020619872;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024772360;
            rise_capacitance : 0.0024772478;
            fall_capacitance : 0.0024772242;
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
                    values("0.4920778706, 0.4984454191, 0.5128488651, 0.5457617626, 0.6350600124, 0.8937952662, 1.6473578612", \
                        "0.4962419719, 0.5026102200, 0.5170216636, 0.5499613135, 0.6393293197, 0.8981967297, 1.6519299551", \
                        "0.5048237971, 0.5112001026, 0.5256171564, 0.5585778350, 0.6480026695, 0.9070166963, 1.6610528516", \
                        "0.5292314108, 0.5356021275, 0.5500201855, 0.5829778257, 0.6723993013, 0.9314062144, 1.6854348686", \
                        "0.5733061143, 0.5796796482, 0.5940976647, 0.6270532870, 0.7164671384, 0.9754666938, 1.7294886644", \
                        "0.6345910334, 0.6409674749, 0.6553871543, 0.6883417747, 0.7777493552, 1.0367395624, 1.7907557144", \
                        "0.7055093203, 0.7118840251, 0.7263065476, 0.7592616371, 0.8486658631, 1.1076484508, 1.8616583092");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0294814963, 0.0335845565, 0.0448902012, 0.0820061604, 0.2044703745, 0.5712554901, 1.6446515887", \
                        "0.0294442446, 0.0335719792, 0.0448974953, 0.0820005980, 0.2044808141, 0.5712557597, 1.6446513490", \
                        "0.0294597624, 0.0335542438, 0.0448945735, 0.0819917169, 0.2044776727, 0.5712570402, 1.6446513993", \
                        "0.0294433515, 0.0335775632, 0.0448977751, 0.0820029522, 0.2044824911, 0.5712562169, 1.6446584266", \
                        "0.0294807130, 0.0335712976, 0.0448871594, 0.0820025579, 0.2044834758, 0.5712582139, 1.6446561388", \
                        "0.0294881495, 0.0335735224, 0.0449052819, 0.0820034928, 0.2044818341, 0.5712585654, 1.6446585951", \
                        "0.0294929539, 0.0336074017, 0.0449136975, 0.0820151242, 0.2044789754, 0.5712580398, 1.6446591671");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.3555464721, 0.3596785683, 0.3690809389, 0.3887846883, 0.4323679606, 0.5462366792, 0.8750990427", \
                        "0.3602680779, 0.3644008353, 0.3738011635, 0.3935057613, 0.4370892087, 0.5509574796, 0.8798196162", \
                        "0.3711376451, 0.3752738379, 0.3846690191, 0.4043744084, 0.4479578362, 0.5618261331, 0.8906885602", \
                        "0.3961181160, 0.4002515803, 0.4096566332, 0.4293619837, 0.4729441200, 0.5868126207, 0.9156748916", \
                        "0.4415740991, 0.4457055104, 0.4551082249, 0.4748136492, 0.5183958406, 0.6322631284, 0.9611238427", \
                        "0.5033031141, 0.5074354646, 0.5168423052, 0.5365458511, 0.5801278325, 0.6939949415, 1.0228544944", \
                        "0.5728502334, 0.5769873540, 0.5863842782, 0.6060921687, 0.6496782332, 0.7635475253, 1.0924084467");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0180946130, 0.0205704574, 0.0268162791, 0.0430372785, 0.0895588935, 0.2332958122, 0.6648873302", \
                        "0.0180869412, 0.0205778677, 0.0268101330, 0.0430329023, 0.0895589070, 0.2332953445, 0.6648871295", \
                        "0.0180713379, 0.0205848906, 0.0268113647, 0.0430322106, 0.0895580400, 0.2332951055, 0.6648868119", \
                        "0.0180837060, 0.0205820640, 0.0268240576, 0.0430384073, 0.0895517858, 0.2332941354, 0.6648874431", \
                        "0.0180681480, 0.0205893900, 0.0268247317, 0.0430399048, 0.0895505719, 0.2332935161, 0.6648871102", \
                        "0.0181003731, 0.0205744721, 0.0268215738, 0.0430288559, 0.0895575092, 0.2332961203, 0.6648871617", \
                        "0.0180786800, 0.0205934583, 0.0268199624, 0.0430395235, 0.0895602381, 0.2332967620, 0.6648867751");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.3330709525, 0.3379246593, 0.3501621782, 0.3820478488, 0.4717735634, 0.7306884188, 1.4847085715", \
                        "0.3378958287, 0.3427423551, 0.3549695390, 0.3868493313, 0.4765728519, 0.7354895305, 1.4895099069", \
                        "0.3507068496, 0.3555484206, 0.3677682283, 0.3996437019, 0.4893661925, 0.7482829120, 1.5023028498", \
                        "0.3828239495, 0.3876621690, 0.3998777178, 0.4317498684, 0.5214703590, 0.7803846044, 1.5344023055", \
                        "0.4581454521, 0.4629805595, 0.4751923287, 0.5070613054, 0.5967785208, 0.8556889723, 1.6097003197", \
                        "0.6179409518, 0.6227724169, 0.6349781618, 0.6668417157, 0.7565530474, 1.0154531367, 1.7694521587", \
                        "0.9078764721, 0.9128760145, 0.9252812795, 0.9571870210, 1.0468915298, 1.3059061249, 2.0600459560");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0201427619, 0.0245716758, 0.0376862408, 0.0787341043, 0.2036279186, 0.5708479991, 1.6445999996", \
                        "0.0201013869, 0.0245330762, 0.0376572867, 0.0787204035, 0.2036243200, 0.5708475258, 1.6446000007", \
                        "0.0201064445, 0.0245071348, 0.0376385501, 0.0787098285, 0.2036218460, 0.5708470462, 1.6446021576", \
                        "0.0200487633, 0.0244900780, 0.0376236702, 0.0787057139, 0.2036201372, 0.5708469387, 1.6446019777", \
                        "0.0200510417, 0.0244739257, 0.0376107984, 0.0787015616, 0.2036175064, 0.5708465219, 1.6446050841", \
                        "0.0200972152, 0.0244304194, 0.0375797283, 0.0786928545, 0.2036139530, 0.5708453930, 1.6446077264", \
                        "0.0213872683, 0.0256502242, 0.0384340334, 0.0790346228, 0.2037115380, 0.5708686642, 1.6446078637");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0038612141;
            rise_capacitance : 0.0038751092;
            fall_capacitance : 0.0038473190;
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
            capacitance : 0.0020372487;
            rise_capacitance : 0.0020372482;
            fall_capacitance : 0.0020372492;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018295145;
            rise_capacitance : 0.0018295532;
            fall_capacitance : 0.0018294759;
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
                    values("0.2719984275, 0.2792165481, 0.2963542880, 0.3387255005, 0.4474640283, 0.7297123029, 1.4675953000", \
                        "0.2767598712, 0.2839784077, 0.3011156799, 0.3434859164, 0.4522241178, 0.7344717020, 1.4723545907", \
                        "0.2877770374, 0.2949957988, 0.3121328343, 0.3545034811, 0.4632387385, 0.7454844259, 1.4833657676", \
                        "0.3130078170, 0.3202294116, 0.3373637316, 0.3797335866, 0.4884658247, 0.7707060138, 1.5085816683", \
                        "0.3586199806, 0.3658401465, 0.3829765317, 0.4253425002, 0.5340678200, 0.8163030712, 1.5541740982", \
                        "0.4212560210, 0.4284807357, 0.4456222020, 0.4879816161, 0.5967019459, 0.8789380109, 1.6168110834", \
                        "0.4940762886, 0.5013141268, 0.5184605589, 0.5608087458, 0.6695215243, 0.9517697473, 1.6896572717");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0255651039, 0.0331556750, 0.0538305365, 0.1108393204, 0.2633302047, 0.6640913299, 1.7151887936", \
                        "0.0255657832, 0.0331573195, 0.0538293891, 0.1108370973, 0.2633293216, 0.6640920338, 1.7151887199", \
                        "0.0255685071, 0.0331582922, 0.0538292139, 0.1108399845, 0.2633282826, 0.6640825649, 1.7151886802", \
                        "0.0255967172, 0.0331668220, 0.0538169393, 0.1108427117, 0.2633283632, 0.6640906284, 1.7151888870", \
                        "0.0255815544, 0.0331664971, 0.0538329648, 0.1108431712, 0.2633271464, 0.6640758997, 1.7151886077", \
                        "0.0256171875, 0.0332027571, 0.0538605264, 0.1108498133, 0.2633322250, 0.6640942326, 1.7151936088", \
                        "0.0257539952, 0.0332794196, 0.0539171274, 0.1108660964, 0.2633358088, 0.6640842996, 1.7151935320");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2869657108, 0.2922614955, 0.3033653696, 0.3259487048, 0.3755729731, 0.4988658279, 0.8207548210", \
                        "0.2916828796, 0.2969814219, 0.3080837924, 0.3306679231, 0.3802918655, 0.5035847141, 0.8254732417", \
                        "0.3025389870, 0.3078401972, 0.3189405842, 0.3415261285, 0.3911497396, 0.5144418918, 0.8363296983", \
                        "0.3273023244, 0.3325991559, 0.3436987062, 0.3662848812, 0.4159089987, 0.5391996568, 0.8610854750", \
                        "0.3715835081, 0.3768852875, 0.3879863711, 0.4105719239, 0.4601944015, 0.5834847701, 0.9053695362", \
                        "0.4315841895, 0.4368919765, 0.4479905588, 0.4705789838, 0.5202021544, 0.6434906971, 0.9653729007", \
                        "0.4991792767, 0.5044801655, 0.5155864396, 0.5381774615, 0.5878031561, 0.7110906889, 1.0329725167");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0182837893, 0.0220036379, 0.0307578632, 0.0524682449, 0.1102625037, 0.2691256144, 0.6921037975", \
                        "0.0182797417, 0.0220068859, 0.0307595606, 0.0524649027, 0.1102644366, 0.2691266221, 0.6921041633", \
                        "0.0182967642, 0.0220075918, 0.0307586297, 0.0524619694, 0.1102663508, 0.2691268395, 0.6920996657", \
                        "0.0183237596, 0.0219727045, 0.0307680435, 0.0524724605, 0.1102637463, 0.2691261879, 0.6921038341", \
                        "0.0182966271, 0.0220126197, 0.0307627642, 0.0524637630, 0.1102663069, 0.2691268355, 0.6921038592", \
                        "0.0183289658, 0.0220049687, 0.0307571136, 0.0524624311, 0.1102679669, 0.2691270581, 0.6921041569", \
                        "0.0183449881, 0.0220014761, 0.0307863030, 0.0524834697, 0.1102684578, 0.2691277986, 0.6921019857");
                }
            }
        }
    }
}
