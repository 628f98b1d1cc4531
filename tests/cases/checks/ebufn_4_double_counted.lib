/* Copied from commit 322d6b0: the library whose Z tables place the load index as the external load, so OpenSTA counts the written Z capacitance twice */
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
    lu_table_template ("delay_8x10") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0") ;
        index_2 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0") ;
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
            max_capacitance : 0.22494 ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise ("delay_8x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0341057, 0.0848957, 0.22494") ;
                    values ("0.086849, 0.0888065, 0.0907479, 0.0960727, 0.101333, 0.115606, 0.129642, 0.204558, 0.405439, 0.95467", \
                        "0.0916743, 0.0936293, 0.0955756, 0.100897, 0.106162, 0.120448, 0.134468, 0.209406, 0.410332, 0.959571", \
                        "0.102757, 0.104692, 0.106617, 0.111879, 0.117086, 0.131271, 0.145228, 0.220172, 0.421368, 0.970814", \
                        "0.126365, 0.128252, 0.130121, 0.13527, 0.140388, 0.154355, 0.168172, 0.242991, 0.444697, 0.994714", \
                        "0.162025, 0.163896, 0.165755, 0.17083, 0.17587, 0.189617, 0.203261, 0.277588, 0.479325, 1.02995", \
                        "0.205178, 0.207126, 0.209049, 0.214233, 0.219305, 0.232936, 0.246346, 0.319742, 0.521071, 1.07186", \
                        "0.228586, 0.230753, 0.232857, 0.238446, 0.243789, 0.257772, 0.271211, 0.343896, 0.544353, 1.09511", \
                        "0.238156, 0.240548, 0.242891, 0.249021, 0.254803, 0.269532, 0.283274, 0.355644, 0.555298, 1.10575") ;
                }
                rise_transition ("delay_8x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0341057, 0.0848957, 0.22494") ;
                    values ("0.049763, 0.0521464, 0.0545295, 0.0610722, 0.0676054, 0.0856917, 0.10375, 0.203005, 0.475843, 1.22748", \
                        "0.0497908, 0.0521502, 0.0545019, 0.061075, 0.0676143, 0.0856945, 0.103726, 0.203005, 0.475849, 1.22748", \
                        "0.0497703, 0.0521696, 0.05454, 0.0610858, 0.067608, 0.0857012, 0.103757, 0.203007, 0.475844, 1.22748", \
                        "0.0500541, 0.0523761, 0.054733, 0.0612158, 0.0677422, 0.0857284, 0.103766, 0.203007, 0.475845, 1.22747", \
                        "0.0521842, 0.0543817, 0.0566652, 0.0628887, 0.0692358, 0.0868352, 0.104595, 0.203271, 0.475851, 1.22748", \
                        "0.0585559, 0.0605462, 0.0625472, 0.0681437, 0.0738746, 0.0901709, 0.107054, 0.204269, 0.476449, 1.22752", \
                        "0.0668327, 0.0686594, 0.0705409, 0.0755369, 0.0807449, 0.0956275, 0.111281, 0.205618, 0.477082, 1.22793", \
                        "0.074745, 0.076488, 0.0783393, 0.0832872, 0.088182, 0.102029, 0.116676, 0.207466, 0.477627, 1.2283") ;
                }
                cell_fall ("delay_8x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0341057, 0.0848957, 0.22494") ;
                    values ("0.111337, 0.112422, 0.113472, 0.116245, 0.118859, 0.12555, 0.131604, 0.160676, 0.231037, 0.418919", \
                        "0.116779, 0.117856, 0.118917, 0.121702, 0.124336, 0.131047, 0.137159, 0.166294, 0.236663, 0.424549", \
                        "0.130031, 0.131118, 0.132165, 0.134951, 0.137588, 0.144294, 0.15043, 0.179575, 0.249958, 0.43785", \
                        "0.16185, 0.162926, 0.163977, 0.166758, 0.169376, 0.176071, 0.182202, 0.211369, 0.281814, 0.469754", \
                        "0.234081, 0.235208, 0.236289, 0.239126, 0.241816, 0.248601, 0.254794, 0.284177, 0.35481, 0.542863", \
                        "0.360683, 0.362099, 0.363473, 0.367058, 0.370374, 0.378639, 0.385935, 0.418245, 0.490575, 0.678604", \
                        "0.471798, 0.473446, 0.475065, 0.479288, 0.483233, 0.492973, 0.501512, 0.537732, 0.612466, 0.800681", \
                        "0.56557, 0.56744, 0.569222, 0.573941, 0.578352, 0.589244, 0.598783, 0.638813, 0.7165, 0.904776") ;
                }
                fall_transition ("delay_8x10") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0341057, 0.0848957, 0.22494") ;
                    values ("0.0287539, 0.0295613, 0.0303016, 0.0323711, 0.0344208, 0.040016, 0.0454962, 0.0761129, 0.163532, 0.412582", \
                        "0.0287529, 0.0295618, 0.0302552, 0.0323726, 0.0344283, 0.0399359, 0.0455157, 0.0761226, 0.163535, 0.412581", \
                        "0.0287615, 0.0295643, 0.0303198, 0.0323968, 0.0344416, 0.0400302, 0.0455412, 0.0761533, 0.163538, 0.412574", \
                        "0.028852, 0.0296436, 0.0304222, 0.0324883, 0.0344785, 0.0400934, 0.0456894, 0.0761713, 0.163532, 0.412573", \
                        "0.0315305, 0.0322624, 0.0328744, 0.0348872, 0.0367679, 0.0420341, 0.0472196, 0.0769653, 0.163716, 0.412582", \
                        "0.0438279, 0.0446584, 0.045425, 0.0474047, 0.0491594, 0.054139, 0.0588512, 0.0854627, 0.167761, 0.413297", \
                        "0.055095, 0.0560453, 0.0568744, 0.0590273, 0.0611561, 0.0663505, 0.0711658, 0.0961104, 0.17336, 0.41515", \
                        "0.0643988, 0.0653329, 0.0662467, 0.0687429, 0.0710202, 0.076685, 0.0818026, 0.10646, 0.179573, 0.416903") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : negative_unate ;
                timing_type : three_state_enable ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0248957, 0.0341057, 0.0595007, 0.0848957, 0.1549178, 0.22494") ;
                    values ("0.055585, 0.0573512, 0.0590962, 0.0639024, 0.0686968, 0.0818733, 0.0950194, 0.131184, 0.167301, 0.266787, 0.36623, 0.640376, 0.914499", \
                        "0.0618932, 0.0636658, 0.0654063, 0.0702155, 0.0750125, 0.088195, 0.101336, 0.137508, 0.173623, 0.27311, 0.372553, 0.646698, 0.920821", \
                        "0.0747137, 0.0764431, 0.0782071, 0.0830132, 0.0878073, 0.10099, 0.114143, 0.150309, 0.186419, 0.285908, 0.385353, 0.659498, 0.93362", \
                        "0.100485, 0.102423, 0.104336, 0.10944, 0.11439, 0.127744, 0.140942, 0.177166, 0.213304, 0.312824, 0.412282, 0.686442, 0.960569", \
                        "0.125363, 0.127631, 0.12987, 0.135886, 0.141699, 0.156897, 0.171189, 0.207927, 0.244162, 0.343796, 0.4433, 0.717511, 0.991658", \
                        "0.147086, 0.149701, 0.152273, 0.159138, 0.165721, 0.182737, 0.198533, 0.238275, 0.274889, 0.374709, 0.47429, 0.748583, 1.02276", \
                        "0.188828, 0.19225, 0.195602, 0.204483, 0.212885, 0.234162, 0.253439, 0.300482, 0.342334, 0.445532, 0.54541, 0.820015, 1.09431", \
                        "0.222735, 0.226939, 0.231044, 0.241868, 0.252059, 0.277601, 0.300416, 0.3548, 0.402006, 0.514811, 0.616105, 0.891208, 1.16569", \
                        "0.283338, 0.28917, 0.294851, 0.30981, 0.323828, 0.35862, 0.389254, 0.460442, 0.520024, 0.655981, 0.77197, 1.05445, 1.32963", \
                        "0.32872, 0.336092, 0.34323, 0.361937, 0.379462, 0.422781, 0.46066, 0.547746, 0.61946, 0.778489, 0.909888, 1.21591, 1.49274") ;
                }
                rise_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0248957, 0.0341057, 0.0595007, 0.0848957, 0.1549178, 0.22494") ;
                    values ("0.0496364, 0.0520484, 0.054338, 0.0609276, 0.0674695, 0.0855275, 0.103661, 0.153401, 0.202983, 0.339478, 0.475846, 0.851698, 1.22748", \
                        "0.0496187, 0.0520439, 0.0543615, 0.060908, 0.0674729, 0.0855564, 0.103659, 0.153404, 0.202988, 0.339481, 0.475849, 0.851698, 1.22748", \
                        "0.0498963, 0.0521495, 0.0545448, 0.0610198, 0.067496, 0.085586, 0.103676, 0.153383, 0.202984, 0.33948, 0.475849, 0.851694, 1.22748", \
                        "0.0545715, 0.0567272, 0.0589207, 0.0648173, 0.0708801, 0.0878285, 0.105048, 0.153588, 0.203015, 0.339483, 0.475851, 0.851694, 1.22748", \
                        "0.0641541, 0.0662514, 0.0683904, 0.0739557, 0.0794815, 0.0950912, 0.111204, 0.157208, 0.204588, 0.339494, 0.475851, 0.851696, 1.22748", \
                        "0.0736303, 0.0758869, 0.0780565, 0.0839826, 0.0897604, 0.105322, 0.120393, 0.16385, 0.209325, 0.340369, 0.475855, 0.851697, 1.22747", \
                        "0.0956175, 0.0980121, 0.100405, 0.106748, 0.112955, 0.129334, 0.145198, 0.186726, 0.227798, 0.350269, 0.479722, 0.851698, 1.22747", \
                        "0.116996, 0.11961, 0.122142, 0.128987, 0.135628, 0.152968, 0.169494, 0.212317, 0.253184, 0.367584, 0.49112, 0.852797, 1.22748", \
                        "0.163905, 0.166935, 0.169915, 0.177811, 0.185421, 0.205048, 0.223337, 0.269704, 0.312676, 0.424602, 0.535685, 0.8731, 1.23285", \
                        "0.208327, 0.211734, 0.21507, 0.223963, 0.232462, 0.254303, 0.274395, 0.324616, 0.370135, 0.48586, 0.595975, 0.911101, 1.25518") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0248957, 0.0341057, 0.0595007, 0.0848957, 0.1549178, 0.22494") ;
                    values ("0.0693643, 0.0702463, 0.071114, 0.0734405, 0.0756938, 0.0815942, 0.0871703, 0.101515, 0.115089, 0.150625, 0.185138, 0.279217, 0.372997", \
                        "0.0746524, 0.0755345, 0.0764059, 0.0787429, 0.081003, 0.0869298, 0.0925298, 0.106943, 0.120518, 0.156055, 0.190568, 0.284646, 0.378426", \
                        "0.0882929, 0.0891773, 0.0900496, 0.0923926, 0.094659, 0.100604, 0.106222, 0.120678, 0.134255, 0.169792, 0.204304, 0.298381, 0.39216", \
                        "0.11989, 0.120781, 0.12166, 0.124016, 0.126291, 0.132253, 0.137881, 0.152353, 0.165942, 0.2015, 0.236021, 0.330107, 0.423891", \
                        "0.150667, 0.151611, 0.152535, 0.155003, 0.157376, 0.163549, 0.169334, 0.18407, 0.197796, 0.233518, 0.2681, 0.362239, 0.45604", \
                        "0.176657, 0.177658, 0.178632, 0.181231, 0.18371, 0.190107, 0.196055, 0.211116, 0.22507, 0.261124, 0.295814, 0.39003, 0.483853", \
                        "0.22662, 0.227749, 0.228864, 0.23176, 0.234518, 0.2415, 0.247876, 0.263721, 0.278154, 0.314914, 0.349948, 0.444515, 0.538399", \
                        "0.268653, 0.269921, 0.271143, 0.274346, 0.27735, 0.284935, 0.291767, 0.308447, 0.323398, 0.360905, 0.39625, 0.491087, 0.585151", \
                        "0.350553, 0.352052, 0.35348, 0.357276, 0.360807, 0.369609, 0.377442, 0.396026, 0.412191, 0.451508, 0.487674, 0.583156, 0.677338", \
                        "0.421586, 0.423274, 0.424868, 0.429128, 0.433092, 0.442925, 0.451582, 0.471892, 0.489221, 0.530379, 0.567432, 0.663723, 0.758046") ;
                }
                fall_transition ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0248957, 0.0341057, 0.0595007, 0.0848957, 0.1549178, 0.22494") ;
                    values ("0.0230948, 0.0240524, 0.0249092, 0.0273206, 0.0296997, 0.0360692, 0.0421994, 0.0585797, 0.0745707, 0.118679, 0.163239, 0.287519, 0.412575", \
                        "0.0231481, 0.0239879, 0.0249416, 0.0273607, 0.0296977, 0.0360483, 0.0422291, 0.0585585, 0.074581, 0.118685, 0.163239, 0.287524, 0.412573", \
                        "0.0231095, 0.0240179, 0.0249467, 0.0273517, 0.029755, 0.0361113, 0.0422416, 0.0585311, 0.074591, 0.118691, 0.163229, 0.287532, 0.412567", \
                        "0.0233865, 0.024278, 0.0251485, 0.0275456, 0.0299216, 0.0361531, 0.0422543, 0.0585997, 0.0745808, 0.118684, 0.163226, 0.287534, 0.412575", \
                        "0.024882, 0.0257646, 0.0266135, 0.0289098, 0.0311697, 0.0373456, 0.0432988, 0.0593493, 0.07516, 0.11898, 0.163385, 0.287574, 0.412581", \
                        "0.0265456, 0.0273597, 0.0281556, 0.0304072, 0.0326181, 0.0386501, 0.044602, 0.0603445, 0.0760993, 0.119628, 0.163827, 0.287677, 0.412607", \
                        "0.0302177, 0.031084, 0.0318888, 0.0340516, 0.0361816, 0.0419349, 0.0477155, 0.0630155, 0.0782633, 0.121185, 0.165014, 0.288235, 0.412879", \
                        "0.0336356, 0.0344791, 0.0353168, 0.0375206, 0.0396051, 0.0454081, 0.0508896, 0.0658001, 0.0807587, 0.122835, 0.166182, 0.288833, 0.413202", \
                        "0.0402757, 0.0411997, 0.0419742, 0.0443045, 0.0464984, 0.0522458, 0.057742, 0.0723149, 0.0867013, 0.127149, 0.169247, 0.290177, 0.413982", \
                        "0.0458421, 0.0467097, 0.0474826, 0.0499461, 0.0521342, 0.0580583, 0.0636118, 0.0782348, 0.0923554, 0.131699, 0.172684, 0.291739, 0.414679") ;
                }
            }
            timing () {
                related_pin : "TE_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0248957, 0.0341057, 0.0595007, 0.0848957, 0.1549178, 0.22494") ;
                    values ("0.0226755, 0.0226808, 0.0226859, 0.0226989, 0.0227107, 0.0227378, 0.0227586, 0.0227962, 0.0228181, 0.0228487, 0.0228628, 0.0228788, 0.022885", \
                        "0.0274473, 0.0274525, 0.0274575, 0.0274703, 0.0274817, 0.0275078, 0.0275281, 0.0275651, 0.027587, 0.0276172, 0.0276309, 0.0276465, 0.0276526", \
                        "0.0382412, 0.038246, 0.0382506, 0.0382623, 0.0382726, 0.0382963, 0.0383148, 0.0383499, 0.038372, 0.0384046, 0.0384203, 0.038439, 0.0384465", \
                        "0.0537321, 0.0537365, 0.0537407, 0.0537514, 0.053761, 0.0537827, 0.0537998, 0.053833, 0.0538545, 0.053888, 0.0539053, 0.0539268, 0.053936", \
                        "0.0643513, 0.064356, 0.0643605, 0.0643718, 0.0643819, 0.064405, 0.0644231, 0.0644582, 0.0644813, 0.0645181, 0.0645378, 0.0645632, 0.0645744", \
                        "0.0714088, 0.071413, 0.0714171, 0.0714275, 0.0714367, 0.0714576, 0.0714741, 0.0715059, 0.0715269, 0.0715608, 0.0715793, 0.0716036, 0.0716145", \
                        "0.0804002, 0.0804047, 0.0804091, 0.0804202, 0.0804301, 0.0804528, 0.0804705, 0.0805051, 0.0805279, 0.0805653, 0.0805862, 0.0806148, 0.0806281", \
                        "0.0836597, 0.0836641, 0.0836683, 0.0836791, 0.0836887, 0.0837107, 0.083728, 0.0837616, 0.0837839, 0.0838205, 0.0838411, 0.08387, 0.0838837", \
                        "0.0797861, 0.0797905, 0.0797946, 0.0798051, 0.0798146, 0.0798364, 0.0798537, 0.0798874, 0.0799099, 0.0799468, 0.0799678, 0.0799978, 0.0800125", \
                        "0.0670471, 0.0670514, 0.0670555, 0.0670659, 0.0670753, 0.0670972, 0.0671145, 0.0671487, 0.0671716, 0.0672092, 0.0672306, 0.0672614, 0.0672769") ;
                }
                rise_transition ("scalar") {
                    values ("0.0") ;
                }
                cell_fall ("delay_10x13") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5") ;
                    index_2 ("0.0057039, 0.00614323, 0.00658256, 0.007793945, 0.00900533, 0.01234552, 0.0156857, 0.0248957, 0.0341057, 0.0595007, 0.0848957, 0.1549178, 0.22494") ;
                    values ("8.59341e-05, 8.466e-05, 8.34829e-05, 8.06581e-05, 7.83251e-05, 7.35926e-05, 7.04004e-05, 6.53182e-05, 6.26191e-05, 5.92161e-05, 5.77503e-05, 5.61303e-05, 5.54919e-05", \
                        "-0.000203334, -0.000207169, -0.000210793, -0.00021983, -0.000227663, -0.000244679, -0.000257086, -0.000278567, -0.000290816, -0.000307449, -0.000315052, -0.000323787, -0.000327285", \
                        "-0.000990043, -0.000996774, -0.00100327, -0.00102005, -0.00103532, -0.00107095, -0.0010992, -0.00115308, -0.00118685, -0.00123655, -0.00126083, -0.00129002, -0.00130211", \
                        "-0.00304712, -0.00305678, -0.00306596, -0.0030895, -0.00311162, -0.00316625, -0.00321304, -0.00331234, -0.00338227, -0.00349748, -0.00355961, -0.00363978, -0.00367484", \
                        "-0.00560314, -0.00561347, -0.00562355, -0.00565014, -0.00567464, -0.0057348, -0.00578749, -0.00590509, -0.00599394, -0.00615322, -0.00624629, -0.00637413, -0.00643283", \
                        "-0.00825197, -0.00826276, -0.00827307, -0.00830016, -0.00832548, -0.00838809, -0.00844265, -0.00856561, -0.00866148, -0.00884323, -0.00895621, -0.00912, -0.00919855", \
                        "-0.0145096, -0.0145212, -0.0145325, -0.0145621, -0.0145897, -0.014657, -0.0147145, -0.0148411, -0.0149396, -0.0151362, -0.01527, -0.0154845, -0.0155968", \
                        "-0.0208878, -0.0208997, -0.0209113, -0.0209416, -0.0209699, -0.0210392, -0.0210982, -0.0212266, -0.0213236, -0.0215147, -0.0216495, -0.0218813, -0.0220119", \
                        "-0.0358006, -0.0358114, -0.0358219, -0.0358495, -0.0358755, -0.0359397, -0.0359951, -0.0361164, -0.0362079, -0.0363832, -0.0365055, -0.0367325, -0.0368771", \
                        "-0.0508746, -0.0508836, -0.0508923, -0.0509154, -0.0509373, -0.0509917, -0.051039, -0.0511442, -0.0512248, -0.051379, -0.0514842, -0.0516808, -0.0518152") ;
                }
                fall_transition ("scalar") {
                    values ("0.0") ;
                }
            }
        }
    }
}
