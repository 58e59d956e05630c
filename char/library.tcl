namespace eval library {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Each characterised cell gives the factor of its table loads, its
    # inputs and its outputs with their Liberty functions. A dual-rail input
    # names its partner under complements, and the partner switches with it.
    # The load factor follows the output's strength, so that the output slew
    # reaches the largest input slew between the two largest loads.
    variable cells {
        dcvs_spl_1 {load_scale 2 inputs {A} complements {} outputs {X A X_N !A}}
        dcvs_spl_2 {load_scale 6 inputs {A} complements {} outputs {X A X_N !A}}
        dcvs_spl_4 {load_scale 12 inputs {A} complements {} outputs {X A X_N !A}}
        dcvs_and2_1 {load_scale 2 inputs {A B} complements {A A_N B B_N} outputs {X A&B X_N !(A&B)}}
        dcvs_and2_2 {load_scale 4 inputs {A B} complements {A A_N B B_N} outputs {X A&B X_N !(A&B)}}
        dcvs_and2_4 {load_scale 6 inputs {A B} complements {A A_N B B_N} outputs {X A&B X_N !(A&B)}}
        dcvs_xor2_1 {load_scale 1 inputs {A B} complements {A A_N B B_N} outputs {X A^B X_N !(A^B)}}
        dcvs_xor2_2 {load_scale 2 inputs {A B} complements {A A_N B B_N} outputs {X A^B X_N !(A^B)}}
    }

    # input slews in ns, and loads in pF, which each cell multiplies by its
    # load factor
    variable slews {0.01 0.05 0.13 0.28 0.55 0.95 1.5}
    variable loads {0.0005 0.0012 0.003 0.007 0.016 0.036 0.08}

    # the table point of the Verilog delays, the pin capacitance and the
    # partner-load study, counted from 0
    variable point {3 3}

    # the study of an output's delay with its partner at other loads
    variable partner {cell dcvs_spl_1 output X partner X_N factors {0.5 1 2}}

    # The largest ratio of the two loads of a dual-rail pair that each cell
    # keeps within the rail overlap limit at both corners of the libraries,
    # a ratio of the mismatch tests of benches/output_stage.tcl, measured
    # with 100 ps input edges (doc/characterisation.md)
    variable pair_load_ratios {
        dcvs_spl_1 2 dcvs_spl_2 1.5 dcvs_spl_4 1.5
        dcvs_and2_1 3 dcvs_and2_2 5 dcvs_and2_4 5
        dcvs_xor2_1 5 dcvs_xor2_2 5
    }

    variable limits [file join $root signoff cecasc.limits.toml]

    # every corner of the libraries, the one whose output slews set
    # max_capacitance, and the one of the Verilog delays
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable limit_corner ss_100C_1v60
    variable verilog_corner tt_025C_1v80
}

proc library::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc library::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no characterised cell $name"
    }
    return [dict get $cells $name]
}

proc library::loads {cell} {
    variable loads
    set scale [dict get [cell $cell] load_scale]
    return [lmap load $loads {expr {$load * $scale}}]
}

# process, supply and temperature of a corner of the locked limits
proc library::corner {name} {
    variable limits
    if {![file readable $limits]} {
        error "cannot read $limits"
    }
    set handle [open $limits r]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set fields {}
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                foreach key {name process vdd temp} {
                    if {![dict exists $fields $key]} {
                        error "a corner of $limits has no $key"
                    }
                }
                dict set corners [dict get $fields name] $fields
            }
            set inside [regexp {^\s*\[\[corner\]\]\s*$} $line]
            set fields {}
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    if {![dict exists $corners $name]} {
        error "unknown corner $name, $limits names [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}
