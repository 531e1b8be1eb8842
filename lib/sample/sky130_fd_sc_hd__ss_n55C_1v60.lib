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
    lu_table_template ("vio_7_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_8_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_9_7_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_9_8_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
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
            capacitance : 0.0019023630;
            rise_capacitance : 0.0019023633;
            fall_capacitance : 0.0019023627;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017282841;
            rise_capacitance : 0.0017283330;
            fall_capacitance : 0.0017282351;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_8_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.1960571663, 0.2520621976, 0.3027429836, 0.3940380388, 0.4768010308, 0.5514289962, 0.6863141521", \
                        "0.1313716490, 0.1882859953, 0.2384483086, 0.3304889434, 0.4124799776, 0.4872184700, 0.6223994890", \
                        "0.0774339666, 0.1349542592, 0.1860563285, 0.2779193835, 0.3591238220, 0.4331208956, 0.5671418510", \
                        "0.0339732316, 0.0911264541, 0.1430375301, 0.2354484015, 0.3165489528, 0.3901668320, 0.5232413121", \
                        "-0.0004606895, 0.0563017009, 0.1078726575, 0.2000704853, 0.2810268565, 0.3543543300, 0.4867599463", \
                        "-0.0564280182, -0.0000545925, 0.0503815201, 0.1410522009, 0.2213233490, 0.2940425166, 0.4253829010", \
                        "-0.1024339190, -0.0463684619, 0.0034317049, 0.0924070600, 0.1719468216, 0.2440632331, 0.3744490995", \
                        "-0.1805024913, -0.1248843119, -0.0758604085, 0.0109773272, 0.0889843116, 0.1602300297, 0.2890542730");
                }
                fall_constraint ("vio_9_7_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3162500000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2828850937, 0.3166118798, 0.3528916025, 0.4271080104, 0.5771657428, 0.8824689844, 1.1779027043", \
                        "0.2162232329, 0.2499071244, 0.2861677837, 0.3604162891, 0.5106441992, 0.8174639496, 1.1156661411", \
                        "0.1544977562, 0.1874231557, 0.2235217858, 0.2977865073, 0.4482991687, 0.7552599477, 1.0528649228", \
                        "0.1291635868, 0.1621284988, 0.1977658186, 0.2715524212, 0.4217874090, 0.7280530530, 1.0247450226", \
                        "0.1058189196, 0.1389395492, 0.1746140308, 0.2479255543, 0.3977277596, 0.7032398328, 0.9989677812", \
                        "0.0626699655, 0.0960401491, 0.1318516940, 0.2052178680, 0.3542180571, 0.6582961626, 0.9523533256", \
                        "-0.0162766916, 0.0173253733, 0.0533735148, 0.1270606221, 0.2759807998, 0.5775699402, 0.8690172307", \
                        "-0.0877362581, -0.0536797908, -0.0173967209, 0.0565864687, 0.2055340309, 0.5058623301, 0.7952403500", \
                        "-0.2177546655, -0.1825929342, -0.1455127547, -0.0707078094, 0.0785066677, 0.3768666088, 0.6639723778");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 5.0000000000;
                rise_constraint ("vio_7_7_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0585627507, -0.1149276418, -0.1645783244, -0.2479714267, -0.3212801978, -0.3871861684, -0.5046284242", \
                        "-0.0316162610, -0.0892584356, -0.1391367281, -0.2219529057, -0.2947060318, -0.3603373848, -0.4776977679", \
                        "-0.0108786784, -0.0688163594, -0.1189455620, -0.2012946330, -0.2734520762, -0.3386339556, -0.4554676844", \
                        "0.0220862498, -0.0347418325, -0.0848606966, -0.1673269452, -0.2391298742, -0.3038862781, -0.4201088098", \
                        "0.0757270672, 0.0198787656, -0.0288996437, -0.1113031714, -0.1830642808, -0.2477560254, -0.3639427530", \
                        "0.1652416187, 0.1102262852, 0.0625535052, -0.0183576526, -0.0897711884, -0.1543676503, -0.2705934850", \
                        "0.2416113103, 0.1870922118, 0.1399253042, 0.0596571628, -0.0108769501, -0.0752600027, -0.1912739110");
                }
                fall_constraint ("vio_9_8_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("-0.0262758725, -0.0957051519, -0.1689075069, -0.3109023137, -0.4475720282, -0.5690277537, -0.6828034047, -0.7927359683", \
                        "-0.0016847789, -0.0689179317, -0.1418186670, -0.2837630829, -0.4211359517, -0.5438027322, -0.6582372848, -0.7687328096", \
                        "0.0234183698, -0.0442516230, -0.1165859078, -0.2589913882, -0.3980964233, -0.5235540358, -0.6390287940, -0.7503137788", \
                        "0.0743566569, 0.0031430123, -0.0688090387, -0.2113418295, -0.3541328062, -0.4874366016, -0.6091913705, -0.7222595122", \
                        "0.1230207420, 0.0483114772, -0.0239783324, -0.1665762125, -0.3105147021, -0.4474138135, -0.5760543996, -0.6962484535", \
                        "0.1674493444, 0.0901431041, 0.0173380579, -0.1255722007, -0.2700159478, -0.4082865881, -0.5395339116, -0.6646838996", \
                        "0.2493275169, 0.1689035694, 0.0944791977, -0.0493404026, -0.1944406359, -0.3341779740, -0.4672616788, -0.5954935220", \
                        "0.3248090307, 0.2417622081, 0.1655585723, 0.0201644471, -0.1252705121, -0.2656734390, -0.3998745076, -0.5292961679", \
                        "0.4651303722, 0.3752879455, 0.2959340705, 0.1465759235, -0.0001498566, -0.1412810686, -0.2764761203, -0.4071244871");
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
                    values("0.4967869047, 0.5097030804, 0.5421864751, 0.6253752642, 0.8405109724, 1.4002760337, 2.8638792375", \
                        "0.5030912865, 0.5160062013, 0.5484885742, 0.6316766197, 0.8468069281, 1.4065666288, 2.8701650343", \
                        "0.5175258155, 0.5304424704, 0.5629218010, 0.6461049335, 0.8612250764, 1.4209705734, 2.8845549618", \
                        "0.5507792424, 0.5636942643, 0.5961697326, 0.6793404469, 0.8944382224, 1.4541483198, 2.9176936224", \
                        "0.6269946347, 0.6399065186, 0.6723755836, 0.7555326106, 0.9705995182, 1.5302621736, 2.9937521495", \
                        "0.7714400682, 0.7843538314, 0.8168185230, 0.8999615246, 1.1150012756, 1.6746224281, 3.1380618984", \
                        "1.0272145788, 1.0401304345, 1.0725917384, 1.1557199598, 1.3707357031, 1.9303331382, 3.3937454370");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0429211676, 0.0583142626, 0.0994899643, 0.2091749830, 0.4978626204, 1.2557515739, 3.2431312741", \
                        "0.0429329046, 0.0583166112, 0.0994841549, 0.2091784802, 0.4978735725, 1.2557515904, 3.2431311616", \
                        "0.0429358267, 0.0583082225, 0.0994903699, 0.2091795289, 0.4978770212, 1.2557538678, 3.2431312064", \
                        "0.0429351830, 0.0583146614, 0.0994937262, 0.2091811748, 0.4978777805, 1.2557541026, 3.2431312821", \
                        "0.0429478245, 0.0583265296, 0.0994924957, 0.2091841862, 0.4978805031, 1.2557553924, 3.2431311453", \
                        "0.0429563249, 0.0583244657, 0.0995015702, 0.2091831296, 0.4978772059, 1.2557525004, 3.2431312911", \
                        "0.0429918860, 0.0583559164, 0.0995151003, 0.2091879781, 0.4978813938, 1.2557562702, 3.2431312936");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.5665290421, 0.5737009375, 0.5883827922, 0.6174414343, 0.6794074210, 0.8305580465, 1.2244617215", \
                        "0.5727527055, 0.5799241661, 0.5946071924, 0.6236640586, 0.6856307358, 0.8367815431, 1.2306849946", \
                        "0.5868839688, 0.5940528122, 0.6087382163, 0.6377960381, 0.6997623269, 0.8509126853, 1.2448153253", \
                        "0.6188282641, 0.6259966149, 0.6406841007, 0.6697416878, 0.7317075489, 0.8828558031, 1.2767563937", \
                        "0.6930826387, 0.7002616272, 0.7149447626, 0.7440044509, 0.8059690034, 0.9571151377, 1.3510125010", \
                        "0.8354547893, 0.8426275796, 0.8573213639, 0.8863792040, 0.9483437036, 1.0994869537, 1.4933798095", \
                        "1.0877659911, 1.0949556625, 1.1096599622, 1.1387238332, 1.2006883508, 1.3518304290, 1.7457191547");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0263229282, 0.0310348575, 0.0418342703, 0.0678147863, 0.1362591371, 0.3262895805, 0.8362424900", \
                        "0.0263238127, 0.0310249854, 0.0418192299, 0.0678085296, 0.1362614785, 0.3262890202, 0.8362436393", \
                        "0.0263149857, 0.0310325673, 0.0418401912, 0.0678136192, 0.1362565052, 0.3262909211, 0.8362443647", \
                        "0.0263125383, 0.0310381989, 0.0418427208, 0.0678130252, 0.1362576548, 0.3262906176, 0.8362443947", \
                        "0.0263373620, 0.0310456723, 0.0418358303, 0.0678185837, 0.1362628933, 0.3262904417, 0.8362439056", \
                        "0.0263300765, 0.0310525651, 0.0418487702, 0.0678123792, 0.1362632021, 0.3262899368, 0.8362443862", \
                        "0.0263561208, 0.0310669144, 0.0418539684, 0.0678280652, 0.1362664912, 0.3262914565, 0.8362440517");
                }
            }
        }
    }
}
