library (broken) {
    cell (bad_table) {
        pin (Y) {
            timing () {
                cell_rise (delay_1x2) {
                    index_1 ("0.1") ;
                    index_2 ("0.1, 0.2") ;
                    values ("1.0, 2..5") ;
                }
            }
        }
    }
}
