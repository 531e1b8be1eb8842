library ("sky130_fd_sc_hd__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 5abce97485ba. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
            capacitance : 0.0019361567;
            rise_capacitance : 0.0019361052;
            fall_capacitance : 0.0019362082;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0020510935;
            rise_capacitance : 0.0020512109;
            fall_capacitance : 0.0020509762;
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
                    values("0.1992924661, 0.3995560389, 0.6966274424", \
                        "0.0055945778, 0.2110653711, 0.5063016509", \
                        "-0.1794244006, 0.0162860638, 0.3050755715");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2715536443, 0.5657259924, 1.1685749746", \
                        "0.0600249750, 0.3504994110, 0.9481338643", \
                        "-0.2124309555, 0.0828101368, 0.6663044831");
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
                    values("-0.0685591812, -0.2628621854, -0.5321022410", \
                        "0.0692991654, -0.1237860280, -0.3876332124", \
                        "0.2381589678, 0.0511682253, -0.2110819097");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0202154167, -0.3006689255, -0.7654054285", \
                        "0.1798370550, -0.1114473921, -0.6286961801", \
                        "0.4907986556, 0.1666606090, -0.3797857631");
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
                    values("0.6673731829, 0.6755100210, 0.6975989698, 0.7529153642, 0.8978449759, 1.3337135939, 2.7216171397", \
                        "0.6738509820, 0.6819885833, 0.7040759798, 0.7593954036, 0.9043177639, 1.3401812782, 2.7280840507", \
                        "0.6883277870, 0.6964637807, 0.7185500857, 0.7738630338, 0.9187732696, 1.3546240623, 2.7425201844", \
                        "0.7215495942, 0.7296853577, 0.7517665062, 0.8070665387, 0.9519486665, 1.3877657828, 2.7756409997", \
                        "0.7983127370, 0.8064437597, 0.8285236413, 0.8838019481, 1.0286486804, 1.4644178420, 2.8522620248", \
                        "0.9446274904, 0.9527578020, 0.9748370489, 1.0301079695, 1.1749194261, 1.6106429888, 2.9984560542", \
                        "1.2023540202, 1.2104859453, 1.2325687026, 1.2878362681, 1.4326253825, 1.8683052728, 3.2560887091");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0574495546, 0.0637489979, 0.0822657002, 0.1365389731, 0.3098648371, 0.8895671412, 2.7711816168", \
                        "0.0574777907, 0.0637571840, 0.0822706450, 0.1365590825, 0.3098674332, 0.8895687932, 2.7711848442", \
                        "0.0574510880, 0.0637505336, 0.0822676574, 0.1365508106, 0.3098677564, 0.8895673971, 2.7711841191", \
                        "0.0574756781, 0.0637603652, 0.0822752020, 0.1365608175, 0.3098690862, 0.8895682551, 2.7711839201", \
                        "0.0574834154, 0.0637210124, 0.0822826672, 0.1365441633, 0.3098634673, 0.8895686269, 2.7711844439", \
                        "0.0574960087, 0.0637270331, 0.0822879845, 0.1365602625, 0.3098633423, 0.8895702873, 2.7711849542", \
                        "0.0575092940, 0.0637432319, 0.0823075865, 0.1365649478, 0.3098694034, 0.8895712579, 2.7711852875");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.9263952089, 0.9344758045, 0.9552059719, 0.9994324614, 1.0835368090, 1.2492593799, 1.6472306007", \
                        "0.9328547325, 0.9409373532, 0.9616691904, 1.0058960420, 1.0900003004, 1.2557221624, 1.6537109766", \
                        "0.9470590290, 0.9551393812, 0.9758699251, 1.0201003805, 1.1042051000, 1.2699249168, 1.6679242540", \
                        "0.9791181536, 0.9871992649, 1.0079293739, 1.0521652486, 1.1362695115, 1.3019807734, 1.6999750999", \
                        "1.0537237010, 1.0618082046, 1.0825432360, 1.1267853127, 1.2108844371, 1.3765916991, 1.7745767569", \
                        "1.1973374420, 1.2054261196, 1.2261590681, 1.2704186170, 1.3545188522, 1.5202218270, 1.9182066920", \
                        "1.4511665757, 1.4592555562, 1.4799935391, 1.5242677695, 1.6083723482, 1.7740678855, 2.1720372954");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0882467400, 0.0915373713, 0.1005032551, 0.1221920070, 0.1734423713, 0.3098314118, 0.7558624532", \
                        "0.0882538784, 0.0915414594, 0.1005100910, 0.1221924257, 0.1734401108, 0.3098332922, 0.7558693554", \
                        "0.0882483861, 0.0915406132, 0.1005084013, 0.1222005026, 0.1734462551, 0.3098308380, 0.7558718648", \
                        "0.0882668656, 0.0915388412, 0.1005074057, 0.1222089328, 0.1734477446, 0.3098240662, 0.7558685068", \
                        "0.0882725816, 0.0915619745, 0.1005415373, 0.1222229308, 0.1734526350, 0.3098354988, 0.7558727025", \
                        "0.0882980018, 0.0915718780, 0.1005645508, 0.1222432985, 0.1734514956, 0.3098360540, 0.7558865582", \
                        "0.0883213417, 0.0915891439, 0.1005829355, 0.1222733942, 0.1734683372, 0.3098271703, 0.7558838850");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.5422977792, 0.5503880241, 0.5710723900, 0.6157893009, 0.7061952712, 0.8697776876, 1.2489552288", \
                        "0.5495750608, 0.5576684286, 0.5783598170, 0.6234086449, 0.7135171301, 0.8769895130, 1.2560698359", \
                        "0.5667260018, 0.5748137439, 0.5955081734, 0.6405777587, 0.7306950508, 0.8940226044, 1.2729922128", \
                        "0.6071766051, 0.6152660132, 0.6359484242, 0.6810017376, 0.7711168911, 0.9343195030, 1.3131791126", \
                        "0.7028457375, 0.7109296465, 0.7316120386, 0.7766509060, 0.8667294275, 1.0295789838, 1.4082902628", \
                        "0.9277664398, 0.9358533548, 0.9565276881, 1.0015430700, 1.0915642892, 1.2531523027, 1.6306184188", \
                        "1.4528221517, 1.4609885242, 1.4817080324, 1.5260707376, 1.6164747735, 1.7756283683, 2.1520485402");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0016070200, 0.0051650200, 0.0166006000, 0.0533548000, 0.1714840000, 0.5511570000");
                    values("0.0890923344, 0.0922885994, 0.1015345440, 0.1261716759, 0.1852431003, 0.3010691831, 0.7292367474", \
                        "0.0891150211, 0.0922916512, 0.1015343005, 0.1261614081, 0.1852668991, 0.3007219376, 0.7291382368", \
                        "0.0891157785, 0.0922906735, 0.1015346398, 0.1261802439, 0.1852873093, 0.3002817824, 0.7290277952", \
                        "0.0891341550, 0.0923132033, 0.1015592769, 0.1261799307, 0.1853200936, 0.2997817726, 0.7289057414", \
                        "0.0891379098, 0.0923171722, 0.1015608650, 0.1262015237, 0.1853615483, 0.2988222916, 0.7287018757", \
                        "0.0891433860, 0.0923198361, 0.1015615440, 0.1262045490, 0.1854085296, 0.2891241893, 0.7279228880", \
                        "0.0915580444, 0.0945345928, 0.1033437376, 0.1293428353, 0.1748786179, 0.2888458296, 0.7270295422");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0035832834;
            rise_capacitance : 0.0035973714;
            fall_capacitance : 0.0035691955;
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
            capacitance : 0.0019270250;
            rise_capacitance : 0.0019269679;
            fall_capacitance : 0.0019270822;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0023031178;
            rise_capacitance : 0.0023031638;
            fall_capacitance : 0.0023030718;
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
                    values("0.1166956871, 0.2843872047, 0.5140892926", \
                        "-0.0318672391, 0.1364184647, 0.3561104483", \
                        "-0.1930001251, -0.0310847569, 0.1830517062");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2221729504, 0.5166334405, 1.0920100403", \
                        "0.0033816439, 0.2949007703, 0.8625626565", \
                        "-0.2698007799, 0.0235641514, 0.5757476752");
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
                    values("-0.0549335064, -0.2136898047, -0.4117648438", \
                        "0.0765408323, -0.0826746883, -0.2788405756", \
                        "0.2371220595, 0.0816050409, -0.1146614305");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0021622430, -0.2717682950, -0.7188098577", \
                        "0.2112014764, -0.0761991292, -0.5693396164", \
                        "0.5193644877, 0.2042785971, -0.3021803772");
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
                    values("0.9815390683, 0.9908730788, 1.0142863853, 1.0760416520, 1.2526733795, 1.7657820497, 3.2611510495", \
                        "0.9881421755, 0.9974785546, 1.0208917845, 1.0826515785, 1.2592824168, 1.7723907794, 3.2677608607", \
                        "1.0027403790, 1.0120753543, 1.0354886353, 1.0972454855, 1.2738770983, 1.7869835996, 3.2823515396", \
                        "1.0299216565, 1.0392525506, 1.0626691814, 1.1244261938, 1.3010645278, 1.8141813073, 3.3095603409", \
                        "1.1046884916, 1.1140262179, 1.1374416705, 1.1992050651, 1.3758392615, 1.8889556595, 3.3843343110", \
                        "1.2472098954, 1.2565480117, 1.2799632210, 1.3417289296, 1.5183619721, 2.0314786419, 3.5268570189", \
                        "1.5015732749, 1.5109074939, 1.5343287368, 1.5960891997, 1.7727204257, 2.2858374913, 3.7812162250");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0409503656, 0.0488044751, 0.0729408073, 0.1499592553, 0.3858401225, 1.0794905416, 3.1091527060", \
                        "0.0410029937, 0.0487825927, 0.0729506378, 0.1499693414, 0.3858471523, 1.0794940138, 3.1091528404", \
                        "0.0409616430, 0.0487985339, 0.0729464500, 0.1499635038, 0.3858479313, 1.0794882596, 3.1091524753", \
                        "0.0409270874, 0.0488108886, 0.0729299792, 0.1499527074, 0.3858404277, 1.0794807573, 3.1091530173", \
                        "0.0410364841, 0.0488097178, 0.0729473998, 0.1499731838, 0.3858498552, 1.0794939170, 3.1091574103", \
                        "0.0410529631, 0.0488544468, 0.0729356043, 0.1499741831, 0.3858519193, 1.0794853368, 3.1091533846", \
                        "0.0410090635, 0.0488909429, 0.0729228406, 0.1499577432, 0.3858520851, 1.0794922014, 3.1091540157");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.6473288514, 0.6528838405, 0.6654477398, 0.6911403126, 0.7461234578, 0.8860573455, 1.2884690683", \
                        "0.6537750861, 0.6593326136, 0.6719022116, 0.6975867849, 0.7525740573, 0.8925087972, 1.2949204923", \
                        "0.6679966793, 0.6735505566, 0.6861083156, 0.7118075662, 0.7667885990, 0.9067226170, 1.3091354013", \
                        "0.7001265229, 0.7056787291, 0.7182224645, 0.7439236064, 0.7989097677, 0.9388443532, 1.3412557923", \
                        "0.7751993235, 0.7807584559, 0.7933222232, 0.8190087949, 0.8739972251, 1.0139311175, 1.4163410152", \
                        "0.9204327331, 0.9259845745, 0.9385291235, 0.9642290601, 1.0192131942, 1.1591453372, 1.5615534160", \
                        "1.1766878841, 1.1822579042, 1.1947852159, 1.2204827210, 1.2754729378, 1.4154064477, 1.8178125848");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0263873012, 0.0296072408, 0.0375903286, 0.0574266672, 0.1126289334, 0.2839485537, 0.8039943617", \
                        "0.0263613086, 0.0296347839, 0.0375698179, 0.0574372209, 0.1126247332, 0.2839451013, 0.8039954408", \
                        "0.0263975307, 0.0295827239, 0.0376017092, 0.0574308324, 0.1126286517, 0.2839502287, 0.8039961613", \
                        "0.0264133043, 0.0294950223, 0.0376080433, 0.0574451896, 0.1126218756, 0.2839544089, 0.8039948333", \
                        "0.0263397972, 0.0296378188, 0.0375754245, 0.0574383307, 0.1126185457, 0.2839430662, 0.8039972012", \
                        "0.0264098062, 0.0295030921, 0.0376068283, 0.0574430429, 0.1126227553, 0.2839540127, 0.8039950171", \
                        "0.0263984314, 0.0295602624, 0.0375505828, 0.0574074033, 0.1126166562, 0.2839558755, 0.8039946734");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.6221957405, 0.6303683524, 0.6525393699, 0.7143677711, 0.8915606202, 1.4047842745, 2.9001381622", \
                        "0.6289666383, 0.6371363006, 0.6593042788, 0.7211276533, 0.8983219407, 1.4115454148, 2.9068985785", \
                        "0.6455858584, 0.6537693323, 0.6759198519, 0.7377468210, 0.9149382612, 1.4281611058, 2.9235127884", \
                        "0.6866379532, 0.6948026379, 0.7169688789, 0.7787866659, 0.9559742228, 1.4691942136, 2.9645446448", \
                        "0.7842048101, 0.7923704426, 0.8145334311, 0.8763509913, 1.0535290015, 1.5667428659, 3.0620854657", \
                        "1.0106418000, 1.0188145665, 1.0409676687, 1.1027819865, 1.2799447001, 1.7931409122, 3.2884687311", \
                        "1.5212155545, 1.5293935165, 1.5515345177, 1.6133382218, 1.7904856211, 2.3036444399, 3.7989339895");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014610600, 0.0042694100, 0.0124758000, 0.0364557000, 0.1065280000, 0.3112890000");
                    values("0.0313725250, 0.0402158757, 0.0670051448, 0.1473489682, 0.3844899181, 1.0789647043, 3.1091285946", \
                        "0.0313251617, 0.0402618143, 0.0669836123, 0.1473305244, 0.3844821981, 1.0789541194, 3.1091279829", \
                        "0.0311863654, 0.0402517485, 0.0669276854, 0.1473336304, 0.3844686501, 1.0789546093, 3.1091283514", \
                        "0.0313209376, 0.0402379964, 0.0669740784, 0.1473296385, 0.3844712756, 1.0789734976, 3.1091282065", \
                        "0.0313397375, 0.0401901983, 0.0669777226, 0.1473352155, 0.3844750324, 1.0789721295, 3.1091284815", \
                        "0.0313354772, 0.0401235510, 0.0669734014, 0.1473381146, 0.3844759651, 1.0789760998, 3.1091299752", \
                        "0.0311649774, 0.0402429682, 0.0669126260, 0.1473221680, 0.3844809678, 1.0789784590, 3.1091324489");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0036494181;
            rise_capacitance : 0.0036622766;
            fall_capacitance : 0.0036365597;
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
