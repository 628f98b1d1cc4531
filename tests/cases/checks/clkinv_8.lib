/* Copied from commit 322d6b0: clkinv_8, a cell without a three-state output */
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
