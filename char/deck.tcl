namespace eval deck {
    # the first input edge starts here, in s
    variable start 0.5e-9

    # The time step alone left the slews of the smallest loads 1 to 5 %
    # slow, because a measurement interpolates between time points, so the
    # truncation error control is tightened as well.
    variable accuracy ".options reltol=1e-5 trtol=1"
}

# Time from an input edge to the next, in s, long enough for the slowest
# output at ss to settle, at a load of the index in pF.
proc deck::window {ramp load} {
    return [expr {0.6e-9 + 2 * $ramp + 0.12e-9 * $load * 1e3}]
}

# Largest time step, half the fastest output edge expected at the smallest
# load in pF that the transient simulates. A DCVS output switches fast at a
# small load even when its input is slow. The edge, 4.5 ps and 3.4 ps per
# fF, fits the fastest 20 % to 80 % slews of dcvs_spl_1 at tt.
proc deck::step {load} {
    set edge [expr {4.5e-12 + 3.4e-12 * $load * 1e3}]
    return [expr {min(50e-12, $edge / 2)}]
}

# the smallest load of a table point over every cell, in pF
proc deck::smallest {j} {
    set least [tcl::mathfunc::min {*}[lmap cell [library::cell_names] {dict get [library::cell $cell] load_scale}]]
    return [expr {[lindex $library::loads $j] * $least}]
}

# the port list of a subcircuit in a netlist
proc deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "cannot read $netlist"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# an instance line, supply ports on the given nodes and pins on their own
proc deck::instance {name cell ports supply pins} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend nodes $supply }
            VGND - VNB { lappend nodes 0 }
            default {
                if {![dict exists $pins $port]} {
                    error "port $port of $cell has no node"
                }
                lappend nodes [dict get $pins $port]
            }
        }
    }
    return "x$name [join $nodes] $cell"
}

# Sources of a test's inputs: the switching input, its partner with the
# opposite edge and the other pins held at the state. Returns the lines,
# the pins' nodes and each switching pin with its edge.
proc deck::inputs {source node description input state rising falling vdd} {
    set lines [list "${source}_$input ${node}_$input 0 $rising"]
    set pins [dict create $input ${node}_$input]
    set sources [list $input rise]
    if {[dict exists $description complements $input]} {
        set partner [dict get $description complements $input]
        lappend lines "${source}_$partner ${node}_$partner 0 $falling"
        dict set pins $partner ${node}_$partner
        lappend sources $partner fall
    }
    dict for {pin value} [arcs::pins $description $state] {
        lappend lines "${source}_$pin ${node}_$pin 0 [expr {$value ? $vdd : 0}]"
        dict set pins $pin ${node}_$pin
    }
    return [list $lines $pins $sources]
}

proc deck::number {value} {
    return [format %.6g $value]
}

# One deck for a corner: every switching test of every cell at every table
# point, then every input state of every cell for leakage. Returns the deck
# and its measurements as a dict of name and record.
proc deck::write {corner netlists models} {
    variable start
    variable accuracy
    set vdd [dict get $corner vdd]
    set low [number [expr {0.2 * $vdd}]]
    set half [number [expr {0.5 * $vdd}]]
    set high [number [expr {0.8 * $vdd}]]

    set lines [list "* cecasc characterisation at [dict get $corner name]" \
        ".lib \"$models\" [dict get $corner process]"]
    foreach cell [library::cell_names] {
        lappend lines ".include \"[dict get $netlists $cell]\""
    }
    lappend lines ".param ramp=1e-11 load=1e-15 window=1e-9 start=$start" ".temp [dict get $corner temp]" $accuracy

    # switching tests, each with its own supply
    set tests {}
    set count 0
    foreach cell [library::cell_names] {
        set description [library::cell $cell]
        set ports [ports [dict get $netlists $cell] $cell]
        set scale [dict get $description load_scale]
        foreach test [arcs::tests $description] {
            set k [incr count]
            set input [dict get $test input]
            set state [dict get $test state]
            lappend lines "" "* $cell, $input switching[expr {[dict size $state] ? " at $state" : ""}]"
            lappend lines "vdd$k s$k 0 $vdd"
            set rising "pwl(0 0 {start} 0 {start+ramp} $vdd {start+window} $vdd {start+window+ramp} 0)"
            set falling "pwl(0 $vdd {start} $vdd {start+ramp} 0 {start+window} 0 {start+window+ramp} $vdd)"
            lassign [inputs v$k in$k $description $input $state $rising $falling $vdd] input_lines pins sources
            lappend lines {*}$input_lines
            dict for {output function} [dict get $description outputs] {
                dict set pins $output out${k}_$output
                lappend lines "c${k}_$output out${k}_$output 0 {load*$scale}"
            }
            lappend lines [instance t$k $cell $ports s$k $pins]
            lappend tests $k [dict create cell $cell input $input state $state \
                outputs [dict get $test outputs] sources $sources]
        }
    }

    # measurements of one point, with T1, T2 and T3 the edges and the end
    set points {}
    dict for {k test} $tests {
        set record [dict filter $test key cell input state]
        set input_node in${k}_[dict get $test input]
        foreach {output sense} [dict get $test outputs] {
            set node out${k}_$output
            foreach {edge at} {rise T2 fall T3} {
                set out_edge [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
                set base [dict merge $record [dict create output $output sense $sense edge $out_edge]]
                lappend points m${k}_${output}_d$edge \
                    "trig v($input_node) val=$half $edge=1 targ v($node) val=$half $out_edge=1" \
                    [dict merge $base {kind delay}]
                if {$out_edge eq "rise"} {
                    set span "trig v($node) val=$low rise=1 targ v($node) val=$high rise=1"
                } else {
                    set span "trig v($node) val=$high fall=1 targ v($node) val=$low fall=1"
                }
                lappend points m${k}_${output}_t$edge $span [dict merge $base {kind transition}]
                lappend points m${k}_${output}_v$edge "find v($node) at=$at" [dict merge $base {kind settled}]
            }
        }
        foreach {edge from to} {rise T1 T2 fall T2 T3} {
            lappend points m${k}_e$edge "integ i(vdd$k) from=$from to=$to" \
                [dict merge $record [dict create kind supply_charge edge $edge]]
            foreach {pin pin_edge} [dict get $test sources] {
                set sense [expr {$pin_edge eq "rise" ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                lappend points m${k}_${pin}_q$edge "integ i(v${k}_$pin) from=$from to=$to" \
                    [dict merge $record [dict create kind input_charge pin $pin edge $sense]]
            }
        }
    }

    # one transient for each table point
    set measures {}
    lappend lines "" ".control"
    set i -1
    foreach slew $library::slews {
        incr i
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set j -1
        foreach load $library::loads {
            incr j
            set window [window $ramp $load]
            set times [dict create \
                T1 [number $start] \
                T2 [number [expr {$start + $window}]] \
                T3 [number [expr {$start + 2 * $window}]]]
            lappend lines "alterparam ramp=[number $ramp]" "alterparam load=[number [expr {$load * 1e-12}]]" \
                "alterparam window=[number $window]" "reset" \
                "tran [number [step [smallest $j]]] [number [expr {$start + 2 * $window + 0.1e-9}]] 0 [number [step [smallest $j]]]"
            foreach {name text record} $points {
                set name [string tolower ${name}_${i}_$j]
                lappend lines "meas tran $name [string map $times $text]"
                dict set measures $name [dict merge $record [dict create slew $i load $j]]
            }
            lappend lines "destroy all"
        }
    }

    # Leakage runs in a second circuit, so that its instances cost the
    # transients nothing. circbyline takes its lines in lower case, so the
    # runner links the models into the run folder.
    set circuit [list "* leakage" ".lib \"models/sky130.lib.spice\" [dict get $corner process]"]

    # Leakage is far below the current of ngspice's default gmin of 1e-12 S
    # across every junction, so this circuit sets it to 1e-15 S.
    lappend circuit ".options gmin=1e-15"
    foreach cell [library::cell_names] {
        lappend circuit ".include \"cells/$cell.spice\""
    }
    lappend circuit ".temp [dict get $corner temp]"
    set leakage {}
    set count 0
    foreach cell [library::cell_names] {
        set description [library::cell $cell]
        set ports [ports [dict get $netlists $cell] $cell]
        foreach state [arcs::states [dict get $description inputs]] {
            set k [incr count]
            lappend circuit "vleak$k l$k 0 $vdd"
            set pins {}
            dict for {pin value} [arcs::pins $description $state] {
                dict set pins $pin l${k}_$pin
                lappend circuit "vleak${k}_$pin l${k}_$pin 0 [expr {$value ? $vdd : 0}]"
            }
            dict for {output function} [dict get $description outputs] {
                dict set pins $output l${k}_$output
            }
            lappend circuit [instance l$k $cell $ports l$k $pins]
            lappend leakage $k [dict create cell $cell kind leakage state $state]
        }
    }

    # the partner-load study at the stated point, in the same circuit
    set study $library::partner
    set cell [dict get $study cell]
    set description [library::cell $cell]
    set ports [ports [dict get $netlists $cell] $cell]
    lassign $library::point i j
    set ramp [expr {[lindex $library::slews $i] * 1e-9 / 0.6}]
    set load [expr {[lindex [library::loads $cell] $j] * 1e-12}]
    set window [window $ramp [lindex $library::loads $j]]
    set t1 [number $start]
    set t2 [number [expr {$start + $window}]]
    set input [lindex [dict get $description inputs] 0]
    set output [dict get $study output]
    set partner [dict get $study partner]
    set study_lines {}
    set k 0
    foreach factor [dict get $study factors] {
        incr k
        lappend circuit "vpdd$k p$k 0 $vdd" \
            "vp${k}_$input p${k}_$input 0 pwl(0 0 $t1 0 [number [expr {$start + $ramp}]] $vdd $t2 $vdd [number [expr {$start + $window + $ramp}]] 0)" \
            "cp${k}_$output p${k}_$output 0 [number $load]" \
            "cp${k}_$partner p${k}_$partner 0 [number [expr {$load * $factor}]]"
        set pins [dict create $input p${k}_$input $output p${k}_$output $partner p${k}_$partner]
        lappend circuit [instance p$k $cell $ports p$k $pins]
        set sense [dict get [dict create {*}[dict get [lindex [arcs::tests $description] 0] outputs]] $output]
        foreach edge {rise fall} {
            set out_edge [expr {($sense eq "positive_unate") == ($edge eq "rise") ? "rise" : "fall"}]
            set name p${k}_d$edge
            lappend study_lines "meas tran $name trig v(p${k}_[string tolower $input]) val=$half $edge=1 targ v(p${k}_[string tolower $output]) val=$half $out_edge=1"
            dict set measures $name [dict create cell $cell kind partner_delay output $output partner $partner factor $factor edge $out_edge]
        }
    }

    lappend circuit ".end"
    foreach line $circuit {
        lappend lines "circbyline $line"
    }
    lappend lines "op"
    dict for {k record} $leakage {
        lappend lines "let l${k}_current = -i(vleak$k)" "print l${k}_current"
        dict set measures l${k}_current $record
    }
    lappend lines "tran [number [step [expr {$load * 1e12}]]] [number [expr {$start + 2 * $window}]]" {*}$study_lines

    lassign [hidden $corner $netlists] circuit hidden_lines hidden_measures
    if {[llength $hidden_lines]} {
        foreach line $circuit {
            lappend lines "circbyline $line"
        }
        lappend lines {*}$hidden_lines
        set measures [dict merge $measures $hidden_measures]
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $measures]
}

# A third circuit for the input edges that leave the outputs unchanged, one
# instance for each hidden test at the stated load. Its input steps through
# every table slew in one transient, rising and falling at each. Returns the
# circuit, the control lines and the measurements.
proc deck::hidden {corner netlists} {
    variable start
    variable accuracy
    set vdd [dict get $corner vdd]
    set j [lindex $library::point 1]

    set circuit [list "* hidden power" ".lib \"models/sky130.lib.spice\" [dict get $corner process]"]
    foreach cell [library::cell_names] {
        lappend circuit ".include \"cells/$cell.spice\""
    }
    lappend circuit ".temp [dict get $corner temp]" $accuracy

    # Edge times of every slew, each edge with a window of its own. A first
    # pair of edges is not measured, because the operating point leaves
    # inner nodes of a tree where no earlier edge would have left them.
    set edges {}
    set time $start
    set i -2
    foreach slew [linsert $library::slews 0 [lindex $library::slews 0]] {
        incr i
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set window [window $ramp [lindex $library::loads $j]]
        lappend edges [list $i $ramp $time [expr {$time + $window}] [expr {$time + 2 * $window}]]
        set time [expr {$time + 2 * $window}]
    }

    set measures {}
    set control {}
    set count 0
    foreach cell [library::cell_names] {
        set description [library::cell $cell]
        set ports [ports [dict get $netlists $cell] $cell]
        set load [expr {[lindex [library::loads $cell] $j] * 1e-12}]
        foreach test [arcs::hidden $description] {
            set k [incr count]
            set input [dict get $test input]
            set state [dict get $test state]
            set record [dict create cell $cell input $input state $state load $j]
            lappend circuit "vh$k h$k 0 $vdd"
            set rising {0 0}
            set falling [list 0 $vdd]
            foreach edge $edges {
                lassign $edge i ramp up down end
                lappend rising [number $up] 0 [number [expr {$up + $ramp}]] $vdd [number $down] $vdd [number [expr {$down + $ramp}]] 0
                lappend falling [number $up] $vdd [number [expr {$up + $ramp}]] 0 [number $down] 0 [number [expr {$down + $ramp}]] $vdd
            }
            lassign [inputs vh$k h$k $description $input $state "pwl($rising)" "pwl($falling)" $vdd] input_lines pins
            lappend circuit {*}$input_lines
            dict for {output level} [dict get $test levels] {
                dict set pins $output h${k}_$output
                lappend circuit "ch${k}_$output h${k}_$output 0 [number $load]"
            }
            lappend circuit [instance h$k $cell $ports h$k $pins]

            foreach edge [lrange $edges 1 end] {
                lassign $edge i ramp up down end
                foreach {pin_edge from to} [list rise $up $down fall $down $end] {
                    set name h${k}_e${pin_edge}_$i
                    lappend control "meas tran $name integ i(vh$k) from=[number $from] to=[number $to]"
                    dict set measures $name [dict merge $record [dict create kind hidden_charge edge $pin_edge slew $i window [number [expr {$to - $from}]]]]
                    dict for {output level} [dict get $test levels] {
                        set name h${k}_[string tolower $output]_v${pin_edge}_$i
                        lappend control "meas tran $name find v(h${k}_[string tolower $output]) at=[number $to]"
                        dict set measures $name [dict merge $record [dict create kind settled output $output edge [expr {$level ? "rise" : "fall"}] slew $i]]
                    }
                }
            }
        }
    }
    if {!$count} {
        return [list {} {} {}]
    }
    lappend circuit ".end"
    set control [linsert $control 0 "tran [number [step [smallest $j]]] [number [expr {$time + 0.1e-9}]]"]
    return [list $circuit $control $measures]
}
