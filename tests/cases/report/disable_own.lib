/* A made-up three-state cell whose disable tables have corners that all differ */
library (own) {
    time_unit : "1ns" ;
    capacitive_load_unit (1, "pf") ;
    cell (made_up_ebuf) {
        pin (A) { direction : input ; }
        pin (EN_B) { direction : input ; }
        pin (Z) {
            direction : output ;
            function : "A" ;
            three_state : "EN_B" ;
            timing () {
                related_pin : "EN_B" ;
                timing_sense : positive_unate ;
                timing_type : three_state_disable ;
                cell_rise (t) {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.101") ;
                    values ("0.010, 0.020", "0.030, 0.050") ;
                }
                rise_transition (scalar) { values ("0.0") ; }
                cell_fall (t) {
                    index_1 ("0.01, 1.0") ;
                    index_2 ("0.001, 0.101") ;
                    values ("0.002, 0.004", "-0.050, -0.030") ;
                }
                fall_transition (scalar) { values ("0.0") ; }
            }
        }
    }
}
