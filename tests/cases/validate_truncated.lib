library ("sky130_fd_sc_hd__tt_025C_1v80") {
    define(violation_delay_degrade_pct,timing,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    lu_table_template ("vio_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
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
                rise_constraint ("vio_2_3") {
                    index_1("0.0100, 0.5000");
                    index_2("0.0100, 0.5000, 1.5000");
                    values("0.0927, 0.2032, 0.2758", \
                        "0.0077, 0.1083, 0.1685");
                }
                