library ("pair_load_cases") {
    capacitive_load_unit (1.0, "pf");
    cell ("dcvs_spl_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
        }
        pin ("X_N") {
            direction : "output";
        }
    }
    cell ("dcvs_and2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("A_N") {
            direction : "input";
            capacitance : 0.00175;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("B_N") {
            direction : "input";
            capacitance : 0.00125;
        }
        pin ("X") {
            direction : "output";
        }
        pin ("X_N") {
            direction : "output";
        }
    }
}
