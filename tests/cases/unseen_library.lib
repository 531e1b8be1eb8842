library ("sky130_fd_sc_hd__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 0123456789ab";
    define(violation_delay_degrade_pct,timing,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("vio_3_4_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5;
                rise_constraint ("vio_3_4_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.2000, 0.5000, 1.5000");
                    values("0.0927, 0.1300, 0.2032, 0.2758", \
                        "0.0077, 0.0500, 0.1083, 0.1685", \
                        "-0.0210, 0.0150, 0.0890, 0.1520");
                }
                fall_constraint ("vio_3_4_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.2000, 0.5000, 1.5000");
                    values("0.1233, 0.2100, 0.3448, 0.6738", \
                        "0.0180, 0.1050, 0.2351, 0.5615", \
                        "-0.0330, 0.0540, 0.1810, 0.4900");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5;
                rise_constraint ("vio_3_4_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.2000, 0.5000, 1.5000");
                    values("-0.0299, -0.0700, -0.1236, -0.1592", \
                        "0.0263, -0.0150, -0.0621, -0.0983", \
                        "0.0640, 0.0210, -0.0290, -0.0710");
                }
                fall_constraint ("vio_3_4_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.2000, 0.5000, 1.5000");
                    values("-0.0451, -0.1400, -0.2604, -0.5470", \
                        "0.0347, -0.0600, -0.1712, -0.4423", \
                        "0.0820, -0.0150, -0.1300, -0.4010");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100, 1.5000");
                    index_2("0.0005, 0.0100");
                    values("0.2700, 0.3900", \
                        "0.4900, 0.6200");
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.0100, 1.5000");
                    index_2("0.0005, 0.0100");
                    values("0.2900, 0.4100", \
                        "0.5000, 0.6400");
                }
            }
        }
    }
}
