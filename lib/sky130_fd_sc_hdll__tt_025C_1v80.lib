library ("sky130_fd_sc_hdll__tt_025C_1v80") {
    comment : "twin-margin: make libs at commit 274b686174bd";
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
            capacitance : 0.0021489782;
            rise_capacitance : 0.0021489909;
            fall_capacitance : 0.0021489655;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0022565331;
            rise_capacitance : 0.0022565681;
            fall_capacitance : 0.0022564981;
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
                    values("0.4154733870, 0.4210064953, 0.4350688959, 0.4669361704, 0.5372344501, 0.7129217156, 1.2204518986", \
                        "0.4190698349, 0.4246020806, 0.4386662817, 0.4705366987, 0.5408371889, 0.7165229160, 1.2240476555", \
                        "0.4273485134, 0.4328829597, 0.4469471056, 0.4788144843, 0.5491126032, 0.7247960623, 1.2323202338", \
                        "0.4464729100, 0.4520071241, 0.4660719692, 0.4979404937, 0.5682343182, 0.7439127663, 1.2514279526", \
                        "0.4865451813, 0.4920792966, 0.5061456268, 0.5380110938, 0.6082976241, 0.7839627203, 1.2914709551", \
                        "0.5462079492, 0.5517427168, 0.5658040864, 0.5976692193, 0.6679517484, 0.8436046763, 1.3511092807", \
                        "0.6189322451, 0.6244660975, 0.6385447932, 0.6704091205, 0.7406890340, 0.9163319607, 1.4238382140");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0570286576, 0.0619770619, 0.0752847978, 0.1097391385, 0.2054453514, 0.5030171024, 1.4368826726", \
                        "0.0570217545, 0.0619896351, 0.0752690886, 0.1097599548, 0.2054507929, 0.5030190404, 1.4368821617", \
                        "0.0570386577, 0.0619767352, 0.0752904686, 0.1097630600, 0.2054565955, 0.5030184663, 1.4368805326", \
                        "0.0570411059, 0.0619800704, 0.0752937616, 0.1097677086, 0.2054609471, 0.5030197785, 1.4368796754", \
                        "0.0570461556, 0.0619826326, 0.0753018410, 0.1097746076, 0.2054633886, 0.5030193211, 1.4368804339", \
                        "0.0570476067, 0.0619787564, 0.0753160368, 0.1097746915, 0.2054700866, 0.5030225803, 1.4368826051", \
                        "0.0570405835, 0.0619950000, 0.0753267032, 0.1097985803, 0.2054777973, 0.5030253320, 1.4368826891");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5303241761, 0.5356920946, 0.5492161232, 0.5781381276, 0.6328526288, 0.7362473949, 0.9629037184", \
                        "0.5338998184, 0.5392681040, 0.5527905714, 0.5817159947, 0.6364277043, 0.7398226864, 0.9664788876", \
                        "0.5420579557, 0.5474246056, 0.5609477933, 0.5898735520, 0.6445864331, 0.7479786822, 0.9746345362", \
                        "0.5607131339, 0.5660804003, 0.5796054789, 0.6085302008, 0.6632446546, 0.7666334986, 0.9932886614", \
                        "0.5998345846, 0.6052025020, 0.6187274571, 0.6476560068, 0.7023665971, 0.8057563167, 1.0324068232", \
                        "0.6579712908, 0.6633387919, 0.6768669082, 0.7058001129, 0.7605106155, 0.8638964755, 1.0905404869", \
                        "0.7286879328, 0.7340557103, 0.7476537084, 0.7765238968, 0.8312376292, 0.9346194940, 1.1613229163");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0769359608, 0.0807309693, 0.0902527215, 0.1110643677, 0.1557378267, 0.2663712742, 0.5912274778", \
                        "0.0769290908, 0.0807275450, 0.0902547657, 0.1110620304, 0.1557386703, 0.2663697584, 0.5912283797", \
                        "0.0769348517, 0.0807358484, 0.0902496381, 0.1110606158, 0.1557419540, 0.2663745821, 0.5912261637", \
                        "0.0769437140, 0.0807416475, 0.0902574476, 0.1110707408, 0.1557422504, 0.2663733383, 0.5912272867", \
                        "0.0769421176, 0.0807446743, 0.0902707393, 0.1110760508, 0.1557432139, 0.2663723810, 0.5912287644", \
                        "0.0769532219, 0.0807602829, 0.0902848156, 0.1110891093, 0.1557494824, 0.2663755800, 0.5912286934", \
                        "0.0769724576, 0.0807740856, 0.0903067772, 0.1111034273, 0.1557539188, 0.2663745082, 0.5912288586");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.3095927651, 0.3151635983, 0.3292108698, 0.3594870626, 0.4177691116, 0.5174544802, 0.7286531935", \
                        "0.3137563184, 0.3193305057, 0.3333840070, 0.3636730054, 0.4219682631, 0.5215167368, 0.7326458352", \
                        "0.3238858384, 0.3294568503, 0.3435082156, 0.3738043000, 0.4321127429, 0.5315032960, 0.7425541621", \
                        "0.3480351354, 0.3536041512, 0.3676507620, 0.3979372654, 0.4562381636, 0.5553317477, 0.7662695315", \
                        "0.4055254001, 0.4110934405, 0.4251380292, 0.4554172232, 0.5136827796, 0.6125878527, 0.8221952067", \
                        "0.5424323983, 0.5479338933, 0.5617438370, 0.5915808751, 0.6493561018, 0.7481564680, 0.9577908662", \
                        "0.8537848614, 0.8598456954, 0.8737797114, 0.8994164422, 0.9592972921, 1.0583420178, 1.2677637988");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0796266226, 0.0837171310, 0.0939694734, 0.1166778258, 0.1626273537, 0.2531026220, 0.5608098014", \
                        "0.0796319269, 0.0837230040, 0.0939768291, 0.1166849392, 0.1626364154, 0.2527111324, 0.5606970545", \
                        "0.0796372572, 0.0837282511, 0.0939946205, 0.1166962938, 0.1626481263, 0.2522299887, 0.5605600880", \
                        "0.0796537744, 0.0837485898, 0.0940140544, 0.1167196851, 0.1626862446, 0.2513507200, 0.5603392925", \
                        "0.0796566409, 0.0837497148, 0.0940117884, 0.1167182256, 0.1627175729, 0.2461240486, 0.5590967060", \
                        "0.0805013549, 0.0843064696, 0.0942299203, 0.1179292920, 0.1627349434, 0.2461043901, 0.5590806134", \
                        "0.0939871054, 0.0953602260, 0.0981857962, 0.1026010896, 0.1709127818, 0.2480874784, 0.5592490487");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0039887910;
            rise_capacitance : 0.0040023984;
            fall_capacitance : 0.0039751837;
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
            capacitance : 0.0021168601;
            rise_capacitance : 0.0021168482;
            fall_capacitance : 0.0021168720;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0026518918;
            rise_capacitance : 0.0026519022;
            fall_capacitance : 0.0026518813;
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
                    values("0.5571538026, 0.5632095746, 0.5764879343, 0.6055717918, 0.6783396733, 0.8748110971, 1.4097386305", \
                        "0.5607574773, 0.5668179920, 0.5801015047, 0.6091867270, 0.6819545494, 0.8784365505, 1.4133849154", \
                        "0.5668897105, 0.5729492731, 0.5862442372, 0.6153551089, 0.6881897511, 0.8848335498, 1.4200951327", \
                        "0.5842232529, 0.5902824525, 0.6035771874, 0.6326887007, 0.7055256916, 0.9021784078, 1.4374720654", \
                        "0.6223645507, 0.6284235806, 0.6417168146, 0.6708252516, 0.7436559493, 0.9402985800, 1.4755828375", \
                        "0.6791549250, 0.6852132408, 0.6985027929, 0.7276082598, 0.8004337880, 0.9970652078, 1.5323380257", \
                        "0.7491183501, 0.7551787672, 0.7684707737, 0.7975774719, 0.8703995489, 1.0670182201, 1.6022903317");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0413954254, 0.0466136003, 0.0604767022, 0.1022102317, 0.2302064704, 0.5923082415, 1.5858163315", \
                        "0.0413730272, 0.0465900240, 0.0604863483, 0.1022071112, 0.2302172572, 0.5923104845, 1.5858170290", \
                        "0.0414008887, 0.0466178630, 0.0604898893, 0.1022011114, 0.2302134600, 0.5923142984, 1.5858151224", \
                        "0.0413980575, 0.0466139052, 0.0604924277, 0.1022025843, 0.2302154377, 0.5923145760, 1.5858160778", \
                        "0.0413965796, 0.0466122405, 0.0604915989, 0.1022022616, 0.2302154503, 0.5923141997, 1.5858158141", \
                        "0.0413597870, 0.0465835003, 0.0604791305, 0.1022075525, 0.2302178232, 0.5923151094, 1.5858101439", \
                        "0.0413830096, 0.0466043390, 0.0604799442, 0.1022064210, 0.2302146913, 0.5923163415, 1.5858178887");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.4045233340, 0.4083885827, 0.4168729769, 0.4339895538, 0.4689988797, 0.5501870844, 0.7646643986", \
                        "0.4080974277, 0.4119610645, 0.4204449507, 0.4375657514, 0.4725737405, 0.5537617013, 0.7682397349", \
                        "0.4162719225, 0.4201362788, 0.4286160906, 0.4457335001, 0.4807423718, 0.5619303194, 0.7764077195", \
                        "0.4349778512, 0.4388417912, 0.4473287736, 0.4644418838, 0.4994512159, 0.5806390647, 0.7951160810", \
                        "0.4744615223, 0.4783235151, 0.4868090817, 0.5039264087, 0.5389349994, 0.6201222372, 0.8345985761", \
                        "0.5333708018, 0.5372347617, 0.5457216826, 0.5628347079, 0.5978437140, 0.6790305087, 0.8935054448", \
                        "0.6052698637, 0.6091356550, 0.6176186554, 0.6347360216, 0.6697443677, 0.7509316455, 0.9654227439");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0260679929, 0.0291130694, 0.0363683014, 0.0540625507, 0.1001540839, 0.2304483219, 0.6026714283", \
                        "0.0260363071, 0.0291195955, 0.0363577302, 0.0540777736, 0.1001560896, 0.2304531701, 0.6026718536", \
                        "0.0260661282, 0.0290682068, 0.0363684455, 0.0540796182, 0.1001518522, 0.2304525018, 0.6026732881", \
                        "0.0260791493, 0.0290871542, 0.0363777396, 0.0540673625, 0.1001498051, 0.2304503490, 0.6026725148", \
                        "0.0260430599, 0.0291205184, 0.0363496076, 0.0540655124, 0.1001536145, 0.2304517350, 0.6026725024", \
                        "0.0260794039, 0.0290876806, 0.0363783379, 0.0540680744, 0.1001505349, 0.2304516283, 0.6026720607", \
                        "0.0260273456, 0.0290713463, 0.0363359989, 0.0540543119, 0.1001458246, 0.2304481783, 0.6026718312");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0040250007;
            rise_capacitance : 0.0040392003;
            fall_capacitance : 0.0040108012;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
