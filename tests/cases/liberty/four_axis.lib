/* ==============================================================================
 * four_axis.lib: noise vectors of one to four index axes
 * ============================================================================== */

/* Every number here is made up; the groups follow the shipped ccsnoise files */
library (four_axis_ff) {
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    capacitive_load_unit (1.0000000000, "pf") ;
    lu_table_template ("ccsn_dc") {
        variable_1 : "input_voltage";
        variable_2 : "output_voltage";
    }
    lu_table_template ("ccsn_ovrf") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        variable_3 : "time";
    }
    lu_table_template ("ccsn_pnlh") {
        variable_1 : "input_noise_height";
        variable_2 : "input_noise_width";
        variable_3 : "total_output_net_capacitance";
        variable_4 : "time";
    }
    cell ("noisy_inv") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                ccsn_first_stage () {
                    dc_current ("ccsn_dc") {
                        index_1("-0.9000000000, 0.0000000000, 0.9000000000");
                        index_2("0.0000000000, 1.8000000000");
                        values(" 0.6000000000, 0.0500000000", \
                            "0.0400000000, -0.0000000100", \
                            "-0.0200000000, -1.7000000000");
                    }
                    is_inverting : "true";
                    output_voltage_fall () {
                        vector ("ccsn_ovrf") {
                            index_1("0.0100000000");
                            index_2("0.0010000000");
                            index_3("0.0120000000, 0.0220000000, 0.0340000000, 0.0460000000, 0.0660000000");
                            values("1.7000000000, 1.3000000000, 0.9000000000, 0.5000000000, 0.2000000000");
                        }
                    }
                    propagated_noise_high () {
                        vector ("ccsn_pnlh") {
                            index_1("0.9000000000, 1.0000000000");
                            index_2("0.9500000000");
                            index_3("0.0010000000, 0.0050000000, 0.0200000000");
                            index_4("0.4500000000, 0.4900000000, 0.5500000000, 0.6300000000");
                            values("1.1000000000, 1.1100000000, 1.1200000000, 1.1300000000", \
                                "1.2000000000, 1.2100000000, 1.2200000000, 1.2300000000", \
                                "1.3000000000, 1.3100000000, 1.3200000000, 1.3300000000", \
                                "2.1000000000, 2.1100000000, 2.1200000000, 2.1300000000", \
                                "2.2000000000, 2.2100000000, 2.2200000000, 2.2300000000", \
                                "2.3000000000, 2.3100000000, 2.3200000000, 2.3300000000");
                        }
                        vector ("ccsn_pnlh") {
                            index_1("1.1200000000");
                            index_2("0.3300000000");
                            index_3("0.0010000000");
                            index_4("0.1600000000, 0.1800000000, 0.2100000000, 0.2800000000, 0.3400000000");
                            values("1.6200000000, 1.4200000000, 1.2800000000, 1.4100000000, 1.6100000000");
                        }
                    }
                }
            }
        }
        pin ("A") {
            direction : "input";
        }
    }
}
