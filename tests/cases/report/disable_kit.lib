/* A made-up kit library for made_up_ebuf, on points that the own grid does not hold */
library (kit) {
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
                    index_1 ("0.505, 0.802") ;
                    index_2 ("0.051") ;
                    values ("0.0250", "0.0400") ;
                }
                rise_transition (scalar) { values ("0.0") ; }
                cell_fall (t) {
                    index_1 ("0.505, 0.802") ;
                    index_2 ("0.051") ;
                    values ("-0.0200", "-0.0100") ;
                }
                fall_transition (scalar) { values ("0.0") ; }
            }
        }
    }
}
