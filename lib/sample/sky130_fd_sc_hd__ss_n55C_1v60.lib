library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "twin-margin: make sample. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
    nom_voltage : 1.6000000000;
    nom_temperature : -55.0000000000;
    operating_conditions ("ss_n55C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -55.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n55C_1v60";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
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
            capacitance : 0.0019023195;
            rise_capacitance : 0.0019022644;
            fall_capacitance : 0.0019023746;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017282802;
            rise_capacitance : 0.0017283865;
            fall_capacitance : 0.0017281739;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1985986263, 0.3953395960, 0.6871230813", \
                        "-0.0008545206, 0.2002874118, 0.4867712005", \
                        "-0.1808557447, 0.0111417614, 0.2890751031");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2829581188, 0.5776661292, 1.1783918550", \
                        "0.0623314941, 0.3545220387, 0.9526510833", \
                        "-0.2181254203, 0.0788163110, 0.6641869716");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0586090291, -0.2484223879, -0.5050526015", \
                        "0.0761549624, -0.1113404383, -0.3639813871", \
                        "0.2421309016, 0.0596136601, -0.1912973821");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0261436812, -0.3112389539, -0.7924594652", \
                        "0.1681877201, -0.1256156252, -0.6644190148", \
                        "0.4666114053, 0.1464911817, -0.4066996218");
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
                    values("0.4965142355, 0.5094291331, 0.5419031596, 0.6250885771, 0.8402222639, 1.3999838726, 2.8635854251", \
                        "0.5030307003, 0.5159375252, 0.5484163033, 0.6315929421, 0.8467252560, 1.4064846017, 2.8700818101", \
                        "0.5175233561, 0.5304364259, 0.5629081617, 0.6460825332, 0.8612043136, 1.4209481671, 2.8845322664", \
                        "0.5508114138, 0.5637170452, 0.5961885800, 0.6793510176, 0.8944460938, 1.4541578986, 2.9177028258", \
                        "0.6270318330, 0.6399469794, 0.6724013305, 0.7555577100, 0.9706203220, 1.5302824448, 2.9937714804", \
                        "0.7714630827, 0.7843624253, 0.8168277975, 0.8999610072, 1.1149983637, 1.6746184612, 3.1380576234", \
                        "1.0272092458, 1.0401295154, 1.0725760737, 1.1557025128, 1.3707200139, 1.9303159511, 3.3937258025");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0430560249, 0.0583517899, 0.0994991362, 0.2091799678, 0.4978598119, 1.2557379872, 3.2431249559", \
                        "0.0430363652, 0.0583586505, 0.0995091508, 0.2091762749, 0.4978598728, 1.2557382658, 3.2431254004", \
                        "0.0430555167, 0.0583497569, 0.0994979842, 0.2091768261, 0.4978584005, 1.2557380797, 3.2431249602", \
                        "0.0430444249, 0.0583580108, 0.0995091135, 0.2091892887, 0.4978759454, 1.2557462527, 3.2431252496", \
                        "0.0431028302, 0.0584058306, 0.0995399689, 0.2091959156, 0.4978758508, 1.2557466826, 3.2431261170", \
                        "0.0430409123, 0.0583996913, 0.0995305368, 0.2092019352, 0.4978720355, 1.2557535944, 3.2431253252", \
                        "0.0431414374, 0.0584327690, 0.0995468723, 0.2091925919, 0.4978860790, 1.2557518678, 3.2431259226");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5661969414, 0.5733427589, 0.5880432555, 0.6171199478, 0.6790907821, 0.8302378535, 1.2241409002", \
                        "0.5726398632, 0.5797996265, 0.5944989111, 0.6235753103, 0.6855468656, 0.8366931942, 1.2305957083", \
                        "0.5868488193, 0.5939897823, 0.6086916218, 0.6377686415, 0.6997383970, 0.8508841799, 1.2447861295", \
                        "0.6188289686, 0.6259956293, 0.6406975766, 0.6697722610, 0.7317387760, 0.8828835804, 1.2767824364", \
                        "0.6930994423, 0.7002491026, 0.7149540219, 0.7440326300, 0.8060016937, 0.9571435499, 1.3510402712", \
                        "0.8354488099, 0.8426085964, 0.8573156999, 0.8863956993, 0.9483646027, 1.0995032918, 1.4933962933", \
                        "1.0877352891, 1.0948891354, 1.1096005552, 1.1386842100, 1.2006528918, 1.3517902010, 1.7456783821");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0265330739, 0.0312294711, 0.0419751663, 0.0679017988, 0.1363091732, 0.3262988796, 0.8362398407", \
                        "0.0265190660, 0.0312407797, 0.0419892696, 0.0678917151, 0.1363074983, 0.3262976726, 0.8362379276", \
                        "0.0265356240, 0.0312178957, 0.0419866691, 0.0679060372, 0.1363090014, 0.3262982543, 0.8362407633", \
                        "0.0265076745, 0.0311810889, 0.0419845844, 0.0679043813, 0.1363020786, 0.3262935309, 0.8362418564", \
                        "0.0265445828, 0.0312419221, 0.0419885237, 0.0679081095, 0.1363111141, 0.3262989915, 0.8362395762", \
                        "0.0265440485, 0.0312603445, 0.0419981097, 0.0679068785, 0.1363119041, 0.3263018966, 0.8362448005", \
                        "0.0265633564, 0.0312586238, 0.0420031281, 0.0679190863, 0.1363134469, 0.3263009291, 0.8362467591");
                }
            }
        }
    }
}
