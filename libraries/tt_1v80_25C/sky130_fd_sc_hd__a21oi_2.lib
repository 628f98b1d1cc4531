library ("ilex_sky130_fd_sc_hd__tt_1v80_25C_fresh") {
    technology (cmos) ;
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
    voltage_map ("VGND", 0.0) ;
    voltage_map ("VNB", 0.0) ;
    voltage_map ("VPB", 1.8) ;
    voltage_map ("VPWR", 1.8) ;
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0") ;
    }
    cell ("sky130_fd_sc_hd__a21oi_2") {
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
        pin ("A1") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.004045908 ;
            rise_capacitance : 0.004049328 ;
            fall_capacitance : 0.004042489 ;
        }
        pin ("A2") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.003957159 ;
            rise_capacitance : 0.003984217 ;
            fall_capacitance : 0.0039301 ;
        }
        pin ("B1") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.004107289 ;
            rise_capacitance : 0.004110017 ;
            fall_capacitance : 0.004104561 ;
        }
        pin ("Y") {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "(!A1&!B1) | (!A2&!B1)" ;
            max_capacitance : 0.128184 ;
            timing () {
                related_pin : "A1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0430044, 0.0498631, 0.066135, 0.104625, 0.198214, 0.431174, 1.01645", \
                        "0.0475703, 0.0542281, 0.0703966, 0.109347, 0.203674, 0.437168, 1.02273", \
                        "0.0598893, 0.066263, 0.081959, 0.120587, 0.215408, 0.449759, 1.03591", \
                        "0.0834821, 0.0913215, 0.108629, 0.146766, 0.241168, 0.476091, 1.06312", \
                        "0.122522, 0.133763, 0.157349, 0.204566, 0.301372, 0.536044, 1.12376", \
                        "0.185175, 0.203054, 0.239894, 0.308566, 0.432472, 0.675872, 1.26384", \
                        "0.29889, 0.325484, 0.381068, 0.486209, 0.668334, 0.980769, 1.58842") ;
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0277544, 0.0357032, 0.0556959, 0.105938, 0.232447, 0.551009, 1.35379", \
                        "0.0279038, 0.0357181, 0.0557066, 0.105963, 0.232449, 0.551009, 1.3538", \
                        "0.0283328, 0.0360227, 0.0557803, 0.105941, 0.232436, 0.551002, 1.35379", \
                        "0.0366549, 0.0428534, 0.0599214, 0.106704, 0.232449, 0.551008, 1.3538", \
                        "0.0556297, 0.062722, 0.0802553, 0.121825, 0.236444, 0.551001, 1.3538", \
                        "0.0956454, 0.104326, 0.124817, 0.170767, 0.275508, 0.560955, 1.35379", \
                        "0.166279, 0.177806, 0.205865, 0.266587, 0.388492, 0.651855, 1.37385") ;
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0206438, 0.0232252, 0.0292466, 0.0432876, 0.0768557, 0.159646, 0.366972", \
                        "0.0249719, 0.0275673, 0.0335643, 0.0476571, 0.081272, 0.164095, 0.371434", \
                        "0.0347706, 0.0377477, 0.0441645, 0.0580548, 0.0917369, 0.174621, 0.381991", \
                        "0.0476937, 0.0521186, 0.0617006, 0.0807282, 0.116298, 0.199145, 0.406522", \
                        "0.0607939, 0.0674927, 0.0820118, 0.111085, 0.164231, 0.256367, 0.463396", \
                        "0.0644946, 0.0745791, 0.0968266, 0.141769, 0.224042, 0.363735, 0.595798", \
                        "0.0329913, 0.0482864, 0.0822907, 0.151424, 0.27902, 0.495804, 0.847006") ;
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0157992, 0.0185076, 0.0253015, 0.0424092, 0.0858159, 0.195527, 0.472209", \
                        "0.0154174, 0.0178954, 0.0250073, 0.0424458, 0.0857893, 0.195527, 0.472212", \
                        "0.0193315, 0.0215878, 0.0271897, 0.042999, 0.0857625, 0.195529, 0.472209", \
                        "0.0284456, 0.0318847, 0.0394682, 0.0545113, 0.0902667, 0.195522, 0.472214", \
                        "0.0457205, 0.0510535, 0.0620692, 0.0832633, 0.122442, 0.209212, 0.472207", \
                        "0.0766749, 0.0850722, 0.102424, 0.134723, 0.190639, 0.287898, 0.504174", \
                        "0.130774, 0.144365, 0.172351, 0.22378, 0.30995, 0.449805, 0.687663") ;
                }
            }
            timing () {
                related_pin : "A2" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.060347, 0.0665833, 0.0819144, 0.119482, 0.212488, 0.445197, 1.0305", \
                        "0.0656175, 0.0719681, 0.0874085, 0.125229, 0.218536, 0.45146, 1.03677", \
                        "0.0780486, 0.0843006, 0.099746, 0.13766, 0.231274, 0.46457, 1.05014", \
                        "0.105238, 0.111529, 0.126932, 0.164701, 0.258318, 0.491934, 1.07788", \
                        "0.153389, 0.162066, 0.181779, 0.224933, 0.319501, 0.553224, 1.13955", \
                        "0.234991, 0.247967, 0.277059, 0.336807, 0.453831, 0.694116, 1.28098", \
                        "0.374844, 0.394585, 0.438922, 0.529792, 0.698534, 1.00233, 1.60667") ;
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0411303, 0.0492065, 0.0693905, 0.119901, 0.246689, 0.56562, 1.36878", \
                        "0.0411297, 0.0491762, 0.0693886, 0.119901, 0.246691, 0.565618, 1.36878", \
                        "0.0413148, 0.0493045, 0.0693681, 0.119863, 0.246695, 0.565625, 1.36879", \
                        "0.045586, 0.05283, 0.0714255, 0.120058, 0.246699, 0.565626, 1.36879", \
                        "0.0633566, 0.0708715, 0.0888727, 0.131994, 0.249567, 0.565622, 1.36878", \
                        "0.102497, 0.111388, 0.132075, 0.178592, 0.284888, 0.574316, 1.36878", \
                        "0.172307, 0.185111, 0.214015, 0.274478, 0.396362, 0.661397, 1.38768") ;
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0237529, 0.0263836, 0.0323664, 0.0463838, 0.0799296, 0.162716, 0.370039", \
                        "0.0281971, 0.0306586, 0.0367278, 0.0507602, 0.0843449, 0.167147, 0.374478", \
                        "0.0365564, 0.0394177, 0.0457025, 0.0597467, 0.0934315, 0.176302, 0.383665", \
                        "0.0499472, 0.05358, 0.0617359, 0.0786837, 0.1141, 0.197247, 0.404755", \
                        "0.0655387, 0.0711096, 0.0833778, 0.108101, 0.154594, 0.244917, 0.453106", \
                        "0.073855, 0.0826744, 0.102141, 0.141318, 0.212729, 0.335658, 0.563151", \
                        "0.0491294, 0.0631924, 0.0944137, 0.157454, 0.27185, 0.462897, 0.774035") ;
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0157076, 0.0181883, 0.0251762, 0.0424639, 0.0858053, 0.195523, 0.472214", \
                        "0.0153095, 0.0182921, 0.0252359, 0.0424053, 0.0858319, 0.195508, 0.472216", \
                        "0.0175426, 0.0200434, 0.0263889, 0.0427055, 0.0858191, 0.195521, 0.472213", \
                        "0.0250103, 0.0277492, 0.0342888, 0.049391, 0.0884643, 0.195536, 0.472209", \
                        "0.0407741, 0.0445484, 0.0528065, 0.0704972, 0.108663, 0.203935, 0.472233", \
                        "0.0709155, 0.0764402, 0.088656, 0.113336, 0.160226, 0.255029, 0.492189", \
                        "0.126691, 0.135373, 0.154448, 0.192043, 0.259361, 0.377891, 0.612433") ;
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0484606, 0.0549755, 0.070719, 0.108852, 0.202361, 0.435266, 1.02042", \
                        "0.0522785, 0.0586276, 0.0743568, 0.112717, 0.20672, 0.440133, 1.02559", \
                        "0.063701, 0.0699717, 0.085436, 0.123516, 0.21767, 0.451698, 1.03773", \
                        "0.0925951, 0.0993159, 0.114297, 0.151766, 0.245358, 0.479455, 1.06612", \
                        "0.142516, 0.152506, 0.174638, 0.21972, 0.312866, 0.545971, 1.13256", \
                        "0.223432, 0.238511, 0.272198, 0.340721, 0.466863, 0.703681, 1.28846", \
                        "0.364568, 0.386167, 0.435201, 0.537472, 0.729128, 1.05787, 1.65383") ;
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0411563, 0.0491615, 0.0693587, 0.1199, 0.246688, 0.565619, 1.36878", \
                        "0.0411067, 0.049183, 0.0693497, 0.11986, 0.246691, 0.565624, 1.36879", \
                        "0.0406461, 0.0488757, 0.0692055, 0.119876, 0.24668, 0.565619, 1.36878", \
                        "0.0490774, 0.0555497, 0.0728808, 0.120032, 0.24668, 0.565619, 1.36878", \
                        "0.0709101, 0.0800922, 0.100008, 0.139585, 0.250418, 0.565624, 1.36878", \
                        "0.108833, 0.122209, 0.150286, 0.204727, 0.305441, 0.576867, 1.36879", \
                        "0.169736, 0.189763, 0.232622, 0.314897, 0.457982, 0.708435, 1.39234") ;
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.0108094, 0.0122407, 0.0155575, 0.023659, 0.0433194, 0.0926771, 0.216969", \
                        "0.0149886, 0.0167772, 0.0203612, 0.0286127, 0.0483638, 0.0977763, 0.222096", \
                        "0.0193809, 0.0223623, 0.0284711, 0.0395308, 0.0598211, 0.1093, 0.233656", \
                        "0.0231736, 0.0279949, 0.0377835, 0.0554365, 0.0847137, 0.135804, 0.260125", \
                        "0.0217469, 0.0295552, 0.0451602, 0.0734139, 0.120062, 0.193752, 0.321409", \
                        "0.00345887, 0.0156571, 0.0405514, 0.0856145, 0.160062, 0.27685, 0.457562", \
                        "-0.0615734, -0.0427379, -0.00370184, 0.0677122, 0.186405, 0.372575, 0.65781") ;
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184") ;
                    values ("0.00703069, 0.00932491, 0.0136529, 0.0243563, 0.0502168, 0.11497, 0.278294", \
                        "0.0100555, 0.0110435, 0.0146269, 0.0243999, 0.0501748, 0.114987, 0.278288", \
                        "0.0174624, 0.0186024, 0.0216362, 0.0287811, 0.0510079, 0.114985, 0.278298", \
                        "0.0309496, 0.0324742, 0.0362927, 0.0450774, 0.0629992, 0.117278, 0.278289", \
                        "0.0544345, 0.056645, 0.0622703, 0.0749114, 0.0998401, 0.146247, 0.283133", \
                        "0.09709, 0.100309, 0.108697, 0.127842, 0.165152, 0.231156, 0.348054", \
                        "0.175613, 0.180253, 0.192955, 0.222491, 0.280081, 0.379969, 0.545988") ;
                }
            }
        }
    }
}
