library ("ilex_sky130_fd_sc_hd__tt_1v80_25C_fresh") {
    technology (cmos) ;
    comment : "Made by ilex-ager 0.1.0 char --corner tt_1v80_25C from its own ngspice runs (ngspice-45), grids tt_1v80_25C.toml. Every input edge is a straight ramp from rail to rail, as the shipped driver waveform ramp is, and a slew index is the time between the slew thresholds of that ramp. The load index of a three-state output's tables is the whole capacitance of the net it drives, its own written capacitance included, which OpenSTA adds to the net" ;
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
    lu_table_template ("delay_10x10") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
    }
    lu_table_template ("delay_10x13") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0") ;
    }
    cell ("sky130_fd_sc_hd__ebufn_4") {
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
            capacitance : 0.002053444 ;
            rise_capacitance : 0.002054622 ;
            fall_capacitance : 0.002052267 ;
            max_transition : 1.5 ;
        }
        pin ("TE_B") {
            direction : input ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            capacitance : 0.005816945 ;
            rise_capacitance : 0.005823222 ;
            fall_capacitance : 0.005810667 ;
            max_transition : 1.5 ;
        }
        pin ("Z") {
            direction : output ;
            related_power_pin : VPWR ;
            related_ground_pin : VGND ;
            function : "(A)" ;
            three_state : "(TE_B)" ;
            capacitance : 0.006180889 ;
            max_capacitance : 0.2259169 ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_10x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.03508259, 0.08587259, 0.2259169") ;
                    values ("0.0621894, 0.0644951, 0.0667224, 0.0725992, 0.0782428, 0.0932238, 0.107681, 0.183659, 0.384967, 0.934283", \
                        "0.0670049, 0.0693158, 0.0715449, 0.077425, 0.0830702, 0.098039, 0.112513, 0.188496, 0.389858, 0.939184", \
                        "0.0782974, 0.0806018, 0.0828129, 0.0886552, 0.0942493, 0.109051, 0.123385, 0.199235, 0.400876, 0.950423", \
                        "0.10249, 0.104772, 0.106952, 0.112644, 0.118083, 0.132504, 0.146577, 0.222027, 0.42416, 0.974314", \
                        "0.122455, 0.124819, 0.127066, 0.132871, 0.138345, 0.152705, 0.166665, 0.241655, 0.443842, 0.994399", \
                        "0.137364, 0.139867, 0.142216, 0.148189, 0.153736, 0.168103, 0.181961, 0.256725, 0.458758, 1.00953", \
                        "0.161182, 0.164073, 0.166737, 0.173295, 0.179154, 0.193795, 0.207599, 0.281714, 0.483524, 1.03446", \
                        "0.176483, 0.179734, 0.182716, 0.189961, 0.196276, 0.211456, 0.22537, 0.299034, 0.500499, 1.05143", \
                        "0.194982, 0.198861, 0.202422, 0.211027, 0.218443, 0.235474, 0.250072, 0.323379, 0.523827, 1.07469", \
                        "0.200467, 0.204786, 0.208768, 0.21846, 0.226805, 0.245764, 0.261492, 0.335286, 0.534817, 1.08532") ;
                }
                rise_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.03508259, 0.08587259, 0.2259169") ;
                    values ("0.0218721, 0.0242476, 0.0266008, 0.0330695, 0.0395285, 0.0575455, 0.0756014, 0.175, 0.447909, 1.19955", \
                        "0.0218755, 0.0242507, 0.0265904, 0.0330672, 0.0395295, 0.0575479, 0.075605, 0.17499, 0.447912, 1.19955", \
                        "0.0218721, 0.0242498, 0.026611, 0.0330756, 0.039561, 0.0575564, 0.0756033, 0.174998, 0.447909, 1.19955", \
                        "0.0227877, 0.0250696, 0.0273069, 0.0336052, 0.0399697, 0.0577253, 0.0756941, 0.174998, 0.447906, 1.19955", \
                        "0.0246114, 0.0268111, 0.0290231, 0.0351128, 0.0412671, 0.0586733, 0.0762811, 0.175074, 0.447912, 1.19955", \
                        "0.0265432, 0.0286897, 0.0308592, 0.0366807, 0.0426393, 0.0595136, 0.0769695, 0.175357, 0.447908, 1.19955", \
                        "0.0308495, 0.0330584, 0.0351615, 0.0407323, 0.0462462, 0.0620757, 0.0787407, 0.175959, 0.448224, 1.19955", \
                        "0.0346039, 0.0369457, 0.0391481, 0.0448436, 0.0501522, 0.0650821, 0.0809484, 0.176515, 0.448547, 1.19961", \
                        "0.042365, 0.0449112, 0.0472884, 0.0532272, 0.0588287, 0.0728488, 0.0871928, 0.178265, 0.44919, 1.20002", \
                        "0.0489903, 0.0517129, 0.0543158, 0.0605902, 0.0663682, 0.0806643, 0.0942337, 0.180722, 0.44976, 1.2004") ;
                }
                cell_fall ("delay_10x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.03508259, 0.08587259, 0.2259169") ;
                    values ("0.0948267, 0.096684, 0.0984014, 0.102616, 0.106286, 0.114782, 0.121913, 0.152925, 0.223999, 0.411952", \
                        "0.100237, 0.102097, 0.103815, 0.108032, 0.111708, 0.120223, 0.127394, 0.15854, 0.229626, 0.417582", \
                        "0.113529, 0.115381, 0.117095, 0.121304, 0.124967, 0.133472, 0.140642, 0.171818, 0.242916, 0.430882", \
                        "0.145415, 0.147262, 0.148971, 0.153161, 0.156817, 0.165285, 0.172426, 0.203603, 0.274765, 0.462787", \
                        "0.182527, 0.184365, 0.186063, 0.190226, 0.19386, 0.202279, 0.209407, 0.240623, 0.311904, 0.500011", \
                        "0.216745, 0.218729, 0.220553, 0.225, 0.228848, 0.237626, 0.244907, 0.276366, 0.347752, 0.535894", \
                        "0.282852, 0.285143, 0.287244, 0.292389, 0.296822, 0.306864, 0.315038, 0.348552, 0.420946, 0.608922", \
                        "0.33854, 0.341055, 0.34338, 0.349075, 0.354001, 0.365154, 0.374197, 0.40991, 0.483473, 0.671645", \
                        "0.44594, 0.448849, 0.45153, 0.458144, 0.463905, 0.477062, 0.487723, 0.528653, 0.605295, 0.793715", \
                        "0.537066, 0.540229, 0.543181, 0.550452, 0.55683, 0.571445, 0.583371, 0.628918, 0.709225, 0.897825") ;
                }
                fall_transition ("delay_10x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.03508259, 0.08587259, 0.2259169") ;
                    values ("0.0184658, 0.0195744, 0.0205968, 0.0231044, 0.0253976, 0.0312497, 0.0368042, 0.0674404, 0.154425, 0.403272", \
                        "0.0185112, 0.0195914, 0.0205715, 0.0230903, 0.0253689, 0.0312581, 0.0368589, 0.0674389, 0.154421, 0.40327", \
                        "0.0184932, 0.0196079, 0.0205717, 0.0231364, 0.0254228, 0.0312832, 0.0369171, 0.0674068, 0.154407, 0.403278", \
                        "0.0185268, 0.0196104, 0.0206184, 0.0231555, 0.0254711, 0.0313496, 0.0369963, 0.0674993, 0.154434, 0.40328", \
                        "0.0189422, 0.0200483, 0.0210094, 0.023514, 0.0258982, 0.0317374, 0.0373245, 0.0676601, 0.15446, 0.403281", \
                        "0.0216127, 0.0226967, 0.0236822, 0.0260947, 0.0283359, 0.0338317, 0.0390586, 0.0684305, 0.154651, 0.40329", \
                        "0.0272624, 0.0284699, 0.0295865, 0.0323459, 0.0346819, 0.0402762, 0.0453962, 0.0729764, 0.15641, 0.403391", \
                        "0.0321704, 0.0334707, 0.0346835, 0.0376863, 0.0402736, 0.0462347, 0.0514238, 0.0777668, 0.159005, 0.404037", \
                        "0.0417652, 0.0432282, 0.0446, 0.0480474, 0.0510624, 0.0579339, 0.0634989, 0.0890063, 0.164924, 0.405939", \
                        "0.0498543, 0.051384, 0.0528393, 0.0565427, 0.0598348, 0.0674209, 0.0736029, 0.0996809, 0.171546, 0.40775") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.02587259, 0.03508259, 0.06047759, 0.08587259, 0.1558947, 0.2259169") ;
                    values ("0.0340347, 0.0360877, 0.0380583, 0.0431502, 0.0480513, 0.0613019, 0.0745252, 0.110756, 0.146899, 0.246405, 0.345853, 0.620003, 0.894126", \
                        "0.040261, 0.0423136, 0.044276, 0.0493855, 0.0542978, 0.0676238, 0.0808396, 0.11708, 0.153222, 0.252727, 0.352176, 0.626325, 0.900449", \
                        "0.0528145, 0.0549268, 0.0569317, 0.0621255, 0.0670763, 0.0804249, 0.0936455, 0.129884, 0.166018, 0.265527, 0.364976, 0.639125, 0.913248", \
                        "0.0741197, 0.076787, 0.0793368, 0.0858602, 0.0918051, 0.106719, 0.120326, 0.156716, 0.19289, 0.292438, 0.391903, 0.666068, 0.940197", \
                        "0.0933891, 0.0967126, 0.0998563, 0.107846, 0.115053, 0.132671, 0.14855, 0.187355, 0.223702, 0.323395, 0.422914, 0.697135, 0.971285", \
                        "0.109229, 0.113235, 0.117009, 0.126553, 0.135072, 0.155477, 0.173426, 0.21637, 0.254327, 0.354284, 0.453892, 0.728204, 1.00239", \
                        "0.137661, 0.143177, 0.148366, 0.161362, 0.17288, 0.199765, 0.222589, 0.274774, 0.319156, 0.425008, 0.524967, 0.799622, 1.07393", \
                        "0.159087, 0.166025, 0.172523, 0.188736, 0.203056, 0.236125, 0.26376, 0.325289, 0.375975, 0.493041, 0.595587, 0.870795, 1.1453", \
                        "0.193068, 0.203044, 0.212361, 0.235426, 0.255659, 0.301881, 0.339827, 0.422154, 0.487411, 0.630295, 0.749207, 1.03396, 1.3092", \
                        "0.21362, 0.226471, 0.238443, 0.267927, 0.293617, 0.35202, 0.399418, 0.501076, 0.580349, 0.748917, 0.884344, 1.1948, 1.47226") ;
                }
                rise_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.02587259, 0.03508259, 0.06047759, 0.08587259, 0.1558947, 0.2259169") ;
                    values ("0.0220703, 0.0243448, 0.026697, 0.0330534, 0.0395411, 0.0573961, 0.0754673, 0.125319, 0.174959, 0.311515, 0.447902, 0.823768, 1.19955", \
                        "0.0220036, 0.0243015, 0.0266085, 0.033001, 0.0394801, 0.0573682, 0.075476, 0.125328, 0.174967, 0.31152, 0.447903, 0.823768, 1.19955", \
                        "0.0228341, 0.0250639, 0.0272369, 0.0334985, 0.0397211, 0.0575151, 0.075468, 0.125307, 0.174981, 0.311528, 0.447912, 0.823765, 1.19955", \
                        "0.0295351, 0.0317381, 0.0340224, 0.039722, 0.0454741, 0.0616355, 0.0782741, 0.126002, 0.175065, 0.311529, 0.447911, 0.823768, 1.19955", \
                        "0.0372611, 0.0396539, 0.0419717, 0.0484193, 0.0546741, 0.0709738, 0.0862848, 0.131031, 0.177676, 0.311562, 0.44791, 0.823769, 1.19955", \
                        "0.045333, 0.0478611, 0.0504255, 0.0571701, 0.0638052, 0.0807627, 0.0967349, 0.138986, 0.183424, 0.313042, 0.447924, 0.823769, 1.19955", \
                        "0.0640778, 0.0669915, 0.0697702, 0.0774412, 0.0847914, 0.10334, 0.120299, 0.163558, 0.204275, 0.324422, 0.452819, 0.823769, 1.19955", \
                        "0.0823673, 0.0856274, 0.0887562, 0.0971864, 0.105249, 0.125356, 0.143411, 0.188519, 0.230224, 0.343197, 0.465298, 0.825286, 1.19955", \
                        "0.122746, 0.126889, 0.130677, 0.140596, 0.150134, 0.173599, 0.194305, 0.244142, 0.28868, 0.402072, 0.51228, 0.847023, 1.20566", \
                        "0.161413, 0.166295, 0.170853, 0.182035, 0.192743, 0.219229, 0.242378, 0.297019, 0.344786, 0.462817, 0.57362, 0.886417, 1.229") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.02587259, 0.03508259, 0.06047759, 0.08587259, 0.1558947, 0.2259169") ;
                    values ("0.0571468, 0.0584016, 0.0595857, 0.0626028, 0.0653665, 0.0722114, 0.0783683, 0.0935878, 0.107496, 0.143472, 0.178104, 0.272242, 0.366029", \
                        "0.0624143, 0.0636669, 0.0648533, 0.0678738, 0.0706406, 0.0774985, 0.0836771, 0.0989483, 0.112925, 0.148901, 0.183533, 0.27767, 0.371459", \
                        "0.0760363, 0.0772914, 0.0784771, 0.0815012, 0.084272, 0.0911404, 0.0973339, 0.112659, 0.126658, 0.162635, 0.197266, 0.291404, 0.385194", \
                        "0.107397, 0.108704, 0.10993, 0.113023, 0.115831, 0.122756, 0.128976, 0.144327, 0.15834, 0.194338, 0.228982, 0.323132, 0.416925", \
                        "0.136976, 0.138466, 0.139846, 0.143281, 0.146339, 0.153687, 0.160164, 0.17592, 0.190126, 0.226335, 0.261051, 0.355261, 0.449073", \
                        "0.161779, 0.16343, 0.16496, 0.168729, 0.172035, 0.179844, 0.186605, 0.202798, 0.217281, 0.253904, 0.288753, 0.383048, 0.476883", \
                        "0.209227, 0.211192, 0.213018, 0.217458, 0.221324, 0.23023, 0.237701, 0.255014, 0.27012, 0.30759, 0.342833, 0.437528, 0.531428", \
                        "0.249127, 0.251357, 0.253416, 0.258411, 0.262751, 0.27265, 0.280816, 0.299327, 0.315102, 0.353478, 0.389092, 0.484081, 0.578174", \
                        "0.327157, 0.329847, 0.33232, 0.338335, 0.343515, 0.355265, 0.364848, 0.385949, 0.40326, 0.443821, 0.480393, 0.576132, 0.67035", \
                        "0.39517, 0.398221, 0.401015, 0.407816, 0.413658, 0.426896, 0.437621, 0.460921, 0.479684, 0.522424, 0.560015, 0.656678, 0.751054") ;
                }
                fall_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.02587259, 0.03508259, 0.06047759, 0.08587259, 0.1558947, 0.2259169") ;
                    values ("0.0112284, 0.0123515, 0.0134658, 0.016337, 0.0190695, 0.026033, 0.0325524, 0.0493615, 0.0655304, 0.109611, 0.154057, 0.278256, 0.403267", \
                        "0.0112209, 0.012359, 0.0134694, 0.0163224, 0.019067, 0.0260212, 0.0325385, 0.0494229, 0.0655019, 0.109598, 0.154045, 0.278256, 0.40327", \
                        "0.0112357, 0.0123482, 0.0134519, 0.0163547, 0.0190811, 0.0260381, 0.0325154, 0.0493848, 0.0655259, 0.109585, 0.154068, 0.27825, 0.403275", \
                        "0.0118504, 0.0129047, 0.0139879, 0.0167393, 0.0193758, 0.0262487, 0.0326869, 0.0494505, 0.0655974, 0.109629, 0.154087, 0.278243, 0.403275", \
                        "0.0137419, 0.0147846, 0.0158442, 0.0185151, 0.0210692, 0.0276726, 0.0339216, 0.050377, 0.0662195, 0.109945, 0.154263, 0.27829, 0.403287", \
                        "0.0155664, 0.0166189, 0.0176294, 0.0202785, 0.0227878, 0.029205, 0.0353296, 0.0515005, 0.0672088, 0.110596, 0.154705, 0.278418, 0.403315", \
                        "0.0193219, 0.0203659, 0.0214195, 0.0240877, 0.0265613, 0.032868, 0.0388093, 0.0543828, 0.0696694, 0.112329, 0.156003, 0.278999, 0.403596", \
                        "0.0225645, 0.0236625, 0.0247214, 0.0274301, 0.0299436, 0.0362573, 0.0422078, 0.0574253, 0.0723158, 0.114124, 0.157239, 0.279628, 0.403941", \
                        "0.0287659, 0.0298728, 0.0309435, 0.0338133, 0.0364688, 0.0430784, 0.0490861, 0.0640927, 0.0785261, 0.118723, 0.160529, 0.281047, 0.404735", \
                        "0.033882, 0.0350031, 0.0360911, 0.0390125, 0.0417539, 0.0486073, 0.0547042, 0.0700572, 0.0844226, 0.123529, 0.164176, 0.282701, 0.405487") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.02587259, 0.03508259, 0.06047759, 0.08587259, 0.1558947, 0.2259169") ;
                    values ("0.0225956, 0.0226041, 0.0226122, 0.0226324, 0.0226505, 0.022692, 0.0227236, 0.0227778, 0.022807, 0.0228443, 0.0228606, 0.0228781, 0.0228847", \
                        "0.0273605, 0.0273704, 0.0273796, 0.0274022, 0.0274216, 0.0274636, 0.0274941, 0.0275468, 0.0275759, 0.027613, 0.0276288, 0.0276458, 0.0276523", \
                        "0.0381559, 0.0381663, 0.0381759, 0.0381985, 0.0382173, 0.0382562, 0.0382839, 0.0383323, 0.0383606, 0.0383999, 0.0384178, 0.0384382, 0.0384461", \
                        "0.0536542, 0.0536635, 0.0536721, 0.0536928, 0.05371, 0.0537458, 0.0537713, 0.0538162, 0.0538433, 0.053883, 0.0539025, 0.0539259, 0.0539355", \
                        "0.0642771, 0.0642858, 0.0642939, 0.0643132, 0.0643293, 0.0643659, 0.0643929, 0.0644404, 0.0644693, 0.0645125, 0.0645346, 0.0645621, 0.0645738", \
                        "0.0713339, 0.0713428, 0.0713511, 0.071371, 0.0713875, 0.071422, 0.0714466, 0.0714898, 0.071516, 0.0715556, 0.0715762, 0.0716024, 0.0716139", \
                        "0.0803212, 0.0803305, 0.0803391, 0.0803599, 0.0803775, 0.0804144, 0.0804409, 0.0804876, 0.080516, 0.0805595, 0.0805827, 0.0806134, 0.0806274", \
                        "0.0835841, 0.0835929, 0.0836011, 0.083621, 0.0836378, 0.0836734, 0.0836991, 0.0837446, 0.0837723, 0.0838148, 0.0838376, 0.0838686, 0.0838829", \
                        "0.0797138, 0.0797221, 0.0797298, 0.0797488, 0.079765, 0.0797996, 0.0798249, 0.0798703, 0.0798981, 0.079941, 0.0799642, 0.0799963, 0.0800117", \
                        "0.0669776, 0.0669853, 0.0669925, 0.0670106, 0.0670263, 0.0670604, 0.0670856, 0.0671313, 0.0671596, 0.0672033, 0.067227, 0.0672599, 0.067276") ;
                }
                rise_transition ("scalar") {
                    values ("0.0") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.006680789, 0.007120119, 0.007559449, 0.008770834, 0.009982219, 0.0133224, 0.01666259, 0.02587259, 0.03508259, 0.06047759, 0.08587259, 0.1558947, 0.2259169") ;
                    values ("0.000116125, 0.000111636, 0.000107721, 9.91729e-05, 9.29187e-05, 8.2109e-05, 7.59791e-05, 6.77199e-05, 6.39661e-05, 5.9675e-05, 5.79803e-05, 5.62009e-05, 5.55256e-05", \
                        "-0.000133729, -0.000141981, -0.000149678, -0.000168337, -0.000183835, -0.000215126, -0.000235902, -0.000268137, -0.000284632, -0.000305134, -0.00031385, -0.000323404, -0.000327099", \
                        "-0.000888512, -0.000898914, -0.000908929, -0.000934678, -0.000957931, -0.00101121, -0.00105214, -0.0011261, -0.00116951, -0.00122935, -0.00125692, -0.00128871, -0.00130146", \
                        "-0.00291019, -0.00292386, -0.00293703, -0.0029711, -0.00300241, -0.003077, -0.00313685, -0.00326085, -0.00334557, -0.00347983, -0.00354934, -0.00363605, -0.00367292", \
                        "-0.00545346, -0.00546874, -0.00548338, -0.00552094, -0.00555503, -0.00563603, -0.00570229, -0.00584299, -0.00594662, -0.00612772, -0.00623055, -0.00636798, -0.00642958", \
                        "-0.00809163, -0.00810812, -0.00812392, -0.00816435, -0.00820087, -0.00828581, -0.00835433, -0.00850031, -0.00861001, -0.00881317, -0.00893673, -0.00911189, -0.00919415", \
                        "-0.0143385, -0.0143559, -0.0143727, -0.0144158, -0.0144549, -0.0145465, -0.0146209, -0.0147742, -0.0148865, -0.0151023, -0.0152461, -0.0154732, -0.0155903", \
                        "-0.0207151, -0.0207325, -0.0207493, -0.0207926, -0.0208321, -0.0209255, -0.021002, -0.0211592, -0.0212718, -0.0214815, -0.021625, -0.0218686, -0.0220042", \
                        "-0.0356477, -0.0356628, -0.0356775, -0.0357156, -0.0357506, -0.0358349, -0.0359051, -0.0360526, -0.036159, -0.0363532, -0.036483, -0.0367191, -0.0368681", \
                        "-0.0507497, -0.0507619, -0.0507737, -0.0508046, -0.0508333, -0.0509032, -0.0509623, -0.0510887, -0.0511817, -0.0513528, -0.051465, -0.0516689, -0.0518066") ;
                }
                fall_transition ("scalar") {
                    values ("0.0") ;
                }
            }
        }
    }
}
