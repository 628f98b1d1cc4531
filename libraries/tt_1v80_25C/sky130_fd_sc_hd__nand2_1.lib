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
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536 ;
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
        pin ("A") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.002053464 ;
            rise_capacitance : 0.002054778 ;
            fall_capacitance : 0.00205215 ;
            max_transition : 1.5 ;
        }
        pin ("B") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.002009036 ;
            rise_capacitance : 0.002022033 ;
            fall_capacitance : 0.001996039 ;
            max_transition : 1.5 ;
        }
        pin ("Y") {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "(!A) | (!B)" ;
            max_capacitance : 0.166636 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636") ;
                    values ("0.0197653, 0.0233666, 0.0268247, 0.0354988, 0.0438386, 0.0650935, 0.0861781, 0.141323, 0.196293, 0.340838, 0.485306, 0.865621, 1.2459", \
                        "0.0251574, 0.0285634, 0.0319306, 0.0405776, 0.0490137, 0.0706017, 0.0918491, 0.147215, 0.202286, 0.346946, 0.491459, 0.871824, 1.25212", \
                        "0.0377919, 0.0418892, 0.0453982, 0.0537275, 0.062036, 0.0836508, 0.105014, 0.160645, 0.215883, 0.360762, 0.505374, 0.885848, 1.26619", \
                        "0.0489882, 0.0543505, 0.0590264, 0.0693648, 0.0778787, 0.0992766, 0.120575, 0.176272, 0.231608, 0.376654, 0.521355, 0.901936, 1.28232", \
                        "0.0584445, 0.0649136, 0.0705463, 0.0829233, 0.0931529, 0.115246, 0.136453, 0.192079, 0.247439, 0.392582, 0.53735, 0.918019, 1.29845", \
                        "0.0766765, 0.0853087, 0.0928034, 0.109242, 0.122724, 0.151004, 0.173629, 0.228965, 0.284255, 0.429448, 0.574301, 0.955116, 1.33562", \
                        "0.0921432, 0.10254, 0.111605, 0.131486, 0.147797, 0.18181, 0.208837, 0.266252, 0.321398, 0.466498, 0.611367, 0.99226, 1.37282", \
                        "0.12272, 0.136271, 0.148202, 0.174549, 0.196255, 0.241511, 0.277262, 0.350099, 0.407747, 0.552426, 0.697174, 1.07806, 1.45867", \
                        "0.149668, 0.165634, 0.179757, 0.211219, 0.237331, 0.292004, 0.335218, 0.422844, 0.491231, 0.638851, 0.783374, 1.16408, 1.54466", \
                        "0.17831, 0.196519, 0.212717, 0.249032, 0.279394, 0.343386, 0.394126, 0.49695, 0.576824, 0.738844, 0.883077, 1.26345, 1.64393", \
                        "0.205311, 0.225441, 0.24338, 0.283807, 0.317802, 0.389898, 0.447335, 0.563877, 0.654245, 0.836331, 0.983049, 1.36302, 1.74335", \
                        "0.2312, 0.253005, 0.272479, 0.316506, 0.35369, 0.432979, 0.496449, 0.625555, 0.725642, 0.926644, 1.08321, 1.46277, 1.84291", \
                        "0.256267, 0.279571, 0.300422, 0.347679, 0.387714, 0.473485, 0.542459, 0.683179, 0.792353, 1.01118, 1.18092, 1.56268, 1.94259") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636") ;
                    values ("0.013981, 0.0182665, 0.0225434, 0.0338249, 0.0451177, 0.0748576, 0.104509, 0.182682, 0.260852, 0.46668, 0.672513, 1.2145, 1.75648", \
                        "0.0139832, 0.018274, 0.0225622, 0.0338417, 0.0451477, 0.0748506, 0.104512, 0.182681, 0.260851, 0.46668, 0.672512, 1.2145, 1.75648", \
                        "0.0193896, 0.0222094, 0.0254313, 0.0349368, 0.0453643, 0.0748306, 0.104533, 0.182689, 0.26085, 0.466682, 0.672514, 1.2145, 1.75648", \
                        "0.0260904, 0.0296812, 0.0327226, 0.0403314, 0.0492148, 0.0757192, 0.104518, 0.18268, 0.26085, 0.466676, 0.672508, 1.2145, 1.75648", \
                        "0.0317427, 0.0358773, 0.0395534, 0.0477528, 0.0553236, 0.0792014, 0.10596, 0.182676, 0.260839, 0.466679, 0.672514, 1.2145, 1.75648", \
                        "0.043193, 0.048559, 0.0532013, 0.0636382, 0.0724851, 0.0926241, 0.115512, 0.184881, 0.260842, 0.466681, 0.672514, 1.2145, 1.75648", \
                        "0.0530344, 0.0595352, 0.0651719, 0.0774721, 0.0876908, 0.109953, 0.129921, 0.192724, 0.263812, 0.466682, 0.672514, 1.2145, 1.75648", \
                        "0.0719013, 0.0807742, 0.0883678, 0.104904, 0.118258, 0.146393, 0.169323, 0.222922, 0.284359, 0.470103, 0.672513, 1.2145, 1.75648", \
                        "0.0879042, 0.098547, 0.107854, 0.128099, 0.144486, 0.178238, 0.20511, 0.262168, 0.316025, 0.485739, 0.676539, 1.2145, 1.75648", \
                        "0.104427, 0.116737, 0.127631, 0.151589, 0.171077, 0.211028, 0.242295, 0.307027, 0.36024, 0.514086, 0.692591, 1.2145, 1.75648", \
                        "0.119707, 0.133371, 0.145579, 0.172697, 0.194979, 0.240679, 0.276223, 0.348504, 0.406667, 0.549988, 0.717287, 1.21785, 1.75648", \
                        "0.134195, 0.149004, 0.162308, 0.192156, 0.216902, 0.267974, 0.307589, 0.387278, 0.45038, 0.591211, 0.748331, 1.22884, 1.75648", \
                        "0.148112, 0.163916, 0.178174, 0.210431, 0.237372, 0.293376, 0.336901, 0.423829, 0.491807, 0.636152, 0.784272, 1.2459, 1.75968") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636") ;
                    values ("0.015964, 0.0184693, 0.0208739, 0.0269578, 0.032857, 0.0481425, 0.0633753, 0.103344, 0.143253, 0.248278, 0.353279, 0.629733, 0.906174", \
                        "0.0199278, 0.022417, 0.0248462, 0.0310395, 0.0370455, 0.0525142, 0.0678214, 0.107875, 0.147821, 0.252884, 0.3579, 0.634371, 0.910817", \
                        "0.0262486, 0.0300355, 0.0333914, 0.0409026, 0.0471914, 0.062769, 0.0781574, 0.118338, 0.158347, 0.263484, 0.36853, 0.645032, 0.921491", \
                        "0.0303753, 0.0352727, 0.0396109, 0.049306, 0.0574395, 0.0748717, 0.0902481, 0.130464, 0.170508, 0.275696, 0.380766, 0.657296, 0.933767", \
                        "0.0329217, 0.0387536, 0.0439052, 0.0554319, 0.0650805, 0.0857245, 0.10252, 0.142691, 0.182733, 0.287937, 0.393019, 0.669564, 0.946043", \
                        "0.0356481, 0.0432539, 0.0499787, 0.0650023, 0.0775404, 0.104285, 0.125909, 0.171182, 0.211123, 0.31626, 0.421333, 0.69788, 0.974362", \
                        "0.035914, 0.0449951, 0.0530195, 0.0709333, 0.0858992, 0.117741, 0.143427, 0.19692, 0.23979, 0.344739, 0.44975, 0.726248, 1.00272", \
                        "0.0319195, 0.0437399, 0.0541732, 0.0775098, 0.09704, 0.138564, 0.171987, 0.241259, 0.296335, 0.410912, 0.515627, 0.791842, 1.06821", \
                        "0.0244844, 0.0384513, 0.0508417, 0.0785693, 0.101822, 0.151316, 0.191179, 0.273633, 0.338981, 0.473591, 0.581986, 0.857714, 1.1339", \
                        "0.0135206, 0.0296002, 0.0438757, 0.0758867, 0.102792, 0.160163, 0.206438, 0.302129, 0.377834, 0.533199, 0.656368, 0.933962, 1.20984", \
                        "0.000912166, 0.0188257, 0.034739, 0.070492, 0.100572, 0.164864, 0.216811, 0.324281, 0.40925, 0.58326, 0.720734, 1.01054, 1.28602", \
                        "-0.0128386, 0.00671723, 0.0241025, 0.0631825, 0.0961115, 0.16662, 0.223682, 0.341864, 0.4353, 0.626398, 0.777028, 1.08741, 1.36243", \
                        "-0.027414, -0.00638574, 0.0123278, 0.0544431, 0.0899717, 0.166158, 0.227907, 0.355955, 0.457231, 0.664205, 0.827092, 1.16166, 1.43906") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.1149606, 0.166636") ;
                    values ("0.0103859, 0.0133264, 0.0162461, 0.0239635, 0.0316836, 0.0519817, 0.0722358, 0.1255, 0.178785, 0.319167, 0.459539, 0.829151, 1.19877", \
                        "0.0112365, 0.0137538, 0.0164404, 0.0239907, 0.0317103, 0.051953, 0.0722009, 0.125482, 0.178806, 0.319157, 0.459536, 0.829154, 1.19876", \
                        "0.0165722, 0.0194459, 0.0220883, 0.0277642, 0.0340992, 0.0524607, 0.0722115, 0.125479, 0.1788, 0.319161, 0.459538, 0.829153, 1.19877", \
                        "0.0216448, 0.0249905, 0.0280691, 0.035183, 0.0412095, 0.0569714, 0.074552, 0.125507, 0.17881, 0.319168, 0.459529, 0.829154, 1.19877", \
                        "0.0263522, 0.0302294, 0.0336902, 0.0415842, 0.0484901, 0.0639336, 0.0797999, 0.127213, 0.178811, 0.31917, 0.459538, 0.82915, 1.19877", \
                        "0.0359112, 0.0408564, 0.0452434, 0.0549059, 0.0631679, 0.0815183, 0.0971776, 0.138011, 0.184394, 0.319167, 0.45953, 0.829154, 1.19877", \
                        "0.0442985, 0.0502367, 0.0553648, 0.0667704, 0.0763103, 0.0970616, 0.114611, 0.154334, 0.196264, 0.322269, 0.459539, 0.829152, 1.19877", \
                        "0.0611488, 0.0688451, 0.0755806, 0.0903297, 0.102506, 0.128507, 0.149866, 0.196297, 0.235915, 0.345267, 0.469627, 0.829154, 1.19876", \
                        "0.0760284, 0.085145, 0.0931759, 0.110741, 0.125264, 0.155967, 0.180808, 0.233766, 0.278013, 0.381109, 0.494416, 0.832924, 1.19876", \
                        "0.0917946, 0.102352, 0.111589, 0.131979, 0.148828, 0.184373, 0.212915, 0.272889, 0.322106, 0.43039, 0.53401, 0.850397, 1.201", \
                        "0.106583, 0.118341, 0.128663, 0.151531, 0.170468, 0.210357, 0.242315, 0.308853, 0.362796, 0.479633, 0.581064, 0.877952, 1.21348", \
                        "0.120699, 0.133556, 0.144851, 0.169895, 0.190694, 0.234569, 0.269671, 0.3424, 0.400857, 0.52593, 0.631639, 0.912895, 1.23443", \
                        "0.134323, 0.148144, 0.160304, 0.187343, 0.209864, 0.257407, 0.295465, 0.374029, 0.436808, 0.569814, 0.681018, 0.953534, 1.26198") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636") ;
                    values ("0.0283135, 0.0299651, 0.0315999, 0.0348062, 0.0430664, 0.0511519, 0.0721012, 0.0931072, 0.148173, 0.20312, 0.347654, 0.492121, 1.25273", \
                        "0.0336716, 0.0353364, 0.0369779, 0.040219, 0.0485763, 0.0567767, 0.0780014, 0.0990846, 0.154253, 0.209248, 0.353835, 0.498324, 1.25896", \
                        "0.0472614, 0.0488839, 0.0505046, 0.053708, 0.0620318, 0.0702363, 0.0915731, 0.112726, 0.168029, 0.223103, 0.367791, 0.512325, 1.27303", \
                        "0.0619132, 0.0639464, 0.0658971, 0.0695572, 0.0780719, 0.0862178, 0.107493, 0.128639, 0.183982, 0.2391, 0.383864, 0.528438, 1.28921", \
                        "0.0743013, 0.0767277, 0.0790277, 0.0834092, 0.0935446, 0.102419, 0.123606, 0.144702, 0.200019, 0.25515, 0.399956, 0.544558, 1.30539", \
                        "0.0982416, 0.101442, 0.10452, 0.110268, 0.123631, 0.135193, 0.160647, 0.18209, 0.237245, 0.29233, 0.437141, 0.581772, 1.34269", \
                        "0.118484, 0.122331, 0.126043, 0.132967, 0.14911, 0.163059, 0.193555, 0.218689, 0.27471, 0.329701, 0.474434, 0.619057, 1.38", \
                        "0.157788, 0.16285, 0.167771, 0.176953, 0.198416, 0.216941, 0.257411, 0.29054, 0.359893, 0.416311, 0.560724, 0.705231, 1.4661", \
                        "0.191506, 0.197583, 0.203425, 0.214455, 0.240213, 0.262547, 0.311436, 0.351435, 0.434766, 0.501014, 0.647354, 0.791673, 1.5523", \
                        "0.226596, 0.233642, 0.240335, 0.253105, 0.283011, 0.309105, 0.366388, 0.413362, 0.511056, 0.588377, 0.747483, 0.891557, 1.65177", \
                        "0.259113, 0.266937, 0.274406, 0.288604, 0.322099, 0.351446, 0.416109, 0.469278, 0.579979, 0.667411, 0.845811, 0.991652, 1.75135", \
                        "0.289919, 0.298387, 0.30653, 0.322013, 0.358635, 0.390823, 0.462082, 0.520886, 0.643509, 0.74031, 0.937177, 1.0919, 1.85105", \
                        "0.319384, 0.328491, 0.337262, 0.353867, 0.393282, 0.428039, 0.505254, 0.569204, 0.702871, 0.808434, 1.02271, 1.19029, 1.95084") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636") ;
                    values ("0.0205964, 0.0227586, 0.0249232, 0.0292292, 0.0405801, 0.0519171, 0.0816891, 0.111456, 0.189725, 0.267961, 0.473919, 0.67983, 1.764", \
                        "0.0205919, 0.0227654, 0.02493, 0.0292394, 0.0405915, 0.0519279, 0.081691, 0.111454, 0.189725, 0.267963, 0.473919, 0.67983, 1.764", \
                        "0.0226167, 0.0244852, 0.0263851, 0.0302363, 0.0408228, 0.051935, 0.0817041, 0.11146, 0.189719, 0.267952, 0.473916, 0.679829, 1.764", \
                        "0.0289514, 0.0304792, 0.0320389, 0.0352776, 0.0444268, 0.0542762, 0.0820282, 0.111448, 0.189723, 0.267967, 0.47392, 0.679829, 1.76399", \
                        "0.0347661, 0.0367616, 0.0386608, 0.0421751, 0.0503174, 0.0591129, 0.0846679, 0.112296, 0.18971, 0.267953, 0.473913, 0.679828, 1.764", \
                        "0.0467738, 0.0493058, 0.0516576, 0.0560051, 0.066095, 0.0747992, 0.0961889, 0.120368, 0.191328, 0.267952, 0.473916, 0.679829, 1.764", \
                        "0.0573435, 0.06036, 0.0631811, 0.0683917, 0.0801108, 0.0901577, 0.112119, 0.133434, 0.198315, 0.270332, 0.473918, 0.67983, 1.764", \
                        "0.0780775, 0.0821007, 0.0858506, 0.0928056, 0.108258, 0.121165, 0.148786, 0.171628, 0.226691, 0.289504, 0.476862, 0.67983, 1.764", \
                        "0.0952607, 0.100284, 0.104942, 0.113439, 0.132313, 0.147962, 0.180902, 0.207498, 0.264451, 0.319912, 0.491715, 0.68343, 1.764", \
                        "0.112675, 0.118558, 0.124086, 0.134182, 0.156684, 0.175289, 0.21408, 0.244902, 0.309362, 0.362877, 0.519184, 0.698847, 1.764", \
                        "0.128257, 0.134938, 0.141209, 0.152752, 0.178521, 0.199822, 0.244172, 0.27911, 0.350919, 0.409029, 0.554259, 0.722919, 1.764", \
                        "0.142618, 0.150031, 0.156969, 0.169794, 0.198477, 0.222292, 0.271865, 0.310774, 0.389811, 0.452763, 0.594725, 0.753358, 1.764", \
                        "0.156081, 0.164111, 0.171697, 0.185651, 0.217014, 0.243142, 0.297655, 0.34035, 0.426476, 0.494252, 0.638984, 0.788728, 1.76697") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636") ;
                    values ("0.0194987, 0.0207235, 0.0219327, 0.0242814, 0.0302475, 0.0361109, 0.0512847, 0.0664962, 0.10644, 0.14634, 0.251355, 0.356352, 0.909243", \
                        "0.0233181, 0.0245695, 0.0257913, 0.0281912, 0.0343081, 0.0402659, 0.0557031, 0.0709663, 0.110975, 0.150902, 0.255946, 0.360954, 0.913861", \
                        "0.0299771, 0.0315602, 0.0330733, 0.0359298, 0.042791, 0.0489957, 0.0645851, 0.0799467, 0.120086, 0.160074, 0.265186, 0.370222, 0.923168", \
                        "0.0351343, 0.0371204, 0.0389998, 0.042491, 0.0505957, 0.0577836, 0.0746507, 0.0901414, 0.130432, 0.170496, 0.275696, 0.380769, 0.933772", \
                        "0.0386782, 0.0410571, 0.0432903, 0.0474319, 0.0568781, 0.0650503, 0.0836307, 0.10018, 0.140723, 0.180869, 0.286167, 0.391282, 0.944346", \
                        "0.0433744, 0.0465364, 0.0495159, 0.0549987, 0.0673681, 0.077851, 0.100694, 0.119992, 0.164136, 0.204619, 0.310193, 0.415427, 0.968675", \
                        "0.045219, 0.0490798, 0.052698, 0.0593644, 0.0743431, 0.0869449, 0.114003, 0.136263, 0.185132, 0.228039, 0.33409, 0.439478, 0.992955", \
                        "0.0437763, 0.049011, 0.0538938, 0.0628917, 0.0830216, 0.0998525, 0.135596, 0.164438, 0.224923, 0.274914, 0.388683, 0.49457, 1.04878", \
                        "0.0379335, 0.0443159, 0.0502996, 0.0613012, 0.0858149, 0.106261, 0.149515, 0.18419, 0.255939, 0.313521, 0.438932, 0.549181, 1.10441", \
                        "0.028167, 0.0357937, 0.0428487, 0.0558419, 0.0847779, 0.108887, 0.159788, 0.200473, 0.284117, 0.35035, 0.489878, 0.608443, 1.16829", \
                        "0.0165385, 0.025169, 0.0332189, 0.0479409, 0.080783, 0.108152, 0.165921, 0.212037, 0.306553, 0.380941, 0.53489, 0.662041, 1.23191", \
                        "0.00370631, 0.0132252, 0.0221189, 0.0383923, 0.0747504, 0.105065, 0.16908, 0.220176, 0.324746, 0.406771, 0.57493, 0.711013, 1.29529", \
                        "-0.00994248, 0.000364506, 0.0100056, 0.0276736, 0.067217, 0.100222, 0.169985, 0.225698, 0.339648, 0.428869, 0.610749, 0.755986, 1.35841") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.0007041375, 0.000908275, 0.00131655, 0.00239157, 0.00346659, 0.00629723, 0.00912787, 0.01658118, 0.0240345, 0.04365985, 0.0632852, 0.166636") ;
                    values ("0.0103847, 0.0118617, 0.0133325, 0.0162401, 0.023983, 0.0316796, 0.0519715, 0.072181, 0.125494, 0.178809, 0.319164, 0.459532, 1.19876", \
                        "0.0106715, 0.0120261, 0.0134548, 0.0163017, 0.0239706, 0.0317102, 0.0520146, 0.0722088, 0.12551, 0.178807, 0.319171, 0.459535, 1.19877", \
                        "0.0141407, 0.0154306, 0.0167678, 0.0192593, 0.0258722, 0.0329474, 0.0523392, 0.0722438, 0.12551, 0.178798, 0.31917, 0.459538, 1.19877", \
                        "0.0184067, 0.0197865, 0.0211227, 0.0237734, 0.0305203, 0.0369969, 0.0547861, 0.0736406, 0.12555, 0.17881, 0.319168, 0.459529, 1.19877", \
                        "0.02252, 0.0240145, 0.0254975, 0.0283108, 0.0352547, 0.0419398, 0.058835, 0.0765617, 0.12668, 0.178912, 0.319159, 0.459538, 1.19877", \
                        "0.0313175, 0.0330911, 0.0348265, 0.0380921, 0.0459876, 0.0531971, 0.0705814, 0.0873743, 0.132973, 0.182377, 0.319264, 0.459535, 1.19877", \
                        "0.0393216, 0.0414324, 0.0433834, 0.0471486, 0.0559407, 0.063769, 0.0822479, 0.0994189, 0.143057, 0.189398, 0.321536, 0.45963, 1.19877", \
                        "0.0562349, 0.0587569, 0.0611988, 0.0658419, 0.0765975, 0.0860295, 0.107458, 0.126329, 0.171468, 0.214762, 0.335287, 0.466357, 1.19876", \
                        "0.071697, 0.0746435, 0.0774443, 0.0827526, 0.0951628, 0.106067, 0.130402, 0.151246, 0.199324, 0.243582, 0.357695, 0.481228, 1.19876", \
                        "0.0884835, 0.0917324, 0.0948867, 0.100854, 0.114921, 0.127282, 0.154665, 0.177885, 0.22987, 0.276073, 0.390356, 0.505907, 1.20152", \
                        "0.104339, 0.107878, 0.111309, 0.117848, 0.133391, 0.147035, 0.177306, 0.202734, 0.258727, 0.307345, 0.423976, 0.536667, 1.20967", \
                        "0.119445, 0.123207, 0.126869, 0.133939, 0.15079, 0.165648, 0.198621, 0.226169, 0.286146, 0.337346, 0.45716, 0.570525, 1.22232", \
                        "0.133796, 0.137803, 0.141742, 0.14929, 0.167382, 0.183385, 0.218848, 0.248447, 0.312328, 0.366164, 0.489711, 0.604291, 1.23893") ;
                }
            }
        }
    }
}
