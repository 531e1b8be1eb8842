library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "direct search test library with a short row";
    define(violation_delay_degrade_pct,timing,float);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_voltage : 1.6;
    nom_temperature : -55.0;
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5.0;
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.3000, 1.2000");
                    values("0.2500, 0.3100, 0.4300", \
                        "0.1400, 0.2000", \
                        "0.0600, 0.1300, 0.1700");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100, 0.5000, 1.5000");
                    index_2("0.0100, 0.3000, 1.2000");
                    values("-0.0400, -0.0900, -0.1600", \
                        "0.0100, -0.0500, -0.1100", \
                        "0.0700, 0.0200, -0.0400");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
