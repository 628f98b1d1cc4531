library (broken) {
    cell (bad_attribute) {
        pin (A) {
            direction : input ;
            capacitance : 1.2.3 ;
        }
    }
}
