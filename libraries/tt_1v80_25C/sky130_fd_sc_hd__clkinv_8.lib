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
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154") ;
                    values ("0.0110634, 0.0121217, 0.0157304, 0.0282968, 0.0729401, 0.238865, 0.859901", \
                        "0.0166378, 0.0179014, 0.0216856, 0.0341865, 0.0790297, 0.245071, 0.866177", \
                        "0.0245366, 0.0266597, 0.0330897, 0.047971, 0.092865, 0.259097, 0.880288", \
                        "0.0369856, 0.0406064, 0.05103, 0.0750992, 0.125058, 0.291367, 0.912686", \
                        "0.0567093, 0.0624539, 0.0793033, 0.118741, 0.195342, 0.366021, 0.987371", \
                        "0.0906019, 0.0991812, 0.125086, 0.188102, 0.313033, 0.539125, 1.15981", \
                        "0.153883, 0.166199, 0.204198, 0.300387, 0.501273, 0.866798, 1.55863") ;
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154") ;
                    values ("0.00562543, 0.00623936, 0.0111204, 0.027716, 0.0906827, 0.326952, 1.21209", \
                        "0.00804367, 0.00841132, 0.0120583, 0.0277306, 0.0906789, 0.326952, 1.21209", \
                        "0.0132328, 0.0140659, 0.0182831, 0.0301528, 0.0906919, 0.326952, 1.21209", \
                        "0.0212125, 0.0234071, 0.0292767, 0.0442394, 0.0936208, 0.326949, 1.21209", \
                        "0.0361017, 0.0396686, 0.0496661, 0.0726739, 0.121226, 0.327538, 1.21209", \
                        "0.0625276, 0.0679138, 0.0842952, 0.122703, 0.195771, 0.367938, 1.21209", \
                        "0.113525, 0.12093, 0.144899, 0.206649, 0.327799, 0.545556, 1.24434") ;
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154") ;
                    values ("0.0115686, 0.0128832, 0.0168898, 0.0303479, 0.0773458, 0.250959, 0.900528", \
                        "0.015371, 0.0166119, 0.0209841, 0.0346545, 0.0820541, 0.255882, 0.905515", \
                        "0.0198779, 0.0220391, 0.0287279, 0.0452964, 0.0929618, 0.267148, 0.91692", \
                        "0.0245469, 0.0279263, 0.0382496, 0.0638533, 0.118697, 0.293133, 0.943126", \
                        "0.0258269, 0.0311626, 0.0473404, 0.0872947, 0.170782, 0.353547, 1.0036", \
                        "0.0158137, 0.0239753, 0.0488146, 0.110813, 0.241026, 0.492696, 1.14357", \
                        "-0.0232456, -0.0112109, 0.0257638, 0.119602, 0.321163, 0.712556, 1.46902") ;
                }
                fall_transition ("delay_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5") ;
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154") ;
                    values ("0.00507641, 0.00572289, 0.0103602, 0.0263056, 0.0872113, 0.315779, 1.17219", \
                        "0.00677842, 0.00724362, 0.0108153, 0.0263648, 0.0872174, 0.315784, 1.17219", \
                        "0.0110771, 0.0121861, 0.0167997, 0.0290853, 0.0872154, 0.315777, 1.1722", \
                        "0.0181026, 0.0204822, 0.0271636, 0.0438976, 0.0914705, 0.315785, 1.17219", \
                        "0.0310089, 0.0347453, 0.0458244, 0.0714954, 0.125219, 0.317958, 1.1722", \
                        "0.0552785, 0.0611106, 0.0782362, 0.118696, 0.199959, 0.373515, 1.17219", \
                        "0.103826, 0.111928, 0.136931, 0.199073, 0.326442, 0.569837, 1.2298") ;
                }
            }
        }
    }
}
