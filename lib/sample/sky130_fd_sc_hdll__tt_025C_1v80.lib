library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    comment : "twin-margin: make sample";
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
}
