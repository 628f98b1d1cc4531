library (broken) {
    cell (extra_row) {
        pin (Y) {
            timing () {
                cell_rise (delay_2x3) {
                    index_1 ("0.1, 0.2") ;
                    index_2 ("0.01, 0.02, 0.03") ;
                    values ("1.0, 2.0, 3.0", \
                            "4.0, 5.0, 6.0", \
                            "7.0, 8.0, 9.0") ;
                }
            }
        }
    }
}
