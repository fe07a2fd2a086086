library ("chain_tt") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("chain_inv") {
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
                rise_transition ("del_1_2_3") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0000000000, 0.0100000000, 0.0200000000");
                    values("0.0300000000, 0.0500000000, 0.0700000000", \
                        "0.2000000000, 0.2200000000, 0.2400000000");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0000000000, 0.0100000000, 0.0200000000");
                    values("0.0500000000, 0.1000000000, 0.1500000000", \
                        "0.2500000000, 0.3000000000, 0.3500000000");
                }
                fall_transition ("del_1_2_3") {
                    index_1("0.0100000000, 1.0100000000");
                    index_2("0.0000000000, 0.0100000000, 0.0200000000");
                    values("0.0200000000, 0.0400000000, 0.0600000000", \
                        "0.1000000000, 0.1200000000, 0.1400000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
