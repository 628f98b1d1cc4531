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
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.016649345, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.0110634, 0.011544, 0.0121217, 0.0140669, 0.0157304, 0.0221617, 0.0282968, 0.0506924, 0.0729401, 0.155937, 0.238865, 0.54941, 0.859901", \
                        "0.0166378, 0.017219, 0.0179014, 0.0199647, 0.0216856, 0.0280391, 0.0341865, 0.0567134, 0.0790297, 0.162115, 0.245071, 0.555647, 0.866177", \
                        "0.0208484, 0.0218769, 0.0227041, 0.0255582, 0.0279801, 0.0348953, 0.0410471, 0.0635947, 0.0859431, 0.169109, 0.252096, 0.562706, 0.873247", \
                        "0.0245366, 0.0256114, 0.0266597, 0.030143, 0.0330897, 0.0415481, 0.047971, 0.0705138, 0.092865, 0.176088, 0.259097, 0.569738, 0.880288", \
                        "0.0313449, 0.0328572, 0.0343376, 0.0389672, 0.042846, 0.0541175, 0.0626975, 0.0865884, 0.108915, 0.192181, 0.275223, 0.585921, 0.896492", \
                        "0.0369856, 0.0388253, 0.0406064, 0.0462577, 0.05103, 0.0647079, 0.0750992, 0.102795, 0.125058, 0.208304, 0.291367, 0.602102, 0.912686", \
                        "0.0476556, 0.0501445, 0.0524544, 0.0600551, 0.066458, 0.0849553, 0.0988917, 0.135634, 0.162219, 0.2456, 0.328647, 0.639414, 0.950021", \
                        "0.0567093, 0.0596589, 0.0624539, 0.0715674, 0.0793033, 0.101759, 0.118741, 0.163375, 0.195342, 0.283042, 0.366021, 0.676758, 0.987371", \
                        "0.074687, 0.0784834, 0.0820271, 0.0938714, 0.104012, 0.133803, 0.15656, 0.216597, 0.259322, 0.368867, 0.452461, 0.762966, 1.07354", \
                        "0.0906019, 0.0950247, 0.0991812, 0.113077, 0.125086, 0.160642, 0.188102, 0.261068, 0.313033, 0.44525, 0.539125, 0.849331, 1.15981", \
                        "0.123561, 0.129072, 0.134288, 0.151819, 0.167062, 0.212861, 0.248764, 0.345838, 0.41567, 0.592748, 0.716732, 1.04891, 1.35902", \
                        "0.13895, 0.144897, 0.150525, 0.169506, 0.186055, 0.236017, 0.275383, 0.382527, 0.460045, 0.656907, 0.794379, 1.14888, 1.45878", \
                        "0.153883, 0.160199, 0.166199, 0.186466, 0.204198, 0.257898, 0.300387, 0.416691, 0.501273, 0.716615, 0.866798, 1.24893, 1.55863") ;
                }
                rise_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.016649345, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.00562543, 0.00594319, 0.00623936, 0.00899359, 0.0111204, 0.0193958, 0.027716, 0.0591697, 0.0906827, 0.208812, 0.326952, 0.769519, 1.21209", \
                        "0.00804367, 0.00807008, 0.00841132, 0.0102886, 0.0120583, 0.0194241, 0.0277306, 0.0591692, 0.0906789, 0.208812, 0.326952, 0.769519, 1.21209", \
                        "0.0105675, 0.0117922, 0.012368, 0.0135688, 0.0144801, 0.0210911, 0.0283876, 0.0591802, 0.0906882, 0.208812, 0.326953, 0.769519, 1.21209", \
                        "0.0132328, 0.0135627, 0.0140659, 0.0161431, 0.0182831, 0.0235801, 0.0301528, 0.0591932, 0.0906919, 0.208812, 0.326952, 0.769519, 1.21209", \
                        "0.0172132, 0.0183934, 0.0188926, 0.0215652, 0.0238619, 0.0312939, 0.0366079, 0.0616691, 0.0909734, 0.2088, 0.326946, 0.769518, 1.21209", \
                        "0.0212125, 0.0223578, 0.0234071, 0.0266952, 0.0292767, 0.0375392, 0.0442394, 0.0666359, 0.0936208, 0.20881, 0.326949, 0.769518, 1.21209", \
                        "0.0293495, 0.0305886, 0.0321014, 0.0365777, 0.0401998, 0.0510301, 0.0593209, 0.0828287, 0.105131, 0.209958, 0.326953, 0.769519, 1.21209", \
                        "0.0361017, 0.0379203, 0.0396686, 0.0450584, 0.0496661, 0.0628071, 0.0726739, 0.0999162, 0.121226, 0.216296, 0.327538, 0.769519, 1.21209", \
                        "0.0500855, 0.0524378, 0.0546893, 0.0620369, 0.0683046, 0.0862381, 0.0995609, 0.134611, 0.160666, 0.243454, 0.341726, 0.769519, 1.21209", \
                        "0.0625276, 0.0652869, 0.0679138, 0.0766956, 0.0842952, 0.106247, 0.122703, 0.165195, 0.195771, 0.280671, 0.367938, 0.770734, 1.21209", \
                        "0.0888292, 0.0921945, 0.0954212, 0.106531, 0.116289, 0.145518, 0.167927, 0.225953, 0.266472, 0.372045, 0.452607, 0.802575, 1.21571", \
                        "0.101281, 0.104891, 0.108337, 0.120284, 0.130879, 0.162986, 0.187863, 0.252827, 0.298064, 0.413792, 0.500099, 0.829711, 1.22698", \
                        "0.113525, 0.117282, 0.12093, 0.133555, 0.144899, 0.179534, 0.206649, 0.278043, 0.327799, 0.453469, 0.545556, 0.86208, 1.24434") ;
                }
                cell_fall ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.016649345, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.0115686, 0.0122549, 0.0128832, 0.0148405, 0.0168898, 0.0238046, 0.0303479, 0.0540341, 0.0773458, 0.164218, 0.250959, 0.575761, 0.900528", \
                        "0.015371, 0.0159694, 0.0166119, 0.0190422, 0.0209841, 0.0279808, 0.0346545, 0.0586172, 0.0820541, 0.169092, 0.255882, 0.580735, 0.905515", \
                        "0.0179149, 0.0188283, 0.0197477, 0.0227497, 0.0254062, 0.0332085, 0.0398634, 0.0639421, 0.0874931, 0.174678, 0.261523, 0.586432, 0.911228", \
                        "0.0198779, 0.0209625, 0.0220391, 0.0255775, 0.0287279, 0.0380209, 0.0452964, 0.0693691, 0.0929618, 0.180262, 0.267148, 0.592109, 0.91692", \
                        "0.0228137, 0.0243528, 0.0256669, 0.0302982, 0.0343463, 0.046331, 0.0558032, 0.0821387, 0.105726, 0.193165, 0.280125, 0.605183, 0.930024", \
                        "0.0245469, 0.0263039, 0.0279263, 0.0334573, 0.0382496, 0.0525938, 0.0638533, 0.0947955, 0.118697, 0.206131, 0.293133, 0.618261, 0.943126", \
                        "0.0260754, 0.0284066, 0.0305445, 0.0378083, 0.0441029, 0.0628397, 0.0775179, 0.117759, 0.147586, 0.236256, 0.323252, 0.648446, 0.973347", \
                        "0.0258269, 0.0285714, 0.0311626, 0.0398093, 0.0473404, 0.0697265, 0.0872947, 0.135276, 0.170782, 0.266676, 0.353547, 0.678694, 1.0036", \
                        "0.0219615, 0.0255201, 0.028901, 0.0401293, 0.0498853, 0.07912, 0.102044, 0.164803, 0.211112, 0.333504, 0.423979, 0.748656, 1.07349", \
                        "0.0158137, 0.0200219, 0.0239753, 0.0372664, 0.0488146, 0.0834997, 0.110813, 0.185727, 0.241026, 0.386828, 0.492696, 0.818938, 1.14357", \
                        "-0.00234017, 0.00299026, 0.00803127, 0.0249685, 0.0397192, 0.0842562, 0.119529, 0.216987, 0.28923, 0.47958, 0.617253, 0.982049, 1.30583", \
                        "-0.0125598, -0.00677417, -0.00129884, 0.0171073, 0.0331728, 0.0817658, 0.120342, 0.227237, 0.306684, 0.516191, 0.667608, 1.06407, 1.38731", \
                        "-0.0232456, -0.0170618, -0.0112109, 0.00852322, 0.0257638, 0.0780373, 0.119602, 0.235108, 0.321163, 0.548379, 0.712556, 1.14171, 1.46902") ;
                }
                fall_transition ("delay_13x13") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.20239249999999998, 0.282311, 0.46652699999999997, 0.650743, 1.0753715, 1.28768575, 1.5") ;
                    index_2 ("0.0005, 0.001186495, 0.00187299, 0.00444459, 0.00701619, 0.016649345, 0.0262825, 0.06236815, 0.0984538, 0.2336299, 0.368806, 0.875173, 1.38154") ;
                    values ("0.00507641, 0.0053995, 0.00572289, 0.00829891, 0.0103602, 0.0183057, 0.0263056, 0.0567218, 0.0872113, 0.201479, 0.315779, 0.743985, 1.17219", \
                        "0.00677842, 0.00700208, 0.00724362, 0.00905573, 0.0108153, 0.0182635, 0.0263648, 0.0567431, 0.0872174, 0.201463, 0.315784, 0.743985, 1.17219", \
                        "0.00933144, 0.00998267, 0.0102942, 0.0123648, 0.0137231, 0.0199252, 0.0268836, 0.0566615, 0.0871635, 0.201482, 0.315781, 0.743979, 1.17219", \
                        "0.0110771, 0.0117722, 0.0121861, 0.0145122, 0.0167997, 0.0227178, 0.0290853, 0.0568278, 0.0872154, 0.20148, 0.315777, 0.743985, 1.1722", \
                        "0.0143407, 0.0158079, 0.0165624, 0.0194395, 0.0221676, 0.0301303, 0.0364523, 0.0601365, 0.0879249, 0.201465, 0.315783, 0.743985, 1.17219", \
                        "0.0181026, 0.0190604, 0.0204822, 0.0239958, 0.0271636, 0.036577, 0.0438976, 0.0661755, 0.0914705, 0.201471, 0.315785, 0.743984, 1.17219", \
                        "0.0248695, 0.0265015, 0.0280021, 0.0329751, 0.0372022, 0.04931, 0.0586368, 0.0847757, 0.106041, 0.204167, 0.31578, 0.743979, 1.17219", \
                        "0.0310089, 0.0330104, 0.0347453, 0.0407766, 0.0458244, 0.0603899, 0.0714954, 0.102006, 0.125219, 0.213383, 0.317958, 0.743984, 1.1722", \
                        "0.0436781, 0.0462554, 0.0486691, 0.0564648, 0.0631062, 0.0822888, 0.0968728, 0.136123, 0.165322, 0.248525, 0.339134, 0.743985, 1.17219", \
                        "0.0552785, 0.0583455, 0.0611106, 0.070405, 0.0782362, 0.101186, 0.118696, 0.165548, 0.199959, 0.293293, 0.373515, 0.74919, 1.17219", \
                        "0.0802373, 0.0839079, 0.0874335, 0.0990798, 0.109109, 0.138766, 0.161729, 0.223297, 0.268045, 0.386531, 0.474993, 0.797995, 1.18423", \
                        "0.0921276, 0.0960786, 0.0998254, 0.112373, 0.123263, 0.155693, 0.180918, 0.248834, 0.298164, 0.427893, 0.523852, 0.834624, 1.20366", \
                        "0.103826, 0.107979, 0.111928, 0.125293, 0.136931, 0.171813, 0.199073, 0.272837, 0.326442, 0.466779, 0.569837, 0.876855, 1.2298") ;
                }
            }
        }
    }
}
