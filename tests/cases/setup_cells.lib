library ("sky130_fd_sc_hd__ss_n40C_1v60") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0932000000, -1.3580000000, -2.3030000000", \
                           "0.1000000000, -0.5000000000, -1.0000000000", \
                           "0.5000000000, 0.2000000000, -0.5000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.0602000000, -0.8080000000, -1.2870000000", \
                           "0.1000000000, -0.5000000000, -1.0000000000", \
                           "0.5000000000, 0.2000000000, -0.5000000000");
                }
                timing_type : "hold_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3517000000, 1.7557000000, 2.9371000000", \
                           "0.4000000000, 1.8000000000, 3.0000000000", \
                           "0.5000000000, 1.9000000000, 3.1000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.1283000000, 0.9500000000, 1.5034000000", \
                           "0.2000000000, 1.0000000000, 1.6000000000", \
                           "0.3000000000, 1.1000000000, 1.7000000000");
                }
                timing_type : "setup_rising";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
        pin ("D") {
            timing () {
                rise_constraint ("vio_3_3_1") {
                    values("0.0700000000, 0.9000000000, 1.5000000000");
                }
                fall_constraint ("vio_3_3_1") {
                    values("0.2450000000, 1.7000000000, 2.9000000000");
                }
                timing_type : "setup_rising";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("D") {
            direction : "input";
        }
    }
}
