library ("small_tt") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    cell ("small_inv") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0000000000, 0.0100000000, 0.0200000000");
                    values("0.1000000000, 0.2000000000, 0.3000000000", \
                        "0.3000000000, 0.4000000000, 0.5000000000");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0000000000, 0.0100000000, 0.0200000000");
                    values("0.0500000000, 0.1000000000, 0.1500000000", \
                        "0.2500000000, 0.3000000000, 0.3500000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("small_broken") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_2_3") {
                    index_1("0.01, 1.01");
                    index_2("0.0, 0.01, 0.02");
                    values("0.1, 0.2", \
                        "0.3, 0.4, 0.5");
                }
                related_pin : "A";
            }
        }
    }
}
