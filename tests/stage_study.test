source [file join [file dirname [info script]] common.tcl]
source [file join $root benches stage_study.tcl]

set runner [file join $root benches stage_study.tcl]
set netlists [file join $root build extracted]

# A rail as a waveform on the given times: at from until start, then a
# straight ramp of a picosecond to the other rail. It crosses half the
# supply half a picosecond after start.
proc ramp {times start from vdd} {
    set to [expr {$from > 0 ? 0.0 : $vdd}]
    set end [expr {$start + 1e-12}]
    lmap time $times {
        expr {$time <= $start ? $from : ($time >= $end ? $to : $from + ($to - $from) * ($time - $start) / 1e-12)}
    }
}

# time points of a window from 0 to 4 ns, every picosecond near the edges
proc times {edges} {
    set times {0.0 4e-9}
    foreach edge $edges {
        lappend times $edge [expr {$edge + 0.5e-12}] [expr {$edge + 1e-12}]
    }
    return [lsort -real -unique $times]
}

test stage_study-1.1 {the time per stage runs from the later rail of the stage before to the later rail of the stage} -body {
    set edges {1e-9 1.2e-9 1.3e-9 1.5e-9 1.45e-9}
    set times [times $edges]
    set input [ramp $times 1e-9 0.0 1.0]
    set laters [list [output_stage::crossing $times $input 1.0 0.0 4e-9 1]]
    foreach {x x_n} {1.2e-9 1.3e-9 1.5e-9 1.45e-9} {
        set pair [stage_study::pair $times [ramp $times $x 0.0 1.0] [ramp $times $x_n 1.0 1.0] 1.0 0.0 4e-9 1]
        lappend laters [dict get $pair later]
    }
    lmap time [stage_study::stage_times $laters] {format %.1f [expr {$time * 1e12}]}
} -result {300.0 200.0}

test stage_study-1.2 {a pair both high just past the limit reads past it on both edges, and one just within reads within it} -body {
    set limit [stage_study::limit]
    set result {}
    foreach case {past within} offset {0.5e-12 -0.5e-12} {
        set late [expr {1e-9 + $limit + $offset}]
        set times [times [list 1e-9 $late]]
        set rising [stage_study::pair $times [ramp $times 1e-9 0.0 1.8] [ramp $times $late 1.8 1.8] 1.8 0.0 4e-9 1]
        set falling [stage_study::pair $times [ramp $times $late 1.8 1.8] [ramp $times 1e-9 0.0 1.8] 1.8 0.0 4e-9 0]
        foreach pair [list $rising $falling] {
            set high [dict get $pair high]
            lappend result $case [expr {$high > $limit}] [expr {abs($high - $limit - $offset) < 0.05e-12}] [dict get $pair low]
        }
    }
    set result
} -result {past 1 1 0.0 past 1 1 0.0 within 0 1 0.0 within 0 1 0.0}

test stage_study-1.3 {a falling rail that leads gives a both-low window and no both-high one} -body {
    set times [times {1e-9 1.25e-9}]
    set pair [stage_study::pair $times [ramp $times 1.25e-9 0.0 1.8] [ramp $times 1e-9 1.8 1.8] 1.8 0.0 4e-9 1]
    list [format %.1f [expr {[dict get $pair low] * 1e12}]] [dict get $pair high] [format %.1f [expr {[dict get $pair later] * 1e12}]]
} -result {250.0 0.0 1250.5}

test stage_study-1.4 {the worst window is the largest, whichever stage and edge holds it} -body {
    set names {chain_2_high_rise_ps chain_2_high_fall_ps chain_3_high_rise_ps chain_3_high_fall_ps}
    list [stage_study::worst {chain_2_high_rise_ps 0 chain_2_high_fall_ps 100.5 chain_3_high_rise_ps 150.5 chain_3_high_fall_ps 0} $names] \
        [stage_study::worst {chain_2_high_rise_ps 150.5 chain_2_high_fall_ps 0 chain_3_high_rise_ps 0 chain_3_high_fall_ps 100.5} $names]
} -result {150.5 150.5}

test stage_study-1.5 {a stage without its figure fails the worst window} -body {
    stage_study::worst {chain_2_high_rise_ps 10} {chain_2_high_rise_ps chain_3_high_rise_ps}
} -returnCodes error -result {no figure chain_3_high_rise_ps}

test stage_study-1.6 {a rail that never crosses half the supply fails} -body {
    set times [times {1e-9}]
    stage_study::pair $times [ramp $times 1e-9 0.0 1.8] [lrepeat [llength $times] 0.0] 1.8 0.0 4e-9 1
} -returnCodes error -result {X_N falling: it does not cross 0.900 V between 0 and 4e-09 s}

test stage_study-1.7 {a rail that ends off its rail fails} -body {
    set times [times {1e-9 2e-9}]
    set x_n [lmap value [ramp $times 2e-9 1.8 1.8] {expr {$value > 1.0 ? $value : 1.0}}]
    stage_study::pair $times [ramp $times 1e-9 0.0 1.8] $x_n 1.8 0.0 4e-9 1
} -returnCodes error -result {X_N falling: it is at 1.000 V, not 0.0 V, at 4e-09 s}

test stage_study-1.8 {a chain needs its input and a stage} -body {
    stage_study::stage_times {1e-9}
} -returnCodes error -result {a chain needs the input and at least one stage}

test stage_study-2.1 {waveforms with a short row, a value that is no number or no file fail} -body {
    set short [makeFile "time v(x) v(x_n)\n0 0 1.8\n1e-9 0" short.txt]
    set garbled [makeFile "time v(x) v(x_n)\n0 0 1.8\n1e-9 0 nan" garbled.txt]
    set result {}
    foreach path [list $short $garbled [file join [temporaryDirectory] none.txt]] {
        catch {output_stage::waves $path} message
        lappend result [string map [list [temporaryDirectory]/ {}] $message]
    }
    set result
} -result {{short.txt has a row of 2 values, not 3} {garbled.txt has a value that is no number: nan} {cannot read none.txt}}

test stage_study-2.2 {each drive runs at its nominal load, its table's extremes and, against the drive below, its table loads up to the lower drive's max_capacitance} -body {
    set loads [stage_study::drive_loads drawn]
    list [lmap load [dict get $loads 1] {format %.1f [expr {$load * 1e15}]}] \
        [lmap load [dict get $loads 4] {format %.1f [expr {$load * 1e15}]}] \
        [llength [stage_study::drive_pairs drawn]]
} -result {{1.0 2.0 4.8 8.0 12.0 28.0 64.0 110.5 160.0} {3.0 7.2 18.0 32.0 42.0 96.0 216.0 221.0 480.0} 13}

test stage_study-2.3 {a load's name keeps a tenth of a femtofarad} -body {
    lmap load {7.2e-15 111.059e-15 1e-15} {stage_study::load_name $load}
} -result {7p2ff 111p1ff 1ff}

test stage_study-3.1 {a missing netlist fails the runner before it simulates, and prints no figure} -body {
    set empty [makeDirectory no_netlists]
    set status [catch {exec tclsh $runner -netlists $empty tt_025C_1v80 2>@1} output]
    list $status [string map [list $empty EMPTY] [lindex [split $output \n] 0]]
} -result {1 {stage_study: cannot read EMPTY/dcvs_spl_1.spice}}

test stage_study-3.2 {a corner that the limits do not name fails the runner} -body {
    set status [catch {exec tclsh $runner -netlists $netlists nokit_025C_1v80 2>@1} output]
    list $status [string match "stage_study: unknown corner nokit_025C_1v80, *" [lindex [split $output \n] 0]]
} -result {1 1}

# the runner with a script in place of ngspice that prints a log and exits with a status
proc stubbed_run {log status} {
    set stub [fake_ngspice [makeFile $log stub_[clock clicks].log] $status]
    set copy [makeDirectory runner_[clock clicks]]
    file copy [file join $::root benches] [file join $::root char] [file join $::root lib] $copy
    file mkdir [file join $copy signoff]
    file copy [file join $::root signoff cecasc.limits.toml] [file join $::root signoff cecasc.toml] [file join $copy signoff]
    set status [catch {exec env PATH=$stub:$::env(PATH) tclsh [file join $copy benches stage_study.tcl] -netlists $::netlists tt_025C_1v80 2>@1} output]
    return [list $status $output]
}

test stage_study-3.3 {a failed measurement fails the runner, and it prints no figure} -body {
    lassign [stubbed_run " meas tran drawn_fast_2_supply_rise failed!" 0] status output
    list $status [lindex [split $output \n] 0] [regexp -line {^\S+ = \S+$} $output]
} -result {1 {stage_study: measurement drawn_fast_2_supply_rise failed} 0}

test stage_study-3.4 {an ngspice that exits with an error fails the runner, and it prints no figure} -body {
    lassign [stubbed_run "Note: no compatibility mode" 1] status output
    list $status [string match "stage_study: ngspice exited with status 1*" $output] [regexp -line {^\S+ = \S+$} $output]
} -result {1 1 0}

cleanupTests
