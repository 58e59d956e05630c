set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches output_stage.tcl]
source [file join $root char session.tcl]

namespace eval stage_study {
    variable bench [file join $::root benches stage_study.sp]

    # input edges into every circuit, from 20 to 80 % of the supply, in s
    variable rates {fast 100e-12 slow 1.5e-9}

    # First input edge, time from one edge to the next and largest time
    # step, in s. Drive 2 of single_three_nfet at 480 fF with a 1.5 ns edge
    # at ss takes over 10 ns to settle.
    variable start 0.5e-9
    variable window 14e-9
    variable step 10e-12

    # the mean supply current over the last part of a window is the leakage
    variable quiet 2e-9

    # Measured stages of the chain, the splitter first. The stage after the
    # last is its load, with this load on each output in F.
    variable stages 9
    variable chain_load 8e-15

    # The and2 stages of the chains. dcvs_and2_1 is the drawn cell, and the
    # others but the kit's are schematics of the deck with its wiring
    # estimate. The kit's stage is and2_1 on X and nand2_1 on X_N, A from
    # the stage before and X_N loaded by a pair on a supply of its own. It
    # runs in the chain only.
    variable candidates {
        drawn {cell dcvs_and2_1}
        buffer {cell buffer_1}
        buffer_skewed {cell buffer_skewed_1}
        single {cell single_1}
        single_cross2 {cell single_cross2_1}
        single_three_nfet {cell single_three_nfet_1}
        single_three_nfet_light {cell single_three_nfet_light_1}
        single_wide_nfet {cell single_wide_nfet_1}
        kit {cell kit_and2_1 chain_only 1}
    }

    # One stage alone with complementary ramps on A and A_N, and its loads
    # on X and X_N: the smallest and largest load of the table of drive 1 on
    # both, and the mismatch of design review X1, the max_capacitance of
    # dcvs_and2_1 against the smallest load, either way round.
    variable tests {
        small {smallest smallest}
        large {largest largest}
        mismatch {limit smallest}
        reversed {smallest limit}
    }

    # Drives of the families. The drawn cell of each drive gives the load
    # factor of its table and, from this Liberty, the max_capacitance up to
    # which the drive above stands against it.
    variable families {
        drawn {1 dcvs_and2_1 2 dcvs_and2_2 4 dcvs_and2_4}
        single_three_nfet {1 single_three_nfet_1 2 single_three_nfet_2 4 single_three_nfet_4}
        single_three_nfet_wired {1 single_three_nfet_wired_1 2 single_three_nfet_wired_2 4 single_three_nfet_wired_4}
        single_wide_nfet {1 single_wide_nfet_1 2 single_wide_nfet_2 4 single_wide_nfet_4}
        library {1 single_wide_nfet_1 2 library_2 4 library_4}
    }
    variable nominal 8e-15
    variable liberty [file join $::root lib cecasc__ss_100C_1v60.lib]

    variable library_cells {dcvs_spl_1 dcvs_and2_1 dcvs_and2_2 dcvs_and2_4}
    variable kit_cells {sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__nand2_1}
}



# the limit of the chain_overlap row of signoff/cecasc.toml, in s
proc stage_study::limit {} {
    set text [output_stage::read_text [file join $::root signoff cecasc.toml]]
    foreach block [lrange [split [string map [list {[[spec]]} \x01] $text] \x01] 1 end] {
        if {[regexp -line {^\s*name\s*=\s*"chain_overlap"} $block] && [regexp -line {^\s*max\s*=\s*([0-9.]+)} $block -> ps]} {
            return [expr {$ps * 1e-12}]
        }
    }
    error "signoff/cecasc.toml has no \[\[spec\]\] row chain_overlap with a max"
}

# max_capacitance of an output of a cell in a Liberty file, in F
proc stage_study::max_capacitance {liberty cell} {
    set text [output_stage::read_text $liberty]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$liberty has no cell $cell"
    }
    if {![regexp {max_capacitance\s*:\s*([0-9.eE+-]+)} [string range $text $start end] -> value]} {
        error "$liberty gives no max_capacitance of $cell"
    }
    return [expr {$value * 1e-12}]
}


# input edges and the end of the second window: T1, T2 and T3
proc stage_study::times {} {
    variable start
    variable window
    return [list $start [expr {$start + $window}] [expr {$start + 2 * $window}]]
}

# the loads in F of the table of a drive, that of its drawn cell
proc stage_study::table {drive} {
    variable families
    set cell [dict get $families drawn $drive]
    return [lmap load [library::loads $cell] {expr {$load * 1e-12}}]
}

# the loads in F on X and X_N of a test of one stage alone
proc stage_study::test_loads {test} {
    variable tests
    variable families
    variable liberty
    set table [table 1]
    set loads [dict create smallest [lindex $table 0] largest [lindex $table end] \
        limit [max_capacitance $liberty [dict get $families drawn 1]]]
    return [lmap load [dict get $tests $test] {dict get $loads $load}]
}

# a load in F as a part of a name, 7.2 fF as 7p2ff
proc stage_study::load_name {load} {
    return [string map {. p} [format %g [expr {round($load * 1e16) / 10.0}]]]ff
}

# Loads in F of each drive of a family: its nominal load, the smallest and
# largest load of its table, and where it stands against the drive below,
# the loads of its table up to the lower drive's max_capacitance and that
# limit itself. Returns a dict of drive and loads.
proc stage_study::drive_loads {family} {
    variable families
    variable nominal
    variable liberty
    set cells [dict get $families $family]
    set drawn [dict get $families drawn]
    set loads {}
    set lower {}
    foreach drive [dict keys $cells] {
        set table [table $drive]
        dict lappend loads $drive [expr {$nominal * $drive}] [lindex $table 0] [lindex $table end]
        if {$lower ne ""} {
            set limit [max_capacitance $liberty [dict get $drawn $lower]]
            set compared {}
            foreach load $table {
                if {$load <= $limit} {
                    lappend compared $load
                }
            }
            lappend compared $limit
            foreach load $compared {
                foreach at [list $lower $drive] {
                    if {$load ni [dict get $loads $at]} {
                        dict lappend loads $at $load
                    }
                }
            }
        }
        set lower $drive
    }
    return [dict map {drive list} $loads {lsort -real -unique $list}]
}

# the pairs of loads of each drive that stand against the drive below
proc stage_study::drive_pairs {family} {
    variable families
    set loads [drive_loads $family]
    set pairs {}
    set lower {}
    foreach drive [dict keys [dict get $families $family]] {
        if {$lower ne ""} {
            foreach load [dict get $loads $drive] {
                if {$load in [dict get $loads $lower]} {
                    lappend pairs [list $lower $drive $load]
                }
            }
        }
        set lower $drive
    }
    return $pairs
}

# ramps rising and falling at T1 and T2 for an edge of 20 to 80 %
proc stage_study::ramps {vdd slew} {
    lassign [lmap time [times] {deck::number $time}] t1 t2
    set ramp [expr {$slew / 0.6}]
    set r1 [deck::number [expr {$t1 + $ramp}]]
    set r2 [deck::number [expr {$t2 + $ramp}]]
    return [list "pwl(0 0 $t1 0 $r1 $vdd $t2 $vdd $r2 0)" "pwl(0 $vdd $t1 $vdd $r1 0 $t2 0 $r2 $vdd)"]
}


# The deck of one corner. Returns the deck, its measurements as a dict of
# name and record, and the records of the waveforms that the figures read.
proc stage_study::deck {vdd header netlists} {
    variable bench
    variable rates
    variable candidates
    variable tests
    variable families
    variable stages
    variable chain_load
    variable step
    variable quiet

    set lines [split [string trimright [output_stage::read_text $bench]] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "$bench does not end with .end"
    }
    set body [lrange $lines 1 end-1]
    set texts [list [join $body \n]]
    foreach path $netlists {
        lappend texts [output_stage::read_text $path]
    }
    set ports [output_stage::subcircuits $texts]
    set cells [list dcvs_spl_1]
    dict for {candidate description} $candidates {
        lappend cells [dict get $description cell]
    }
    dict for {family drives} $families {
        lappend cells {*}[dict values $drives]
    }
    foreach cell $cells {
        if {![dict exists $ports $cell]} {
            error "no subcircuit $cell in $bench or [join $netlists {, }]"
        }
    }

    lassign [times] t1 t2 t3
    set deck [list [lindex $lines 0] {*}$header]
    foreach path $netlists {
        lappend deck ".include \"$path\""
    }
    lappend deck {*}$body "" "* held inputs" "vhigh high 0 $vdd"
    set measures {}
    set records {}

    dict for {rate slew} $rates {
        lassign [ramps $vdd $slew] rising falling
        lappend deck "" "* inputs of the $rate edge" "va_$rate a_$rate 0 $rising" "va_n_$rate a_n_$rate 0 $falling"

        # chains, each and2 stage on a supply of its own
        dict for {candidate description} $candidates {
            set cell [dict get $description cell]
            set name ${candidate}_$rate
            lappend deck "" "* $candidate, chain, $rate edge" "vdd_$name s_$name 0 $vdd"
            set pins [dict create A a_$rate X ${name}_x1 X_N ${name}_x1_n]
            lappend deck [deck::instance ${name}_1 dcvs_spl_1 [dict get $ports dcvs_spl_1] s_$name $pins]
            set nodes [list a_$rate]
            for {set stage 2} {$stage <= $stages + 1} {incr stage} {
                set before [expr {$stage - 1}]
                set pins [dict create A ${name}_x$before A_N ${name}_x${before}_n B high B_N 0 \
                    X ${name}_x$stage X_N ${name}_x${stage}_n VDUMMY s_$name]
                set supply s_$name
                if {$stage <= $stages} {
                    set supply s_${name}_$stage
                    lappend deck "vdd_${name}_$stage $supply 0 $vdd"
                    foreach edge {rise fall} from [list $t1 $t2] to [list $t2 $t3] {
                        dict set measures ${name}_${stage}_supply_$edge [list "integ i(vdd_${name}_$stage) from=[deck::number $from] to=[deck::number $to]" \
                            [dict create kind supply candidate $candidate rate $rate stage $stage edge $edge]]
                        dict set measures ${name}_${stage}_static_$edge [list \
                            "avg i(vdd_${name}_$stage) from=[deck::number [expr {$to - $quiet}]] to=[deck::number $to]" \
                            [dict create kind static candidate $candidate rate $rate stage $stage edge $edge]]
                    }
                }
                lappend deck [deck::instance ${name}_$stage $cell [dict get $ports $cell] $supply $pins]
            }
            set last [expr {$stages + 1}]
            lappend deck "cx_$name ${name}_x$last 0 [deck::number $chain_load]" "cx_n_$name ${name}_x${last}_n 0 [deck::number $chain_load]"
            for {set stage 1} {$stage <= $stages} {incr stage} {
                lappend nodes ${name}_x$stage ${name}_x${stage}_n
            }
            lappend records [dict create kind chain candidate $candidate rate $rate nodes $nodes]
        }

        # one stage alone at the table loads and the mismatch
        dict for {candidate description} $candidates {
            if {[dict exists $description chain_only]} {
                continue
            }
            set cell [dict get $description cell]
            foreach test [dict keys $tests] {
                set loads [test_loads $test]
                set name ${candidate}_${test}_$rate
                lappend deck "" "* $candidate, $test load, $rate edge" "vdd_$name s_$name 0 $vdd"
                set pins [dict create A a_$rate A_N a_n_$rate B high B_N 0 X ${name}_x X_N ${name}_x_n]
                lappend deck [deck::instance $name $cell [dict get $ports $cell] s_$name $pins]
                lassign $loads x_load x_n_load
                lappend deck "cx_$name ${name}_x 0 [deck::number $x_load]" "cx_n_$name ${name}_x_n 0 [deck::number $x_n_load]"
                lappend records [dict create kind test candidate $candidate rate $rate test $test nodes [list a_$rate ${name}_x ${name}_x_n]]
            }
        }

        # every drive of a family at the loads where it meets the drive below
        dict for {family drives} $families {
            dict for {drive loads} [drive_loads $family] {
                set cell [dict get $drives $drive]
                foreach load $loads {
                    set name ${family}_${drive}_[load_name $load]_$rate
                    lappend deck "" "* $cell, [format %g [expr {$load * 1e15}]] fF, $rate edge" "vdd_$name s_$name 0 $vdd"
                    set pins [dict create A a_$rate A_N a_n_$rate B high B_N 0 X ${name}_x X_N ${name}_x_n]
                    lappend deck [deck::instance $name $cell [dict get $ports $cell] s_$name $pins]
                    lappend deck "cx_$name ${name}_x 0 [deck::number $load]" "cx_n_$name ${name}_x_n 0 [deck::number $load]"
                    lappend records [dict create kind drive family $family drive $drive load $load rate $rate nodes [list a_$rate ${name}_x ${name}_x_n]]
                }
            }
        }
    }

    lappend deck "" ".control" "tran [deck::number $step] [deck::number [expr {$t3 + 0.1e-9}]] 0 [deck::number $step]"
    dict for {measure item} $measures {
        lappend deck "meas tran $measure [lindex $item 0]"
    }
    set vectors {}
    foreach record $records {
        foreach node [dict get $record nodes] {
            if {"v($node)" ni $vectors} {
                lappend vectors v($node)
            }
        }
    }
    lappend deck "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $vectors]" ".endc" ".end"
    return [list [join $deck \n] [dict map {measure item} $measures {lindex $item 1}] $records]
}


# a waveform of the dict, by node
proc stage_study::wave {waves node} {
    if {![dict exists $waves v($node)]} {
        error "no waveform of $node"
    }
    return [dict get $waves v($node)]
}





# The timing of one edge of a pair between from and to, X rising if
# x_rising is set: the time of the later rail at half the supply and the
# times both rails are high and both low, in s.
proc stage_study::pair {times x x_n vdd from to x_rising} {
    foreach rail {x x_n} rising [list $x_rising [expr {!$x_rising}]] {
        if {[catch {output_stage::crossing $times [set $rail] $vdd $from $to $rising} result]} {
            error "[string toupper $rail] [expr {$rising ? "rising" : "falling"}]: $result"
        }
        set at($rail) $result
    }
    return [dict create later [expr {max($at(x), $at(x_n))}] \
        high [output_stage::both $times $x $x_n $vdd $from $to high] low [output_stage::both $times $x $x_n $vdd $from $to low]]
}

# The figures of one stage alone on each edge: the delay from its input to
# its later rail and the times both rails are high and both low, in ps.
proc stage_study::single {times waves input x x_n vdd edges prefix label} {
    set figures {}
    foreach {edge from to x_rising} $edges {
        set start [output_stage::crossing $times $input $vdd $from $to $x_rising]
        if {[catch {pair $times [wave $waves $x] [wave $waves $x_n] $vdd $from $to $x_rising} result]} {
            error "$label, $edge edge: $result"
        }
        dict set figures ${prefix}_later_${edge}_ps [expr {([dict get $result later] - $start) * 1e12}]
        dict set figures ${prefix}_high_${edge}_ps [expr {[dict get $result high] * 1e12}]
        dict set figures ${prefix}_low_${edge}_ps [expr {[dict get $result low] * 1e12}]
    }
    return $figures
}

# The time per stage of a chain from the times of its later rails, the
# input's crossing first: each stage's time after the stage before.
proc stage_study::stage_times {laters} {
    if {[llength $laters] < 2} {
        error "a chain needs the input and at least one stage"
    }
    set times {}
    foreach before [lrange $laters 0 end-1] after [lrange $laters 1 end] {
        lappend times [expr {$after - $before}]
    }
    return $times
}

# the largest of the named figures, which must exist
proc stage_study::worst {figures names} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        lappend values [dict get $figures $name]
    }
    if {![llength $values]} {
        error "no figure to take the largest of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# the mean of a list of numbers
proc stage_study::mean {values} {
    if {![llength $values]} {
        error "no value to take the mean of"
    }
    return [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$values]] / [llength $values]}]
}

# the figures of one corner from the measurements and the waveforms
proc stage_study::figures {vdd values waves records} {
    variable rates
    variable candidates
    variable tests
    variable families
    variable stages
    variable window
    set times [dict get $waves time]
    lassign [times] t1 t2 t3
    set edges [list rise $t1 $t2 1 fall $t2 $t3 0]
    set figures {}

    foreach record $records {
        set rate [dict get $record rate]
        set nodes [dict get $record nodes]
        set input [wave $waves [lindex $nodes 0]]
        switch -- [dict get $record kind] {
            chain {
                set candidate [dict get $record candidate]
                set prefix ${candidate}_$rate
                foreach {edge from to x_rising} $edges {
                    set laters [list [output_stage::crossing $times $input $vdd $from $to $x_rising]]
                    for {set stage 1} {$stage <= $stages} {incr stage} {
                        lassign [lrange $nodes [expr {2 * $stage - 1}] [expr {2 * $stage}]] x x_n
                        if {[catch {pair $times [wave $waves $x] [wave $waves $x_n] $vdd $from $to $x_rising} result]} {
                            error "$candidate, chain with the $rate edge, stage $stage, $edge edge: $result"
                        }
                        lappend laters [dict get $result later]
                        dict set figures ${prefix}_${stage}_high_${edge}_ps [expr {[dict get $result high] * 1e12}]
                        dict set figures ${prefix}_${stage}_low_${edge}_ps [expr {[dict get $result low] * 1e12}]
                    }
                    set stage 0
                    foreach time [stage_times $laters] {
                        incr stage
                        dict set figures ${prefix}_${stage}_time_${edge}_ps [expr {$time * 1e12}]
                    }
                }
            }
            test {
                set prefix [dict get $record candidate]_[dict get $record rate]_[dict get $record test]
                lassign [lrange $nodes 1 2] x x_n
                set figures [dict merge $figures [single $times $waves $input $x $x_n $vdd $edges $prefix \
                    "[dict get $record candidate], [dict get $record test] load, $rate edge"]]
            }
            drive {
                set prefix [dict get $record family]_[dict get $record drive]_${rate}_[load_name [dict get $record load]]
                lassign [lrange $nodes 1 2] x x_n
                set figures [dict merge $figures [single $times $waves $input $x $x_n $vdd $edges $prefix \
                    "[dict get $record family] drive [dict get $record drive], [load_name [dict get $record load]], $rate edge"]]
                foreach side {later high low} {
                    dict set figures ${prefix}_${side}_ps [worst $figures [list ${prefix}_${side}_rise_ps ${prefix}_${side}_fall_ps]]
                }
            }
        }
    }

    # the and2 stages of each chain, and the candidate against the limit
    set first 2
    dict for {candidate description} $candidates {
        set judged {}
        foreach rate [dict keys $rates] {
            set prefix ${candidate}_$rate
            set means {}
            foreach edge {rise fall} {
                set names {}
                for {set stage $first} {$stage <= $stages} {incr stage} {
                    lappend names ${prefix}_${stage}_time_${edge}_ps
                }
                set mean [mean [lmap name $names {dict get $figures $name}]]
                dict set figures ${prefix}_time_${edge}_ps $mean
                lappend means $mean
            }
            dict set figures ${prefix}_time_ps [tcl::mathfunc::max {*}$means]
            foreach side {high low} {
                set names {}
                for {set stage $first} {$stage <= $stages} {incr stage} {
                    lappend names ${prefix}_${stage}_${side}_rise_ps ${prefix}_${stage}_${side}_fall_ps
                }
                dict set figures ${prefix}_${side}_ps [worst $figures $names]
            }
            lappend judged ${prefix}_high_ps

            # energy per transition of each and2 stage, less its leakage
            set energies {}
            for {set stage $first} {$stage <= $stages} {incr stage} {
                set name ${prefix}_$stage
                set leakage [expr {-([dict get $values ${name}_static_rise] + [dict get $values ${name}_static_fall]) / 2 * $window}]
                foreach edge {rise fall} {
                    lappend energies [expr {$vdd * (-[dict get $values ${name}_supply_$edge] - $leakage) * 1e15}]
                }
            }
            dict set figures ${prefix}_energy_fj [mean $energies]

            if {![dict exists $description chain_only]} {
                foreach test [dict keys $tests] {
                    foreach side {high low later} {
                        dict set figures ${prefix}_${test}_${side}_ps \
                            [worst $figures [list ${prefix}_${test}_${side}_rise_ps ${prefix}_${test}_${side}_fall_ps]]
                    }
                }
                lappend judged ${prefix}_small_high_ps ${prefix}_large_high_ps
            }
        }
        dict set figures ${candidate}_high_ps [worst $figures $judged]
        dict set figures ${candidate}_time_ps [worst $figures [lmap rate [dict keys $rates] {set _ ${candidate}_${rate}_time_ps}]]
    }
    dict for {candidate description} $candidates {
        foreach rate [dict keys $rates] {
            dict set figures ${candidate}_${rate}_time_per_kit \
                [expr {[dict get $figures ${candidate}_${rate}_time_ps] / [dict get $figures kit_${rate}_time_ps]}]
        }
    }

    # Each drive against the drive below, the least margin in %, and the
    # worst windows at the smallest and largest load of its table.
    dict for {family drives} $families {
        set margins {}
        foreach pair [drive_pairs $family] {
            lassign $pair lower higher load
            foreach rate [dict keys $rates] {
                set slow [dict get $figures ${family}_${lower}_${rate}_[load_name $load]_later_ps]
                set fast [dict get $figures ${family}_${higher}_${rate}_[load_name $load]_later_ps]
                dict lappend margins $higher [expr {($slow / $fast - 1) * 100}]
            }
        }
        dict for {drive list} $margins {
            dict set figures ${family}_${drive}_margin_pct [tcl::mathfunc::min {*}$list]
        }
        dict for {drive cell} $drives {
            set table [table $drive]
            foreach side {high low} {
                set names {}
                foreach rate [dict keys $rates] {
                    foreach load [list [lindex $table 0] [lindex $table end]] {
                        lappend names ${family}_${drive}_${rate}_[load_name $load]_${side}_ps
                    }
                }
                dict set figures ${family}_${drive}_${side}_ps [worst $figures $names]
            }
        }
    }
    return $figures
}

proc stage_study::fail {message} {
    puts stderr "stage_study: $message"
    exit 1
}

proc stage_study::main {argv} {
    variable library_cells
    variable kit_cells

    if {[catch {output_stage::arguments $argv stage_study [concat $library_cells $kit_cells]} result]} {
        fail $result
    }
    lassign $result corner vdd header netlists folder

    if {[catch {deck $vdd $header $netlists} result]} {
        fail $result
    }
    lassign $result text measures records

    file delete -force $folder
    if {[catch {session::simulate $folder stage_study $text [dict keys $measures]} result]} {
        fail $result
    }
    lassign $result values -> seconds
    set log [file join $folder stage_study.log]
    if {[catch {output_stage::waves [file join $folder waves.txt]} waves]} {
        fail "$waves\nlog in $log"
    }
    if {[catch {figures $vdd $values $waves $records} figures]} {
        fail "$figures\nlog in $log"
    }

    output_stage::publish $folder $figures $corner [dict size $measures] $seconds
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    stage_study::main $argv
}
