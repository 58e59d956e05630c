library ("nokit") {
    cell ("dcvs_xor2_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
            }
        }
    }
}
