/* ==============================================================================
 * tiny.lib: hand-written library for the Liberty tests
 * ============================================================================== */

/* Every number here is made up */
library (tiny_tt) {
    define (cell_kind, cell, string) ;
    define_group (corner_note, library) ;
    technology ("cmos") ;
    delay_model : table_lookup ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0000000000, "pf") ;
    input_threshold_pct_rise : 50.0 ;
    input_threshold_pct_fall : 50.0 ;
    output_threshold_pct_rise : 50.0 ;
    output_threshold_pct_fall : 50.0 ;
    slew_lower_threshold_pct_rise : 20.0 ;
    slew_lower_threshold_pct_fall : 20.0 ;
    slew_upper_threshold_pct_rise : 80.0 ;
    slew_upper_threshold_pct_fall : 80.0 ;
    slew_derate_from_library : 1.0 ;
    nom_process : 1.0 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25.0 ;
    default_wire_load_mode : top
    simulation : true
    revision : -0.5e-3 ;   // a comment after a statement
    operating_conditions (tt_25) {
        process : 1 ;
        voltage : 1.8 ;
        temperature : 25 ;
    }
    lu_table_template (delay_2x3) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2") ;
        index_2 ("1, 2, 3") ;
    }
    voltage_map (VPWR, 1.8) ;
    voltage_map ("VGND", 0.0) ;
    corner_note (typical) {
        note : "a user group from define_group" ;
    }
    cell (tiny_inv) {
        area : 3.75 ;
        cell_kind : "inverter" ;
        pin (A) {
            direction : input ;
            capacitance : 0.0021 ;
        }
        pin ("Y") {
            direction : "output" ;
            function : "!A" ;
            power_down_function : (!VPWR + VGND) ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise (delay_2x3) {
                    index_1 ("0.01, 0.5") ;
                    index_2 ("0.001, 0.01, 0.1") ;
                    values ("0.031, 0.052, 0.250", \
                            "0.084, 0.107, 0.311") ;
                }
                cell_fall (delay_2x3) {
                    values ( "0.027, 0.047, 0.231", \
                             "0.079, 0.098, 0.292" )
                }
            }
            internal_power () {
                rise_power (scalar) {
                    values ("0.0") ;
                }
                fall_power (power_1d) {
                    index_1 ("0.01, 0.1, 1.0") ;
                    values ("0.0012, 0.0015, -2.5e-4") ;
                }
            }
        }
    }
    cell (tiny_latch) {
        area : 12.5 ;
        latch ("IQ", "IQN") {
            enable : "GATE" ;
            data_in : "D" ;
        }
        statetable ("D GATE", "IQ") {
            table : "L H : - : L, \
                     H H : - : H" ;
        }
        pin (D) { direction : input ; capacitance : 0.0017 ; }
        pin (Q) {
            direction : output ;
            function : "IQ" ;
            timing () {
                related_pin : "D" ;
                ocv_cube (cube_2x2x2) {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, 0.02") ;
                    index_3 ("1.0, 2.0") ;
                    values ("1, 2", "3, 4", \
                            "5, 6", "7, 8") ;
                }
            }
        }
    }
}
