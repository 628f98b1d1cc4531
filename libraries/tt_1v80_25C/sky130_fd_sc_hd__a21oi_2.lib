library ("ilex_sky130_fd_sc_hd__tt_1v80_25C_fresh") {
    technology (cmos) ;
    comment : "Made by ilex-ager 0.1.0 char --corner tt_1v80_25C from its own ngspice runs (ngspice-45), grids tt_1v80_25C.toml" ;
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
    lu_table_template ("delay_10x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    lu_table_template ("delay_11x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    lu_table_template ("delay_13x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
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
                cell_rise ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0430044, 0.0464601, 0.0498631, 0.0581592, 0.066135, 0.0856203, 0.104625, 0.151659, 0.198214, 0.314863, 0.431174, 0.723911, 1.01645", \
                        "0.0475703, 0.0508991, 0.0542281, 0.0623796, 0.0703966, 0.0900995, 0.109347, 0.156839, 0.203674, 0.320681, 0.437168, 0.730103, 1.02273", \
                        "0.0598893, 0.0631152, 0.066263, 0.0741843, 0.081959, 0.101388, 0.120587, 0.168294, 0.215408, 0.332954, 0.449759, 0.743097, 1.03591", \
                        "0.072875, 0.0764281, 0.0797599, 0.087729, 0.09542, 0.114605, 0.133627, 0.181158, 0.228297, 0.346068, 0.463086, 0.756757, 1.04975", \
                        "0.0834821, 0.087499, 0.0913215, 0.10038, 0.108629, 0.127858, 0.146766, 0.194105, 0.241168, 0.358969, 0.476091, 0.769983, 1.06312", \
                        "0.104667, 0.109556, 0.114152, 0.124822, 0.134594, 0.156901, 0.177047, 0.224256, 0.271146, 0.388813, 0.505982, 0.800141, 1.09349", \
                        "0.122522, 0.128339, 0.133763, 0.146176, 0.157349, 0.182286, 0.204566, 0.254522, 0.301372, 0.418909, 0.536044, 0.830287, 1.12376", \
                        "0.156459, 0.164179, 0.171349, 0.187624, 0.202031, 0.233262, 0.260161, 0.318603, 0.370188, 0.488735, 0.605827, 0.900081, 1.19368", \
                        "0.185175, 0.194438, 0.203054, 0.222607, 0.239894, 0.277058, 0.308566, 0.375194, 0.432472, 0.558624, 0.675872, 0.970189, 1.26384", \
                        "0.243891, 0.255769, 0.266854, 0.292111, 0.314536, 0.362915, 0.403764, 0.488322, 0.558438, 0.706591, 0.835345, 1.1322, 1.42605", \
                        "0.29889, 0.312636, 0.325484, 0.354864, 0.381068, 0.437934, 0.486209, 0.586211, 0.668334, 0.83759, 0.980769, 1.29405, 1.58842") ;
                }
                rise_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0277544, 0.0316924, 0.0357032, 0.0456441, 0.0556959, 0.0808442, 0.105938, 0.169224, 0.232447, 0.39174, 0.551009, 0.952408, 1.35379", \
                        "0.0279038, 0.0318074, 0.0357181, 0.045738, 0.0557066, 0.0808094, 0.105963, 0.169216, 0.232449, 0.39174, 0.551009, 0.952409, 1.3538", \
                        "0.0283328, 0.0321694, 0.0360227, 0.0457955, 0.0557803, 0.0808573, 0.105941, 0.169227, 0.232436, 0.391729, 0.551002, 0.952404, 1.35379", \
                        "0.0317223, 0.0351538, 0.0385976, 0.047534, 0.0568065, 0.0810448, 0.106007, 0.169222, 0.232445, 0.391735, 0.551005, 0.952405, 1.35379", \
                        "0.0366549, 0.0396804, 0.0428534, 0.0511475, 0.0599214, 0.0828739, 0.106704, 0.169225, 0.232449, 0.391739, 0.551008, 0.952407, 1.3538", \
                        "0.0461428, 0.049577, 0.0530098, 0.0616898, 0.0701057, 0.0906684, 0.1128, 0.171613, 0.232771, 0.391739, 0.551008, 0.952409, 1.3538", \
                        "0.0556297, 0.0591381, 0.062722, 0.0715595, 0.0802553, 0.101567, 0.121825, 0.177494, 0.236444, 0.391768, 0.551001, 0.952407, 1.3538", \
                        "0.0765381, 0.0804764, 0.0844196, 0.093963, 0.103166, 0.125423, 0.146781, 0.198606, 0.25236, 0.398719, 0.552505, 0.952406, 1.35379", \
                        "0.0956454, 0.100021, 0.104326, 0.114811, 0.124817, 0.148451, 0.170767, 0.224152, 0.275508, 0.413118, 0.560955, 0.952462, 1.35379", \
                        "0.133849, 0.139022, 0.144174, 0.156728, 0.1687, 0.196443, 0.221782, 0.279803, 0.333826, 0.463729, 0.598331, 0.967398, 1.35635", \
                        "0.166279, 0.172046, 0.177806, 0.19214, 0.205865, 0.23779, 0.266587, 0.330751, 0.388492, 0.523013, 0.651855, 0.99956, 1.37385") ;
                }
                cell_fall ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0206438, 0.0220093, 0.0232252, 0.0263299, 0.0292466, 0.036404, 0.0432876, 0.0602146, 0.0768557, 0.118365, 0.159646, 0.263387, 0.366972", \
                        "0.0249719, 0.0262572, 0.0275673, 0.0305856, 0.0335643, 0.0407277, 0.0476571, 0.064612, 0.081272, 0.122804, 0.164095, 0.267845, 0.371434", \
                        "0.0347706, 0.0362322, 0.0377477, 0.0410399, 0.0441645, 0.0511606, 0.0580548, 0.0750437, 0.0917369, 0.13331, 0.174621, 0.278393, 0.381991", \
                        "0.0422633, 0.0443319, 0.0460447, 0.05033, 0.0542385, 0.062781, 0.0703287, 0.087279, 0.103952, 0.145535, 0.186855, 0.290636, 0.394241", \
                        "0.0476937, 0.0500414, 0.0521186, 0.0571264, 0.0617006, 0.0718468, 0.0807282, 0.0996479, 0.116298, 0.157837, 0.199145, 0.30292, 0.406522", \
                        "0.0559346, 0.0589209, 0.0615605, 0.0680196, 0.0739225, 0.0869599, 0.0984139, 0.122746, 0.143234, 0.186429, 0.22765, 0.331342, 0.434911", \
                        "0.0607939, 0.0641869, 0.0674927, 0.0750091, 0.0820118, 0.0975387, 0.111085, 0.139981, 0.164231, 0.214352, 0.256367, 0.359895, 0.463396", \
                        "0.065255, 0.0696406, 0.0738406, 0.0836219, 0.0925748, 0.112729, 0.130356, 0.167943, 0.199418, 0.264128, 0.317063, 0.426157, 0.529384", \
                        "0.0644946, 0.0696565, 0.0745791, 0.0861701, 0.0968266, 0.120794, 0.141769, 0.186543, 0.224042, 0.301003, 0.363735, 0.490636, 0.595798", \
                        "0.0525708, 0.0591818, 0.0655502, 0.08051, 0.0942862, 0.125335, 0.152602, 0.210909, 0.259799, 0.360093, 0.441619, 0.605469, 0.737454", \
                        "0.0329913, 0.0407771, 0.0482864, 0.0659523, 0.0822907, 0.119052, 0.151424, 0.220763, 0.27902, 0.398623, 0.495804, 0.690675, 0.847006") ;
                }
                fall_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0157992, 0.0168276, 0.0185076, 0.0218922, 0.0253015, 0.0338949, 0.0424092, 0.0641247, 0.0858159, 0.140655, 0.195527, 0.333872, 0.472209", \
                        "0.0154174, 0.0167439, 0.0178954, 0.0214564, 0.0250073, 0.0338192, 0.0424458, 0.0641059, 0.0857893, 0.14064, 0.195527, 0.333863, 0.472212", \
                        "0.0193315, 0.0205538, 0.0215878, 0.0242354, 0.0271897, 0.0349814, 0.042999, 0.0640411, 0.0857625, 0.140647, 0.195529, 0.333867, 0.472209", \
                        "0.0241434, 0.0253465, 0.0271376, 0.0305553, 0.0336706, 0.0405172, 0.0475325, 0.0663486, 0.0866699, 0.14063, 0.195515, 0.333866, 0.472216", \
                        "0.0284456, 0.0301616, 0.0318847, 0.035747, 0.0394682, 0.0474879, 0.0545113, 0.0716294, 0.0902667, 0.141295, 0.195522, 0.333873, 0.472214", \
                        "0.0374359, 0.0397686, 0.0420377, 0.0469151, 0.0512678, 0.0611725, 0.0697167, 0.0884217, 0.104787, 0.149653, 0.199135, 0.333866, 0.472216", \
                        "0.0457205, 0.0484319, 0.0510535, 0.0568549, 0.0620692, 0.0734019, 0.0832633, 0.104326, 0.122442, 0.163934, 0.209212, 0.335971, 0.472207", \
                        "0.0622548, 0.0658622, 0.0691699, 0.0768383, 0.0835948, 0.0982915, 0.11068, 0.136755, 0.158679, 0.205087, 0.245637, 0.356689, 0.48082", \
                        "0.0766749, 0.0809965, 0.0850722, 0.0942411, 0.102424, 0.119961, 0.134723, 0.165334, 0.190639, 0.243268, 0.287898, 0.390562, 0.504174", \
                        "0.105518, 0.111323, 0.11672, 0.128966, 0.139831, 0.16303, 0.182451, 0.222203, 0.254537, 0.320163, 0.374194, 0.487824, 0.588162", \
                        "0.130774, 0.137809, 0.144365, 0.159228, 0.172351, 0.200381, 0.22378, 0.271439, 0.30995, 0.387183, 0.449805, 0.578733, 0.687663") ;
                }
            }
            timing () {
                related_pin : "A2" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.060347, 0.063422, 0.0665833, 0.0742945, 0.0819144, 0.100822, 0.119482, 0.166119, 0.212488, 0.328954, 0.445197, 0.737873, 1.0305", \
                        "0.0656175, 0.0687567, 0.0719681, 0.07971, 0.0874085, 0.106453, 0.125229, 0.172054, 0.218536, 0.335147, 0.45146, 0.744217, 1.03677", \
                        "0.0780486, 0.0812415, 0.0843006, 0.0921129, 0.099746, 0.118813, 0.13766, 0.184651, 0.231274, 0.34812, 0.46457, 0.7575, 1.05014", \
                        "0.105238, 0.10842, 0.111529, 0.119346, 0.126932, 0.14591, 0.164701, 0.211653, 0.258318, 0.375334, 0.491934, 0.785106, 1.07788", \
                        "0.130777, 0.134701, 0.138495, 0.147539, 0.156174, 0.176543, 0.195384, 0.242304, 0.288947, 0.405976, 0.52263, 0.815938, 1.10881", \
                        "0.153389, 0.157807, 0.162066, 0.172218, 0.181779, 0.204173, 0.224933, 0.272836, 0.319501, 0.436548, 0.553224, 0.84661, 1.13955", \
                        "0.197578, 0.20318, 0.208494, 0.221204, 0.233046, 0.260068, 0.28451, 0.339621, 0.389471, 0.50694, 0.623708, 0.91723, 1.21027", \
                        "0.234991, 0.241588, 0.247967, 0.263084, 0.277059, 0.308687, 0.336807, 0.398874, 0.453831, 0.577135, 0.694116, 0.987838, 1.28098", \
                        "0.308745, 0.317375, 0.325663, 0.345263, 0.363393, 0.40431, 0.440328, 0.517881, 0.584328, 0.728085, 0.854766, 1.15045, 1.44392", \
                        "0.374844, 0.384901, 0.394585, 0.417609, 0.438922, 0.487219, 0.529792, 0.621199, 0.698534, 0.861892, 1.00233, 1.31262, 1.60667") ;
                }
                rise_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0411303, 0.0451689, 0.0492065, 0.0592888, 0.0693905, 0.0946274, 0.119901, 0.183332, 0.246689, 0.406204, 0.56562, 0.967251, 1.36878", \
                        "0.0411297, 0.04513, 0.0491762, 0.0593096, 0.0693886, 0.0946264, 0.119901, 0.183331, 0.246691, 0.406207, 0.565618, 0.96725, 1.36878", \
                        "0.0413148, 0.045317, 0.0493045, 0.0593294, 0.0693681, 0.0946791, 0.119863, 0.183345, 0.246695, 0.406211, 0.565625, 0.967254, 1.36879", \
                        "0.045586, 0.0492151, 0.05283, 0.0620207, 0.0714255, 0.0954286, 0.120058, 0.183344, 0.246699, 0.406212, 0.565626, 0.967254, 1.36879", \
                        "0.0547075, 0.0583052, 0.0619161, 0.0704617, 0.0790444, 0.101373, 0.124522, 0.184732, 0.246785, 0.406213, 0.565625, 0.967254, 1.36878", \
                        "0.0633566, 0.0671473, 0.0708715, 0.079991, 0.0888727, 0.110251, 0.131994, 0.189591, 0.249567, 0.406219, 0.565622, 0.967252, 1.36878", \
                        "0.0835376, 0.0876472, 0.0916657, 0.101432, 0.11081, 0.133465, 0.155213, 0.208221, 0.263651, 0.411983, 0.566683, 0.967249, 1.36878", \
                        "0.102497, 0.107024, 0.111388, 0.122001, 0.132075, 0.156027, 0.178592, 0.232657, 0.284888, 0.425233, 0.574316, 0.967267, 1.36878", \
                        "0.140582, 0.146117, 0.151467, 0.164257, 0.176281, 0.20398, 0.22928, 0.287605, 0.342025, 0.473176, 0.609792, 0.981055, 1.37097", \
                        "0.172307, 0.178808, 0.185111, 0.20007, 0.214015, 0.245858, 0.274478, 0.338481, 0.396362, 0.53158, 0.661397, 1.01209, 1.38768") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0237529, 0.0250522, 0.0263836, 0.0293948, 0.0323664, 0.0394822, 0.0463838, 0.0632929, 0.0799296, 0.121436, 0.162716, 0.266454, 0.370039", \
                        "0.0281971, 0.0294145, 0.0306586, 0.0337547, 0.0367278, 0.0438543, 0.0507602, 0.0677003, 0.0843449, 0.125863, 0.167147, 0.270891, 0.374478", \
                        "0.0365564, 0.038038, 0.0394177, 0.0426254, 0.0457025, 0.05284, 0.0597467, 0.0767489, 0.0934315, 0.134996, 0.176302, 0.280069, 0.383665", \
                        "0.0499472, 0.0518548, 0.05358, 0.0578114, 0.0617359, 0.0706495, 0.0786837, 0.0971201, 0.1141, 0.155851, 0.197247, 0.301115, 0.404755", \
                        "0.059505, 0.0618212, 0.0641764, 0.0695216, 0.0744456, 0.0855042, 0.0953201, 0.116896, 0.136062, 0.179619, 0.221192, 0.325253, 0.428977", \
                        "0.0655387, 0.0684375, 0.0711096, 0.0775392, 0.0833778, 0.0965369, 0.108101, 0.133063, 0.154594, 0.202055, 0.244917, 0.349264, 0.453106", \
                        "0.0725454, 0.0762967, 0.0798917, 0.0882909, 0.095998, 0.113338, 0.1285, 0.160839, 0.188102, 0.24527, 0.294369, 0.404111, 0.508379", \
                        "0.073855, 0.0783612, 0.0826744, 0.0928128, 0.102141, 0.123035, 0.141318, 0.180211, 0.212729, 0.279854, 0.335658, 0.455721, 0.563151", \
                        "0.0656785, 0.0716713, 0.077396, 0.0908807, 0.103294, 0.131151, 0.155477, 0.207143, 0.250174, 0.337986, 0.409324, 0.554929, 0.678003", \
                        "0.0491294, 0.0562961, 0.0631924, 0.0794394, 0.0944137, 0.128042, 0.157454, 0.219882, 0.27185, 0.377557, 0.462897, 0.634156, 0.774035") ;
                }
                fall_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0157076, 0.017131, 0.0181883, 0.0216881, 0.0251762, 0.0338455, 0.0424639, 0.0640911, 0.0858053, 0.140628, 0.195523, 0.333859, 0.472214", \
                        "0.0153095, 0.0169339, 0.0182921, 0.0217829, 0.0252359, 0.0337594, 0.0424053, 0.0640734, 0.0858319, 0.140645, 0.195508, 0.333871, 0.472216", \
                        "0.0175426, 0.0187096, 0.0200434, 0.0232564, 0.0263889, 0.0345446, 0.0427055, 0.0640965, 0.0858191, 0.140654, 0.195521, 0.333873, 0.472213", \
                        "0.0250103, 0.0264954, 0.0277492, 0.0310318, 0.0342888, 0.0419156, 0.049391, 0.0684493, 0.0884643, 0.141239, 0.195536, 0.333867, 0.472209", \
                        "0.0332003, 0.0349216, 0.0364206, 0.0402748, 0.0437246, 0.052127, 0.0600399, 0.0788108, 0.0971482, 0.146155, 0.198012, 0.333886, 0.472217", \
                        "0.0407741, 0.0426851, 0.0445484, 0.0488119, 0.0528065, 0.0620292, 0.0704972, 0.0901057, 0.108663, 0.154692, 0.203935, 0.335656, 0.472233", \
                        "0.0566278, 0.0590293, 0.0612828, 0.0666904, 0.07167, 0.0829345, 0.0929586, 0.115189, 0.135147, 0.181732, 0.226722, 0.348059, 0.478209", \
                        "0.0709155, 0.0736936, 0.0764402, 0.0828172, 0.088656, 0.101791, 0.113336, 0.13838, 0.160226, 0.209293, 0.255029, 0.369028, 0.492189", \
                        "0.100359, 0.104087, 0.107618, 0.115915, 0.123519, 0.140404, 0.155072, 0.186231, 0.212598, 0.268993, 0.318599, 0.433735, 0.545496", \
                        "0.126691, 0.131139, 0.135373, 0.145348, 0.154448, 0.174629, 0.192043, 0.228738, 0.259361, 0.323328, 0.377891, 0.499185, 0.612433") ;
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0484606, 0.0517616, 0.0549755, 0.0628873, 0.070719, 0.0899465, 0.108852, 0.155829, 0.202361, 0.318983, 0.435266, 0.727935, 1.02042", \
                        "0.0522785, 0.0554613, 0.0586276, 0.0666016, 0.0743568, 0.0936874, 0.112717, 0.159972, 0.20672, 0.323672, 0.440133, 0.733016, 1.02559", \
                        "0.063701, 0.06693, 0.0699717, 0.0777576, 0.085436, 0.104571, 0.123516, 0.170791, 0.21767, 0.334976, 0.451698, 0.744961, 1.03773", \
                        "0.0783012, 0.0813609, 0.08438, 0.0920163, 0.0996098, 0.118553, 0.137363, 0.184445, 0.231256, 0.348602, 0.465438, 0.758949, 1.05188", \
                        "0.0925951, 0.0960794, 0.0993159, 0.106842, 0.114297, 0.133069, 0.151766, 0.198658, 0.245358, 0.362607, 0.479455, 0.773083, 1.06612", \
                        "0.11975, 0.124126, 0.12825, 0.138016, 0.147021, 0.167436, 0.18583, 0.23234, 0.278795, 0.395707, 0.51243, 0.806057, 1.0992", \
                        "0.142516, 0.147609, 0.152506, 0.163994, 0.174638, 0.198613, 0.21972, 0.266634, 0.312866, 0.429434, 0.545971, 0.839426, 1.13256", \
                        "0.186151, 0.192749, 0.199031, 0.213927, 0.227616, 0.258471, 0.285525, 0.343527, 0.392529, 0.508317, 0.624396, 0.917268, 1.21017", \
                        "0.223432, 0.231134, 0.238511, 0.256028, 0.272198, 0.308677, 0.340721, 0.409215, 0.466863, 0.588062, 0.703681, 0.995894, 1.28846", \
                        "0.262107, 0.270818, 0.279244, 0.29922, 0.31776, 0.359662, 0.396576, 0.475581, 0.541975, 0.679183, 0.795697, 1.08712, 1.37925", \
                        "0.297945, 0.307544, 0.316813, 0.338823, 0.359327, 0.405881, 0.44701, 0.535247, 0.609436, 0.762415, 0.888097, 1.1788, 1.47047", \
                        "0.331926, 0.342258, 0.352233, 0.376035, 0.398237, 0.448801, 0.49364, 0.59013, 0.671381, 0.83882, 0.975988, 1.27083, 1.56201", \
                        "0.364568, 0.37555, 0.386167, 0.411521, 0.435201, 0.489315, 0.537472, 0.641409, 0.729128, 0.909952, 1.05787, 1.36315, 1.65383") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0411563, 0.0451692, 0.0491615, 0.0593133, 0.0693587, 0.0946444, 0.1199, 0.183337, 0.246688, 0.406204, 0.565619, 0.967251, 1.36878", \
                        "0.0411067, 0.0451558, 0.049183, 0.0592424, 0.0693497, 0.0946708, 0.11986, 0.183346, 0.246691, 0.406207, 0.565624, 0.967253, 1.36879", \
                        "0.0406461, 0.0447728, 0.0488757, 0.0591161, 0.0692055, 0.0946469, 0.119876, 0.183346, 0.24668, 0.406205, 0.565619, 0.96725, 1.36878", \
                        "0.0437208, 0.0472896, 0.0508419, 0.060174, 0.0696066, 0.0944161, 0.119815, 0.183345, 0.246684, 0.406202, 0.565618, 0.967251, 1.36878", \
                        "0.0490774, 0.052286, 0.0555497, 0.0641377, 0.0728808, 0.0959661, 0.120032, 0.183325, 0.24668, 0.406203, 0.565619, 0.967251, 1.36878", \
                        "0.0610578, 0.0654161, 0.0694499, 0.0783184, 0.0857825, 0.105819, 0.12721, 0.185132, 0.246639, 0.406212, 0.565625, 0.967254, 1.36878", \
                        "0.0709101, 0.0756506, 0.0800922, 0.0905196, 0.100008, 0.120282, 0.139585, 0.192794, 0.250418, 0.406193, 0.565624, 0.967252, 1.36878", \
                        "0.091471, 0.0972788, 0.10273, 0.115337, 0.126792, 0.152166, 0.174427, 0.2224, 0.272709, 0.413687, 0.566264, 0.967249, 1.36878", \
                        "0.108833, 0.115765, 0.122209, 0.137036, 0.150286, 0.179525, 0.204727, 0.258875, 0.305441, 0.434182, 0.576867, 0.967252, 1.36879", \
                        "0.126345, 0.134234, 0.141711, 0.158816, 0.174208, 0.207611, 0.236211, 0.296617, 0.348035, 0.46738, 0.600073, 0.971143, 1.36878", \
                        "0.141919, 0.150759, 0.159083, 0.178233, 0.195452, 0.232863, 0.264698, 0.331297, 0.387148, 0.506987, 0.631194, 0.984643, 1.36988", \
                        "0.156243, 0.16585, 0.174908, 0.195891, 0.21475, 0.255845, 0.290789, 0.363403, 0.423675, 0.550167, 0.667889, 1.00531, 1.37794", \
                        "0.169736, 0.180014, 0.189763, 0.212296, 0.232622, 0.27706, 0.314897, 0.393331, 0.457982, 0.592234, 0.708435, 1.03151, 1.39234") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0108094, 0.011475, 0.0122407, 0.0140905, 0.0155575, 0.0196852, 0.023659, 0.0335051, 0.0433194, 0.0680093, 0.0926771, 0.154828, 0.216969", \
                        "0.0149886, 0.0159705, 0.0167772, 0.018634, 0.0203612, 0.024583, 0.0286127, 0.0385186, 0.0483638, 0.073091, 0.0977763, 0.159951, 0.222096", \
                        "0.0193809, 0.0210148, 0.0223623, 0.0256997, 0.0284711, 0.0345343, 0.0395308, 0.0499268, 0.0598211, 0.0845909, 0.1093, 0.17149, 0.233656", \
                        "0.0219605, 0.0239071, 0.0259421, 0.0302471, 0.034003, 0.0420568, 0.0486729, 0.0621464, 0.0730484, 0.0978296, 0.122531, 0.184726, 0.24689", \
                        "0.0231736, 0.0255505, 0.0279949, 0.0332108, 0.0377835, 0.0474517, 0.0554365, 0.0716615, 0.0847137, 0.111134, 0.135804, 0.197974, 0.260125", \
                        "0.0233817, 0.026804, 0.0298564, 0.036791, 0.0428174, 0.0556735, 0.0662993, 0.0877801, 0.105017, 0.139253, 0.166567, 0.22862, 0.290707", \
                        "0.0217469, 0.0258184, 0.0295552, 0.0378412, 0.0451602, 0.0605996, 0.0734139, 0.0993177, 0.120062, 0.161133, 0.193752, 0.259433, 0.321409", \
                        "0.0140746, 0.0194169, 0.0243177, 0.0353959, 0.0450344, 0.0654855, 0.082436, 0.116758, 0.144234, 0.198478, 0.241333, 0.325701, 0.392623", \
                        "0.00345887, 0.00975115, 0.0156571, 0.0289643, 0.0405514, 0.0651707, 0.0856145, 0.126967, 0.160062, 0.225366, 0.27685, 0.377825, 0.457562", \
                        "-0.0110752, -0.00360495, 0.00316821, 0.0186912, 0.0322874, 0.0611061, 0.0850128, 0.133404, 0.172183, 0.248644, 0.308862, 0.426683, 0.519423", \
                        "-0.0269458, -0.0187494, -0.0109329, 0.00641012, 0.0217377, 0.0542884, 0.0812788, 0.136022, 0.179879, 0.26635, 0.334422, 0.467413, 0.571871", \
                        "-0.0438792, -0.0348528, -0.0263922, -0.00720728, 0.00959821, 0.0455134, 0.0753616, 0.135876, 0.184366, 0.280024, 0.3553, 0.502238, 0.617476", \
                        "-0.0615734, -0.0518276, -0.0427379, -0.0219983, -0.00370184, 0.0352758, 0.0677122, 0.13359, 0.186405, 0.290593, 0.372575, 0.532514, 0.65781") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 0.86305725, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.014091870000000001, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.00703069, 0.00810285, 0.00932491, 0.0111758, 0.0136529, 0.0189731, 0.0243563, 0.0373223, 0.0502168, 0.0826195, 0.11497, 0.196635, 0.278294", \
                        "0.0100555, 0.0106037, 0.0110435, 0.0125716, 0.0146269, 0.0194278, 0.0243999, 0.037373, 0.0501748, 0.0826216, 0.114987, 0.196627, 0.278288", \
                        "0.0174624, 0.0180288, 0.0186024, 0.0201925, 0.0216362, 0.0249165, 0.0287811, 0.0393155, 0.0510079, 0.0826107, 0.114985, 0.196644, 0.278298", \
                        "0.0246919, 0.0253204, 0.0260042, 0.0277398, 0.0294499, 0.033479, 0.0371968, 0.0458126, 0.0557691, 0.0841174, 0.115084, 0.196636, 0.278295", \
                        "0.0309496, 0.0316434, 0.0324742, 0.0344336, 0.0362927, 0.0408532, 0.0450774, 0.0544947, 0.0629992, 0.0885229, 0.117278, 0.196625, 0.278289", \
                        "0.0434023, 0.0442345, 0.0453174, 0.047698, 0.0500986, 0.0556802, 0.0609312, 0.0724461, 0.0824792, 0.104605, 0.129028, 0.200199, 0.278467", \
                        "0.0544345, 0.0555235, 0.056645, 0.0594745, 0.0622703, 0.0688438, 0.0749114, 0.0882545, 0.0998401, 0.124554, 0.146247, 0.210284, 0.283133", \
                        "0.0769359, 0.0783422, 0.0797509, 0.0833393, 0.0868918, 0.0953343, 0.103078, 0.120061, 0.134697, 0.165479, 0.191305, 0.247132, 0.30931", \
                        "0.09709, 0.0986741, 0.100309, 0.104519, 0.108697, 0.118703, 0.127842, 0.147971, 0.165152, 0.201177, 0.231156, 0.2932, 0.348054", \
                        "0.118466, 0.120237, 0.122092, 0.126917, 0.131727, 0.143273, 0.153869, 0.177109, 0.196968, 0.238341, 0.272572, 0.342945, 0.40112", \
                        "0.138438, 0.140381, 0.142439, 0.147826, 0.153203, 0.166116, 0.178004, 0.204072, 0.226314, 0.272547, 0.310633, 0.388579, 0.45262", \
                        "0.157423, 0.159545, 0.16178, 0.167626, 0.173528, 0.187727, 0.20078, 0.229457, 0.253892, 0.304594, 0.34626, 0.431166, 0.500657", \
                        "0.175613, 0.177872, 0.180253, 0.186587, 0.192955, 0.208354, 0.222491, 0.25359, 0.280081, 0.334964, 0.379969, 0.471406, 0.545988") ;
                }
            }
        }
    }
}
