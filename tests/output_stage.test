source [file join [file dirname [info script]] common.tcl]
source [file join $root benches output_stage.tcl]

set cases [file join $root tests cases output_stage]
set netlists [file join $root build extracted]

# the limit of the rail_overlap row of signoff/cecasc.toml, in s
proc overlap_limit {} {
    set text [read_file [file join $::root signoff cecasc.toml]]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {[regexp -line {^\s*name\s*=\s*"rail_overlap"} $block] && [regexp -line {^\s*max\s*=\s*([0-9.]+)} $block -> ps]} {
            return [expr {$ps * 1e-12}]
        }
    }
    error "signoff/cecasc.toml has no \[\[spec\]\] row rail_overlap with a max"
}

# a deck of the cases in a folder of its own, ready to run: the folder
proc case_folder {deck substitutions} {
    set folder [makeDirectory case_[clock clicks]]
    set handle [open [file join $folder $deck] w]
    puts $handle [string map $substitutions [read_file [file join $::cases $deck]]]
    close $handle
    session::spiceinit $folder
    return $folder
}

# runs a deck of the cases and returns its folder
proc run_case {deck substitutions} {
    set folder [makeDirectory case_[clock clicks]]
    set text [string map $substitutions [read_file [file join $::cases $deck]]]
    session::simulate $folder [file rootname $deck] $text {}
    return $folder
}

# a copy of the runner, whose runs leave build/benches alone
proc runner_copy {} {
    set copy [makeDirectory runner_[clock clicks]]
    file copy [file join $::root benches] [file join $::root char] $copy
    file mkdir [file join $copy signoff]
    file copy [file join $::root signoff cecasc.limits.toml] [file join $::root signoff cecasc.toml] [file join $copy signoff]
    return $copy
}

# the bench's netlists, with the splitter of drive 1 taken from a folder of the cases
proc netlists_with {folder} {
    set mixed [makeDirectory netlists_$folder]
    foreach cell $output_stage::cells {
        set path [file join $::netlists $cell.spice]
        if {$cell eq "dcvs_spl_1"} {
            set path [file join $::cases $folder dcvs_spl_1.spice]
        }
        file link -symbolic [file join $mixed $cell.spice] $path
    }
    return $mixed
}

# a command started in a folder, with its output read when it is finished
proc start {folder command} {
    set here [pwd]
    cd $folder
    set pipe [open |[concat $command [list 2>@1]] r]
    cd $here
    return $pipe
}

# {exit-status output} of a started command, read once
proc finish {name} {
    upvar #0 $name run
    if {![info exists run(result)]} {
        set output [read $run(pipe)]
        set status [catch {close $run(pipe)}]
        set run(result) [list $status $output]
    }
    return $run(result)
}

proc figures {output} {
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# The bench, the separate run and the runs that must fail are one ngspice
# session each, so they start together here, each runner in a copy of its
# own, and the tests collect them.
proc start_runner {name folder} {
    upvar #0 $name run
    set run(copy) [runner_copy]
    set run(pipe) [start $run(copy) [list tclsh [file join $run(copy) benches output_stage.tcl] -netlists $folder tt_025C_1v80]]
}

# The bench's copy keeps the mismatch tests of dcvs_spl_1 alone, and those
# of the other drawn cells run in make benches and in signoff.
proc mismatch_spl_1_only {copy} {
    set path [file join $copy benches output_stage.tcl]
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s+dcvs_(spl_[24]|and2_[124]|xor2_[12]) \{} $line]} {
            set line [string map {" mismatch\}\}" "\}\}"} $line]
        }
        lappend lines $line
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

set bench(copy) [runner_copy]
mismatch_spl_1_only $bench(copy)
set bench(pipe) [start $bench(copy) [list tclsh [file join $bench(copy) benches output_stage.tcl] -netlists $netlists tt_025C_1v80]]
start_runner broken [netlists_with broken]
set models [session::models]
set folder [case_folder spl_1.sp [list MODELS $models NETLIST [file join $netlists dcvs_spl_1.spice]]]
set separate(pipe) [start $folder [list ngspice -b spl_1.sp]]
set folder [case_folder chain.sp [list MODELS $models SPLITTER [file join $netlists dcvs_spl_1.spice] AND2 [file join $netlists dcvs_and2_1.spice]]]
set chain(pipe) [start $folder [list ngspice -b chain.sp]]
set runner [file join $bench(copy) benches output_stage.tcl]

test output_stage-1.1 {a pair both high just past the limit reads past it on both edges, and one just within reads within it} -body {
    set limit [overlap_limit]
    set folder [run_case overlap.sp [list LIMIT [format %.6g $limit]]]
    set waves [output_stage::waves [file join $folder waves.txt]]
    set times [dict get $waves time]
    set result {}
    foreach pair {past within} offset {0.5e-12 -0.5e-12} {
        set x [dict get $waves v(x_$pair)]
        set x_n [dict get $waves v(x_n_$pair)]
        foreach {edge from to x_high} {rise 1e-9 5e-9 1 fall 5e-9 9e-9 0} {
            set overlap [output_stage::overlap $times $x $x_n 1.8 $from $to $x_high]
            lappend result $pair $edge [expr {$overlap > $limit}] [expr {abs($overlap - $limit - $offset) < 0.05e-12}]
        }
    }
    set result
} -result {past rise 1 1 past fall 1 1 within rise 0 1 within fall 0 1}

test output_stage-1.2 {a rail that never settles fails the overlap} -body {
    set folder [run_case unsettled.sp {}]
    set waves [output_stage::waves [file join $folder waves.txt]]
    output_stage::overlap [dict get $waves time] [dict get $waves v(x)] [dict get $waves v(x_n)] 1.8 1e-9 5e-9 1
} -returnCodes error -result {X_N is at 0.900 V, not 0.0 V, at 5e-09 s}

test output_stage-1.3 {both rails low at once is no overlap, both high is, and only inside the window} -body {
    set times {0.0 1.0 2.0 3.0 4.0}
    set x {0.0 0.0 1.8 1.8 1.8}
    set early {1.8 0.0 0.0 0.0 0.0}
    set late {1.8 1.8 1.8 0.0 0.0}
    list [output_stage::overlap $times $x $early 1.8 0.0 4.0 1] \
        [output_stage::overlap $times $x $late 1.8 0.0 4.0 1] \
        [output_stage::overlap $times $x $late 1.8 2.0 4.0 1]
} -result {0.0 1.0 0.5}

test output_stage-2.1 {the bench prints its figures as numbers, the library's overlap among them} -body {
    lassign [finish bench] status output
    set figures [figures $output]
    set numbers 0
    foreach value [dict values $figures] {
        incr numbers [string is double -strict $value]
    }
    list $status [expr {$numbers == [dict size $figures] && $numbers > 0}] [dict exists $figures overlap_ps] \
        [llength [lsearch -all -glob [dict keys $figures] dcvs_spl_?_delay_per_kit]]
} -result {0 1 1 3}

test output_stage-2.2 {the delay of dcvs_spl_1 from A to X agrees with a separate run within 2 %} -body {
    lassign [finish bench] status output
    lassign [finish separate] separate_status separate_output
    set figures [figures $output]
    set errors [session::errors $separate_output]
    foreach edge {rise fall} {
        if {![regexp -line "^equal_$edge\\s*=\\s*(\\S+)" $separate_output -> seconds]} {
            lappend errors "no equal_$edge in the separate run"
            continue
        }
        set value [dict get $figures dcvs_spl_1_x_${edge}_ps]
        if {abs($value / ($seconds * 1e12) - 1) > 0.02} {
            lappend errors "X $edge: $value ps against [expr {$seconds * 1e12}] ps"
        }
    }
    list $status $separate_status $errors
} -result {0 0 {}}

test output_stage-2.3 {the partner-load delays of dcvs_spl_1 agree with a separate run within 2 %} -body {
    lassign [finish bench] status output
    lassign [finish separate] separate_status separate_output
    set figures [figures $output]
    set errors [session::errors $separate_output]
    foreach share {tenth tenfold} {
        foreach edge {rise fall} {
            if {![regexp -line "^${share}_$edge\\s*=\\s*(\\S+)" $separate_output -> seconds]} {
                lappend errors "no ${share}_$edge in the separate run"
                continue
            }
            set value [dict get $figures dcvs_spl_1_x_${edge}_${share}_ps]
            if {abs($value / ($seconds * 1e12) - 1) > 0.02} {
                lappend errors "X $edge with X_N at the $share load: $value ps against [expr {$seconds * 1e12}] ps"
            }
        }
    }
    list $status $separate_status $errors
} -result {0 0 {}}

test output_stage-2.4 {the bench prints every arc of the dcvs_and2 cells against the kit, their capacitance ratio and every stage of the chain} -body {
    lassign [finish bench] status output
    set figures [figures $output]
    set missing {}
    foreach drive {1 2 4} {
        foreach input {{} b_} {
            foreach arc {x_rise x_fall x_n_rise x_n_fall} {
                foreach figure [list dcvs_and2_${drive}_${input}${arc}_ps and2_${drive}_nand2_${drive}_${input}${arc}_ps dcvs_and2_${drive}_${input}${arc}_per_kit] {
                    if {![dict exists $figures $figure]} {
                        lappend missing $figure
                    }
                }
            }
        }
        foreach figure [list dcvs_and2_${drive}_delay_per_kit dcvs_and2_${drive}_energy_per_kit dcvs_and2_${drive}_a_capacitance_per_kit dcvs_and2_${drive}_partner_pct and2_${drive}_a_capacitance_ff] {
            if {![dict exists $figures $figure]} {
                lappend missing $figure
            }
        }
    }
    for {set stage 1} {$stage <= 9} {incr stage} {
        foreach edge {rise fall} {
            if {![dict exists $figures chain_${stage}_overlap_${edge}_ps]} {
                lappend missing chain_${stage}_overlap_${edge}_ps
            }
        }
    }
    list $status $missing [dict exists $figures chain_10_overlap_rise_ps]
} -result {0 {} 0}

test output_stage-2.5 {the time per stage of the chain to the later rail agrees with a separate run within 2 %} -body {
    lassign [finish bench] status output
    lassign [finish chain] separate_status separate_output
    set figures [figures $output]
    set errors [session::errors $separate_output]
    set crossings {}
    foreach name {first_rise first_n_rise last_rise last_n_rise first_fall first_n_fall last_fall last_n_fall} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $separate_output -> seconds] || ![string is double -strict $seconds]} {
            lappend errors "no $name in the separate run"
            continue
        }
        dict set crossings $name $seconds
    }
    if {![llength $errors]} {
        foreach edge {rise fall} {
            set first [expr {max([dict get $crossings first_$edge], [dict get $crossings first_n_$edge])}]
            set last [expr {max([dict get $crossings last_$edge], [dict get $crossings last_n_$edge])}]
            set expected [expr {($last - $first) / 8 * 1e12}]
            set value [dict get $figures chain_stage_${edge}_ps]
            if {abs($value / $expected - 1) > 0.02} {
                lappend errors "$edge: $value ps against $expected ps"
            }
        }
    }
    list $status $separate_status $errors
} -result {0 0 {}}

test output_stage-2.6 {the bench prints every arc of the xor2 cells with the other input high and low against the kit, and their energy, partner and overlap figures} -body {
    lassign [finish bench] status output
    set figures [figures $output]
    set missing {}
    foreach drive {1 2} {
        foreach prefix {{} b_ low_ b_low_} {
            foreach arc {x_rise x_fall x_n_rise x_n_fall} {
                foreach figure [list dcvs_xor2_${drive}_${prefix}${arc}_ps xor2_${drive}_xnor2_${drive}_${prefix}${arc}_ps dcvs_xor2_${drive}_${prefix}${arc}_per_kit] {
                    if {![dict exists $figures $figure]} {
                        lappend missing $figure
                    }
                }
            }
        }
        foreach figure [list dcvs_xor2_${drive}_delay_per_kit dcvs_xor2_${drive}_energy_per_kit dcvs_xor2_${drive}_low_energy_fj \
                dcvs_xor2_${drive}_partner_pct dcvs_xor2_${drive}_overlap_rise_small_low_ps dcvs_xor2_${drive}_overlap_fall_large_low_ps] {
            if {![dict exists $figures $figure]} {
                lappend missing $figure
            }
        }
    }
    list $status $missing
} -result {0 {}}

# the figures of the separate deck of dcvs_xor2_1, run once the bench has finished
proc xor_separate {} {
    upvar #0 xor_run run
    if {![info exists run(values)]} {
        set text [string map [list MODELS $::models NETLIST [file join $::netlists dcvs_xor2_1.spice]] [read_file [file join $::cases xor2_1.sp]]]
        set run(values) [lindex [session::simulate [makeDirectory xor_[clock clicks]] xor2_1 $text {}] 0]
    }
    return $run(values)
}

test output_stage-2.7 {the delays of dcvs_xor2_1 with the other input high and low and at the partner loads agree with a separate run within 2 %} -body {
    lassign [finish bench] status output
    set figures [figures $output]
    set values [xor_separate]
    set errors {}
    set pairs {}
    foreach {prefix state} {{} high low_ low b_low_ b_low} {
        foreach arc {x_rise x_fall x_n_rise x_n_fall} {
            lappend pairs dcvs_xor2_1_${prefix}${arc}_ps ${state}_$arc
        }
    }
    foreach share {tenth tenfold} {
        foreach edge {rise fall} {
            lappend pairs dcvs_xor2_1_x_${edge}_${share}_ps ${share}_$edge
        }
    }
    foreach {figure name} $pairs {
        set expected [expr {[dict get $values $name] * 1e12}]
        if {abs([dict get $figures $figure] / $expected - 1) > 0.02} {
            lappend errors "$figure: [dict get $figures $figure] ps against $expected ps"
        }
    }
    list $status [expr {[llength $pairs] / 2}] $errors
} -result {0 16 {}}

test output_stage-2.8 {the overlap of dcvs_xor2_1 at the smallest load with B high and low agrees with a separate run within 2 ps on both edges} -body {
    lassign [finish bench] status output
    set figures [figures $output]
    set values [xor_separate]
    set errors {}
    foreach {test state} {small small_high small_low small_low} {
        foreach edge {rise fall} {
            set figure dcvs_xor2_1_overlap_${edge}_${test}_ps
            set expected [expr {max(0, [dict get $values ${state}_$edge] * 1e12)}]
            if {abs([dict get $figures $figure] - $expected) > 2} {
                lappend errors "$figure: [dict get $figures $figure] ps against $expected ps"
            }
        }
    }
    list $status $errors
} -result {0 {}}

test output_stage-2.9 {the overlaps of dcvs_spl_1 with 160 fF on one output and a third of that on the other agree with a separate run within 2 ps} -body {
    lassign [finish bench] status output
    set folder [case_folder mismatch.sp [list MODELS $models NETLIST [file join $netlists dcvs_spl_1.spice]]]
    set mismatch(pipe) [start $folder [list ngspice -b mismatch.sp]]
    lassign [finish mismatch] separate_status separate_output
    set figures [figures $output]
    set errors [session::errors $separate_output]
    set crossings {}
    foreach name {heavy_x_rise heavy_xn_fall heavy_x_fall heavy_xn_rise light_x_rise light_xn_fall light_x_fall light_xn_rise} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $separate_output -> seconds] || ![string is double -strict $seconds]} {
            lappend errors "no $name in the separate run"
            continue
        }
        dict set crossings $name $seconds
    }
    set overlaps {}
    if {![llength $errors]} {
        foreach {test run} {large_x_3 heavy large_x_n_3 light} {
            foreach {edge early late} {rise x_rise xn_fall fall xn_rise x_fall} {
                set expected [expr {max(0.0, [dict get $crossings ${run}_$late] - [dict get $crossings ${run}_$early]) * 1e12}]
                set value [dict get $figures dcvs_spl_1_overlap_${edge}_${test}_ps]
                if {abs($value - $expected) > 2} {
                    lappend errors "$test, $edge edge: $value ps against $expected ps"
                }
                lappend overlaps [expr {$value > 0}]
            }
        }
    }
    list $status $separate_status $errors $overlaps
} -result {0 0 {} {0 1 1 0}}

test output_stage-2.10 {the bench prints the mismatch figures of its copy, which runs those of dcvs_spl_1 alone, and the library's overlap takes equal loads only} -body {
    lassign [finish bench] status output
    set figures [figures $output]
    set missing {}
    foreach name {mismatch_ratio slow_mismatch_ratio pair_load_ratio mismatch_overlap_ps} {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    foreach name {dcvs_spl_1_mismatch_ratio dcvs_spl_1_slow_mismatch_ratio} {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    set equal {}
    foreach cell {dcvs_spl_1 dcvs_spl_2 dcvs_spl_4 dcvs_and2_1 dcvs_and2_2 dcvs_and2_4} {
        foreach edge {rise fall} {
            foreach test {small large} {
                lappend equal [dict get $figures ${cell}_overlap_${edge}_${test}_ps]
            }
        }
    }
    list $status $missing [expr {[dict get $figures overlap_ps] == [tcl::mathfunc::max {*}$equal]}]
} -result {0 {} 1}

test output_stage-3.1 {a missing netlist fails the runner before it simulates, and prints no figure} -body {
    set empty [makeDirectory no_netlists]
    set status [catch {exec tclsh $runner -netlists $empty tt_025C_1v80 2>@1} output]
    list $status [string map [list $empty EMPTY] [lindex [split $output \n] 0]] [dict size [figures $output]]
} -result {1 {output_stage: cannot read EMPTY/dcvs_spl_1.spice} 0}

test output_stage-3.2 {an ngspice error fails the runner, and it prints no figure} -body {
    lassign [finish broken] status output
    list $status [string match "output_stage: ngspice failed: *nokit_nfet*" $output] [dict size [figures $output]]
} -result {1 1 0}

# The bench's log with one measurement's line replaced. The runner reads
# it from a script in place of ngspice, since a second session of the
# bench would take too long here. Returns whether the line was found, the
# runner's exit status and its output.
proc planted_run {name replacement} {
    set log [read_file [file join $::bench(copy) build benches output_stage tt_025C_1v80 output_stage.log]]
    set planted [regsub -line "^$name\\s*=.*\$" $log $replacement]
    set stub [fake_ngspice [makeFile $planted planted_[clock clicks].log] 0]
    set copy [runner_copy]
    set status [catch {exec env PATH=$stub:$::env(PATH) tclsh [file join $copy benches output_stage.tcl] -netlists $::netlists tt_025C_1v80 2>@1} output]
    return [list [expr {$planted ne $log}] $status $output]
}

test output_stage-3.3 {a failed measurement fails the runner, and it prints no figure} -body {
    lassign [finish bench] bench_status
    set name dcvs_spl_1_nominal_x_rise_delay
    lassign [planted_run $name "Error: measure  $name  trig(TARG) : out of interval\n meas tran $name failed!"] found status output
    list $bench_status $found $status [lindex [split $output \n] 0] [dict size [figures $output]]
} -result {0 1 1 {output_stage: measurement dcvs_spl_1_nominal_x_rise_delay failed} 0}

test output_stage-3.4 {a corner that the limits do not name fails the runner} -body {
    set status [catch {exec tclsh $runner -netlists $netlists nokit_025C_1v80 2>@1} output]
    list $status [string map [list $bench(copy) COPY] [lindex [split $output \n] 0]]
} -result {1 {output_stage: unknown corner nokit_025C_1v80, COPY/signoff/cecasc.limits.toml names tt_025C_1v80, ss_100C_1v60}}

test output_stage-3.5 {a missing measurement of B switching fails the runner, and it prints no figure} -body {
    lassign [finish bench] bench_status
    lassign [planted_run dcvs_and2_1_nominal_b_x_n_fall_delay ""] found status output
    list $bench_status $found $status [lindex [split $output \n] 0] [dict size [figures $output]]
} -result {0 1 1 {output_stage: measurement dcvs_and2_1_nominal_b_x_n_fall_delay is missing} 0}

# circuits of the figures in per_kit.txt, two cells against one kit pair and one single-ended cell
set per_kit_subjects {
    a_slowest {inputs dual against pair capacitance_against single}
    b_slowest {inputs dual against pair capacitance_against single}
    pair {inputs dual against {}}
    single {inputs single outputs x against {}}
}

test output_stage-4.1 {the A capacitance per kit is the cell's A over that of the single-ended cell} -body {
    set figures [output_stage::kit_ratios $per_kit_subjects [figures [read_file [file join $cases per_kit.txt]]]]
    lmap cell {a_slowest b_slowest} {format %.3f [dict get $figures ${cell}_a_capacitance_per_kit]}
} -result {1.250 0.750}

test output_stage-4.2 {the delay per kit is the largest ratio over the arcs of A and B, not the ratio of the longest delay} -body {
    set figures [output_stage::kit_ratios $per_kit_subjects [figures [read_file [file join $cases per_kit.txt]]]]
    set result {}
    foreach cell {a_slowest b_slowest} {
        set worst {}
        foreach name [dict keys $figures ${cell}_*_per_kit] {
            if {[regexp {_(rise|fall)_per_kit$} $name] && [dict get $figures $name] == [dict get $figures ${cell}_delay_per_kit]} {
                lappend worst $name
            }
        }
        lappend result [format %.3f [dict get $figures ${cell}_delay_per_kit]] $worst
    }
    set result
} -result {1.300 a_slowest_x_n_fall_per_kit 1.400 b_slowest_b_x_n_fall_per_kit}

test output_stage-4.3 {a cell with dual inputs and no delay of B fails the kit ratios} -body {
    set figures [figures [read_file [file join $cases per_kit.txt]]]
    dict unset figures b_slowest_b_x_n_fall_ps
    output_stage::kit_ratios $per_kit_subjects $figures
} -returnCodes error -result {no figure b_slowest_b_x_n_fall_ps}

test output_stage-4.4 {the chain's overlap is its largest stage, whichever stage and edge holds it} -body {
    list [output_stage::chain_worst {chain_1_overlap_rise_ps 0 chain_1_overlap_fall_ps 100.5 chain_2_overlap_rise_ps 150.5 chain_2_overlap_fall_ps 0}] \
        [output_stage::chain_worst {chain_1_overlap_rise_ps 150.5 chain_1_overlap_fall_ps 0 chain_2_overlap_rise_ps 0 chain_2_overlap_fall_ps 100.5}]
} -result {150.5 150.5}

test output_stage-4.5 {figures without a chain stage fail the chain's overlap} -body {
    output_stage::chain_worst {overlap_ps 10}
} -returnCodes error -result {no overlap figure of the chain}

test output_stage-4.6 {the later rail is taken whichever of the two crosses last} -body {
    set times {0 1 2 3 4}
    set rising {0 0 2 2 2}
    set falling {2 2 2 0 0}
    list [output_stage::later $times $rising $falling 2.0 0 4 1] [output_stage::later $times {0 0 0 2 2} {2 0 0 0 0} 2.0 0 4 1]
} -result {2.5 2.5}

test output_stage-4.7 {a rail that does not cross, or ends off its rail, fails the later rail} -body {
    set times {0 1 2 3 4}
    list [catch {output_stage::later $times {2 2 2 2 2} {2 2 0 0 0} 2.0 0 4 1} first] $first \
        [catch {output_stage::later $times {0 2 2 2 1} {2 2 0 0 0} 2.0 0 4 1} second] $second
} -result {1 {X: it does not cross 1.000 V between 0 and 4 s} 1 {X: it is at 1.000 V, not 2.0 V, at 4 s}}

test output_stage-4.8 {the time per stage runs from the first stage to the last, in any order of the stages} -body {
    list [format %.4g [output_stage::per_stage {1 1.0e-9 9 9.0e-9 5 4.0e-9}]] [format %.4g [output_stage::per_stage {9 9.0e-9 1 1.0e-9}]] \
        [catch {output_stage::per_stage {1 1.0e-9}} message] $message
} -result {1e-09 1e-09 1 {a chain needs two stages, not 1}}

# circuits of the figures in per_kit_xor.txt, two exclusive-ors against one kit pair
set per_kit_xor_subjects {
    x_high_slowest {inputs dual function A^B held {1 0} against xpair}
    x_low_slowest {inputs dual function A^B held {1 0} against xpair}
    xpair {inputs dual function A^B held {1 0} against {}}
}

test output_stage-4.9 {an xor2's delay per kit is its largest ratio over the arcs of both held levels, each against the kit at the same level} -body {
    set figures [output_stage::kit_ratios $per_kit_xor_subjects [figures [read_file [file join $cases per_kit_xor.txt]]]]
    set result {}
    foreach cell {x_high_slowest x_low_slowest} {
        set worst {}
        foreach name [dict keys $figures ${cell}_*_per_kit] {
            if {[regexp {_(rise|fall)_per_kit$} $name] && [dict get $figures $name] == [dict get $figures ${cell}_delay_per_kit]} {
                lappend worst $name
            }
        }
        lappend result [format %.3f [dict get $figures ${cell}_delay_per_kit]] $worst
    }
    set result
} -result {1.300 x_high_slowest_b_x_fall_per_kit 1.400 x_low_slowest_b_low_x_n_rise_per_kit}

test output_stage-4.10 {an xor2's energy per kit is the larger ratio of A's two held levels, whichever it is} -body {
    set figures [output_stage::kit_ratios $per_kit_xor_subjects [figures [read_file [file join $cases per_kit_xor.txt]]]]
    lmap cell {x_high_slowest x_low_slowest} {format %.3f [dict get $figures ${cell}_energy_per_kit]}
} -result {1.400 1.200}

test output_stage-4.11 {an xor2 without a delay or an energy of the other input low fails the kit ratios} -body {
    set figures [figures [read_file [file join $cases per_kit_xor.txt]]]
    set first [list [catch {output_stage::kit_ratios $per_kit_xor_subjects [dict remove $figures x_low_slowest_b_low_x_rise_ps]} message] $message]
    list {*}$first [catch {output_stage::kit_ratios $per_kit_xor_subjects [dict remove $figures xpair_low_energy_fj]} message] $message
} -result {1 {no figure x_low_slowest_b_low_x_rise_ps} 1 {no figure xpair_low_energy_fj}}

test output_stage-4.12 {X's edge follows its function with the other input held, and a function that does not follow fails} -body {
    set exclusive {inputs dual function A^B}
    list [output_stage::rises $exclusive a 1] [output_stage::rises $exclusive a 0] [output_stage::rises $exclusive b 1] [output_stage::rises $exclusive b 0] \
        [output_stage::rises {inputs dual} a 1] [output_stage::rises {inputs single} a 1] \
        [catch {output_stage::rises {inputs dual} b 0} message] $message
} -result {0 1 0 1 1 1 1 {X = A&B does not follow B with A at 0}}

# Overlap figures of the mismatch tests of one cell, every one at 100 ps
# but those given.
proc mismatch_case {cell changes} {
    set figures {}
    foreach prefix {{} slow_} {
        foreach level {small large} {
            set tests [list $prefix$level]
            foreach ratio $output_stage::ratios {
                foreach heavy {x x_n} {
                    lappend tests ${prefix}${level}_${heavy}_[output_stage::ratio_name $ratio]
                }
            }
            foreach test $tests {
                foreach edge {rise fall} {
                    dict set figures ${cell}_overlap_${edge}_${test}_ps 100
                }
            }
        }
    }
    dict for {name value} $changes {
        if {![dict exists $figures ${cell}_$name]} {
            error "no figure ${cell}_$name"
        }
        dict set figures ${cell}_$name $value
    }
    return $figures
}

test output_stage-4.13 {the held ratio stops below the first ratio past the limit, whichever rail is heavier and whichever edge} -body {
    list [output_stage::held_ratio [mismatch_case c {overlap_rise_large_x_3_ps 150.001}] c "" 150] \
        [output_stage::held_ratio [mismatch_case c {overlap_fall_small_x_n_3_ps 150.001}] c "" 150] \
        [output_stage::held_ratio [mismatch_case c {overlap_fall_small_x_n_3_ps 150}] c "" 150] \
        [output_stage::held_ratio [mismatch_case c {overlap_rise_small_x_1p5_ps 151}] c "" 150] \
        [output_stage::held_ratio [mismatch_case c {overlap_fall_slow_small_ps 288}] c slow_ 150] \
        [output_stage::held_ratio [mismatch_case c {overlap_fall_slow_small_ps 288}] c "" 150]
} -result {2 2 5 1 0 5}

test output_stage-4.14 {the library's ratio is the least of the cells' and its mismatch overlap the largest, in either order of the cells} -body {
    set subjects {a {tests {nominal mismatch}} b {tests {nominal mismatch}} k {tests nominal}}
    set limits {overlap 150 partner {a 5 b 5} pair_load {a 1.5 b 1.5}}
    set result {}
    foreach {low high} {a b b a} {
        set figures [dict merge [mismatch_case $low {overlap_rise_large_x_2_ps 160 overlap_fall_small_x_n_1p5_ps 140}] \
            [mismatch_case $high {overlap_rise_small_x_3_ps 170}] {a_partner_pct 1 b_partner_pct 1}]
        set figures [output_stage::mismatch_figures $subjects $figures $limits]
        lappend result [dict get $figures ${low}_mismatch_ratio] [dict get $figures ${high}_mismatch_ratio] \
            [dict get $figures mismatch_ratio] [dict get $figures pair_load_ratio] [dict get $figures mismatch_overlap_ps]
    }
    set result
} -result {1.5 2 1.5 1.5 140 1.5 2 1.5 1.5 140}

test output_stage-4.15 {a partner change past its row's limit leaves the pair-load ratio at equal loads} -body {
    set figures [dict merge [mismatch_case a {}] {a_partner_pct 5.01}]
    set figures [output_stage::mismatch_figures {a {tests mismatch}} $figures {overlap 150 partner {a 5} pair_load {a 1.5}}]
    list [dict get $figures mismatch_ratio] [dict get $figures a_pair_load_ratio] [dict get $figures pair_load_ratio]
} -result {5 1 1}

test output_stage-4.16 {a missing mismatch figure fails the mismatch figures} -body {
    set figures [dict merge [mismatch_case a {}] {a_partner_pct 1}]
    dict unset figures a_overlap_fall_slow_large_x_n_5_ps
    output_stage::mismatch_figures {a {tests mismatch}} $figures {overlap 150 partner {a 5} pair_load {a 1.5}}
} -returnCodes error -result {no figure a_overlap_fall_slow_large_x_n_5_ps}

test output_stage-4.17 {a configuration without a limit's row fails, and a row ends at the next table} -body {
    set rows [output_stage::spec_rows "\[\[spec\]\]\nname = \"rail_overlap\"\n\[\[spec\]\]\nname = \"other\"\nmax = 150\n"]
    list [catch {output_stage::spec_max $rows rail_overlap} message] $message [output_stage::spec_max $rows other]
} -result {1 {signoff/cecasc.toml has no [[spec]] row rail_overlap with a max} 150}

test output_stage-4.18 {a pair-load limit that is no ratio of the mismatch tests, or none, fails the mismatch figures} -body {
    set figures [dict merge [mismatch_case a {}] {a_partner_pct 1}]
    list [catch {output_stage::mismatch_figures {a {tests mismatch}} $figures {overlap 150 partner {a 5} pair_load {a 4}}} first] $first \
        [catch {output_stage::mismatch_figures {a {tests mismatch}} $figures {overlap 150 partner {a 5} pair_load {}}} second] $second
} -result {1 {the pair-load limit 4 of a is no ratio of the mismatch tests, 1.5, 2, 3, 5} 1 {char/library.tcl gives no pair-load limit of a}}

test output_stage-4.19 {the mismatch overlap takes each cell's ratios up to its own limit, in either order of the cells} -body {
    set subjects {a {tests mismatch} b {tests mismatch}}
    set result {}
    foreach {first second} {a b b a} {
        set figures [dict merge [mismatch_case $first {overlap_rise_small_x_2_ps 149}] \
            [mismatch_case $second {overlap_rise_small_x_3_ps 148 overlap_rise_small_x_5_ps 170}] \
            [dict create ${first}_partner_pct 1 ${second}_partner_pct 1]]
        set limits [dict create overlap 150 partner {a 5 b 5} pair_load [dict create $first 1.5 $second 3]]
        set figures [output_stage::mismatch_figures $subjects $figures $limits]
        lappend result [dict get $figures mismatch_overlap_ps] [dict get $figures ${first}_pair_load_ratio] \
            [dict get $figures ${second}_pair_load_ratio] [dict get $figures pair_load_ratio]
    }
    set result
} -result {148 5 3 3 148 5 3 3}

test output_stage-5.1 {the Makefile extracts the bench's kit cells, and signoff's bench entry names every cell of the bench} -body {
    set kit [exec make -s -C $root --no-print-directory --eval {print-kit: ; @echo $(KIT_CELLS)} print-kit]
    set toml [read_file [file join $root signoff cecasc.toml]]
    set start [string first {name = "output_stage"} $toml]
    regexp {cell\s*=\s*\[([^\]]*)\]} [string range $toml $start end] -> names
    list [expr {[lrange $kit 0 end] eq [lrange $output_stage::kit_cells 0 end]}] \
        [expr {[regexp -all -inline {[A-Za-z0-9_]+} $names] eq [lrange $output_stage::cells 0 end]}]
} -result {1 1}

cleanupTests
