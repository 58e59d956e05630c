/* A deliberate test case of tests/ladder.test, an exclusive-or family
   in which the negative unate arc from A to X of dcvs_xor2_2 is slower than
   that of dcvs_xor2_1 at one point. */
library ("ladder_xor2") {
    default_operating_conditions : "tt_025C_1v80";
    cell ("dcvs_xor2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.012000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
        }
        pin ("X_N") {
            direction : "output";
            max_capacitance : 0.012000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.050000, 0.080000, 0.200000", \
                        "0.150000, 0.180000, 0.300000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.001000, 0.004000, 0.016000");
                    values ("0.060000, 0.090000, 0.210000", \
                        "0.160000, 0.190000, 0.310000");
                }
            }
        }
    }
    cell ("dcvs_xor2_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.024000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.200000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
        }
        pin ("X_N") {
            direction : "output";
            max_capacitance : 0.024000;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.045000, 0.075000, 0.195000", \
                        "0.145000, 0.175000, 0.295000");
                }
                cell_fall ("delay") {
                    index_1 ("0.010000, 0.280000");
                    index_2 ("0.002000, 0.008000, 0.032000");
                    values ("0.055000, 0.085000, 0.205000", \
                        "0.155000, 0.185000, 0.305000");
                }
            }
        }
    }
}
