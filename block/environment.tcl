namespace eval environment {
    # The inputs take the middle slew of the tables, at which the Verilog
    # models take their delays. Each output carries about one input of
    # dcvs_and2_1, the gate that each output of the block is to drive.
    variable input_slew 0.28
    variable output_load 0.002
}
