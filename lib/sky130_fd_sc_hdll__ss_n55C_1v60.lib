library ("sky130_fd_sc_hdll__ss_n55C_1v60") {
    comment : "twin-margin: make libs at commit 5abce97485ba. The device models extrapolate at ss_n55C_1v60: -55 C lies outside the qualified range of -40 C to 125 C.";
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
    nom_voltage : 1.6000000000;
    nom_temperature : -55.0000000000;
    operating_conditions ("ss_n55C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -55.0000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n55C_1v60";
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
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
            capacitance : 0.0019972117;
            rise_capacitance : 0.0019971197;
            fall_capacitance : 0.0019973037;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0021491983;
            rise_capacitance : 0.0021493684;
            fall_capacitance : 0.0021490282;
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
                    values("0.2442075175, 0.4006409178, 0.6459410442", \
                        "0.0783348912, 0.2396443808, 0.4856998775", \
                        "-0.1000394440, 0.0557085625, 0.3000014621");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2290582196, 0.4489607724, 0.9090014169", \
                        "0.0726080891, 0.2892745194, 0.7462210904", \
                        "-0.1524611885, 0.0684533305, 0.5163852423");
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
                    values("-0.0764350142, -0.2314425509, -0.4574056510", \
                        "0.0384147286, -0.1172804212, -0.3390089482", \
                        "0.1779269894, 0.0277354835, -0.1918268319");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0061376953, -0.2150031052, -0.5971359736", \
                        "0.1580897904, -0.0627793612, -0.4710876881", \
                        "0.4307401503, 0.1745457833, -0.2507495991");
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
                    values("0.7263695583, 0.7346737699, 0.7559722710, 0.8072430574, 0.9329600674, 1.2820421975, 2.3194324503", \
                        "0.7312405501, 0.7394343818, 0.7607342536, 0.8120039124, 0.9378964465, 1.2867936747, 2.3241842233", \
                        "0.7421747717, 0.7503716325, 0.7716683812, 0.8229312076, 0.9488171469, 1.2977035429, 2.3350863057", \
                        "0.7673124217, 0.7755078366, 0.7968018281, 0.8480588054, 0.9739208084, 1.3227818503, 2.3601439570", \
                        "0.8257157164, 0.8339119768, 0.8551998294, 0.9064423358, 1.0322686640, 1.3810722071, 2.4183929637", \
                        "0.9472427254, 0.9554368916, 0.9767241530, 1.0279559690, 1.1537453735, 1.5024936781, 2.5397666421", \
                        "1.1623618280, 1.1705585068, 1.1918462552, 1.2430723320, 1.3688369751, 1.7175314955, 2.7547566306");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.0833845647, 0.0918127281, 0.1153939228, 0.1803428358, 0.3716333514, 0.9705422004, 2.8048210155", \
                        "0.0834129512, 0.0918783459, 0.1154120917, 0.1803613812, 0.3716532071, 0.9705379880, 2.8048180140", \
                        "0.0834631255, 0.0918506853, 0.1154342848, 0.1803036409, 0.3716427913, 0.9705404914, 2.8048226460", \
                        "0.0834489261, 0.0918282894, 0.1153974100, 0.1803628264, 0.3716449402, 0.9705417051, 2.8048216717", \
                        "0.0834716272, 0.0918539242, 0.1154476698, 0.1803248321, 0.3716490006, 0.9705419995, 2.8048226753", \
                        "0.0834838817, 0.0918431273, 0.1154209866, 0.1803854783, 0.3716517926, 0.9705442224, 2.8048221741", \
                        "0.0835109789, 0.0918828412, 0.1154771569, 0.1803879439, 0.3716601565, 0.9705449455, 2.8048227718");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("1.0353999416, 1.0427451982, 1.0607225854, 1.0985633466, 1.1684013070, 1.2989898498, 1.5794772888", \
                        "1.0402536888, 1.0475388615, 1.0655153083, 1.1033508746, 1.1733712616, 1.3037711321, 1.5842648130", \
                        "1.0510143291, 1.0582950388, 1.0762772557, 1.1141117648, 1.1841325778, 1.3145317934, 1.5950258465", \
                        "1.0750121129, 1.0822971929, 1.1002781589, 1.1381195955, 1.2081398096, 1.3385392245, 1.6190254703", \
                        "1.1304295143, 1.1377141845, 1.1556949459, 1.1935464439, 1.2635655002, 1.3939531349, 1.6744328442", \
                        "1.2491881433, 1.2564713394, 1.2744587930, 1.3123101372, 1.3823309020, 1.5127126619, 1.7931892232", \
                        "1.4622971666, 1.4695876935, 1.4875711308, 1.5254459126, 1.5954695042, 1.7258413478, 2.0063080523");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1167426467, 0.1206191721, 0.1308473534, 0.1548674900, 0.2088977871, 0.3414351964, 0.7281031813", \
                        "0.1167716042, 0.1206102238, 0.1308658537, 0.1548591981, 0.2089086757, 0.3414508122, 0.7281087930", \
                        "0.1167604138, 0.1206088626, 0.1308705694, 0.1548617098, 0.2089058474, 0.3414454153, 0.7281033230", \
                        "0.1167770204, 0.1206257503, 0.1308685819, 0.1548812942, 0.2089090227, 0.3414362000, 0.7281000030", \
                        "0.1167914397, 0.1206418833, 0.1308795512, 0.1549048467, 0.2089167596, 0.3414400078, 0.7281031862", \
                        "0.1167902115, 0.1206370961, 0.1309295818, 0.1549124381, 0.2089389436, 0.3414569290, 0.7281101472", \
                        "0.1168303744, 0.1206826152, 0.1309546044, 0.1549717829, 0.2089470679, 0.3414545939, 0.7281198649");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.5641543562, 0.5715957247, 0.5900206044, 0.6291438713, 0.7013479239, 0.8377566362, 1.1001773690", \
                        "0.5699293393, 0.5773836506, 0.5958312721, 0.6349869190, 0.7070869688, 0.8435255824, 1.1057479169", \
                        "0.5829412846, 0.5904036859, 0.6088727233, 0.6480689511, 0.7201531965, 0.8565132076, 1.1184916724", \
                        "0.6134113481, 0.6208753929, 0.6393581298, 0.6785769661, 0.7506701973, 0.8868650965, 1.1485807343", \
                        "0.6851521711, 0.6926269236, 0.7111285050, 0.7503610210, 0.8224427678, 0.9583409051, 1.2197261183", \
                        "0.8540723382, 0.8615929811, 0.8801980750, 0.9195062101, 0.9917112144, 1.1262239330, 1.3862518688", \
                        "1.2488504409, 1.2564379488, 1.2750739195, 1.3140594027, 1.3890862266, 1.5189151251, 1.7777060167");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0015084000, 0.0045508000, 0.0137291000, 0.0414191000, 0.1249560000, 0.3769780000");
                    values("0.1202767558, 0.1244757431, 0.1358027964, 0.1611148651, 0.2204523248, 0.3370558632, 0.6896790453", \
                        "0.1204054619, 0.1246009718, 0.1358999736, 0.1611950612, 0.2206142912, 0.3366367042, 0.6893997723", \
                        "0.1205245482, 0.1247223544, 0.1360105898, 0.1612741601, 0.2209139701, 0.3361022509, 0.6890472283", \
                        "0.1206834366, 0.1248902956, 0.1361855116, 0.1613470805, 0.2212552940, 0.3354745021, 0.6886590233", \
                        "0.1209120734, 0.1251268489, 0.1364070107, 0.1614935816, 0.2217107921, 0.3345658560, 0.6881421831", \
                        "0.1218238478, 0.1260042777, 0.1371108860, 0.1619750241, 0.2228745782, 0.3324710748, 0.6862776679", \
                        "0.1234625022, 0.1273393526, 0.1380423173, 0.1655757091, 0.2189476576, 0.3324299852, 0.6854180205");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0037818450;
            rise_capacitance : 0.0037961741;
            fall_capacitance : 0.0037675160;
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
            capacitance : 0.0019650894;
            rise_capacitance : 0.0019649938;
            fall_capacitance : 0.0019651849;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0024499810;
            rise_capacitance : 0.0024499944;
            fall_capacitance : 0.0024499676;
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
                    values("0.1350497807, 0.2698592604, 0.4600735793", \
                        "0.0046087421, 0.1415272204, 0.3286616450", \
                        "-0.1312362707, 0.0002407794, 0.1828788520");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2231713963, 0.4476105223, 0.9116061085", \
                        "0.0559807936, 0.2781187953, 0.7389168004", \
                        "-0.1694727543, 0.0561218800, 0.5070730821");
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
                    values("-0.0712913859, -0.2017458038, -0.3749784648", \
                        "0.0388429848, -0.0932096427, -0.2640785098", \
                        "0.1719373740, 0.0440276036, -0.1250491823");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0011706422, -0.2147544991, -0.6167592878", \
                        "0.1619575648, -0.0604462621, -0.4777611361", \
                        "0.4242700836, 0.1756179433, -0.2500155958");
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
                    values("1.0092313309, 1.0183811042, 1.0404164465, 1.0956790583, 1.2437653296, 1.6457370266, 2.7416201973", \
                        "1.0142581708, 1.0233033670, 1.0453197011, 1.1007159146, 1.2486842233, 1.6506501369, 2.7465308359", \
                        "1.0254352929, 1.0344725023, 1.0565056730, 1.1118805075, 1.2598400578, 1.6617964366, 2.7576701282", \
                        "1.0496405200, 1.0586777028, 1.0807065066, 1.1360721418, 1.2840092325, 1.6859384549, 2.7817859300", \
                        "1.1027734079, 1.1118117270, 1.1338337115, 1.1891855233, 1.3371020487, 1.7389885702, 2.8348022732", \
                        "1.2212017589, 1.2302405156, 1.2522585246, 1.3075972042, 1.4554811503, 1.8573208842, 2.9530839447", \
                        "1.4322425335, 1.4412801425, 1.4632947595, 1.5186242760, 1.6664873299, 2.0682861370, 3.1639978020");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0579610701, 0.0688854692, 0.0996747390, 0.1898846377, 0.4469105547, 1.1552918089, 3.0970934472", \
                        "0.0580670737, 0.0689683270, 0.0997886914, 0.1898966387, 0.4469040579, 1.1553061056, 3.0970942188", \
                        "0.0581325825, 0.0689168708, 0.0997280827, 0.1899160826, 0.4469073077, 1.1552970203, 3.0970941178", \
                        "0.0581727572, 0.0688845288, 0.0996734686, 0.1899155400, 0.4469033575, 1.1552956972, 3.0970935434", \
                        "0.0580027802, 0.0689733946, 0.0997785479, 0.1899062536, 0.4469115629, 1.1553061633, 3.0970937792", \
                        "0.0580928184, 0.0689443229, 0.0997760348, 0.1899057216, 0.4469157270, 1.1552972620, 3.0970920595", \
                        "0.0580685374, 0.0689620002, 0.0997855966, 0.1899014258, 0.4469263665, 1.1553002526, 3.0970918821");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.7580711589, 0.7634342215, 0.7749059084, 0.7974523322, 0.8423024756, 0.9429437638, 1.2054883718", \
                        "0.7629318068, 0.7682030778, 0.7796621591, 0.8023178679, 0.8470846524, 0.9477239002, 1.2102690419", \
                        "0.7736810020, 0.7789560682, 0.7904549003, 0.8130660498, 0.8578404539, 0.9584831537, 1.2210270582", \
                        "0.7977509274, 0.8030311500, 0.8145215082, 0.8371328648, 0.8819090710, 0.9825514725, 1.2450958469", \
                        "0.8534154097, 0.8586951093, 0.8701648984, 0.8927905051, 0.9375610840, 1.0382020909, 1.3007466125", \
                        "0.9732363295, 0.9785136117, 0.9899952841, 1.0126131810, 1.0573848553, 1.1580253658, 1.4205678620", \
                        "1.1882023868, 1.1934773651, 1.2049780004, 1.2275833463, 1.2723563871, 1.3729972630, 1.6355380463");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0386295311, 0.0425995747, 0.0519098480, 0.0737714801, 0.1287653007, 0.2831787145, 0.7300160219", \
                        "0.0386606641, 0.0426439320, 0.0520049792, 0.0738590970, 0.1287877157, 0.2831748629, 0.7300252497", \
                        "0.0388072944, 0.0426379190, 0.0519955837, 0.0738728645, 0.1287723717, 0.2831802393, 0.7300226411", \
                        "0.0387848431, 0.0426238157, 0.0519364124, 0.0738378159, 0.1287499994, 0.2831820097, 0.7300189067", \
                        "0.0387276838, 0.0425947536, 0.0519085119, 0.0737820963, 0.1287655057, 0.2831781756, 0.7300170413", \
                        "0.0387628862, 0.0426112199, 0.0519022770, 0.0738155002, 0.1287580084, 0.2831810563, 0.7300169248", \
                        "0.0387997430, 0.0426308063, 0.0519755135, 0.0738611383, 0.1287637496, 0.2831814143, 0.7300217203");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.6385674175, 0.6467598021, 0.6678410198, 0.7231667862, 0.8715390184, 1.2734970166, 2.3690182785", \
                        "0.6438159994, 0.6519859959, 0.6730757188, 0.7283997261, 0.8767648258, 1.2787271359, 2.3742482189", \
                        "0.6561767143, 0.6643592725, 0.6854335961, 0.7407562942, 0.8891254285, 1.2910840305, 2.3866068775", \
                        "0.6865938436, 0.6947663113, 0.7158484903, 0.7711669620, 0.9195281893, 1.3214872731, 2.4170052402", \
                        "0.7597265262, 0.7679032972, 0.7889742605, 0.8442950261, 0.9926549617, 1.3946051078, 2.4901203943", \
                        "0.9300483017, 0.9382233349, 0.9592927153, 1.0146083057, 1.1629583506, 1.5648939790, 2.6603964671", \
                        "1.3200313633, 1.3282156771, 1.3492821013, 1.4045856535, 1.5529194168, 1.9548328575, 3.0503053116");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013684000, 0.0037452000, 0.0102500000, 0.0280526000, 0.0767756000, 0.2101230000");
                    values("0.0471906779, 0.0592072719, 0.0927037241, 0.1863455776, 0.4449517639, 1.1543656952, 3.0969941991", \
                        "0.0469889959, 0.0591792044, 0.0927092112, 0.1863468821, 0.4449485468, 1.1543672138, 3.0969977400", \
                        "0.0470966926, 0.0592005032, 0.0926975428, 0.1863169587, 0.4449408992, 1.1543617200, 3.0970027610", \
                        "0.0470786562, 0.0590988991, 0.0926651708, 0.1863474043, 0.4449411469, 1.1543885998, 3.0969985060", \
                        "0.0470455117, 0.0591922349, 0.0926920837, 0.1863095699, 0.4449507474, 1.1543854536, 3.0970097434", \
                        "0.0470358562, 0.0591888393, 0.0926900534, 0.1863085400, 0.4449472126, 1.1543836569, 3.0970134883", \
                        "0.0471220315, 0.0591653865, 0.0926653826, 0.1863163898, 0.4449416639, 1.1543710351, 3.0969948533");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0038008734;
            rise_capacitance : 0.0038140513;
            fall_capacitance : 0.0037876956;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
