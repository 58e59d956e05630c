set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char library.tcl]
source [file join $root char arcs.tcl]
source [file join $root char measure.tcl]
source [file join $root char deck.tcl]
source [file join $root char session.tcl]

namespace eval output_stage {
    variable bench [file join $::root benches output_stage.sp]

    # input ramp from 20 to 80 %, and load per unit of drive on each output
    variable slew 100e-12
    variable load 8e-15

    # the partner output's load as a share of the measured output's
    variable partners {tenth 0.1 tenfold 10}

    # Load ratios of the mismatch tests, the heavier output's load over the
    # lighter's. Each runs with the lighter output at the smallest load of
    # the table and with the heavier at the largest, either output heavier,
    # at the nominal edge and at the slowest slew of the tables.
    variable ratios {1.5 2 3 5}

    # an output must lie within this share of the supply from its rail when the next edge starts
    variable settle 0.02

    # First input edge, time from one edge to the next and largest time
    # step, in s. The outputs at the tables' largest loads take up to 5.3 ns
    # to settle at ss.
    variable start 0.5e-9
    variable window 8e-9
    variable step 10e-12

    # The mean supply current over the last part of a window, once every
    # output of the nominal load has settled, is taken as the leakage. A
    # single time point of the transient carries too much of the last
    # edge's current.
    variable quiet 2e-9

    # The circuits under test, with their drive, their inputs, the kit pair
    # that each stands against and their tests. Only drawn cells count
    # towards the library's overlap figure. A circuit that the characteriser
    # does not know gives the load factor of its tables, and the buffered
    # and2 takes that of dcvs_spl_1, whose output inverters are the same. A
    # circuit with dual inputs is also measured with B switching at the
    # nominal load. The kit's and2 alone has no X_N, and the DCVS and2's
    # input A stands against its A. X is A, or A & B with dual inputs, unless
    # a circuit gives its function. The other input is held high, and an
    # exclusive-or, which switches in both states, is measured with it low as
    # well.
    variable subjects {
        dcvs_spl_1 {drive 1 inputs single against buf_1_inv_1 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_spl_2 {drive 2 inputs single against buf_2_inv_2 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_spl_4 {drive 4 inputs single against buf_4_inv_4 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_and2_1 {drive 1 inputs dual against and2_1_nand2_1 capacitance_against and2_1 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_and2_2 {drive 2 inputs dual against and2_2_nand2_2 capacitance_against and2_2 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_and2_4 {drive 4 inputs dual against and2_4_nand2_4 capacitance_against and2_4 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_xor2_1 {drive 1 inputs dual function A^B held {1 0} against xor2_1_xnor2_1 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        dcvs_xor2_2 {drive 2 inputs dual function A^B held {1 0} against xor2_2_xnor2_2 drawn 1 tests {nominal tenth tenfold small large mismatch}}
        and2_unbuffered {drive 1 inputs dual against and2_1_nand2_1 drawn 0 tests {nominal tenth tenfold}}
        and2_buffered {drive 1 inputs dual against and2_1_nand2_1 drawn 0 load_scale 2 tests {nominal tenth tenfold small large}}
        buf_1_inv_1 {drive 1 inputs single against {} drawn 0 tests nominal}
        buf_2_inv_2 {drive 2 inputs single against {} drawn 0 tests nominal}
        buf_4_inv_4 {drive 4 inputs single against {} drawn 0 tests nominal}
        and2_1_nand2_1 {drive 1 inputs dual against {} drawn 0 tests nominal}
        and2_2_nand2_2 {drive 2 inputs dual against {} drawn 0 tests nominal}
        and2_4_nand2_4 {drive 4 inputs dual against {} drawn 0 tests nominal}
        xor2_1_xnor2_1 {drive 1 inputs dual function A^B held {1 0} against {} drawn 0 tests nominal}
        xor2_2_xnor2_2 {drive 2 inputs dual function A^B held {1 0} against {} drawn 0 tests nominal}
        and2_1 {drive 1 inputs single outputs x against {} drawn 0 tests nominal}
        and2_2 {drive 2 inputs single outputs x against {} drawn 0 tests nominal}
        and2_4 {drive 4 inputs single outputs x against {} drawn 0 tests nominal}
    }

    # The kit's reference cells. The Makefile extracts them from this list,
    # and the deck includes their netlists after the library's.
    variable kit_cells {
        sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4
        sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__and2_2 sky130_fd_sc_hd__and2_4
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nand2_2 sky130_fd_sc_hd__nand2_4
        sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_2
        sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xnor2_2
    }
    variable cells [concat [library::cell_names] $kit_cells]

    # Measured stages of the chain, the splitter first. The stage after
    # the last is its load.
    variable stages 9
}

proc output_stage::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc output_stage::write_text {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# every subcircuit of the texts with its ports
proc output_stage::subcircuits {texts} {
    set found {}
    foreach text $texts {
        foreach {-> name ports} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text] {
            set pins {}
            foreach port $ports {
                if {[string first = $port] < 0} {
                    lappend pins $port
                }
            }
            dict set found [string tolower $name] $pins
        }
    }
    return $found
}

# the loads of a circuit's characterisation tables in pF
proc output_stage::table_loads {subject} {
    variable subjects
    if {$subject in [library::cell_names]} {
        return [library::loads $subject]
    }
    set scale [dict get $subjects $subject load_scale]
    return [lmap load $library::loads {expr {$load * $scale}}]
}

# Each test of a subject with its kind, its loads on X and X_N in F, its
# input slew in s, the switching input and the level of the other input.
# The nominal load runs with every switched input, the partner at shares
# of it with A, the smallest and largest load of the characterisation
# tables on both outputs with A at every held level, and the mismatch
# tests with A and the other input high.
proc output_stage::tests {subject} {
    variable subjects
    variable load
    variable slew
    variable partners
    set description [dict get $subjects $subject]
    set nominal [expr {$load * [dict get $description drive]}]
    set tests {}
    foreach name [dict get $description tests] {
        switch -- $name {
            nominal {
                foreach {input held} [concat {*}[switched $description]] {
                    dict set tests [arc_test $input $held] [dict create kind nominal \
                        loads [list $nominal $nominal] slew $slew input $input held $held]
                }
            }
            small - large {
                set table [expr {[lindex [table_loads $subject] [expr {$name eq "small" ? 0 : "end"}]] * 1e-12}]
                foreach held [held $description] {
                    dict set tests $name[expr {$held ? "" : "_low"}] [dict create kind table \
                        loads [list $table $table] slew $slew input a held $held]
                }
            }
            mismatch {
                dict for {test loads} [mismatch_tests $subject] {
                    lassign $loads x_load x_n_load input_slew
                    dict set tests $test [dict create kind mismatch \
                        loads [list $x_load $x_n_load] slew $input_slew input a held 1]
                }
            }
            default {
                dict set tests $name [dict create kind partner \
                    loads [list $nominal [expr {$nominal * [dict get $partners $name]}]] slew $slew input a held 1]
            }
        }
    }
    return $tests
}

# The mismatch tests of a subject with their loads and slews. A test at
# the slowest slew begins with slow_, and slow_small and slow_large load
# both outputs alike. Then comes small or large, the output that carries
# the heavier load and the ratio, 1.5 as 1p5.
proc output_stage::mismatch_tests {subject} {
    variable slew
    variable ratios
    set table [table_loads $subject]
    set smallest [expr {[lindex $table 0] * 1e-12}]
    set largest [expr {[lindex $table end] * 1e-12}]
    set slowest [expr {[lindex $library::slews end] * 1e-9}]
    set tests [dict create slow_small [list $smallest $smallest $slowest] slow_large [list $largest $largest $slowest]]
    foreach {prefix edge} [list "" $slew slow_ $slowest] {
        foreach ratio $ratios {
            set name [ratio_name $ratio]
            set light [expr {$largest / $ratio}]
            set heavy [expr {$smallest * $ratio}]
            dict set tests ${prefix}small_x_$name [list $heavy $smallest $edge]
            dict set tests ${prefix}small_x_n_$name [list $smallest $heavy $edge]
            dict set tests ${prefix}large_x_$name [list $largest $light $edge]
            dict set tests ${prefix}large_x_n_$name [list $light $largest $edge]
        }
    }
    return $tests
}

# a load ratio as a part of a name, 1.5 as 1p5
proc output_stage::ratio_name {ratio} {
    return [string map {. p} $ratio]
}

# the outputs of a circuit, x and x_n unless its description names them
proc output_stage::outputs {description} {
    if {[dict exists $description outputs]} {
        return [dict get $description outputs]
    }
    return {x x_n}
}

# the levels at which the other input is held, high unless the description says
proc output_stage::held {description} {
    if {[dict exists $description held]} {
        return [dict get $description held]
    }
    return 1
}

# the inputs that switch in turn, A alone or A and B, each with the level of the other
proc output_stage::switched {description} {
    set inputs [expr {[dict get $description inputs] eq "dual" ? {a b} : {a}}]
    set switched {}
    foreach held [held $description] {
        foreach input $inputs {
            lappend switched [list $input $held]
        }
    }
    return $switched
}

# Whether X rises as the input rises with the other input held, from the
# function of X. A circuit whose X does not follow the input fails.
proc output_stage::rises {description input held} {
    if {[dict exists $description function]} {
        set function [dict get $description function]
    } else {
        set function [expr {[dict get $description inputs] eq "dual" ? "A&B" : "A"}]
    }
    set switching [string toupper $input]
    set other [expr {$switching eq "A" ? "B" : "A"}]
    set low [arcs::evaluate $function [dict create $switching 0 $other $held]]
    set high [arcs::evaluate $function [dict create $switching 1 $other $held]]
    if {$low == $high} {
        error "X = $function does not follow $switching with $other at $held"
    }
    return $high
}

# The test of an input's arcs and the prefix of their figures. A with B
# high keeps the names that it had before B was measured, and the other
# input low adds low to them.
proc output_stage::arc_test {input held} {
    return [expr {$input eq "a" ? "nominal" : "nominal_$input"}][expr {$held ? "" : "_low"}]
}

proc output_stage::arc_prefix {input held} {
    return [expr {$input eq "a" ? "" : "${input}_"}][expr {$held ? "" : "low_"}]
}

# a figure that must exist
proc output_stage::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Sources of complementary inputs, the first rising and the second falling
# at T1 and back at T2, with a slew in s from 20 to 80 %.
proc output_stage::ramps {slew vdd} {
    lassign [lmap time [times] {deck::number $time}] t1 t2
    set ramp [expr {$slew / 0.6}]
    set rising "pwl(0 0 $t1 0 [deck::number [expr {$t1 + $ramp}]] $vdd $t2 $vdd [deck::number [expr {$t2 + $ramp}]] 0)"
    set falling "pwl(0 $vdd $t1 $vdd [deck::number [expr {$t1 + $ramp}]] 0 $t2 0 [deck::number [expr {$t2 + $ramp}]] $vdd)"
    return [list $rising $falling]
}

# input edges and the end of the second window: T1, T2 and T3
proc output_stage::times {} {
    variable start
    variable window
    return [list $start [expr {$start + $window}] [expr {$start + 2 * $window}]]
}

# The deck of one corner. Returns the deck, its measurements as a dict of
# name and record, and the pairs of nodes whose overlap is taken from the
# waveforms.
proc output_stage::deck {vdd header netlists} {
    variable bench
    variable subjects
    variable slew
    variable load
    variable step
    variable quiet
    variable stages

    set lines [split [string trimright [read_text $bench]] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "$bench does not end with .end"
    }
    set body [lrange $lines 1 end-1]
    set texts [list [join $body \n]]
    foreach path $netlists {
        lappend texts [read_text $path]
    }
    set ports [subcircuits $texts]
    foreach circuit [concat [dict keys $subjects] chain kit_chain] {
        if {![dict exists $ports $circuit]} {
            error "no subcircuit $circuit in $bench or [join $netlists {, }]"
        }
    }

    set half [deck::number [expr {0.5 * $vdd}]]
    set low [deck::number [expr {0.2 * $vdd}]]
    set high [deck::number [expr {0.8 * $vdd}]]
    lassign [lmap time [times] {deck::number $time}] t1 t2 t3
    lassign [ramps $slew $vdd] rising falling

    set deck [list [lindex $lines 0] {*}$header]
    foreach path $netlists {
        lappend deck ".include \"$path\""
    }
    lappend deck {*}$body "" "* held inputs" "vhigh high 0 $vdd"

    # one instance for each test, with its own supply
    set measures {}
    set pairs {}
    dict for {subject description} $subjects {
        set outputs [outputs $description]
        dict for {test spec} [tests $subject] {
            lassign [dict get $spec loads] x_load x_n_load
            lassign [ramps [dict get $spec slew] $vdd] input_rising input_falling
            set name ${subject}_$test
            set input [dict get $spec input]
            set held [dict get $spec held]
            set rises [rises $description $input $held]
            set pins [dict create X ${name}_x X_N ${name}_x_n [string toupper $input] ${name}_$input]
            set dual [expr {[dict get $description inputs] eq "dual"}]
            set held_pin [expr {$input eq "a" ? "B" : "A"}]
            lappend deck "" "* $subject, $test[expr {$dual ? ", [string toupper $input] switching with $held_pin [expr {$held ? "high" : "low"}]" : ""}]"
            lappend deck "vdd_$name s_$name 0 $vdd" "v${input}_$name ${name}_$input 0 $input_rising"
            if {$dual} {
                lappend deck "v${input}_n_$name ${name}_${input}_n 0 $input_falling"
                dict set pins [string toupper $input]_N ${name}_${input}_n
                dict set pins $held_pin [expr {$held ? "high" : 0}]
                dict set pins ${held_pin}_N [expr {$held ? 0 : "high"}]
            }
            lappend deck "cx_$name ${name}_x 0 [deck::number $x_load]"
            if {"x_n" in $outputs} {
                lappend deck "cx_n_$name ${name}_x_n 0 [deck::number $x_n_load]"
            }
            lappend deck [deck::instance $name $subject [dict get $ports $subject] s_$name $pins]

            set record [dict create subject $subject test $test]
            if {[dict get $spec kind] in {table mismatch}} {
                lappend pairs [dict merge $record [dict create x ${name}_x x_n ${name}_x_n rises $rises \
                    kind [dict get $spec kind]]]
                continue
            }

            # Each output's edge as that of the input or the other. A partner
            # test measures X alone, and its partner may still be moving.
            set nominal [expr {[dict get $spec kind] eq "nominal"}]
            set senses [dict filter [list x [expr {$rises ? "rise" : "fall"}] x_n [expr {$rises ? "fall" : "rise"}]] key {*}$outputs]
            if {!$nominal} {
                set senses [list x [dict get $senses x]]
            }
            foreach {edge from to} [list rise $t1 $t2 fall $t2 $t3] {
                set other [expr {$edge eq "rise" ? "fall" : "rise"}]
                foreach {output sense} $senses {
                    set out_edge [expr {$sense eq "rise" ? $edge : $other}]
                    set node ${name}_$output
                    set base [dict merge $record [dict create output $output edge $out_edge]]
                    dict set measures ${name}_${output}_${out_edge}_end [list "find v($node) at=$to" \
                        [dict create cell $subject output [string toupper $output] kind settled edge $out_edge]]
                    dict set measures ${name}_${output}_${out_edge}_delay [list \
                        "trig v(${name}_$input) val=$half $edge=1 targ v($node) val=$half td=$from $out_edge=1" \
                        [dict merge $base {kind delay}]]
                    if {$out_edge eq "rise"} {
                        set span "trig v($node) val=$low td=$from rise=1 targ v($node) val=$high td=$from rise=1"
                    } else {
                        set span "trig v($node) val=$high td=$from fall=1 targ v($node) val=$low td=$from fall=1"
                    }
                    dict set measures ${name}_${output}_${out_edge}_slew [list $span [dict merge $base {kind transition}]]
                }
                if {$nominal} {
                    dict set measures ${name}_supply_$edge [list "integ i(vdd_$name) from=$from to=$to" \
                        [dict merge $record [dict create kind supply_charge edge $edge]]]
                    dict set measures ${name}_input_$edge [list "integ i(v${input}_$name) from=$from to=$to" \
                        [dict merge $record [dict create kind input_charge edge $edge]]]
                }
            }
            if {$nominal} {
                foreach to [list $t2 $t3] state {high low} {
                    dict set measures ${name}_static_$state [list \
                        "avg i(vdd_$name) from=[deck::number [expr {$to - $quiet}]] to=$to" \
                        [dict merge $record [dict create kind static_current state $state]]]
                }
            }
        }
    }

    # The chains of the library and of the kit, each of whose last measured
    # stage drives one more stage.
    foreach chain {chain kit_chain} {
        set pins [dict create A ${chain}_a]
        if {$chain eq "chain"} {
            dict set pins B high
            dict set pins B_N 0
        }
        for {set stage 1} {$stage <= $stages} {incr stage} {
            dict set pins X$stage ${chain}_x$stage
            dict set pins X${stage}_N ${chain}_x${stage}_n
            lappend pairs [dict create subject $chain test $stage x ${chain}_x$stage x_n ${chain}_x${stage}_n rises 1]
        }
        set x X[expr {$stages + 1}]
        set x_n ${x}_N
        dict set pins $x ${chain}_load
        dict set pins $x_n ${chain}_load_n
        foreach {edge to} [list rise $t2 fall $t3] {
            set other [expr {$edge eq "rise" ? "fall" : "rise"}]
            foreach {output node sense} [list $x ${chain}_load rise $x_n ${chain}_load_n fall] {
                set out_edge [expr {$sense eq "rise" ? $edge : $other}]
                dict set measures ${node}_${out_edge}_end [list "find v($node) at=$to" \
                    [dict create cell $chain output $output kind settled edge $out_edge]]
            }
        }
        lappend deck "" "* $chain" "vdd_$chain s_$chain 0 $vdd" "va_$chain ${chain}_a 0 $rising" \
            "cx_$chain ${chain}_load 0 [deck::number $load]" "cx_n_$chain ${chain}_load_n 0 [deck::number $load]" \
            [deck::instance $chain $chain [dict get $ports $chain] s_$chain $pins]
    }

    # ngspice keeps only the saved vectors, which holds the session's memory
    # to those that the measures and the waveforms read
    set vectors {}
    foreach record $pairs {
        lappend vectors "v([dict get $record x])" "v([dict get $record x_n])"
    }
    set saved $vectors
    dict for {measure item} $measures {
        lappend saved {*}[regexp -all -inline {[vi]\([^()]+\)} [lindex $item 0]]
    }
    lappend deck "" ".control" "save [join [lsort -unique $saved]]"
    lappend deck "tran [deck::number $step] [deck::number [expr {$t3 + 0.1e-9}]] 0 [deck::number $step]"
    dict for {measure item} $measures {
        lappend deck "meas tran $measure [lindex $item 0]"
    }
    lappend deck "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $vectors]" ".endc" ".end"
    return [list [join $deck \n] [dict map {measure item} $measures {lindex $item 1}] $pairs]
}

# Waveforms that wrdata wrote with one time column: a dict of vector and
# values. Tcl reads nan and inf as numbers, so a value must look like one.
proc output_stage::waves {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    gets $handle line
    set names [string tolower $line]
    if {[lindex $names 0] ne "time"} {
        close $handle
        error "$path has no time column"
    }
    set columns [llength $names]
    set values [lrepeat $columns {}]
    while {[gets $handle line] >= 0} {
        if {[llength $line] != $columns} {
            close $handle
            error "$path has a row of [llength $line] values, not $columns"
        }
        set i 0
        foreach value $line {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                close $handle
                error "$path has a value that is no number: $value"
            }
            lset values $i end+1 $value
            incr i
        }
    }
    close $handle
    if {![llength [lindex $values 0]]} {
        error "$path has no time point"
    }
    set waves {}
    foreach name $names column $values {
        dict set waves $name $column
    }
    return $waves
}

# value of a waveform at a time, by linear interpolation
proc output_stage::value_at {times values at} {
    set count [llength $times]
    if {$count == 0 || $at < [lindex $times 0] || $at > [lindex $times end]} {
        error "no waveform at [deck::number $at] s"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# part of the step from t0 to t1 in which a straight segment lies above the threshold
proc output_stage::above {t0 t1 v0 v1 threshold} {
    if {$v0 > $threshold && $v1 > $threshold} {
        return [list $t0 $t1]
    }
    if {$v0 <= $threshold && $v1 <= $threshold} {
        return {}
    }
    set crossing [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
    return [expr {$v0 > $threshold ? [list $t0 $crossing] : [list $crossing $t1]}]
}

# Time of the last crossing of half the supply between from and to, after
# which the waveform stays on the side where it ends. A waveform that does
# not cross, or that ends off its rail, fails.
proc output_stage::crossing {times values vdd from to rising} {
    variable settle
    set target [expr {$rising ? $vdd : 0.0}]
    set end [value_at $times $values $to]
    if {abs($end - $target) > $settle * $vdd} {
        error "it is at [format %.3f $end] V, not $target V, at [deck::number $to] s"
    }
    set threshold [expr {0.5 * $vdd}]
    set last {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($v0 - $threshold) * ($v1 - $threshold) < 0 || ($v1 == $threshold && $v0 != $threshold)} {
            set last [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
        }
    }
    if {$last eq "" || $last < $from} {
        error "it does not cross [format %.3f $threshold] V between [deck::number $from] and [deck::number $to] s"
    }
    return $last
}

# Time in s for which both rails lie on one side of half the supply
# between from and to, above it if side is high and below it if low.
proc output_stage::both {times x x_n vdd from to side} {
    set threshold [expr {0.5 * $vdd}]
    if {$side eq "low"} {
        set x [lmap value $x {expr {-$value}}]
        set x_n [lmap value $x_n {expr {-$value}}]
        set threshold [expr {-$threshold}]
    } elseif {$side ne "high"} {
        error "side is high or low, not $side"
    }
    set total 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set first [above $t0 $t1 [lindex $x [expr {$i - 1}]] [lindex $x $i] $threshold]
        set second [above $t0 $t1 [lindex $x_n [expr {$i - 1}]] [lindex $x_n $i] $threshold]
        if {[llength $first] && [llength $second]} {
            set begin [expr {max([lindex $first 0], [lindex $second 0], $from)}]
            set end [expr {min([lindex $first 1], [lindex $second 1], $to)}]
            if {$end > $begin} {
                set total [expr {$total + $end - $begin}]
            }
        }
    }
    return $total
}

# Time in s for which both rails of a pair lie above half the supply
# between from and to, while the pair switches. Each rail must end within
# the settling share of the supply from its rail, X high if x_high is set.
proc output_stage::overlap {times x x_n vdd from to x_high} {
    variable settle
    foreach rail {x x_n} target [list [expr {$x_high ? $vdd : 0.0}] [expr {$x_high ? 0.0 : $vdd}]] {
        set value [value_at $times [set $rail] $to]
        if {abs($value - $target) > $settle * $vdd} {
            error "[string toupper $rail] is at [format %.3f $value] V, not $target V, at [deck::number $to] s"
        }
    }
    return [both $times $x $x_n $vdd $from $to high]
}

# the figures of one corner from the measurements and the waveforms
proc output_stage::figures {vdd values waves pairs} {
    variable subjects
    variable partners
    variable window
    set figures {}

    dict for {subject description} $subjects {
        set name ${subject}_nominal
        foreach switched [switched $description] {
            lassign $switched input held
            set test ${subject}_[arc_test $input $held]
            set prefix ${subject}_[arc_prefix $input $held]
            foreach output [outputs $description] {
                foreach edge {rise fall} {
                    dict set figures ${prefix}${output}_${edge}_ps \
                        [expr {[dict get $values ${test}_${output}_${edge}_delay] * 1e12}]
                }
            }
            foreach output [outputs $description] {
                foreach edge {rise fall} {
                    dict set figures ${prefix}${output}_${edge}_slew_ps \
                        [expr {[dict get $values ${test}_${output}_${edge}_slew] * 1e12}]
                }
            }

            # A source that delivers charge shows a negative current. Each
            # window runs from one state to the other, so the mean leakage of
            # the two states is taken over it.
            set leakage [expr {-([dict get $values ${test}_static_high] + [dict get $values ${test}_static_low]) / 2 * $window}]
            set rise [expr {$vdd * (-[dict get $values ${test}_supply_rise] - $leakage) * 1e15}]
            set fall [expr {$vdd * (-[dict get $values ${test}_supply_fall] - $leakage) * 1e15}]
            dict set figures ${prefix}energy_rise_fj $rise
            dict set figures ${prefix}energy_fall_fj $fall
            dict set figures ${prefix}energy_fj [expr {($rise + $fall) / 2}]
            if {$held} {
                set charge [expr {(-[dict get $values ${test}_input_rise] + [dict get $values ${test}_input_fall]) / 2}]
                dict set figures ${subject}_${input}_capacitance_ff [expr {$charge / $vdd * 1e15}]
            }
        }

        set changes {}
        foreach test [dict keys $partners] {
            if {$test ni [dict get $description tests]} {
                continue
            }
            foreach edge {rise fall} {
                set delay [dict get $values ${subject}_${test}_x_${edge}_delay]
                set equal [dict get $values ${name}_x_${edge}_delay]
                set change [expr {($delay / $equal - 1) * 100}]
                dict set figures ${subject}_x_${edge}_${test}_ps [expr {$delay * 1e12}]
                dict set figures ${subject}_x_${edge}_${test}_pct $change
                lappend changes [expr {abs($change)}]
            }
        }
        if {[llength $changes]} {
            dict set figures ${subject}_partner_pct [tcl::mathfunc::max {*}$changes]
        }
    }

    # overlap of both rails above half the supply, on each edge
    set times [dict get $waves time]
    lassign [times] t1 t2 t3
    set library {}
    set arrivals {}
    foreach record $pairs {
        set x [dict get $waves v([dict get $record x])]
        set x_n [dict get $waves v([dict get $record x_n])]
        set subject [dict get $record subject]
        set test [dict get $record test]
        set rises [dict get $record rises]
        if {$subject in {chain kit_chain}} {
            foreach {edge from to x_high} [list rise $t1 $t2 $rises fall $t2 $t3 [expr {!$rises}]] {
                if {[catch {later $times $x $x_n $vdd $from $to $x_high} result]} {
                    error "$subject, stage $test, $edge edge: $result"
                }
                dict set arrivals $subject $edge $test $result
            }
        }
        if {$subject eq "kit_chain"} {
            continue
        }
        foreach {edge from to x_high} [list rise $t1 $t2 $rises fall $t2 $t3 [expr {!$rises}]] {
            if {[catch {overlap $times $x $x_n $vdd $from $to $x_high} result]} {
                error "$subject, [expr {$subject eq "chain" ? "stage $test" : "$test load"}], $edge edge: $result"
            }
            set ps [expr {$result * 1e12}]
            if {$subject eq "chain"} {
                dict set figures chain_${test}_overlap_${edge}_ps $ps
            } else {
                dict set figures ${subject}_overlap_${edge}_${test}_ps $ps
                if {[dict get $subjects $subject drawn] && [dict get $record kind] eq "table"} {
                    lappend library $ps
                }
            }
        }
    }
    dict set figures overlap_ps [tcl::mathfunc::max {*}$library]
    dict set figures chain_overlap_ps [chain_worst $figures]

    # time per and2 stage to the later rail, against the kit's chain
    set ratios {}
    foreach edge {rise fall} {
        foreach chain {chain kit_chain} {
            if {![dict exists $arrivals $chain $edge]} {
                error "no arrival at the $chain's stages on the $edge edge"
            }
            dict set figures ${chain}_stage_${edge}_ps [expr {[per_stage [dict get $arrivals $chain $edge]] * 1e12}]
        }
        lappend ratios [expr {[dict get $figures chain_stage_${edge}_ps] / [dict get $figures kit_chain_stage_${edge}_ps]}]
    }
    dict set figures chain_per_kit [tcl::mathfunc::max {*}$ratios]
    return [kit_ratios $subjects $figures]
}

# The limits that the mismatch figures take: the rail_overlap row's in ps
# and the partner row's in % of each cell with mismatch tests, from
# signoff/cecasc.toml, and each such cell's pair-load limit of
# char/library.tcl.
proc output_stage::limits {} {
    variable subjects
    set rows [spec_rows [read_text [file join $::root signoff cecasc.toml]]]
    set limits [dict create overlap [spec_max $rows rail_overlap]]
    dict for {subject description} $subjects {
        if {"mismatch" in [dict get $description tests]} {
            dict set limits partner $subject [spec_max $rows ${subject}_partner]
            if {[dict exists $library::pair_load_ratios $subject]} {
                dict set limits pair_load $subject [dict get $library::pair_load_ratios $subject]
            }
        }
    }
    return $limits
}

# the [[spec]] rows of a configuration as a dict of name and text
proc output_stage::spec_rows {text} {
    set rows {}
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x01] $block] \x01] 0]
        if {[regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
            dict set rows $name $block
        }
    }
    return $rows
}

proc output_stage::spec_max {rows name} {
    if {![dict exists $rows $name] || ![regexp -line {^\s*max\s*=\s*([0-9.eE+-]+)\s*$} [dict get $rows $name] -> value]} {
        error "signoff/cecasc.toml has no \[\[spec\]\] row $name with a max"
    }
    return $value
}

# The largest ratio of the list that a subject holds within the overlap
# limit in ps, with every smaller ratio of the list and equal loads, at the
# nominal edge or, with the prefix slow_, at the slowest slew. It is 1
# where only equal loads hold, and 0 where they do not.
proc output_stage::held_ratio {figures subject prefix limit} {
    variable ratios
    set held 0
    foreach ratio [concat 1 [lsort -real $ratios]] {
        if {$ratio == 1} {
            set tests [list ${prefix}small ${prefix}large]
        } else {
            set tests {}
            foreach level {small large} {
                foreach heavy {x x_n} {
                    lappend tests ${prefix}${level}_${heavy}_[ratio_name $ratio]
                }
            }
        }
        foreach test $tests {
            foreach edge {rise fall} {
                if {[figure $figures ${subject}_overlap_${edge}_${test}_ps] > $limit} {
                    return $held
                }
            }
        }
        set held $ratio
    }
    return $held
}

# The figures with those of the mismatch tests added: the ratio that each
# cell holds at either edge, the least of them, each cell's pair-load ratio
# that the partner rows support as well and the least of those, and the
# largest overlap of any cell at the ratios up to its own pair-load limit
# at the nominal edge.
proc output_stage::mismatch_figures {subjects figures limits} {
    variable partners
    variable ratios
    set overlap [dict get $limits overlap]
    set shares [tcl::mathfunc::max {*}[lmap share [dict values $partners] {expr {max($share, 1.0 / $share)}}]]
    set held {}
    set slow {}
    set supported {}
    set worst {}
    dict for {subject description} $subjects {
        if {"mismatch" ni [dict get $description tests]} {
            continue
        }
        if {![dict exists $limits pair_load $subject]} {
            error "char/library.tcl gives no pair-load limit of $subject"
        }
        set limit [dict get $limits pair_load $subject]
        if {$limit ni $ratios} {
            error "the pair-load limit $limit of $subject is no ratio of the mismatch tests, [join $ratios {, }]"
        }
        dict set figures ${subject}_mismatch_ratio [held_ratio $figures $subject "" $overlap]
        dict set figures ${subject}_slow_mismatch_ratio [held_ratio $figures $subject slow_ $overlap]
        lappend held [dict get $figures ${subject}_mismatch_ratio]
        lappend slow [dict get $figures ${subject}_slow_mismatch_ratio]
        set partner_ratio $shares
        if {[figure $figures ${subject}_partner_pct] > [dict get $limits partner $subject]} {
            set partner_ratio 1
        }
        dict set figures ${subject}_pair_load_ratio [expr {min([dict get $figures ${subject}_mismatch_ratio], $partner_ratio)}]
        lappend supported [dict get $figures ${subject}_pair_load_ratio]
        foreach ratio $ratios {
            if {$ratio > $limit} {
                continue
            }
            foreach level {small large} {
                foreach heavy {x x_n} {
                    foreach edge {rise fall} {
                        lappend worst [figure $figures ${subject}_overlap_${edge}_${level}_${heavy}_[ratio_name $ratio]_ps]
                    }
                }
            }
        }
    }
    if {![llength $held]} {
        error "no circuit has mismatch tests"
    }
    dict set figures mismatch_ratio [tcl::mathfunc::min {*}$held]
    dict set figures slow_mismatch_ratio [tcl::mathfunc::min {*}$slow]
    dict set figures pair_load_ratio [tcl::mathfunc::min {*}$supported]
    dict set figures mismatch_overlap_ps [tcl::mathfunc::max {*}$worst]
    return $figures
}

# Time in s at which the later of the two rails crosses half the supply
# between from and to, X rising if x_high is set.
proc output_stage::later {times x x_n vdd from to x_high} {
    set later {}
    foreach rail {x x_n} rising [list $x_high [expr {!$x_high}]] {
        if {[catch {crossing $times [set $rail] $vdd $from $to $rising} result]} {
            error "[string toupper $rail]: $result"
        }
        lappend later $result
    }
    return [tcl::mathfunc::max {*}$later]
}

# the mean time per stage from the first stage's later rail to the last's
proc output_stage::per_stage {arrivals} {
    set stages [lsort -integer [dict keys $arrivals]]
    if {[llength $stages] < 2} {
        error "a chain needs two stages, not [llength $stages]"
    }
    set first [lindex $stages 0]
    set last [lindex $stages end]
    return [expr {([dict get $arrivals $last] - [dict get $arrivals $first]) / ($last - $first)}]
}

# the largest overlap of any stage of the chain on either edge
proc output_stage::chain_worst {figures} {
    set values [dict values [dict filter $figures key chain_*_overlap_*_ps]]
    if {![llength $values]} {
        error "no overlap figure of the chain"
    }
    return [tcl::mathfunc::max {*}$values]
}

# The figures with those of each circuit against its kit pair added. The
# delay per kit is the largest ratio over every arc of every switched
# input at every held level, and the energy per kit the largest over the
# held levels of B with A switching.
proc output_stage::kit_ratios {subjects figures} {
    dict for {subject description} $subjects {
        set kit [dict get $description against]
        if {$kit eq ""} {
            continue
        }
        set ratios {}
        set energies {}
        foreach switched [switched $description] {
            lassign $switched input held
            set prefix [arc_prefix $input $held]
            foreach output {x x_n} {
                foreach edge {rise fall} {
                    set arc ${prefix}${output}_$edge
                    set ratio [expr {double([figure $figures ${subject}_${arc}_ps]) / [figure $figures ${kit}_${arc}_ps]}]
                    dict set figures ${subject}_${arc}_per_kit $ratio
                    lappend ratios $ratio
                }
            }
            if {$input eq "a"} {
                lappend energies [expr {double([figure $figures ${subject}_${prefix}energy_fj]) / [figure $figures ${kit}_${prefix}energy_fj]}]
            }
        }
        dict set figures ${subject}_delay_per_kit [tcl::mathfunc::max {*}$ratios]
        dict set figures ${subject}_energy_per_kit [tcl::mathfunc::max {*}$energies]
        if {[dict exists $description capacitance_against]} {
            set single [dict get $description capacitance_against]
            dict set figures ${subject}_a_capacitance_per_kit \
                [expr {double([figure $figures ${subject}_a_capacitance_ff]) / [figure $figures ${single}_a_capacitance_ff]}]
        }
    }
    return $figures
}

# The corner, supply, model lines, netlists and run folder of a bench run
# from its arguments, ?-netlists FOLDER? CORNER.
proc output_stage::arguments {argv bench cells} {
    set source [file join $::root build extracted]
    if {[lindex $argv 0] eq "-netlists" && [llength $argv] >= 2} {
        set source [file normalize [lindex $argv 1]]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        error "usage: tclsh benches/$bench.tcl ?-netlists FOLDER? CORNER"
    }
    set corner [lindex $argv 0]
    set description [library::corner $corner]
    set vdd [dict get $description vdd]
    set models [session::models]
    set header [list ".lib \"$models\" [dict get $description process]" \
        ".temp [dict get $description temp]" ".param vdd=$vdd"]
    set netlists [lmap cell $cells {file join $source $cell.spice}]
    return [list $corner $vdd $header $netlists [file join $::root build benches $bench $corner]]
}

# the figures of a run, printed and written with the session's time
proc output_stage::publish {folder figures corner count seconds} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    write_text [file join $folder figures.txt] [join $lines \n]
    write_text [file join $folder session.txt] [format "ngspice session at %s of %d measurements in %.1f s" \
        $corner $count $seconds]
    puts [join $lines \n]
}

proc output_stage::fail {message} {
    puts stderr "output_stage: $message"
    exit 1
}

proc output_stage::main {argv} {
    global env
    variable cells
    variable subjects

    # corner and netlists, from signoff or from the command line
    set under_signoff [info exists env(SIGNOFF_NETLIST)]
    if {$under_signoff} {
        if {[llength $argv]} {
            fail "under signoff the corner comes from SIGNOFF_CORNER, not from arguments"
        }
        foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_DIR} {
            if {![info exists env($name)] || $env($name) eq ""} {
                fail "$name is not set"
            }
        }
        set corner $env(SIGNOFF_CORNER)
        set vdd $env(SIGNOFF_VDD)
        if {![file readable $env(SIGNOFF_HEADER)]} {
            fail "cannot read $env(SIGNOFF_HEADER)"
        }
        set header [list ".include \"$env(SIGNOFF_HEADER)\""]
        set netlists [list $env(SIGNOFF_NETLIST)]
        set folder $env(SIGNOFF_DIR)
    } else {
        if {[catch {arguments $argv output_stage $cells} result]} {
            fail $result
        }
        lassign $result corner vdd header netlists folder
    }
    if {[catch {deck $vdd $header $netlists} result]} {
        fail $result
    }
    lassign $result text measures pairs

    # One ngspice session in a fresh folder. signoff's folder holds the
    # header and the netlist, so it is kept.
    if {!$under_signoff} {
        file delete -force $folder
    }
    if {[catch {session::simulate $folder output_stage $text [dict keys $measures]} result]} {
        fail $result
    }
    lassign $result values -> seconds
    set log [file join $folder output_stage.log]

    # settling, waveforms and figures
    if {[catch {measure::check_settled $values $measures $vdd} message]} {
        fail "$message\nlog in $log"
    }
    if {[catch {waves [file join $folder waves.txt]} waves]} {
        fail "$waves\nlog in $log"
    }
    if {[catch {figures $vdd $values $waves $pairs} figures]} {
        fail "$figures\nlog in $log"
    }
    if {[catch {mismatch_figures $subjects $figures [limits]} figures]} {
        fail $figures
    }

    publish $folder $figures $corner [dict size $measures] $seconds
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    output_stage::main $argv
}
