library (broken) {
    cell (short_vector) {
        pin (Y) {
            timing () {
                ccsn_first_stage () {
                    propagated_noise_high () {
                        vector ("ccsn_pnlh") {
                            index_1("0.9000000000, 1.0000000000");
                            index_2("0.9500000000");
                            index_3("0.0010000000, 0.0050000000, 0.0200000000");
                            index_4("0.4500000000, 0.4900000000, 0.5500000000, 0.6300000000");
                            values("1.1000000000, 1.1100000000, 1.1200000000, 1.1300000000", \
                                "1.2000000000, 1.2100000000, 1.2200000000, 1.2300000000", \
                                "1.3000000000, 1.3100000000, 1.3200000000, 1.3300000000", \
                                "2.1000000000, 2.1100000000, 2.1200000000", \
                                "2.2000000000, 2.2100000000, 2.2200000000, 2.2300000000", \
                                "2.3000000000, 2.3100000000, 2.3200000000, 2.3300000000");
                        }
                    }
                }
            }
        }
    }
}
