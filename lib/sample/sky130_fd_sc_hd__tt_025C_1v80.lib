library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make sample";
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
