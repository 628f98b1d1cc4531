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
            max_transition : 1.5 ;
        }
        pin ("A2") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.003957159 ;
            rise_capacitance : 0.003984217 ;
            fall_capacitance : 0.0039301 ;
            max_transition : 1.5 ;
        }
        pin ("B1") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.004107289 ;
            rise_capacitance : 0.004110017 ;
            fall_capacitance : 0.004104561 ;
            max_transition : 1.5 ;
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
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0454858, 0.0489483, 0.0523282, 0.060568, 0.0685389, 0.0879322, 0.106777, 0.15362, 0.200049, 0.316504, 0.432694, 0.725244, 1.01767", \
                        "0.0501114, 0.053434, 0.056714, 0.0648293, 0.0727869, 0.0923731, 0.111522, 0.158851, 0.20556, 0.322373, 0.438736, 0.73148, 1.02399", \
                        "0.0627487, 0.0659331, 0.069075, 0.0769053, 0.084644, 0.103947, 0.123041, 0.170566, 0.217552, 0.334885, 0.45155, 0.744678, 1.03737", \
                        "0.0764628, 0.0797764, 0.0829586, 0.0907252, 0.0983602, 0.117396, 0.13631, 0.183649, 0.230641, 0.34819, 0.465058, 0.758502, 1.05136", \
                        "0.0877261, 0.0915322, 0.0951889, 0.103882, 0.111773, 0.130761, 0.149544, 0.196691, 0.243605, 0.361175, 0.478145, 0.771805, 1.06479", \
                        "0.109978, 0.114557, 0.118895, 0.129075, 0.138498, 0.160248, 0.179964, 0.22691, 0.273656, 0.391072, 0.508092, 0.802012, 1.09522", \
                        "0.128671, 0.134104, 0.139207, 0.151004, 0.161735, 0.185982, 0.207849, 0.257198, 0.303893, 0.421185, 0.538162, 0.832168, 1.1255", \
                        "0.163572, 0.170871, 0.177683, 0.193252, 0.207134, 0.237498, 0.263881, 0.321602, 0.372804, 0.490986, 0.607928, 0.901952, 1.19541", \
                        "0.192228, 0.201123, 0.209424, 0.228349, 0.245162, 0.281497, 0.31247, 0.378336, 0.435207, 0.560813, 0.677925, 0.97203, 1.26555", \
                        "0.248743, 0.260488, 0.271462, 0.296494, 0.318734, 0.366749, 0.407306, 0.491345, 0.561126, 0.708804, 0.837298, 1.13392, 1.42767", \
                        "0.301211, 0.31499, 0.327872, 0.35732, 0.383574, 0.440502, 0.488787, 0.588687, 0.670668, 0.83964, 0.982632, 1.29564, 1.58995") ;
                }
                rise_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0277244, 0.031685, 0.0356304, 0.0456417, 0.0556258, 0.0808047, 0.105947, 0.169223, 0.232427, 0.391733, 0.551007, 0.952409, 1.3538", \
                        "0.0277708, 0.0317111, 0.0356777, 0.0456418, 0.0556355, 0.0808092, 0.10593, 0.169227, 0.232433, 0.391733, 0.551006, 0.952408, 1.3538", \
                        "0.0279993, 0.0318886, 0.0358144, 0.0457337, 0.055694, 0.0808274, 0.105947, 0.169209, 0.232445, 0.39174, 0.551008, 0.952408, 1.35379", \
                        "0.0304179, 0.0339392, 0.0375327, 0.046754, 0.056234, 0.0809495, 0.105981, 0.169222, 0.232437, 0.391738, 0.551007, 0.952408, 1.35379", \
                        "0.0345502, 0.0377773, 0.0411346, 0.0498678, 0.0588801, 0.0823185, 0.106383, 0.169238, 0.23243, 0.391732, 0.551003, 0.952406, 1.35379", \
                        "0.0430126, 0.0467501, 0.0504282, 0.0595148, 0.068071, 0.0893727, 0.111852, 0.171225, 0.232655, 0.391737, 0.551007, 0.952406, 1.35379", \
                        "0.0515654, 0.0554035, 0.05922, 0.068513, 0.0775932, 0.0995514, 0.120352, 0.176713, 0.23603, 0.391763, 0.551009, 0.952409, 1.3538", \
                        "0.0710549, 0.0753551, 0.0795704, 0.0897052, 0.0993334, 0.122449, 0.144398, 0.197038, 0.25133, 0.398323, 0.552354, 0.952407, 1.3538", \
                        "0.0896146, 0.0943407, 0.0989462, 0.109979, 0.120451, 0.144967, 0.167808, 0.222106, 0.273965, 0.412395, 0.560575, 0.952447, 1.3538", \
                        "0.128717, 0.13416, 0.139505, 0.152492, 0.164707, 0.192994, 0.218679, 0.277374, 0.33183, 0.462436, 0.597528, 0.967099, 1.35626", \
                        "0.16338, 0.169215, 0.175049, 0.189492, 0.203286, 0.235276, 0.264158, 0.328574, 0.386554, 0.52157, 0.650762, 0.999054, 1.37359") ;
                }
                cell_fall ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0208276, 0.0221339, 0.0234002, 0.0264643, 0.0294017, 0.0364842, 0.0433241, 0.0602146, 0.0768557, 0.118365, 0.159646, 0.263387, 0.366972", \
                        "0.0250387, 0.0263321, 0.0275987, 0.0306697, 0.0336353, 0.0407757, 0.0476784, 0.064612, 0.081272, 0.122804, 0.164095, 0.267845, 0.371434", \
                        "0.0348883, 0.0363887, 0.0378227, 0.041151, 0.0441869, 0.0511743, 0.0580557, 0.0750437, 0.0917369, 0.13331, 0.174621, 0.278393, 0.381991", \
                        "0.0424222, 0.044345, 0.0461729, 0.0503783, 0.0542297, 0.0628179, 0.0703244, 0.087279, 0.103952, 0.145535, 0.186855, 0.290636, 0.394241", \
                        "0.0478406, 0.0500754, 0.052225, 0.0571983, 0.0617459, 0.071857, 0.0807282, 0.0996479, 0.116298, 0.157837, 0.199145, 0.30292, 0.406522", \
                        "0.0560391, 0.0589335, 0.0616329, 0.0680304, 0.073889, 0.0869747, 0.0984139, 0.122746, 0.143234, 0.186429, 0.22765, 0.331342, 0.434911", \
                        "0.060856, 0.0642396, 0.0674779, 0.0750366, 0.0819738, 0.0975387, 0.111085, 0.139981, 0.164231, 0.214352, 0.256367, 0.359895, 0.463396", \
                        "0.065255, 0.0696406, 0.0738406, 0.0836219, 0.0925748, 0.112729, 0.130356, 0.167943, 0.199418, 0.264128, 0.317063, 0.426157, 0.529384", \
                        "0.0644946, 0.0696565, 0.0745791, 0.0861701, 0.0968266, 0.120794, 0.141769, 0.186543, 0.224042, 0.301003, 0.363735, 0.490636, 0.595798", \
                        "0.0525711, 0.059182, 0.0655503, 0.0805101, 0.0942863, 0.125335, 0.152602, 0.210909, 0.259798, 0.360092, 0.441618, 0.605467, 0.737452", \
                        "0.0329913, 0.0407771, 0.0482864, 0.0659523, 0.0822907, 0.119052, 0.151424, 0.220763, 0.27902, 0.398623, 0.495804, 0.690675, 0.847006") ;
                }
                fall_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0153218, 0.0167081, 0.0181064, 0.0216067, 0.0250696, 0.0337172, 0.0423438, 0.0641247, 0.0858159, 0.140655, 0.195527, 0.333872, 0.472209", \
                        "0.015002, 0.0164233, 0.0177996, 0.0214337, 0.0249149, 0.0337089, 0.042361, 0.0641059, 0.0857893, 0.14064, 0.195527, 0.333863, 0.472212", \
                        "0.0190834, 0.0202459, 0.021336, 0.0241997, 0.0271043, 0.0348372, 0.0429698, 0.0640411, 0.0857625, 0.140647, 0.195529, 0.333867, 0.472209", \
                        "0.0235481, 0.0252137, 0.0267377, 0.0301926, 0.033545, 0.0405948, 0.0475337, 0.0663486, 0.0866699, 0.14063, 0.195515, 0.333866, 0.472216", \
                        "0.0279906, 0.0298364, 0.0315908, 0.035538, 0.0391745, 0.0474267, 0.0545113, 0.0716294, 0.0902667, 0.141295, 0.195522, 0.333873, 0.472214", \
                        "0.037312, 0.0396771, 0.0417773, 0.0468194, 0.0512863, 0.0611443, 0.0697167, 0.0884217, 0.104787, 0.149653, 0.199135, 0.333866, 0.472216", \
                        "0.0455978, 0.0483837, 0.0509754, 0.056789, 0.0620271, 0.0734019, 0.0832633, 0.104326, 0.122442, 0.163934, 0.209212, 0.335971, 0.472207", \
                        "0.0622548, 0.0658622, 0.0691699, 0.0768383, 0.0835948, 0.0982915, 0.11068, 0.136755, 0.158679, 0.205087, 0.245637, 0.356689, 0.48082", \
                        "0.0766749, 0.0809965, 0.0850722, 0.0942411, 0.102424, 0.119961, 0.134723, 0.165334, 0.190639, 0.243268, 0.287898, 0.390562, 0.504174", \
                        "0.105518, 0.111322, 0.116719, 0.128966, 0.13983, 0.16303, 0.182451, 0.222202, 0.254536, 0.320162, 0.374193, 0.487822, 0.588161", \
                        "0.130774, 0.137809, 0.144365, 0.159228, 0.172351, 0.200381, 0.22378, 0.271439, 0.30995, 0.387183, 0.449805, 0.578733, 0.687663") ;
                }
            }
            timing () {
                related_pin : "A2" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0633277, 0.066425, 0.0694888, 0.0771077, 0.0846322, 0.103306, 0.121846, 0.168085, 0.21433, 0.330595, 0.446715, 0.739205, 1.03161", \
                        "0.0683802, 0.071503, 0.0745907, 0.0822882, 0.0898918, 0.108772, 0.12744, 0.17407, 0.220428, 0.336837, 0.453026, 0.745592, 1.03803", \
                        "0.0810761, 0.0841717, 0.0872468, 0.0949182, 0.102498, 0.121403, 0.140141, 0.186934, 0.233424, 0.350051, 0.46636, 0.759077, 1.05159", \
                        "0.0951263, 0.0981918, 0.101249, 0.108872, 0.116422, 0.135273, 0.153972, 0.200765, 0.247292, 0.364032, 0.480428, 0.773274, 1.06585", \
                        "0.108648, 0.111765, 0.114852, 0.122471, 0.13002, 0.148819, 0.167485, 0.214236, 0.260756, 0.377537, 0.493984, 0.786923, 1.07955", \
                        "0.135107, 0.138808, 0.14244, 0.151268, 0.1597, 0.17956, 0.198248, 0.244953, 0.291446, 0.408235, 0.524733, 0.817805, 1.11053", \
                        "0.158181, 0.1624, 0.166452, 0.176311, 0.185604, 0.207585, 0.228029, 0.2755, 0.322014, 0.438817, 0.555338, 0.848487, 1.14128", \
                        "0.203031, 0.208462, 0.213644, 0.225908, 0.23743, 0.263921, 0.287972, 0.342503, 0.392016, 0.509186, 0.625805, 0.919095, 1.212", \
                        "0.24058, 0.246999, 0.253224, 0.267975, 0.281656, 0.31271, 0.340451, 0.401895, 0.456494, 0.579322, 0.696167, 0.989673, 1.28268", \
                        "0.313081, 0.321663, 0.329846, 0.349302, 0.367316, 0.40793, 0.443698, 0.520811, 0.586961, 0.730274, 0.856706, 1.15218, 1.44554", \
                        "0.377332, 0.387408, 0.397098, 0.420109, 0.44148, 0.489782, 0.532362, 0.623641, 0.70084, 0.863929, 1.00418, 1.31421, 1.6082") ;
                }
                rise_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.041068, 0.0451007, 0.0491273, 0.0592264, 0.0693118, 0.0946272, 0.119884, 0.183341, 0.246699, 0.406213, 0.565624, 0.967251, 1.36878", \
                        "0.0410878, 0.0451088, 0.0491226, 0.0592392, 0.0693087, 0.0946141, 0.119887, 0.183342, 0.246699, 0.406213, 0.565625, 0.967252, 1.36878", \
                        "0.041132, 0.0451407, 0.0491647, 0.0592609, 0.0693125, 0.0946307, 0.119876, 0.183334, 0.246689, 0.406205, 0.565618, 0.96725, 1.36878", \
                        "0.0417027, 0.0455849, 0.0494987, 0.0594422, 0.0694479, 0.0946486, 0.119873, 0.183335, 0.246689, 0.406206, 0.565618, 0.967249, 1.36878", \
                        "0.0443821, 0.0480968, 0.0518165, 0.0612604, 0.0707672, 0.09507, 0.120005, 0.183343, 0.246683, 0.406203, 0.565619, 0.96725, 1.36878", \
                        "0.0527162, 0.0564442, 0.060119, 0.0688527, 0.0776389, 0.100462, 0.123844, 0.184452, 0.246746, 0.406207, 0.565623, 0.967252, 1.36878", \
                        "0.0607825, 0.0646216, 0.0684822, 0.0778359, 0.0869688, 0.108773, 0.13081, 0.189001, 0.249227, 0.406218, 0.565625, 0.967254, 1.36879", \
                        "0.0798584, 0.0840965, 0.0881917, 0.0982855, 0.107928, 0.131096, 0.153246, 0.20688, 0.262781, 0.411643, 0.566566, 0.967254, 1.36878", \
                        "0.0982731, 0.102939, 0.107423, 0.118303, 0.128663, 0.15313, 0.176102, 0.230866, 0.283532, 0.424593, 0.573988, 0.967265, 1.36878", \
                        "0.136837, 0.142451, 0.147871, 0.16084, 0.172954, 0.200947, 0.226545, 0.285365, 0.340166, 0.471982, 0.60903, 0.980776, 1.37089", \
                        "0.169998, 0.176505, 0.182784, 0.197745, 0.211686, 0.243582, 0.272237, 0.336427, 0.394542, 0.530205, 0.660345, 1.0116, 1.38743") ;
                }
                cell_fall ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0240241, 0.0253191, 0.0265764, 0.0296189, 0.0325412, 0.0396154, 0.0464749, 0.0632929, 0.0799296, 0.121436, 0.162716, 0.266454, 0.370039", \
                        "0.0281367, 0.0294325, 0.0306916, 0.0337637, 0.0367114, 0.0438431, 0.0507493, 0.0677003, 0.0843449, 0.125863, 0.167147, 0.270891, 0.374478", \
                        "0.0366548, 0.0380561, 0.0394166, 0.0426466, 0.0457051, 0.0528335, 0.0597512, 0.0767489, 0.0934315, 0.134996, 0.176302, 0.280069, 0.383665", \
                        "0.0441757, 0.0457896, 0.0473617, 0.0510533, 0.0544946, 0.0624786, 0.0698472, 0.0870643, 0.103803, 0.145449, 0.186794, 0.290603, 0.394219", \
                        "0.0500145, 0.0519017, 0.05367, 0.0578912, 0.0617562, 0.0706277, 0.0786837, 0.0971201, 0.1141, 0.155851, 0.197247, 0.301115, 0.404755", \
                        "0.0595061, 0.0618907, 0.0641707, 0.0695504, 0.0744354, 0.0854996, 0.0953201, 0.116896, 0.136062, 0.179619, 0.221192, 0.325253, 0.428977", \
                        "0.0655933, 0.0684252, 0.071148, 0.0775223, 0.0834018, 0.0965369, 0.108101, 0.133063, 0.154594, 0.202055, 0.244917, 0.349264, 0.453106", \
                        "0.0725516, 0.0762967, 0.0798917, 0.0882909, 0.095998, 0.113338, 0.1285, 0.160839, 0.188102, 0.24527, 0.294369, 0.404111, 0.508379", \
                        "0.073855, 0.0783612, 0.0826744, 0.0928128, 0.102141, 0.123035, 0.141318, 0.180211, 0.212729, 0.279854, 0.335658, 0.455721, 0.563151", \
                        "0.0656786, 0.0716714, 0.0773962, 0.0908807, 0.103294, 0.13115, 0.155477, 0.207142, 0.250173, 0.337985, 0.409323, 0.554928, 0.678001", \
                        "0.0491294, 0.0562961, 0.0631924, 0.0794394, 0.0944137, 0.128042, 0.157454, 0.219882, 0.27185, 0.377557, 0.462897, 0.634156, 0.774035") ;
                }
                fall_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.015259, 0.0166654, 0.0180768, 0.0215932, 0.0250732, 0.0336906, 0.0423906, 0.0640911, 0.0858053, 0.140628, 0.195523, 0.333859, 0.472214", \
                        "0.0151107, 0.0165466, 0.0179721, 0.0214744, 0.0249978, 0.0337272, 0.0423511, 0.0640734, 0.0858319, 0.140645, 0.195508, 0.333871, 0.472216", \
                        "0.0173176, 0.0185242, 0.0197569, 0.0229091, 0.0261656, 0.0344203, 0.0427346, 0.0640965, 0.0858191, 0.140654, 0.195521, 0.333873, 0.472213", \
                        "0.0209747, 0.0222489, 0.0235862, 0.0267816, 0.0298936, 0.0375085, 0.0453012, 0.0654761, 0.0864641, 0.140635, 0.195514, 0.333866, 0.472216", \
                        "0.0247458, 0.0261548, 0.0275035, 0.0308518, 0.0340625, 0.0418979, 0.049391, 0.0684493, 0.0884643, 0.141239, 0.195536, 0.333867, 0.472209", \
                        "0.0330609, 0.0347275, 0.036268, 0.0400996, 0.0436786, 0.0521704, 0.0600399, 0.0788108, 0.0971482, 0.146155, 0.198012, 0.333886, 0.472217", \
                        "0.0407237, 0.0426014, 0.0444348, 0.0487591, 0.0527458, 0.0620292, 0.0704972, 0.0901057, 0.108663, 0.154692, 0.203935, 0.335656, 0.472233", \
                        "0.0566144, 0.0590293, 0.0612828, 0.0666904, 0.07167, 0.0829345, 0.0929586, 0.115189, 0.135147, 0.181732, 0.226722, 0.348059, 0.478209", \
                        "0.0709155, 0.0736936, 0.0764402, 0.0828172, 0.088656, 0.101791, 0.113336, 0.13838, 0.160226, 0.209293, 0.255029, 0.369028, 0.492189", \
                        "0.100359, 0.104086, 0.107617, 0.115915, 0.123518, 0.140404, 0.155071, 0.186231, 0.212597, 0.268992, 0.318598, 0.433734, 0.545496", \
                        "0.126691, 0.131139, 0.135373, 0.145348, 0.154448, 0.174629, 0.192043, 0.228738, 0.259361, 0.323328, 0.377891, 0.499185, 0.612433") ;
                }
            }
            timing () {
                related_pin : "B1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0488565, 0.0520968, 0.0552986, 0.0632321, 0.0710192, 0.0902461, 0.109137, 0.156005, 0.202381, 0.318983, 0.435266, 0.727935, 1.02042", \
                        "0.0524434, 0.055646, 0.058818, 0.0667093, 0.0744912, 0.0937906, 0.112798, 0.160017, 0.206721, 0.323672, 0.440133, 0.733016, 1.0256", \
                        "0.0638567, 0.0669776, 0.0700822, 0.0778267, 0.0854982, 0.104618, 0.123552, 0.170806, 0.21767, 0.334976, 0.451698, 0.744961, 1.03773", \
                        "0.0783851, 0.0814194, 0.0844555, 0.0920696, 0.0996484, 0.118581, 0.137384, 0.18445, 0.231256, 0.348602, 0.465438, 0.758949, 1.05188", \
                        "0.0927459, 0.0961449, 0.0993804, 0.106865, 0.114306, 0.133087, 0.151777, 0.198658, 0.245358, 0.362607, 0.479455, 0.773083, 1.06612", \
                        "0.119813, 0.124159, 0.128261, 0.138035, 0.147067, 0.167458, 0.185827, 0.23234, 0.278795, 0.395707, 0.51243, 0.806057, 1.0992", \
                        "0.142504, 0.14759, 0.152476, 0.164024, 0.174686, 0.198614, 0.21972, 0.266634, 0.312866, 0.429434, 0.545971, 0.839426, 1.13256", \
                        "0.186151, 0.192749, 0.19906, 0.213927, 0.227616, 0.258471, 0.285525, 0.343527, 0.392529, 0.508317, 0.624396, 0.917268, 1.21017", \
                        "0.223432, 0.231134, 0.238511, 0.256028, 0.272198, 0.308677, 0.340721, 0.409215, 0.466863, 0.588062, 0.703681, 0.995894, 1.28846", \
                        "0.262107, 0.270818, 0.279244, 0.29922, 0.31776, 0.359662, 0.396576, 0.475581, 0.541975, 0.679183, 0.795697, 1.08712, 1.37925", \
                        "0.297944, 0.307543, 0.316812, 0.338822, 0.359326, 0.405879, 0.447008, 0.535245, 0.609435, 0.762413, 0.888095, 1.1788, 1.47047", \
                        "0.331926, 0.342258, 0.352233, 0.376035, 0.398237, 0.448801, 0.49364, 0.59013, 0.671381, 0.83882, 0.975988, 1.27083, 1.56201", \
                        "0.364568, 0.37555, 0.386167, 0.411521, 0.435201, 0.489315, 0.537472, 0.641409, 0.729128, 0.909952, 1.05787, 1.36315, 1.65383") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0410085, 0.0450478, 0.049077, 0.0592005, 0.0692843, 0.0946106, 0.119853, 0.183324, 0.246696, 0.406204, 0.565619, 0.967251, 1.36878", \
                        "0.0409541, 0.045006, 0.0490442, 0.0591776, 0.0692739, 0.0946061, 0.11985, 0.183327, 0.246691, 0.406207, 0.565624, 0.967253, 1.36879", \
                        "0.0404809, 0.0446441, 0.0487732, 0.0590255, 0.0691841, 0.0945905, 0.119853, 0.183319, 0.24668, 0.406205, 0.565619, 0.96725, 1.36878", \
                        "0.0435296, 0.0470982, 0.0507241, 0.0600247, 0.0695324, 0.0943635, 0.119798, 0.183325, 0.246684, 0.406202, 0.565618, 0.967251, 1.36878", \
                        "0.0489791, 0.0521858, 0.0554747, 0.0639834, 0.0727826, 0.0959041, 0.120013, 0.183307, 0.24668, 0.406203, 0.565619, 0.967251, 1.36878", \
                        "0.0609889, 0.0652407, 0.0693099, 0.0783204, 0.0857311, 0.105758, 0.127175, 0.185132, 0.246639, 0.406212, 0.565625, 0.967254, 1.36878", \
                        "0.0708246, 0.0755092, 0.0800392, 0.0904603, 0.100008, 0.120279, 0.139585, 0.192794, 0.250418, 0.406193, 0.565624, 0.967252, 1.36878", \
                        "0.091471, 0.0972788, 0.102742, 0.115337, 0.126792, 0.152166, 0.174427, 0.2224, 0.272709, 0.413687, 0.566264, 0.967249, 1.36878", \
                        "0.108833, 0.115765, 0.122209, 0.137036, 0.150286, 0.179525, 0.204727, 0.258875, 0.305441, 0.434182, 0.576867, 0.967252, 1.36879", \
                        "0.126345, 0.134234, 0.141711, 0.158816, 0.174208, 0.207611, 0.236211, 0.296617, 0.348035, 0.46738, 0.600073, 0.971143, 1.36878", \
                        "0.141918, 0.150759, 0.159083, 0.178232, 0.195451, 0.232862, 0.264697, 0.331296, 0.387147, 0.506985, 0.631194, 0.984642, 1.36988", \
                        "0.156243, 0.16585, 0.174908, 0.195891, 0.21475, 0.255845, 0.290789, 0.363403, 0.423675, 0.550167, 0.667889, 1.00531, 1.37794", \
                        "0.169736, 0.180014, 0.189763, 0.212296, 0.232622, 0.27706, 0.314897, 0.393331, 0.457982, 0.592234, 0.708435, 1.03151, 1.39234") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.0107265, 0.0114764, 0.0121874, 0.0139385, 0.015612, 0.0196728, 0.023644, 0.0334955, 0.0433119, 0.0680093, 0.0926771, 0.154828, 0.216969", \
                        "0.0146515, 0.0156563, 0.0165823, 0.018655, 0.0203998, 0.0245425, 0.0285691, 0.0385182, 0.0483638, 0.073091, 0.0977763, 0.159951, 0.222096", \
                        "0.019185, 0.0207866, 0.0222632, 0.0255651, 0.0284424, 0.0344972, 0.0395086, 0.0499091, 0.0598211, 0.0845909, 0.1093, 0.17149, 0.233656", \
                        "0.0217166, 0.0238244, 0.0257801, 0.0301633, 0.03397, 0.0420215, 0.0486725, 0.0621478, 0.0730484, 0.0978296, 0.122531, 0.184726, 0.24689", \
                        "0.0229529, 0.0254861, 0.0278437, 0.0331116, 0.0377091, 0.0474099, 0.0554365, 0.0716568, 0.0847137, 0.111134, 0.135804, 0.197974, 0.260125", \
                        "0.0232917, 0.0266622, 0.0297687, 0.0367075, 0.0427852, 0.055645, 0.066278, 0.0877801, 0.105017, 0.139253, 0.166567, 0.22862, 0.290707", \
                        "0.0217431, 0.025706, 0.0294816, 0.0377904, 0.0451356, 0.0605953, 0.0734139, 0.0993177, 0.120062, 0.161133, 0.193752, 0.259433, 0.321409", \
                        "0.0140746, 0.0194169, 0.0243177, 0.0353959, 0.0450344, 0.0654855, 0.082436, 0.116758, 0.144234, 0.198478, 0.241333, 0.325701, 0.392623", \
                        "0.00345887, 0.00975115, 0.0156571, 0.0289643, 0.0405514, 0.0651707, 0.0856145, 0.126967, 0.160062, 0.225366, 0.27685, 0.377825, 0.457562", \
                        "-0.0110752, -0.00360495, 0.00316821, 0.0186912, 0.0322874, 0.0611061, 0.0850128, 0.133404, 0.172183, 0.248644, 0.308862, 0.426683, 0.519423", \
                        "-0.0269455, -0.0187486, -0.0109325, 0.00641016, 0.0217378, 0.0542887, 0.081279, 0.136022, 0.179879, 0.26635, 0.334421, 0.467412, 0.57187", \
                        "-0.0438792, -0.0348528, -0.0263922, -0.00720728, 0.00959821, 0.0455134, 0.0753616, 0.135876, 0.184366, 0.280024, 0.3553, 0.502238, 0.617476", \
                        "-0.0615734, -0.0518276, -0.0427379, -0.0219983, -0.00370184, 0.0352758, 0.0677122, 0.13359, 0.186405, 0.290593, 0.372575, 0.532514, 0.65781") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.00088011, 0.00126022, 0.00221827, 0.00317632, 0.00559103, 0.00800574, 0.01409187, 0.020178, 0.0355178, 0.0508576, 0.0895208, 0.128184") ;
                    values ("0.00702545, 0.00799475, 0.00893396, 0.0112945, 0.0135511, 0.0190075, 0.0242837, 0.0373145, 0.0502381, 0.0826195, 0.11497, 0.196635, 0.278294", \
                        "0.00959212, 0.0101033, 0.0107244, 0.0125018, 0.0143982, 0.0193044, 0.0243143, 0.0373221, 0.0501748, 0.0826216, 0.114987, 0.196627, 0.278288", \
                        "0.017403, 0.0179719, 0.0185423, 0.020017, 0.0214716, 0.0248531, 0.0285905, 0.0393268, 0.0510079, 0.0826107, 0.114985, 0.196644, 0.278298", \
                        "0.0244817, 0.0251449, 0.0258213, 0.0275419, 0.0292318, 0.0333068, 0.0370721, 0.0458276, 0.0557691, 0.0841174, 0.115084, 0.196636, 0.278295", \
                        "0.0306999, 0.0314731, 0.0322437, 0.0341881, 0.0361137, 0.0406966, 0.0449342, 0.0544026, 0.0629992, 0.0885229, 0.117278, 0.196625, 0.278289", \
                        "0.0432541, 0.0442107, 0.0451814, 0.0476238, 0.0500231, 0.0556813, 0.0608418, 0.0724461, 0.0824792, 0.104605, 0.129028, 0.200199, 0.278467", \
                        "0.054387, 0.0554518, 0.0566024, 0.0594672, 0.0622505, 0.0688592, 0.0749114, 0.0882545, 0.0998401, 0.124554, 0.146247, 0.210284, 0.283133", \
                        "0.0769359, 0.0783422, 0.0797509, 0.0833393, 0.0868918, 0.0953343, 0.103078, 0.120061, 0.134697, 0.165479, 0.191305, 0.247132, 0.30931", \
                        "0.09709, 0.0986741, 0.100309, 0.104519, 0.108697, 0.118703, 0.127842, 0.147971, 0.165152, 0.201177, 0.231156, 0.2932, 0.348054", \
                        "0.118466, 0.120237, 0.122092, 0.126917, 0.131727, 0.143273, 0.153869, 0.177109, 0.196968, 0.238341, 0.272572, 0.342945, 0.40112", \
                        "0.138438, 0.14038, 0.142439, 0.147826, 0.153202, 0.166116, 0.178003, 0.204071, 0.226314, 0.272546, 0.310632, 0.388577, 0.452618", \
                        "0.157423, 0.159545, 0.16178, 0.167626, 0.173528, 0.187727, 0.20078, 0.229457, 0.253892, 0.304594, 0.34626, 0.431166, 0.500657", \
                        "0.175613, 0.177872, 0.180253, 0.186587, 0.192955, 0.208354, 0.222491, 0.25359, 0.280081, 0.334964, 0.379969, 0.471406, 0.545988") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656 ;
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
            capacitance : 0.01798034 ;
            rise_capacitance : 0.01800728 ;
            fall_capacitance : 0.01795339 ;
            max_transition : 1.5 ;
        }
        pin ("Y") {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "(!A)" ;
            max_capacitance : 1.38154 ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.01664934, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.011075, 0.0116102, 0.0121415, 0.0140567, 0.0158882, 0.0223278, 0.0284523, 0.0506924, 0.0729401, 0.155937, 0.238865, 0.54941, 0.859932", \
                        "0.0165328, 0.0172502, 0.0179203, 0.0199932, 0.0217141, 0.0280404, 0.0342022, 0.0567134, 0.0790297, 0.162115, 0.245071, 0.555647, 0.866178", \
                        "0.0245431, 0.0256792, 0.0267375, 0.0301929, 0.0331057, 0.0415701, 0.047989, 0.0705138, 0.092865, 0.176088, 0.259097, 0.569738, 0.880289", \
                        "0.0313893, 0.0329225, 0.0343472, 0.0389957, 0.0429008, 0.0541556, 0.0627213, 0.0865884, 0.108915, 0.192181, 0.275223, 0.585921, 0.896491", \
                        "0.0370151, 0.038881, 0.0406183, 0.0462886, 0.0510511, 0.0647443, 0.0751096, 0.102795, 0.125058, 0.208304, 0.291367, 0.602102, 0.912687", \
                        "0.0476964, 0.0501723, 0.0524872, 0.060081, 0.0664958, 0.0849569, 0.098894, 0.135634, 0.162219, 0.2456, 0.328647, 0.639414, 0.950021", \
                        "0.0567345, 0.0596891, 0.0624587, 0.0715832, 0.0793253, 0.101772, 0.118746, 0.163375, 0.195342, 0.283042, 0.366021, 0.676758, 0.987371", \
                        "0.0746883, 0.0784773, 0.0820408, 0.0938673, 0.104003, 0.133793, 0.15656, 0.216597, 0.259322, 0.368867, 0.452461, 0.762966, 1.07354", \
                        "0.0905921, 0.0950271, 0.0991807, 0.113077, 0.125086, 0.160647, 0.188102, 0.261068, 0.313033, 0.44525, 0.539125, 0.849331, 1.15981", \
                        "0.107546, 0.112562, 0.117295, 0.133164, 0.146903, 0.18799, 0.219986, 0.305791, 0.367183, 0.522869, 0.632413, 0.949044, 1.25936", \
                        "0.123559, 0.129072, 0.134288, 0.151819, 0.167062, 0.212853, 0.248763, 0.345837, 0.415668, 0.592746, 0.71673, 1.0489, 1.35901", \
                        "0.138953, 0.144897, 0.150525, 0.169506, 0.186055, 0.23601, 0.275383, 0.382527, 0.460045, 0.656907, 0.794379, 1.14888, 1.45878", \
                        "0.153881, 0.160199, 0.166199, 0.186466, 0.204198, 0.257901, 0.300387, 0.416691, 0.501273, 0.716615, 0.866798, 1.24893, 1.55863") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.01664934, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.00496453, 0.00556414, 0.00616847, 0.00842752, 0.0106891, 0.0191438, 0.0275765, 0.0591697, 0.0906827, 0.208812, 0.326952, 0.769519, 1.21209", \
                        "0.00743948, 0.00772728, 0.00805364, 0.00959231, 0.0113776, 0.0191191, 0.0275597, 0.0591692, 0.0906789, 0.208812, 0.326952, 0.769519, 1.21209", \
                        "0.0121296, 0.0128357, 0.0135011, 0.0157227, 0.0177348, 0.0233374, 0.0299604, 0.0591932, 0.0906919, 0.208812, 0.326952, 0.769519, 1.21209", \
                        "0.0167268, 0.017608, 0.0184537, 0.0211976, 0.0235937, 0.0309387, 0.0365514, 0.0616691, 0.0909734, 0.2088, 0.326946, 0.769518, 1.21209", \
                        "0.0208403, 0.0219222, 0.0229242, 0.0262274, 0.0289984, 0.0374039, 0.0441448, 0.0666359, 0.0936208, 0.20881, 0.326949, 0.769518, 1.21209", \
                        "0.0289841, 0.0304467, 0.0318454, 0.0363087, 0.0400484, 0.0508215, 0.0591878, 0.0828287, 0.105131, 0.209958, 0.326953, 0.769519, 1.21209", \
                        "0.0360013, 0.0377947, 0.0394914, 0.0449952, 0.0496085, 0.06271, 0.0726572, 0.0999162, 0.121226, 0.216296, 0.327538, 0.769519, 1.21209", \
                        "0.0500086, 0.0523584, 0.05458, 0.0619737, 0.0682396, 0.0861866, 0.0995609, 0.134611, 0.160666, 0.243454, 0.341726, 0.769519, 1.21209", \
                        "0.0625431, 0.0653075, 0.0679359, 0.0766956, 0.0842952, 0.106262, 0.122703, 0.165195, 0.195771, 0.280671, 0.367938, 0.770734, 1.21209", \
                        "0.0759798, 0.0790555, 0.0820466, 0.092112, 0.100897, 0.126788, 0.146397, 0.196949, 0.232594, 0.327788, 0.407223, 0.782146, 1.21209", \
                        "0.0888187, 0.0921942, 0.0954207, 0.106531, 0.116289, 0.145494, 0.167927, 0.225952, 0.266471, 0.372044, 0.452605, 0.802575, 1.21571", \
                        "0.101276, 0.104891, 0.108337, 0.120284, 0.130879, 0.162969, 0.187863, 0.252827, 0.298064, 0.413792, 0.500099, 0.829711, 1.22698", \
                        "0.113506, 0.117282, 0.12093, 0.133555, 0.144899, 0.179517, 0.206649, 0.278043, 0.327799, 0.453469, 0.545556, 0.86208, 1.24433") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.01664934, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.0116231, 0.012211, 0.0127897, 0.0148888, 0.0168968, 0.0238953, 0.0304607, 0.0540341, 0.0773458, 0.164218, 0.250959, 0.575761, 0.900528", \
                        "0.015326, 0.0160545, 0.0167463, 0.019079, 0.0210223, 0.0279982, 0.034682, 0.0586172, 0.0820541, 0.169092, 0.255882, 0.580735, 0.905515", \
                        "0.019963, 0.021077, 0.0221324, 0.0256766, 0.0287675, 0.0380415, 0.0453092, 0.0693691, 0.0929618, 0.180262, 0.267148, 0.592109, 0.91692", \
                        "0.0228903, 0.0243496, 0.0257274, 0.0303477, 0.0343575, 0.0463847, 0.0558282, 0.0821387, 0.105726, 0.193165, 0.280125, 0.605183, 0.930024", \
                        "0.0245955, 0.0263417, 0.0279957, 0.0335183, 0.0383108, 0.052642, 0.0638778, 0.0947955, 0.118697, 0.206131, 0.293133, 0.618261, 0.943126", \
                        "0.0261245, 0.0284229, 0.0305866, 0.0378362, 0.044115, 0.0628519, 0.077526, 0.117759, 0.147586, 0.236256, 0.323252, 0.648446, 0.973347", \
                        "0.0258548, 0.0285932, 0.0311822, 0.0398383, 0.0473405, 0.0697438, 0.0872866, 0.135276, 0.170782, 0.266676, 0.353547, 0.678694, 1.0036", \
                        "0.0219742, 0.0255318, 0.0288895, 0.0401392, 0.0498948, 0.0791211, 0.102044, 0.164803, 0.211112, 0.333504, 0.423979, 0.748656, 1.07349", \
                        "0.0158108, 0.0200078, 0.0239737, 0.0372664, 0.0488146, 0.0834997, 0.110813, 0.185727, 0.241026, 0.386828, 0.492696, 0.818938, 1.14357", \
                        "0.00722143, 0.012034, 0.0165799, 0.0318386, 0.0451063, 0.0850776, 0.116648, 0.20358, 0.267864, 0.437199, 0.559847, 0.90031, 1.22458", \
                        "-0.00233986, 0.00299054, 0.00803154, 0.0249687, 0.0397194, 0.0842562, 0.119529, 0.216987, 0.289229, 0.479579, 0.617251, 0.982047, 1.30583", \
                        "-0.0125598, -0.00677417, -0.00129884, 0.0171073, 0.0331728, 0.0817658, 0.120342, 0.227237, 0.306684, 0.516191, 0.667608, 1.06407, 1.38731", \
                        "-0.0232456, -0.0170618, -0.0112109, 0.00852322, 0.0257638, 0.0780373, 0.119602, 0.235108, 0.321163, 0.548379, 0.712556, 1.14171, 1.46902") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.287686, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.01664934, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.00433228, 0.00491097, 0.00548688, 0.0076673, 0.0098459, 0.0180104, 0.026171, 0.0567218, 0.0872113, 0.201479, 0.315779, 0.743985, 1.17219", \
                        "0.00614486, 0.0066421, 0.00702162, 0.00863245, 0.0104191, 0.0180091, 0.0261819, 0.0567431, 0.0872174, 0.201463, 0.315784, 0.743985, 1.17219", \
                        "0.0101794, 0.0109512, 0.0116972, 0.0141272, 0.0162167, 0.0225018, 0.028832, 0.0568278, 0.0872154, 0.20148, 0.315777, 0.743985, 1.1722", \
                        "0.014177, 0.0151897, 0.016149, 0.0192849, 0.0219564, 0.0299349, 0.0363292, 0.0601365, 0.0879249, 0.201465, 0.315783, 0.743985, 1.17219", \
                        "0.0176779, 0.0189065, 0.0200625, 0.023827, 0.0269935, 0.0363744, 0.0437914, 0.0661755, 0.0914705, 0.201471, 0.315785, 0.743984, 1.17219", \
                        "0.024676, 0.0263293, 0.0278769, 0.0328569, 0.0370592, 0.0492323, 0.0586071, 0.0847757, 0.106041, 0.204167, 0.31578, 0.743979, 1.17219", \
                        "0.0308617, 0.0328536, 0.0347071, 0.0407167, 0.045766, 0.0603331, 0.071485, 0.102006, 0.125219, 0.213383, 0.317958, 0.743984, 1.1722", \
                        "0.0436303, 0.046196, 0.0485887, 0.0564701, 0.0630946, 0.0822968, 0.0968728, 0.136123, 0.165322, 0.248525, 0.339134, 0.743985, 1.17219", \
                        "0.055324, 0.0583358, 0.0611477, 0.070405, 0.0782362, 0.101186, 0.118696, 0.165548, 0.199959, 0.293293, 0.373515, 0.74919, 1.17219", \
                        "0.0680155, 0.0714042, 0.0746117, 0.0851585, 0.0941968, 0.120757, 0.141165, 0.195763, 0.235586, 0.342032, 0.42271, 0.768625, 1.17344", \
                        "0.0802369, 0.0839074, 0.0874332, 0.0990794, 0.109108, 0.138766, 0.161728, 0.223296, 0.268044, 0.38653, 0.474992, 0.797994, 1.18423", \
                        "0.0921276, 0.0960786, 0.0998254, 0.112373, 0.123263, 0.155693, 0.180918, 0.248834, 0.298164, 0.427893, 0.523852, 0.834624, 1.20366", \
                        "0.103826, 0.107979, 0.111928, 0.125293, 0.136931, 0.171813, 0.199073, 0.272837, 0.326442, 0.466779, 0.569837, 0.876855, 1.2298") ;
                }
            }
        }
    }
}
