library ("ilex_sky130_fd_sc_hd__tt_1v80_25C_fresh") {
    technology (cmos) ;
    comment : "Made by ilex-ager 0.1.0 char --corner tt_1v80_25C from its own ngspice runs (ngspice-45), grids tt_1v80_25C.toml. Every input edge is a straight ramp from rail to rail, as the shipped driver waveform ramp is, and a slew index is the time between the slew thresholds of that ramp" ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    leakage_power_unit : "1nW" ;
    capacitive_load_unit (1.0, "pf") ;
    input_threshold_pct_rise : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_derate_from_library : 1.0 ;
    nom_process : 1.0 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25.0 ;
    operating_conditions ("tt_1v80_25C") {
        process : 1.0 ;
        voltage : 1.8 ;
        temperature : 25.0 ;
    }
    default_operating_conditions : "tt_1v80_25C" ;
    default_max_transition : 1.5 ;
    voltage_map ("VGND", 0.0) ;
    voltage_map ("VNB", 0.0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VPWR", 1.8) ;
    lu_table_template ("delay_10x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    lu_table_template ("delay_9x10") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
    }
    cell ("sky130_fd_sc_hd__o2bb2ai_1") {
        area : 8.7584 ;
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            voltage_name : VGND ;
            related_bias_pin : VNB ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            voltage_name : VNB ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            voltage_name : VPB ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            voltage_name : VPWR ;
            related_bias_pin : VPB ;
        }
        pin ("A1_N") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.002010772 ;
            rise_capacitance : 0.002023894 ;
            fall_capacitance : 0.00199765 ;
            max_transition : 1.5 ;
        }
        pin ("A2_N") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.002056586 ;
            rise_capacitance : 0.002059061 ;
            fall_capacitance : 0.002054111 ;
            max_transition : 1.5 ;
        }
        pin ("B1") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.001975844 ;
            rise_capacitance : 0.001987144 ;
            fall_capacitance : 0.001964544 ;
            max_transition : 1.5 ;
        }
        pin ("B2") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.002010359 ;
            rise_capacitance : 0.002025556 ;
            fall_capacitance : 0.001995161 ;
            max_transition : 1.5 ;
        }
        pin ("Y") {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "(!B1&!B2) | (A1_N&A2_N)" ;
            max_capacitance : 0.0759987 ;
            timing () {
                related_pin : "A1_N" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0533147, 0.0565633, 0.0596509, 0.0663195, 0.072616, 0.0863767, 0.0997701, 0.159952, 0.297562, 0.614873", \
                        "0.057252, 0.0604815, 0.0635866, 0.0702728, 0.0765971, 0.0904803, 0.103886, 0.164117, 0.301733, 0.619045", \
                        "0.06565, 0.0688373, 0.0718731, 0.0785094, 0.084786, 0.0986467, 0.112063, 0.172446, 0.310184, 0.62754", \
                        "0.08121, 0.0844889, 0.0875828, 0.0942904, 0.10064, 0.114629, 0.128098, 0.188678, 0.326641, 0.644128", \
                        "0.102177, 0.105682, 0.10894, 0.11587, 0.122339, 0.136457, 0.150048, 0.211079, 0.349437, 0.667104", \
                        "0.114452, 0.118305, 0.121824, 0.129172, 0.13588, 0.150248, 0.163871, 0.224891, 0.363618, 0.681495", \
                        "0.120225, 0.124483, 0.128312, 0.136162, 0.143167, 0.157891, 0.171658, 0.232678, 0.371371, 0.689594", \
                        "0.120642, 0.125765, 0.130326, 0.139478, 0.147379, 0.163209, 0.177471, 0.238779, 0.377384, 0.695796", \
                        "0.111476, 0.11731, 0.122509, 0.132861, 0.141703, 0.158952, 0.173941, 0.235933, 0.374512, 0.6929") ;
                }
                rise_transition ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0262487, 0.0295784, 0.0330336, 0.041183, 0.0494438, 0.0684093, 0.0871637, 0.172466, 0.368145, 0.820126", \
                        "0.0262583, 0.0296206, 0.0330587, 0.0412163, 0.04945, 0.0683988, 0.0871676, 0.172445, 0.368157, 0.820123", \
                        "0.0263315, 0.0296983, 0.0331482, 0.0412822, 0.0494935, 0.0684341, 0.0871656, 0.17246, 0.368154, 0.820126", \
                        "0.0279605, 0.0311982, 0.0345407, 0.0423738, 0.0504005, 0.069016, 0.0875619, 0.172499, 0.368145, 0.820127", \
                        "0.0315719, 0.0343893, 0.0374263, 0.0447407, 0.05241, 0.0704883, 0.0887233, 0.173204, 0.368423, 0.820126", \
                        "0.0360541, 0.0385008, 0.0411306, 0.0478296, 0.0549631, 0.0722075, 0.0898773, 0.173594, 0.368863, 0.820343", \
                        "0.0406393, 0.0427638, 0.0451053, 0.0512147, 0.0578608, 0.0742501, 0.0913579, 0.173977, 0.369138, 0.820647", \
                        "0.050465, 0.0521719, 0.0541764, 0.0593668, 0.0651483, 0.0797949, 0.0956101, 0.175348, 0.369369, 0.82111", \
                        "0.0590463, 0.0606645, 0.0625132, 0.0672809, 0.07258, 0.0859803, 0.100685, 0.177363, 0.369831, 0.821392") ;
                }
                cell_fall ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0703878, 0.0727641, 0.0750363, 0.0799688, 0.0846522, 0.0949166, 0.104792, 0.149154, 0.249708, 0.480769", \
                        "0.0758436, 0.0782235, 0.0804927, 0.0854633, 0.0901812, 0.100498, 0.110439, 0.154808, 0.255365, 0.486427", \
                        "0.0892076, 0.0915753, 0.0938511, 0.098829, 0.10354, 0.113905, 0.123868, 0.168274, 0.268864, 0.499943", \
                        "0.12065, 0.123027, 0.1253, 0.130275, 0.135, 0.145392, 0.155381, 0.199885, 0.300577, 0.531724", \
                        "0.178945, 0.181446, 0.18382, 0.189024, 0.193932, 0.204606, 0.214803, 0.259762, 0.36054, 0.591749", \
                        "0.230837, 0.233523, 0.236037, 0.241446, 0.246538, 0.257467, 0.267801, 0.312943, 0.414304, 0.645517", \
                        "0.274726, 0.277561, 0.280273, 0.285959, 0.29123, 0.302468, 0.312973, 0.358304, 0.4596, 0.691249", \
                        "0.359866, 0.363154, 0.366261, 0.372712, 0.378548, 0.390633, 0.401608, 0.447589, 0.548735, 0.780598", \
                        "0.433048, 0.436795, 0.440174, 0.447334, 0.453766, 0.466809, 0.478353, 0.525225, 0.626387, 0.85802") ;
                }
                fall_transition ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0187177, 0.0211702, 0.0235893, 0.0290478, 0.0343979, 0.0466513, 0.0589346, 0.1162, 0.24962, 0.55805", \
                        "0.0186949, 0.0211439, 0.0236104, 0.0290495, 0.0343662, 0.0466467, 0.0589424, 0.116207, 0.24962, 0.558049", \
                        "0.0187478, 0.021179, 0.0235879, 0.0290237, 0.034446, 0.0467211, 0.0589991, 0.116234, 0.249611, 0.558049", \
                        "0.0189152, 0.0214184, 0.0238328, 0.0292584, 0.0345977, 0.0468504, 0.0590513, 0.116249, 0.249607, 0.558054", \
                        "0.0209758, 0.0234778, 0.0258799, 0.0313186, 0.0365521, 0.0486854, 0.0607439, 0.117133, 0.249777, 0.558069", \
                        "0.0236122, 0.0260401, 0.0283942, 0.0336546, 0.038834, 0.0505932, 0.0622395, 0.118205, 0.250652, 0.558253", \
                        "0.0262516, 0.0287802, 0.0310724, 0.0362636, 0.0412058, 0.052648, 0.0640266, 0.118997, 0.251257, 0.558862", \
                        "0.0318345, 0.0344143, 0.036853, 0.0421804, 0.0469761, 0.0577231, 0.0685886, 0.121366, 0.251871, 0.55977", \
                        "0.0370095, 0.0398199, 0.0422354, 0.0474305, 0.0523293, 0.0628797, 0.0732235, 0.124033, 0.252705, 0.560112") ;
                }
            }
            timing () {
                related_pin : "A2_N" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0499162, 0.0531717, 0.056262, 0.0629501, 0.0692495, 0.0830581, 0.0963858, 0.156583, 0.294216, 0.611542", \
                        "0.0539018, 0.0571464, 0.0602154, 0.0668704, 0.0731811, 0.0870021, 0.100396, 0.160649, 0.298311, 0.615645", \
                        "0.0636846, 0.0668384, 0.0698584, 0.0764289, 0.0826765, 0.0965031, 0.109927, 0.170395, 0.308231, 0.625651", \
                        "0.079587, 0.0828436, 0.085895, 0.0926144, 0.0989928, 0.113107, 0.126614, 0.18727, 0.32536, 0.642952", \
                        "0.0988856, 0.102272, 0.105421, 0.112206, 0.118565, 0.132545, 0.146119, 0.207501, 0.34625, 0.664022", \
                        "0.109333, 0.113043, 0.116436, 0.123516, 0.130006, 0.144078, 0.157596, 0.218618, 0.357955, 0.676119", \
                        "0.113539, 0.117677, 0.121383, 0.128914, 0.135656, 0.14993, 0.163481, 0.224301, 0.363359, 0.682248", \
                        "0.111291, 0.116256, 0.120661, 0.129454, 0.137016, 0.152182, 0.165998, 0.226693, 0.365369, 0.684359", \
                        "0.100053, 0.105695, 0.110707, 0.120649, 0.12911, 0.145566, 0.15995, 0.220908, 0.359377, 0.678115") ;
                }
                rise_transition ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.026234, 0.0296029, 0.0330465, 0.0411986, 0.0494315, 0.0683976, 0.0871509, 0.172459, 0.368154, 0.820126", \
                        "0.0262436, 0.029614, 0.0330569, 0.0412246, 0.0494564, 0.0684176, 0.0871689, 0.172464, 0.368147, 0.820126", \
                        "0.0264212, 0.0297784, 0.0332144, 0.0413208, 0.0495324, 0.0684554, 0.0871928, 0.172463, 0.368148, 0.820126", \
                        "0.0283332, 0.0316822, 0.0351323, 0.042996, 0.0509471, 0.0694636, 0.0879301, 0.172525, 0.368153, 0.820125", \
                        "0.0316947, 0.0344428, 0.0374216, 0.0448117, 0.0525142, 0.0707399, 0.0891404, 0.173991, 0.368862, 0.820126", \
                        "0.0364325, 0.0386176, 0.0411039, 0.0476293, 0.0547409, 0.0720691, 0.089912, 0.174206, 0.369744, 0.820701", \
                        "0.0411557, 0.0429715, 0.0451124, 0.0509544, 0.0574435, 0.0737835, 0.0910811, 0.174308, 0.37018, 0.821364", \
                        "0.0511547, 0.052558, 0.0542347, 0.0589828, 0.0644591, 0.0788852, 0.0947023, 0.175202, 0.370013, 0.822195", \
                        "0.0597558, 0.0610448, 0.0626383, 0.06689, 0.0717365, 0.084721, 0.0993244, 0.176796, 0.370278, 0.822426") ;
                }
                cell_fall ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0618513, 0.0642089, 0.066457, 0.071367, 0.0760441, 0.0862567, 0.0961516, 0.140322, 0.240713, 0.471651", \
                        "0.0669232, 0.0692749, 0.0715268, 0.0764519, 0.0811213, 0.0913764, 0.101239, 0.145425, 0.245822, 0.47676", \
                        "0.0799742, 0.0823274, 0.0845769, 0.0895231, 0.0942114, 0.104512, 0.114425, 0.158683, 0.259135, 0.490101", \
                        "0.109844, 0.11223, 0.114482, 0.11945, 0.12416, 0.134517, 0.14447, 0.188843, 0.289406, 0.520441", \
                        "0.161239, 0.163795, 0.166189, 0.171468, 0.176404, 0.18715, 0.197358, 0.2424, 0.343033, 0.574087", \
                        "0.206929, 0.209696, 0.21228, 0.217808, 0.222976, 0.23405, 0.244433, 0.289589, 0.390944, 0.62199", \
                        "0.245501, 0.248501, 0.251304, 0.257247, 0.262657, 0.274096, 0.284712, 0.330121, 0.431303, 0.662907", \
                        "0.320997, 0.324528, 0.327772, 0.334547, 0.340667, 0.353192, 0.364411, 0.410724, 0.511747, 0.743464", \
                        "0.386788, 0.39068, 0.394311, 0.401838, 0.408598, 0.422297, 0.434265, 0.481814, 0.582928, 0.814352") ;
                }
                fall_transition ("delay_9x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.0142406, 0.0328978, 0.0759987") ;
                    values ("0.0183933, 0.0208471, 0.0232764, 0.0287167, 0.0340796, 0.0463925, 0.0586262, 0.115979, 0.249438, 0.557906", \
                        "0.0183814, 0.0208477, 0.0232679, 0.0287176, 0.0340788, 0.0463062, 0.0586109, 0.115957, 0.249441, 0.557903", \
                        "0.0184233, 0.020862, 0.0233071, 0.0287011, 0.03405, 0.0464123, 0.058687, 0.115996, 0.249435, 0.557901", \
                        "0.0190847, 0.021548, 0.0238609, 0.029177, 0.0345341, 0.0466877, 0.0588125, 0.116016, 0.249439, 0.557906", \
                        "0.0215695, 0.0240433, 0.0263629, 0.03181, 0.0370052, 0.0489796, 0.0609588, 0.117315, 0.249745, 0.557907", \
                        "0.0246228, 0.0271076, 0.0295118, 0.034611, 0.0397658, 0.0512906, 0.0629593, 0.118478, 0.250744, 0.558206", \
                        "0.0277033, 0.0302491, 0.0326227, 0.0376971, 0.0426474, 0.0538504, 0.0651085, 0.119507, 0.251416, 0.558864", \
                        "0.033575, 0.0363406, 0.038907, 0.0443614, 0.0492408, 0.0600025, 0.0705318, 0.122396, 0.25209, 0.559862", \
                        "0.0383873, 0.0415398, 0.0442772, 0.0500378, 0.0552019, 0.0659519, 0.0761516, 0.125878, 0.253173, 0.560168") ;
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.067572, 0.072881, 0.0781217, 0.0900503, 0.101825, 0.128719, 0.155338, 0.216834, 0.278136, 0.41949, 0.560706, 0.886766, 1.21274", \
                        "0.0726598, 0.0780207, 0.0833078, 0.09536, 0.107243, 0.134345, 0.161213, 0.222869, 0.284259, 0.425717, 0.566984, 0.893099, 1.2191", \
                        "0.0849995, 0.0903244, 0.0955924, 0.107632, 0.119541, 0.146753, 0.173716, 0.235554, 0.297072, 0.438711, 0.580076, 0.906305, 1.23236", \
                        "0.112101, 0.117416, 0.12264, 0.134612, 0.146461, 0.173596, 0.200536, 0.26241, 0.32401, 0.465833, 0.607333, 0.93375, 1.25991", \
                        "0.139189, 0.145398, 0.1514, 0.164586, 0.177001, 0.204155, 0.231082, 0.292927, 0.354529, 0.496408, 0.637982, 0.964532, 1.29078", \
                        "0.162899, 0.169814, 0.176466, 0.191019, 0.204719, 0.234254, 0.26152, 0.32341, 0.385028, 0.526937, 0.668549, 0.995187, 1.3215", \
                        "0.209605, 0.218323, 0.226532, 0.244316, 0.260717, 0.295309, 0.326893, 0.393376, 0.45524, 0.597319, 0.739015, 1.0658, 1.39222", \
                        "0.249153, 0.259529, 0.269322, 0.290278, 0.309407, 0.349078, 0.384661, 0.458096, 0.524557, 0.667628, 0.809477, 1.13642, 1.46294", \
                        "0.326587, 0.340085, 0.352867, 0.380151, 0.404965, 0.455725, 0.500254, 0.589346, 0.667434, 0.82691, 0.971572, 1.29916, 1.62595", \
                        "0.395311, 0.411188, 0.426227, 0.458405, 0.487761, 0.547844, 0.600393, 0.704265, 0.79354, 0.971663, 1.12922, 1.46165, 1.78887") ;
                }
                rise_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.0505047, 0.0572727, 0.0640475, 0.0797227, 0.0954239, 0.131738, 0.168049, 0.252003, 0.335927, 0.529816, 0.723649, 1.17133, 1.61895", \
                        "0.0504894, 0.0572634, 0.0640308, 0.0797058, 0.0954256, 0.131742, 0.16805, 0.252002, 0.335927, 0.529815, 0.72365, 1.17133, 1.61895", \
                        "0.050465, 0.057241, 0.0640082, 0.079707, 0.0954162, 0.131713, 0.168063, 0.251982, 0.33594, 0.529816, 0.723644, 1.17134, 1.61895", \
                        "0.0535136, 0.0597797, 0.0660895, 0.0809231, 0.0960022, 0.131744, 0.16804, 0.251992, 0.33594, 0.529814, 0.723646, 1.17134, 1.61895", \
                        "0.0620755, 0.0679767, 0.073766, 0.0875249, 0.101691, 0.135346, 0.169894, 0.252028, 0.335934, 0.529809, 0.723649, 1.17134, 1.61895", \
                        "0.0705658, 0.0768805, 0.0830333, 0.0969816, 0.110239, 0.142074, 0.175203, 0.254584, 0.336336, 0.529814, 0.72365, 1.17134, 1.61895", \
                        "0.090474, 0.0973233, 0.103931, 0.118654, 0.132858, 0.16441, 0.194823, 0.268179, 0.345439, 0.531562, 0.723649, 1.17133, 1.61895", \
                        "0.109678, 0.11713, 0.124298, 0.140017, 0.154996, 0.187714, 0.219034, 0.288911, 0.361711, 0.540305, 0.726782, 1.17134, 1.61895", \
                        "0.149266, 0.158199, 0.166756, 0.185264, 0.202423, 0.238932, 0.272732, 0.345748, 0.4155, 0.578223, 0.752489, 1.17772, 1.61899", \
                        "0.182599, 0.193084, 0.203047, 0.224431, 0.244126, 0.285156, 0.322242, 0.400098, 0.472525, 0.632026, 0.79494, 1.20095, 1.62861") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.0285533, 0.0306891, 0.0327329, 0.0373224, 0.0417185, 0.0515601, 0.0612155, 0.0832779, 0.105135, 0.155356, 0.205433, 0.320933, 0.436337", \
                        "0.032588, 0.0347474, 0.0368259, 0.0414471, 0.0459053, 0.0558643, 0.0655974, 0.0876811, 0.109545, 0.159774, 0.209854, 0.325358, 0.440763", \
                        "0.0406372, 0.0429257, 0.045123, 0.0498188, 0.0543155, 0.0643524, 0.0741337, 0.0962899, 0.118192, 0.168463, 0.218563, 0.334088, 0.449502", \
                        "0.0541283, 0.0570888, 0.0598624, 0.0658261, 0.0713168, 0.0829298, 0.0936182, 0.116438, 0.138511, 0.188969, 0.239159, 0.354781, 0.470241", \
                        "0.064163, 0.0679353, 0.0714896, 0.0789644, 0.0857928, 0.099816, 0.112321, 0.138167, 0.161693, 0.212698, 0.263047, 0.378842, 0.49438", \
                        "0.0707897, 0.0752505, 0.0794885, 0.0884129, 0.0965088, 0.113009, 0.127494, 0.156591, 0.182402, 0.23619, 0.286811, 0.402839, 0.518486", \
                        "0.0786707, 0.0846207, 0.0901955, 0.102009, 0.112693, 0.134353, 0.153151, 0.190054, 0.221533, 0.284057, 0.339643, 0.457793, 0.573797", \
                        "0.0806347, 0.0878199, 0.0946074, 0.108917, 0.121833, 0.147968, 0.170612, 0.21474, 0.25191, 0.32376, 0.385484, 0.511751, 0.62871", \
                        "0.0734139, 0.0830825, 0.0921623, 0.111354, 0.128623, 0.163561, 0.193716, 0.252232, 0.301108, 0.393798, 0.470597, 0.619299, 0.749422", \
                        "0.0573554, 0.0690595, 0.0800411, 0.103296, 0.124245, 0.166592, 0.203119, 0.273875, 0.332829, 0.444043, 0.535265, 0.707611, 0.852981") ;
                }
                fall_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.0171023, 0.0195607, 0.0220487, 0.0276059, 0.0330837, 0.0456817, 0.0581447, 0.0870184, 0.115871, 0.182657, 0.249436, 0.403686, 0.557905", \
                        "0.0170571, 0.019542, 0.0219722, 0.0275966, 0.0331106, 0.0457068, 0.0581579, 0.0870143, 0.115873, 0.182641, 0.249436, 0.403682, 0.557898", \
                        "0.0184138, 0.0207221, 0.0230483, 0.0283589, 0.0336159, 0.0459445, 0.0582343, 0.0869852, 0.115899, 0.182646, 0.249425, 0.403677, 0.557904", \
                        "0.0254036, 0.0278123, 0.0301392, 0.0354166, 0.0404863, 0.0517085, 0.0627952, 0.0895983, 0.117167, 0.182741, 0.249447, 0.403687, 0.557906", \
                        "0.03379, 0.0365261, 0.039231, 0.0449188, 0.0502916, 0.0620182, 0.07312, 0.097829, 0.12342, 0.185708, 0.250385, 0.403681, 0.557902", \
                        "0.04171, 0.0448278, 0.0478099, 0.0540942, 0.059911, 0.0723988, 0.0839702, 0.109057, 0.133335, 0.192088, 0.254364, 0.404228, 0.557909", \
                        "0.0581384, 0.0620489, 0.0657391, 0.0735051, 0.0806156, 0.0950944, 0.108129, 0.135254, 0.160359, 0.215876, 0.272237, 0.413027, 0.561057", \
                        "0.0730657, 0.0776425, 0.0819658, 0.0910502, 0.0992634, 0.11589, 0.130498, 0.160258, 0.186908, 0.24385, 0.2986, 0.430069, 0.57174", \
                        "0.104033, 0.109969, 0.115509, 0.12717, 0.137633, 0.158668, 0.176828, 0.212624, 0.243612, 0.306409, 0.363712, 0.489775, 0.617053", \
                        "0.131919, 0.138969, 0.145595, 0.159467, 0.171858, 0.196711, 0.218051, 0.259571, 0.29488, 0.364581, 0.426056, 0.556173, 0.681026") ;
                }
            }
            timing () {
                related_pin : "B2" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.0563818, 0.0617743, 0.0670781, 0.0791099, 0.0909572, 0.117928, 0.144533, 0.206085, 0.267414, 0.408799, 0.550029, 0.876103, 1.20209", \
                        "0.059948, 0.0653912, 0.0707567, 0.0829367, 0.0949227, 0.12217, 0.149098, 0.210876, 0.272328, 0.413859, 0.55516, 0.88131, 1.20733", \
                        "0.071166, 0.0765405, 0.0818703, 0.0940102, 0.106012, 0.133372, 0.160453, 0.222477, 0.284108, 0.425886, 0.567322, 0.893631, 1.21972", \
                        "0.0854509, 0.0907586, 0.0960254, 0.10806, 0.11998, 0.147259, 0.174321, 0.236386, 0.298093, 0.440026, 0.581569, 0.908018, 1.23419", \
                        "0.100275, 0.105521, 0.110696, 0.122617, 0.134459, 0.161618, 0.188611, 0.250613, 0.312322, 0.454315, 0.595922, 0.922472, 1.2487", \
                        "0.129382, 0.136153, 0.142588, 0.156241, 0.168704, 0.195553, 0.222353, 0.2841, 0.345695, 0.487636, 0.629279, 0.955945, 1.28226", \
                        "0.153813, 0.161814, 0.169368, 0.185397, 0.20001, 0.229874, 0.256677, 0.31814, 0.379566, 0.521326, 0.662913, 0.989584, 1.31594", \
                        "0.200771, 0.211016, 0.22072, 0.241365, 0.260107, 0.298336, 0.331705, 0.397664, 0.458678, 0.599865, 0.74117, 1.0676, 1.3939", \
                        "0.240607, 0.25265, 0.264086, 0.28843, 0.310582, 0.35575, 0.395157, 0.472661, 0.538539, 0.679185, 0.820116, 1.14612, 1.47224", \
                        "0.28161, 0.29538, 0.308462, 0.336345, 0.361789, 0.413825, 0.459246, 0.548493, 0.62405, 0.771227, 0.911692, 1.23708, 1.56292", \
                        "0.3194, 0.334591, 0.349007, 0.379932, 0.408195, 0.466181, 0.516894, 0.616587, 0.700883, 0.862842, 1.00373, 1.32845, 1.65392", \
                        "0.35504, 0.371427, 0.387026, 0.42056, 0.451286, 0.514517, 0.569958, 0.679103, 0.771387, 0.948326, 1.0961, 1.42015, 1.74521", \
                        "0.389073, 0.406566, 0.423208, 0.459031, 0.491955, 0.559858, 0.619577, 0.737369, 0.837033, 1.02793, 1.18679, 1.51212, 1.83675") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.0504851, 0.0572554, 0.0640325, 0.0797108, 0.0954091, 0.131726, 0.168061, 0.251999, 0.335934, 0.529817, 0.723648, 1.17133, 1.61895", \
                        "0.0504631, 0.0572392, 0.0640222, 0.0797, 0.0954149, 0.131722, 0.168067, 0.251987, 0.335939, 0.529816, 0.723645, 1.17134, 1.61895", \
                        "0.0501318, 0.0570158, 0.0638769, 0.0796463, 0.0953815, 0.131731, 0.16806, 0.252002, 0.335927, 0.529814, 0.72365, 1.17134, 1.61895", \
                        "0.0520814, 0.0582765, 0.0646006, 0.0796356, 0.0951898, 0.131681, 0.168055, 0.252001, 0.335926, 0.529813, 0.72365, 1.17134, 1.61895", \
                        "0.056754, 0.0624207, 0.0682374, 0.0821914, 0.0966783, 0.131634, 0.168009, 0.252001, 0.33593, 0.529812, 0.72365, 1.17134, 1.61895", \
                        "0.0703088, 0.076747, 0.0817855, 0.0938127, 0.106442, 0.137651, 0.170809, 0.25192, 0.335938, 0.529814, 0.723644, 1.17134, 1.61895", \
                        "0.0809391, 0.0880549, 0.0947572, 0.108988, 0.120799, 0.149056, 0.179467, 0.255426, 0.336223, 0.529816, 0.72365, 1.17134, 1.61895", \
                        "0.103478, 0.112263, 0.120375, 0.137326, 0.152598, 0.183913, 0.210928, 0.277115, 0.34968, 0.531317, 0.723649, 1.17134, 1.61895", \
                        "0.122974, 0.133202, 0.142728, 0.162452, 0.180041, 0.21547, 0.246517, 0.309409, 0.375267, 0.543984, 0.726573, 1.17133, 1.61895", \
                        "0.142439, 0.154361, 0.165313, 0.188063, 0.208215, 0.2484, 0.283078, 0.35199, 0.413353, 0.569323, 0.741349, 1.17144, 1.61895", \
                        "0.15972, 0.173047, 0.18539, 0.210954, 0.233512, 0.278273, 0.31656, 0.391549, 0.456231, 0.602355, 0.764924, 1.17769, 1.61895", \
                        "0.175409, 0.190075, 0.20366, 0.231743, 0.256571, 0.305671, 0.347456, 0.428533, 0.497707, 0.640711, 0.794879, 1.19165, 1.62071", \
                        "0.190021, 0.205859, 0.220502, 0.250939, 0.277828, 0.331067, 0.376234, 0.46328, 0.536811, 0.682502, 0.829659, 1.21159, 1.62882") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.0225215, 0.0246876, 0.0267362, 0.0312374, 0.0355813, 0.0452102, 0.0547625, 0.0765739, 0.098266, 0.148255, 0.198196, 0.313517, 0.428819", \
                        "0.0263018, 0.0285406, 0.0306752, 0.0353381, 0.0397802, 0.0496542, 0.0592932, 0.0811705, 0.102898, 0.152925, 0.202883, 0.318223, 0.433532", \
                        "0.0328589, 0.0354932, 0.0379494, 0.0431557, 0.0478615, 0.0579693, 0.0677237, 0.0897754, 0.111581, 0.161708, 0.211713, 0.327103, 0.442434", \
                        "0.0381072, 0.0412699, 0.0441853, 0.0502658, 0.0557436, 0.0670906, 0.0773568, 0.099673, 0.121608, 0.171869, 0.22194, 0.337399, 0.452762", \
                        "0.0418508, 0.0455707, 0.0489845, 0.0560215, 0.0622617, 0.0749107, 0.0861777, 0.109584, 0.131684, 0.182106, 0.232252, 0.347793, 0.463194", \
                        "0.0469787, 0.0518796, 0.0563506, 0.0655054, 0.0735283, 0.0893863, 0.102989, 0.130134, 0.1543, 0.205641, 0.256003, 0.371777, 0.487285", \
                        "0.0492081, 0.0551389, 0.0605518, 0.071598, 0.0812321, 0.100161, 0.116183, 0.14726, 0.17403, 0.22885, 0.279625, 0.395689, 0.51133", \
                        "0.0483814, 0.0564047, 0.0636903, 0.0785376, 0.0914168, 0.116537, 0.137595, 0.177621, 0.210831, 0.275268, 0.331705, 0.450435, 0.566492", \
                        "0.0427983, 0.052648, 0.0615799, 0.0797077, 0.0954082, 0.12589, 0.151329, 0.199399, 0.238857, 0.313465, 0.376468, 0.504011, 0.621254", \
                        "0.0329113, 0.0446897, 0.0553142, 0.0768268, 0.0954086, 0.131399, 0.161354, 0.217746, 0.263793, 0.349851, 0.420834, 0.559866, 0.683447", \
                        "0.0207395, 0.0342205, 0.0463588, 0.0709487, 0.0921433, 0.133122, 0.167173, 0.231126, 0.283194, 0.380003, 0.458972, 0.610008, 0.741118", \
                        "0.00703025, 0.0220425, 0.0355903, 0.0629681, 0.0865534, 0.132118, 0.169941, 0.240877, 0.298538, 0.405402, 0.49207, 0.655407, 0.794256", \
                        "-0.0078367, 0.00862751, 0.0234616, 0.0534241, 0.0792232, 0.129046, 0.170375, 0.247843, 0.31073, 0.427062, 0.521077, 0.696687, 0.843538") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000827535, 0.00115507, 0.00191173, 0.00266839, 0.004416375, 0.00616436, 0.01020248, 0.0142406, 0.0235692, 0.0328978, 0.05444825, 0.0759987") ;
                    values ("0.011324, 0.0138121, 0.016287, 0.0218633, 0.0273817, 0.0399695, 0.0524941, 0.0812331, 0.110119, 0.176813, 0.243534, 0.397708, 0.551864", \
                        "0.0113544, 0.0138121, 0.0162869, 0.0218332, 0.0273702, 0.0399736, 0.0524667, 0.0812558, 0.110108, 0.176821, 0.243547, 0.397713, 0.551865", \
                        "0.0138809, 0.0161663, 0.0182877, 0.023241, 0.0284194, 0.0404017, 0.0525429, 0.0812925, 0.110082, 0.176818, 0.243553, 0.397711, 0.55186", \
                        "0.0176059, 0.0198712, 0.0220859, 0.027187, 0.0321152, 0.0431198, 0.0546333, 0.0821093, 0.110304, 0.176838, 0.24355, 0.397712, 0.551865", \
                        "0.0215508, 0.0239624, 0.0262884, 0.0314153, 0.0363794, 0.0475395, 0.0582635, 0.0843612, 0.111714, 0.176933, 0.243553, 0.397704, 0.551863", \
                        "0.0301864, 0.033059, 0.035752, 0.0414752, 0.0468499, 0.0583714, 0.0693276, 0.0936116, 0.118597, 0.180274, 0.244668, 0.397719, 0.551863", \
                        "0.0381456, 0.0414379, 0.0445129, 0.0510219, 0.0569241, 0.0691603, 0.0805944, 0.105329, 0.12931, 0.18709, 0.248905, 0.398339, 0.551867", \
                        "0.0549939, 0.0590383, 0.0628465, 0.0708034, 0.0779343, 0.0924612, 0.105376, 0.132157, 0.156962, 0.211942, 0.267581, 0.407542, 0.555233", \
                        "0.0705156, 0.0752062, 0.0795791, 0.0887604, 0.0969872, 0.11364, 0.128156, 0.157549, 0.18394, 0.240319, 0.294694, 0.425071, 0.566211", \
                        "0.0875739, 0.0927827, 0.0976703, 0.108028, 0.117317, 0.136125, 0.152457, 0.184916, 0.213398, 0.272471, 0.327789, 0.45283, 0.586216", \
                        "0.103966, 0.109546, 0.114893, 0.126209, 0.136463, 0.15719, 0.175154, 0.210577, 0.241258, 0.303516, 0.360422, 0.485851, 0.61237", \
                        "0.119771, 0.125724, 0.131407, 0.143596, 0.154658, 0.177147, 0.19663, 0.234865, 0.267699, 0.333372, 0.392248, 0.519373, 0.64335", \
                        "0.135047, 0.141305, 0.14733, 0.160313, 0.172137, 0.196226, 0.217126, 0.258053, 0.292968, 0.362093, 0.42317, 0.552636, 0.67706") ;
                }
            }
        }
    }
}
