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
    lu_table_template ("delay_11x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096 ;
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
        pin ("A0") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.002056088 ;
            rise_capacitance : 0.002059544 ;
            fall_capacitance : 0.002052633 ;
            max_transition : 1.5 ;
        }
        pin ("A1") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.00205623 ;
            rise_capacitance : 0.002059844 ;
            fall_capacitance : 0.002052617 ;
            max_transition : 1.5 ;
        }
        pin ("S") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.004031947 ;
            rise_capacitance : 0.004045728 ;
            fall_capacitance : 0.004018167 ;
            max_transition : 1.5 ;
        }
        pin ("Y") {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "(!A0&!S) | (!A1&S)" ;
            max_capacitance : 0.0686745 ;
            timing () {
                related_pin : "A0" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0598578, 0.0651955, 0.0704214, 0.0821023, 0.0935935, 0.119218, 0.144509, 0.201554, 0.258278, 0.386693, 0.51488, 0.805784, 1.09656", \
                        "0.0628803, 0.0682287, 0.0735165, 0.0853206, 0.0969379, 0.122871, 0.148443, 0.205851, 0.262794, 0.391482, 0.519815, 0.810881, 1.10173", \
                        "0.0733188, 0.0785609, 0.0837682, 0.0954672, 0.107053, 0.133063, 0.158788, 0.216559, 0.273806, 0.402955, 0.531558, 0.822954, 1.11397", \
                        "0.0872568, 0.0923974, 0.0975101, 0.109037, 0.120481, 0.146316, 0.171962, 0.229745, 0.287097, 0.416508, 0.545314, 0.836995, 1.12817", \
                        "0.102072, 0.106977, 0.111971, 0.123344, 0.134683, 0.160323, 0.185839, 0.243488, 0.300821, 0.430319, 0.559239, 0.851121, 1.14243", \
                        "0.131151, 0.137636, 0.143791, 0.156774, 0.168711, 0.193874, 0.219112, 0.276352, 0.33348, 0.462861, 0.591839, 0.883951, 1.17545", \
                        "0.155617, 0.163289, 0.170533, 0.185795, 0.199731, 0.228003, 0.253236, 0.310097, 0.366975, 0.496069, 0.624955, 0.917085, 1.20867", \
                        "0.202644, 0.212497, 0.221822, 0.241453, 0.259382, 0.29553, 0.327303, 0.389391, 0.445725, 0.574056, 0.702535, 0.994321, 1.28587", \
                        "0.242401, 0.254023, 0.265052, 0.288215, 0.309412, 0.352175, 0.389707, 0.462726, 0.525099, 0.653167, 0.781178, 1.0724, 1.36372", \
                        "0.320963, 0.335583, 0.349504, 0.379007, 0.406117, 0.46107, 0.509404, 0.603411, 0.683324, 0.835038, 0.964591, 1.25434, 1.54484", \
                        "0.390187, 0.407068, 0.423163, 0.457396, 0.488967, 0.553386, 0.610331, 0.721448, 0.815981, 0.99498, 1.14452, 1.43796, 1.72752") ;
                }
                rise_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0628439, 0.0696149, 0.0763627, 0.0916258, 0.10681, 0.141127, 0.175285, 0.252684, 0.330019, 0.505662, 0.681313, 1.08033, 1.47936", \
                        "0.0627723, 0.0695743, 0.0763397, 0.0916166, 0.106805, 0.141115, 0.17529, 0.252691, 0.330028, 0.505666, 0.681314, 1.08032, 1.47936", \
                        "0.0633582, 0.0696338, 0.0760756, 0.0915145, 0.106779, 0.14112, 0.17529, 0.252687, 0.330024, 0.505664, 0.681316, 1.08033, 1.47936", \
                        "0.0687075, 0.0740519, 0.0796618, 0.0931313, 0.107255, 0.141064, 0.175286, 0.252693, 0.330027, 0.505661, 0.681316, 1.08033, 1.47936", \
                        "0.0759744, 0.0806726, 0.0856338, 0.097736, 0.11068, 0.142056, 0.175179, 0.252694, 0.330028, 0.505661, 0.681316, 1.08033, 1.47936", \
                        "0.0958222, 0.099406, 0.103199, 0.113184, 0.124087, 0.151212, 0.180767, 0.253256, 0.330016, 0.505666, 0.681318, 1.08032, 1.47936", \
                        "0.110465, 0.115672, 0.120815, 0.131791, 0.141085, 0.165262, 0.191955, 0.258997, 0.331481, 0.505669, 0.681317, 1.08032, 1.47936", \
                        "0.14122, 0.147299, 0.153262, 0.166277, 0.178613, 0.204792, 0.227763, 0.285159, 0.349246, 0.509492, 0.6813, 1.08033, 1.47936", \
                        "0.167799, 0.174789, 0.181606, 0.196491, 0.210501, 0.239749, 0.266442, 0.320885, 0.378538, 0.526044, 0.687639, 1.08032, 1.47936", \
                        "0.218995, 0.227671, 0.236241, 0.255019, 0.272712, 0.309212, 0.341889, 0.407177, 0.46512, 0.59193, 0.734044, 1.09287, 1.47963", \
                        "0.262397, 0.272227, 0.282057, 0.303882, 0.324643, 0.367713, 0.406118, 0.481779, 0.547475, 0.677303, 0.805442, 1.13492, 1.49819") ;
                }
                cell_fall ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0246724, 0.0267013, 0.0286724, 0.033005, 0.0372026, 0.0464648, 0.0556002, 0.076002, 0.0962018, 0.141808, 0.187261, 0.290312, 0.39326", \
                        "0.0290603, 0.0311073, 0.0330895, 0.0374641, 0.0417096, 0.0510533, 0.0602067, 0.0806713, 0.100907, 0.146556, 0.19203, 0.295105, 0.398063", \
                        "0.0393946, 0.0415737, 0.0436397, 0.0478892, 0.0520746, 0.0614525, 0.0706516, 0.0911969, 0.111489, 0.157213, 0.202729, 0.305848, 0.408829", \
                        "0.0478338, 0.0506248, 0.0532352, 0.0587121, 0.0636754, 0.0737049, 0.0828036, 0.103334, 0.123652, 0.169421, 0.214965, 0.318122, 0.42112", \
                        "0.0539048, 0.0571966, 0.0602971, 0.0667652, 0.0726394, 0.0844651, 0.0948394, 0.115587, 0.135879, 0.181658, 0.227213, 0.330388, 0.433398", \
                        "0.0632552, 0.0674987, 0.0714987, 0.0798719, 0.0875114, 0.102796, 0.116166, 0.142151, 0.164323, 0.210035, 0.255562, 0.358722, 0.461731", \
                        "0.06894, 0.0739937, 0.0787338, 0.0886953, 0.0977727, 0.115954, 0.131876, 0.162697, 0.188873, 0.238692, 0.284091, 0.387163, 0.490138", \
                        "0.075019, 0.081526, 0.0877074, 0.100618, 0.112389, 0.13606, 0.156768, 0.196856, 0.230804, 0.294957, 0.348517, 0.453142, 0.555923", \
                        "0.0755887, 0.0832811, 0.0906288, 0.105971, 0.119973, 0.148141, 0.172815, 0.220604, 0.261032, 0.337249, 0.400626, 0.51917, 0.622124", \
                        "0.0659742, 0.0759741, 0.0854247, 0.105329, 0.123492, 0.160165, 0.192309, 0.254609, 0.307348, 0.406616, 0.488854, 0.641682, 0.767704", \
                        "0.0479635, 0.0597877, 0.0710165, 0.094635, 0.116219, 0.159811, 0.198078, 0.272331, 0.335224, 0.45363, 0.551636, 0.733282, 0.88246") ;
                }
                fall_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0191644, 0.0214702, 0.0237741, 0.0289905, 0.0341924, 0.0459808, 0.0577271, 0.0843571, 0.110994, 0.171512, 0.232042, 0.3695, 0.506981", \
                        "0.0195333, 0.0216637, 0.0238043, 0.0289803, 0.0341232, 0.0459738, 0.0576722, 0.0843169, 0.110973, 0.171523, 0.232036, 0.369507, 0.506978", \
                        "0.0258221, 0.0272658, 0.0288146, 0.0326546, 0.0368785, 0.0471499, 0.0581003, 0.0843082, 0.110959, 0.171516, 0.23204, 0.369503, 0.50698", \
                        "0.033249, 0.0350794, 0.0368512, 0.0408563, 0.0443021, 0.0528705, 0.062314, 0.0859277, 0.111278, 0.171513, 0.232019, 0.369509, 0.506972", \
                        "0.0400412, 0.0419546, 0.0439259, 0.0481992, 0.0522712, 0.0608092, 0.0691914, 0.0905007, 0.114015, 0.171623, 0.23203, 0.369504, 0.506979", \
                        "0.0541383, 0.0565171, 0.0587341, 0.0637089, 0.068397, 0.0783941, 0.0876995, 0.106922, 0.126928, 0.17815, 0.234049, 0.369505, 0.506973", \
                        "0.0666265, 0.0693337, 0.0719083, 0.0775512, 0.0828719, 0.0940865, 0.104452, 0.125696, 0.144902, 0.190876, 0.242427, 0.370659, 0.506979", \
                        "0.0915741, 0.0949211, 0.098207, 0.105311, 0.112043, 0.125977, 0.138525, 0.163855, 0.186419, 0.231978, 0.27587, 0.388991, 0.513908", \
                        "0.113439, 0.117361, 0.121193, 0.129572, 0.137459, 0.153794, 0.168412, 0.197582, 0.223166, 0.273941, 0.319036, 0.420909, 0.53565", \
                        "0.157706, 0.162606, 0.167457, 0.178119, 0.188223, 0.209199, 0.227951, 0.264949, 0.296885, 0.358785, 0.412297, 0.518143, 0.616884", \
                        "0.197015, 0.202711, 0.208364, 0.220881, 0.232768, 0.257537, 0.279741, 0.323475, 0.361022, 0.433014, 0.494305, 0.613288, 0.71727") ;
                }
            }
            timing () {
                related_pin : "A1" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0597558, 0.0650964, 0.0703302, 0.082023, 0.0935205, 0.119155, 0.144454, 0.201508, 0.258237, 0.386657, 0.514847, 0.805754, 1.09653", \
                        "0.0628151, 0.0681737, 0.0734668, 0.0852858, 0.0969086, 0.12285, 0.148428, 0.205844, 0.26279, 0.391484, 0.519819, 0.810887, 1.10174", \
                        "0.0732753, 0.0785254, 0.0837403, 0.0954488, 0.107043, 0.133064, 0.158796, 0.216574, 0.273826, 0.40298, 0.531584, 0.822983, 1.114", \
                        "0.0872166, 0.092356, 0.0974771, 0.109017, 0.120471, 0.146319, 0.171973, 0.229766, 0.287123, 0.41654, 0.545348, 0.837032, 1.12821", \
                        "0.102058, 0.106959, 0.111947, 0.123321, 0.134668, 0.160323, 0.185849, 0.24351, 0.300849, 0.430354, 0.559277, 0.851162, 1.14247", \
                        "0.131135, 0.137631, 0.143789, 0.156769, 0.168706, 0.193864, 0.219113, 0.276369, 0.333505, 0.462895, 0.591878, 0.883995, 1.1755", \
                        "0.155612, 0.163287, 0.170532, 0.185795, 0.199732, 0.228003, 0.25323, 0.310108, 0.366996, 0.496101, 0.624993, 0.917129, 1.20872", \
                        "0.202643, 0.212498, 0.221825, 0.241458, 0.259387, 0.295537, 0.327309, 0.389395, 0.445733, 0.574081, 0.702568, 0.994363, 1.28591", \
                        "0.242401, 0.254026, 0.265057, 0.288222, 0.30942, 0.352184, 0.389717, 0.462734, 0.525105, 0.653183, 0.781204, 1.07244, 1.36376", \
                        "0.320966, 0.335588, 0.34951, 0.379015, 0.406127, 0.461081, 0.509417, 0.603424, 0.683336, 0.835048, 0.964602, 1.25436, 1.54487", \
                        "0.390191, 0.407074, 0.42317, 0.457405, 0.488978, 0.553398, 0.610345, 0.721463, 0.815995, 0.994993, 1.14453, 1.43797, 1.72754") ;
                }
                rise_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0628649, 0.0696465, 0.0763973, 0.0916656, 0.106852, 0.141167, 0.175322, 0.25272, 0.330057, 0.505701, 0.681353, 1.08037, 1.4794", \
                        "0.0627597, 0.0695774, 0.0763553, 0.0916473, 0.10684, 0.141149, 0.175328, 0.252728, 0.330067, 0.505706, 0.681354, 1.08037, 1.4794", \
                        "0.0633277, 0.0696066, 0.0760541, 0.0915013, 0.106788, 0.141154, 0.175327, 0.252726, 0.330063, 0.505703, 0.681356, 1.08037, 1.4794", \
                        "0.0686819, 0.0740303, 0.0796411, 0.0931169, 0.107255, 0.141071, 0.175316, 0.25273, 0.330066, 0.5057, 0.681355, 1.08037, 1.4794", \
                        "0.0759488, 0.0806511, 0.0856178, 0.097723, 0.110671, 0.142055, 0.175186, 0.252729, 0.330067, 0.5057, 0.681355, 1.08037, 1.4794", \
                        "0.0957973, 0.0993793, 0.103173, 0.11317, 0.124075, 0.151204, 0.180768, 0.253272, 0.330048, 0.505706, 0.681358, 1.08037, 1.4794", \
                        "0.110449, 0.115654, 0.120799, 0.131774, 0.141068, 0.165255, 0.191952, 0.259004, 0.331498, 0.505709, 0.681357, 1.08037, 1.4794", \
                        "0.141215, 0.147292, 0.153253, 0.166263, 0.1786, 0.204779, 0.227753, 0.28516, 0.349255, 0.509514, 0.681333, 1.08037, 1.4794", \
                        "0.167796, 0.174785, 0.181601, 0.196484, 0.210493, 0.239737, 0.266431, 0.320881, 0.378542, 0.526059, 0.687663, 1.08037, 1.4794", \
                        "0.218997, 0.227672, 0.236238, 0.255017, 0.272708, 0.309205, 0.341881, 0.407169, 0.465114, 0.591936, 0.734056, 1.09289, 1.47967", \
                        "0.2624, 0.272227, 0.282056, 0.303883, 0.324642, 0.367707, 0.406113, 0.481773, 0.547468, 0.677301, 0.805448, 1.13494, 1.49822") ;
                }
                cell_fall ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0248282, 0.0268568, 0.0288292, 0.0331588, 0.0373545, 0.0466123, 0.0557439, 0.0761325, 0.0963243, 0.141921, 0.187369, 0.290413, 0.393358", \
                        "0.0291558, 0.031206, 0.0331903, 0.0375682, 0.0418121, 0.0511526, 0.0603014, 0.0807553, 0.100984, 0.146624, 0.192093, 0.295162, 0.398117", \
                        "0.0394203, 0.0416048, 0.0436698, 0.0479323, 0.0521285, 0.0615152, 0.0707137, 0.0912505, 0.111535, 0.157249, 0.202759, 0.305873, 0.408851", \
                        "0.0478487, 0.0506404, 0.0532506, 0.0587303, 0.0636944, 0.0737352, 0.0828472, 0.103379, 0.12369, 0.169448, 0.214985, 0.318135, 0.421129", \
                        "0.0539118, 0.0572053, 0.0603048, 0.0667755, 0.0726515, 0.0844831, 0.0948635, 0.115626, 0.135917, 0.181683, 0.227231, 0.330396, 0.433402", \
                        "0.0632602, 0.0675031, 0.0715025, 0.0798747, 0.0875155, 0.102801, 0.116174, 0.142166, 0.164348, 0.210064, 0.255581, 0.35873, 0.461732", \
                        "0.0689417, 0.0739909, 0.0787344, 0.0886941, 0.0977712, 0.115954, 0.131877, 0.162703, 0.188885, 0.238718, 0.284117, 0.387173, 0.490141", \
                        "0.0750168, 0.0815223, 0.0877024, 0.100613, 0.112383, 0.136054, 0.156763, 0.196853, 0.230805, 0.294965, 0.348534, 0.453164, 0.555934", \
                        "0.075586, 0.0832767, 0.0906236, 0.105965, 0.119966, 0.148133, 0.172808, 0.220597, 0.261027, 0.337249, 0.400632, 0.51919, 0.622143", \
                        "0.0659689, 0.0759676, 0.0854176, 0.105321, 0.123483, 0.160155, 0.192299, 0.254599, 0.307339, 0.406609, 0.488851, 0.641686, 0.767716", \
                        "0.0479574, 0.0597807, 0.0710088, 0.0946264, 0.11621, 0.159801, 0.198067, 0.27232, 0.335213, 0.453621, 0.551629, 0.73328, 0.882463") ;
                }
                fall_transition ("delay_11x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0192375, 0.0215385, 0.0238364, 0.0290408, 0.0342302, 0.0459961, 0.0577251, 0.0843277, 0.110951, 0.17145, 0.231977, 0.36943, 0.506911", \
                        "0.0196175, 0.0217385, 0.023875, 0.0290492, 0.034178, 0.0460018, 0.0576845, 0.0842939, 0.110926, 0.171463, 0.231972, 0.369438, 0.506908", \
                        "0.0258598, 0.027315, 0.028862, 0.0327103, 0.0369315, 0.0472007, 0.058137, 0.0843102, 0.110929, 0.171458, 0.231976, 0.369434, 0.50691", \
                        "0.033284, 0.0351052, 0.0368967, 0.0408907, 0.0443419, 0.0529103, 0.0623462, 0.0859389, 0.11127, 0.171464, 0.231958, 0.36944, 0.506902", \
                        "0.0400686, 0.0419948, 0.0439255, 0.0482307, 0.0523188, 0.0608481, 0.0692268, 0.090519, 0.114017, 0.171596, 0.231974, 0.369436, 0.506909", \
                        "0.0541253, 0.0565241, 0.0587498, 0.0637203, 0.0684126, 0.0784188, 0.0877239, 0.106945, 0.126937, 0.178138, 0.23402, 0.36944, 0.506903", \
                        "0.0666257, 0.0693354, 0.071909, 0.0775573, 0.082881, 0.0940999, 0.10447, 0.125716, 0.14492, 0.190871, 0.242409, 0.370615, 0.506911", \
                        "0.0915678, 0.0949164, 0.0982052, 0.10531, 0.112046, 0.125983, 0.138535, 0.163868, 0.186434, 0.231987, 0.275864, 0.388966, 0.513868", \
                        "0.113431, 0.117355, 0.121188, 0.129569, 0.137459, 0.153797, 0.168418, 0.197592, 0.223178, 0.273952, 0.319041, 0.420892, 0.535622", \
                        "0.157694, 0.162597, 0.167448, 0.178114, 0.188219, 0.209199, 0.227952, 0.264954, 0.296892, 0.358795, 0.412306, 0.518144, 0.61687", \
                        "0.197003, 0.2027, 0.208356, 0.220874, 0.232764, 0.257535, 0.27974, 0.323478, 0.361027, 0.433022, 0.494314, 0.613294, 0.717269") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0845645, 0.0896439, 0.0946732, 0.10594, 0.11709, 0.142202, 0.167295, 0.223841, 0.280258, 0.408269, 0.536219, 0.826822, 1.11742", \
                        "0.0893168, 0.0944267, 0.0994895, 0.110857, 0.122097, 0.147385, 0.172486, 0.229098, 0.285554, 0.41361, 0.541586, 0.832213, 1.12283", \
                        "0.0983391, 0.103448, 0.108527, 0.119916, 0.1312, 0.156588, 0.181718, 0.238497, 0.295064, 0.423271, 0.551335, 0.842075, 1.13275", \
                        "0.110761, 0.115887, 0.120969, 0.132371, 0.14367, 0.169111, 0.194331, 0.251239, 0.307905, 0.436261, 0.564417, 0.855279, 1.14603", \
                        "0.119102, 0.124227, 0.129306, 0.140736, 0.152066, 0.177589, 0.202844, 0.259804, 0.316516, 0.444954, 0.573164, 0.864096, 1.15488", \
                        "0.124469, 0.129592, 0.134655, 0.146071, 0.157388, 0.182884, 0.208174, 0.265252, 0.321988, 0.450472, 0.578716, 0.869697, 1.16051", \
                        "0.130672, 0.135782, 0.140851, 0.152255, 0.163549, 0.189009, 0.214278, 0.271351, 0.328182, 0.456817, 0.585107, 0.87616, 1.16702", \
                        "0.131956, 0.137078, 0.142149, 0.153557, 0.164836, 0.190276, 0.215531, 0.272587, 0.329412, 0.45809, 0.586489, 0.877585, 1.16847", \
                        "0.125255, 0.130466, 0.13559, 0.147042, 0.158332, 0.183745, 0.208982, 0.26601, 0.322821, 0.451489, 0.579903, 0.871191, 1.16214", \
                        "0.110978, 0.116335, 0.121582, 0.13317, 0.144548, 0.169991, 0.195225, 0.252241, 0.309046, 0.437709, 0.566122, 0.857412, 1.14846") ;
                }
                rise_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0512606, 0.0579469, 0.0645993, 0.0797207, 0.0948096, 0.129024, 0.163191, 0.240711, 0.318182, 0.494063, 0.669888, 1.06917, 1.46839", \
                        "0.0514085, 0.0580867, 0.064757, 0.0798888, 0.0949815, 0.129212, 0.163376, 0.24089, 0.318349, 0.494208, 0.670013, 1.06926, 1.46847", \
                        "0.0514926, 0.0581771, 0.0648432, 0.0799907, 0.0950999, 0.129339, 0.163535, 0.241076, 0.318551, 0.494428, 0.670237, 1.06948, 1.46866", \
                        "0.05174, 0.0583981, 0.0650697, 0.0801747, 0.095251, 0.129437, 0.163586, 0.241131, 0.318618, 0.494517, 0.670342, 1.06961, 1.4688", \
                        "0.0518386, 0.0585156, 0.0652027, 0.080357, 0.0954206, 0.129617, 0.163761, 0.241247, 0.318672, 0.494524, 0.670356, 1.06964, 1.46884", \
                        "0.0519182, 0.058581, 0.0652341, 0.0803364, 0.0954657, 0.129719, 0.163885, 0.241372, 0.318807, 0.494595, 0.670364, 1.06964, 1.46885", \
                        "0.0522372, 0.0588441, 0.0654623, 0.0804991, 0.0955489, 0.129719, 0.163918, 0.241517, 0.318958, 0.49477, 0.670527, 1.06966, 1.46886", \
                        "0.0527802, 0.0593251, 0.0658657, 0.0807628, 0.095728, 0.129816, 0.163959, 0.2415, 0.319011, 0.494862, 0.670626, 1.06979, 1.4689", \
                        "0.0547, 0.0610309, 0.0673795, 0.0819214, 0.0966146, 0.13034, 0.16425, 0.241611, 0.319054, 0.494949, 0.670781, 1.06995, 1.46908", \
                        "0.0572412, 0.063356, 0.0695313, 0.0837488, 0.0981128, 0.131262, 0.164853, 0.241892, 0.319232, 0.495036, 0.67083, 1.07006, 1.46918") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0625965, 0.0646573, 0.0666649, 0.0710354, 0.0752674, 0.0845658, 0.0936267, 0.114009, 0.134183, 0.179746, 0.225174, 0.328188, 0.431108", \
                        "0.067924, 0.0700029, 0.0719994, 0.0764016, 0.0806463, 0.0899873, 0.0991142, 0.1195, 0.139678, 0.185251, 0.230686, 0.333715, 0.436649", \
                        "0.0814526, 0.0835317, 0.0855477, 0.0899791, 0.0942552, 0.103655, 0.112806, 0.133205, 0.153391, 0.198975, 0.244416, 0.347452, 0.450393", \
                        "0.111174, 0.113279, 0.11533, 0.119806, 0.124122, 0.133596, 0.142775, 0.163231, 0.183446, 0.22906, 0.274516, 0.377571, 0.48052", \
                        "0.138338, 0.140518, 0.142619, 0.147203, 0.151606, 0.161235, 0.170554, 0.191158, 0.211415, 0.257063, 0.302534, 0.405602, 0.508559", \
                        "0.161468, 0.163692, 0.165829, 0.170484, 0.174951, 0.184674, 0.194044, 0.21475, 0.235122, 0.280876, 0.32636, 0.429442, 0.532403", \
                        "0.206381, 0.208717, 0.210957, 0.215813, 0.220422, 0.230354, 0.239873, 0.260744, 0.281171, 0.327044, 0.372677, 0.475875, 0.578847", \
                        "0.244612, 0.247108, 0.249464, 0.254522, 0.259284, 0.269467, 0.279138, 0.300213, 0.320717, 0.366629, 0.412254, 0.515586, 0.618653", \
                        "0.32008, 0.322899, 0.325591, 0.331194, 0.33636, 0.3472, 0.357271, 0.378842, 0.399591, 0.445671, 0.491311, 0.594614, 0.697744", \
                        "0.386406, 0.389517, 0.392488, 0.398631, 0.404197, 0.415747, 0.426297, 0.448467, 0.469508, 0.515843, 0.561537, 0.664839, 0.767952") ;
                }
                fall_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0192254, 0.0214903, 0.0237078, 0.0288326, 0.0339147, 0.0454897, 0.0570627, 0.0834467, 0.109961, 0.170382, 0.230931, 0.368454, 0.505987", \
                        "0.0192396, 0.0214583, 0.0237609, 0.0288403, 0.0339548, 0.0454194, 0.0570682, 0.0834582, 0.109974, 0.170416, 0.230965, 0.368495, 0.506038", \
                        "0.019256, 0.0215194, 0.0237766, 0.0288152, 0.0338904, 0.0455291, 0.0570344, 0.0834186, 0.109953, 0.170437, 0.230969, 0.368512, 0.506052", \
                        "0.0196527, 0.02188, 0.0241166, 0.0291654, 0.0341984, 0.0456898, 0.0572126, 0.0835336, 0.110024, 0.170428, 0.230972, 0.368516, 0.506054", \
                        "0.0203562, 0.0226055, 0.024823, 0.0298503, 0.0348668, 0.0463091, 0.0577797, 0.0839336, 0.110301, 0.170535, 0.230978, 0.368521, 0.506051", \
                        "0.0211071, 0.0233189, 0.025509, 0.0304919, 0.0354841, 0.0468496, 0.0582562, 0.0843485, 0.110624, 0.170784, 0.231173, 0.368522, 0.506059", \
                        "0.0231435, 0.0252267, 0.0273795, 0.0321625, 0.0370009, 0.0480779, 0.0592487, 0.0850141, 0.11117, 0.171246, 0.231533, 0.368834, 0.506244", \
                        "0.02521, 0.0272866, 0.0293126, 0.0340469, 0.0387433, 0.0495138, 0.0604005, 0.0857878, 0.111707, 0.171481, 0.231777, 0.369047, 0.50646", \
                        "0.0295197, 0.0316384, 0.0337512, 0.0383129, 0.0428081, 0.0530725, 0.0635156, 0.0879685, 0.113249, 0.172196, 0.232109, 0.369272, 0.506767", \
                        "0.0333027, 0.0354892, 0.0376554, 0.0422594, 0.0466953, 0.056689, 0.0667587, 0.090464, 0.115114, 0.173196, 0.23267, 0.36939, 0.506805") ;
                }
            }
            timing () {
                related_pin : "S" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0689935, 0.0740397, 0.0790406, 0.0902704, 0.101383, 0.126464, 0.151307, 0.207869, 0.264306, 0.392348, 0.52032, 0.810944, 1.10156", \
                        "0.0741317, 0.0792281, 0.0842902, 0.0956377, 0.106861, 0.13212, 0.157217, 0.213933, 0.27046, 0.39861, 0.526636, 0.81732, 1.10796", \
                        "0.0864535, 0.0915251, 0.0965657, 0.107923, 0.119182, 0.144546, 0.169744, 0.226641, 0.283302, 0.41164, 0.539776, 0.830589, 1.12129", \
                        "0.113478, 0.118548, 0.123558, 0.13486, 0.146081, 0.171385, 0.196573, 0.253534, 0.310294, 0.438852, 0.567152, 0.858199, 1.14904", \
                        "0.140654, 0.146564, 0.152307, 0.164775, 0.176569, 0.201931, 0.227107, 0.284053, 0.340822, 0.46945, 0.597833, 0.889037, 1.17998", \
                        "0.164401, 0.171015, 0.177365, 0.191135, 0.204155, 0.231866, 0.257528, 0.314525, 0.371316, 0.499979, 0.628405, 0.919707, 1.21073", \
                        "0.211179, 0.21953, 0.227444, 0.244292, 0.259915, 0.292452, 0.322277, 0.384192, 0.441491, 0.570341, 0.698861, 0.990314, 1.28146", \
                        "0.250842, 0.260786, 0.270228, 0.290104, 0.308341, 0.345751, 0.379428, 0.447998, 0.510147, 0.640601, 0.769289, 1.06092, 1.35216", \
                        "0.328344, 0.341394, 0.353693, 0.379658, 0.403372, 0.451348, 0.49364, 0.577216, 0.650616, 0.798076, 0.931226, 1.22357, 1.5151", \
                        "0.397212, 0.4125, 0.427011, 0.457662, 0.485713, 0.542541, 0.592521, 0.690183, 0.774398, 0.939777, 1.08592, 1.38589, 1.67792") ;
                }
                rise_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0514897, 0.0581453, 0.0647911, 0.079855, 0.0949019, 0.129099, 0.163235, 0.240731, 0.318187, 0.494047, 0.669856, 1.06912, 1.46832", \
                        "0.0514874, 0.0581516, 0.0647931, 0.0798708, 0.0949116, 0.1291, 0.163239, 0.240734, 0.318191, 0.494051, 0.669859, 1.06912, 1.46832", \
                        "0.0515448, 0.0581763, 0.06484, 0.0799105, 0.0949512, 0.129141, 0.163273, 0.240769, 0.31822, 0.494086, 0.669893, 1.06915, 1.46834", \
                        "0.0546439, 0.0608203, 0.0670021, 0.081297, 0.0956938, 0.129315, 0.16338, 0.240891, 0.318364, 0.494229, 0.670036, 1.06928, 1.46846", \
                        "0.0633467, 0.0690775, 0.0747838, 0.0880156, 0.101577, 0.133124, 0.165543, 0.241064, 0.318434, 0.494306, 0.670113, 1.06936, 1.46854", \
                        "0.0720659, 0.0782115, 0.0842699, 0.0975871, 0.110238, 0.140084, 0.171097, 0.244069, 0.319217, 0.494344, 0.670157, 1.0694, 1.46859", \
                        "0.0924936, 0.0990487, 0.105504, 0.119539, 0.133112, 0.162739, 0.191248, 0.258477, 0.32926, 0.49703, 0.670227, 1.06946, 1.46865", \
                        "0.112141, 0.119327, 0.126192, 0.14121, 0.155463, 0.186146, 0.215534, 0.27998, 0.346466, 0.507017, 0.67489, 1.06948, 1.46867", \
                        "0.152671, 0.161258, 0.169431, 0.186975, 0.203285, 0.237501, 0.269259, 0.336904, 0.401529, 0.547712, 0.703768, 1.0792, 1.46969", \
                        "0.186856, 0.196868, 0.206401, 0.226608, 0.245284, 0.283736, 0.318617, 0.390916, 0.458231, 0.603719, 0.749219, 1.10623, 1.48352") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.0271902, 0.0291366, 0.0310312, 0.0352498, 0.0393689, 0.0484328, 0.0574498, 0.077742, 0.0978815, 0.143414, 0.188827, 0.291824, 0.394739", \
                        "0.0312993, 0.0332745, 0.0351958, 0.0394468, 0.0435924, 0.0528061, 0.0618793, 0.0821843, 0.10233, 0.14787, 0.193285, 0.296284, 0.399198", \
                        "0.0399279, 0.0420357, 0.0440689, 0.0484045, 0.0525652, 0.061826, 0.0709168, 0.091285, 0.111466, 0.15705, 0.20249, 0.305522, 0.408457", \
                        "0.0540796, 0.0568344, 0.0594765, 0.0650341, 0.0701622, 0.0809621, 0.0909356, 0.111941, 0.132244, 0.177972, 0.223485, 0.326602, 0.429576", \
                        "0.0644625, 0.0680007, 0.0713402, 0.0783766, 0.0848415, 0.0979326, 0.109695, 0.133645, 0.155497, 0.201852, 0.247504, 0.35077, 0.453818", \
                        "0.0713084, 0.0755502, 0.079541, 0.0879385, 0.0955845, 0.111069, 0.12473, 0.151868, 0.175937, 0.225301, 0.271337, 0.374821, 0.477969", \
                        "0.0798216, 0.0854171, 0.0907067, 0.101802, 0.111902, 0.132225, 0.150015, 0.184603, 0.214232, 0.272084, 0.323415, 0.429808, 0.533311", \
                        "0.0823803, 0.0891622, 0.0955928, 0.108998, 0.121212, 0.145732, 0.16712, 0.208508, 0.243599, 0.310521, 0.367907, 0.482905, 0.58819", \
                        "0.0766429, 0.0856882, 0.0942386, 0.112182, 0.128466, 0.161174, 0.189642, 0.244492, 0.290675, 0.377383, 0.449486, 0.586538, 0.705746", \
                        "0.0620512, 0.0729807, 0.0833067, 0.104964, 0.124663, 0.164205, 0.19865, 0.264919, 0.320604, 0.424713, 0.510585, 0.670523, 0.804942") ;
                }
                fall_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.000817865, 0.00113573, 0.001857745, 0.00257976, 0.00421978, 0.0058598, 0.00958505, 0.0133103, 0.021772, 0.0302337, 0.0494541, 0.0686745") ;
                    values ("0.018052, 0.0203648, 0.0226763, 0.0278624, 0.0329921, 0.0447832, 0.0564755, 0.0830609, 0.109682, 0.170248, 0.230796, 0.368325, 0.505856", \
                        "0.0180152, 0.0203029, 0.0226178, 0.0278523, 0.0330302, 0.0447284, 0.0564389, 0.0830622, 0.109706, 0.170244, 0.230773, 0.368323, 0.50584", \
                        "0.0197839, 0.021834, 0.0239933, 0.0288947, 0.0338249, 0.04505, 0.0565787, 0.083098, 0.109737, 0.170264, 0.230812, 0.368363, 0.505888", \
                        "0.0276463, 0.0298452, 0.0320403, 0.0368142, 0.041396, 0.0515504, 0.0617325, 0.0860213, 0.111276, 0.170422, 0.230834, 0.368368, 0.505911", \
                        "0.0364887, 0.0391121, 0.0415491, 0.0468021, 0.0517184, 0.0623547, 0.0725261, 0.0949747, 0.11813, 0.173969, 0.232186, 0.368384, 0.505912", \
                        "0.0447741, 0.0476479, 0.0503994, 0.0562846, 0.06165, 0.0730397, 0.0836362, 0.106562, 0.128726, 0.181051, 0.236838, 0.369437, 0.505921", \
                        "0.0618385, 0.0654631, 0.0688701, 0.0760269, 0.0826126, 0.0960544, 0.108153, 0.133015, 0.156097, 0.206275, 0.256455, 0.380026, 0.510674", \
                        "0.0771992, 0.0814608, 0.0854371, 0.0938836, 0.10152, 0.116936, 0.130602, 0.158007, 0.182673, 0.234436, 0.284055, 0.39907, 0.523325", \
                        "0.108767, 0.114318, 0.119527, 0.130359, 0.140146, 0.159699, 0.176756, 0.210029, 0.238932, 0.296636, 0.349092, 0.461887, 0.573492", \
                        "0.136895, 0.143525, 0.149781, 0.162737, 0.174422, 0.197624, 0.217714, 0.256473, 0.289571, 0.354001, 0.410731, 0.528083, 0.639828") ;
                }
            }
        }
    }
}
