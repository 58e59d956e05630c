source [file join [file dirname [info script]] common.tcl]

set cases [file join $root tests cases pair_load]
set checker [file join $root block pair_load.tcl]
set liberty [file join $cases cells.lib]
source $checker

# runs the check on a SPEF and a Liberty: {exit-status output}
proc check {spef {lib ""}} {
    if {$lib eq ""} {
        set lib $::liberty
    }
    set status [catch {exec tclsh $::checker $spef $lib 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string map [list $::cases CASES [configure -tmpdir] TMP] $output]]
}

# the line of the check's output that begins with pair_load:
proc verdict {output} {
    if {![regexp -line {^pair_load: .*$} $output line]} {
        return "no verdict in: $output"
    }
    return $line
}

# the limit of the cases' pair, driven by dcvs_spl_1, and the ratio of a
# pair 1 aF past it, as the check prints it
set limit [dict get $library::pair_load_ratios dcvs_spl_1]
set past [format %.4f [expr {$limit + 0.001 / 3}]]

# The pair case with the totals of its rails in pF: the lighter rail's
# load is 3 fF, and the heavier's is the limit times that, plus excess in
# pF. Returns the path of the case.
proc pair_case {heavy excess} {
    set limit [pair_load::decimal $::limit]
    set light [pair_load::decimal 0.003]
    set load [pair_load::add [pair_load::multiply $limit $light] [pair_load::decimal $excess]]
    set sinks [dict create x 0.0015 x_n 0.00175]
    set totals {}
    foreach rail {x x_n} {
        set sink [pair_load::decimal [dict get $sinks $rail]]
        set rail_load [expr {$rail eq $heavy ? $load : $light}]
        lassign [pair_load::add $rail_load [pair_load::multiply {-1 0} $sink]] integer exponent
        dict set totals $rail [format %.9f [expr {$integer * 10.0 ** $exponent}]]
    }
    set text [string map [list X_N_TOTAL [dict get $totals x_n] X_TOTAL [dict get $totals x]] \
        [read_file [file join $::cases pair.spef]]]
    return [makeFile $text pair_${heavy}_$excess.spef]
}

test pair_load-1.1 {a rail's load is its net's total, its sinks' pin capacitance from the Liberty and the port load where it reaches a port} -body {
    set nets [pair_load::spef [file join $cases hand.spef]]
    set cells [pair_load::liberty $liberty]
    set result {}
    foreach port_load {{0 0} {2 -15}} {
        set drive [lindex [pair_load::pairs $nets $cells $port_load] 0]
        lappend result [dict get $drive instance] [dict get $drive pin_net] [dict get $drive pin_port] \
            [format %.6f [expr {[pair_load::real [dict get $drive pin_load]] * 1e15}]] \
            [format %.6f [expr {[pair_load::real [dict get $drive partner_load]] * 1e15}]]
    }
    set result
} -result {drive x 1 3.730000 3.870000 drive x 1 5.730000 3.870000}

test pair_load-1.2 {the check prints every pair with both loads and the ratio} -body {
    lassign [check [file join $cases hand.spef]] status output
    list $status [regexp -all -line {^drive\s+dcvs_spl_1\s+x \(port\)\s+5\.730\s+x_n\s+3\.870\s+1\.4806\s+2$} $output] \
        [regexp -all -line {^gate\s+dcvs_and2_1\s+out \(port\)\s+3\.100\s+out_n \(port\)\s+3\.200\s+1\.0323\s+3$} $output] [verdict $output]
} -result [list 0 1 1 "pair_load: 2 pairs within their limits"]

test pair_load-2.1 {a pair exactly at the limit passes, with either rail the heavier} -body {
    set result {}
    foreach heavy {x x_n} {
        lassign [check [pair_case $heavy 0]] status output
        lappend result $status [verdict $output]
    }
    set result
} -result [lrepeat 2 0 "pair_load: 2 pairs within their limits"]

test pair_load-2.2 {a pair 1 aF past the limit with X the heavier fails and is named} -body {
    lassign [check [pair_case x 0.000001]] status output
    list $status [verdict $output]
} -result [list 1 "pair_load: 1 of 2 pairs past their limits: drive at $past over $limit"]

test pair_load-2.3 {a pair 1 aF past the limit with X_N the heavier fails and is named} -body {
    lassign [check [pair_case x_n 0.000001]] status output
    list $status [verdict $output]
} -result [list 1 "pair_load: 1 of 2 pairs past their limits: drive at $past over $limit"]

test pair_load-3.1 {a missing SPEF fails} -body {
    check [file join $cases nofile.spef]
} -result {1 {pair_load: no SPEF at CASES/nofile.spef}}

test pair_load-3.2 {a line that the check does not read fails, with its number} -body {
    check [file join $cases unparsed_line.spef]
} -result {1 {pair_load: CASES/unparsed_line.spef, line 67: unread *CAP line: 3 *3:3}}

test pair_load-3.3 {a file cut inside a net fails} -body {
    check [file join $cases truncated_net.spef]
} -result {1 {pair_load: CASES/truncated_net.spef ends inside net x_n, with no *END}}

test pair_load-3.4 {a file cut between two nets fails on the pin that lost its net} -body {
    check [file join $cases truncated_between.spef]
} -result {1 {pair_load: pin X_N of instance gate (dcvs_and2_1) is on no net of the SPEF}}

test pair_load-3.5 {a net without its *CONN section fails} -body {
    check [file join $cases no_conn.spef]
} -result {1 {pair_load: CASES/no_conn.spef, line 42: net x has no *CONN section: *CAP}}

test pair_load-3.6 {a SPEF that does not state PIN_CAP NONE fails} -body {
    check [file join $cases pin_cap.spef]
} -result {1 {pair_load: CASES/pin_cap.spef does not state PIN_CAP NONE in *DESIGN_FLOW, so its totals may hold pin capacitance}}

test pair_load-3.7 {a pin whose direction in the SPEF differs from the Liberty's fails} -body {
    set text [string map {"*I *7:A I *C" "*I *7:A O *C"} [read_file [file join $cases hand.spef]]]
    check [makeFile $text direction.spef]
} -result {1 {pair_load: net x: pin A of gate is an output in the SPEF and an input in the Liberty}}

test pair_load-4.1 {a sink cell missing from the Liberty fails} -body {
    check [file join $cases unknown_cell.spef]
} -result {1 {pair_load: net x: cell dcvs_xor2_1 of instance gate is not in the Liberty}}

test pair_load-4.2 {a sink pin missing from the Liberty fails} -body {
    check [file join $cases unknown_pin.spef]
} -result {1 {pair_load: net x: cell dcvs_and2_1 has no pin C in the Liberty}}

test pair_load-4.3 {a missing Liberty fails} -body {
    check [file join $cases hand.spef] [file join $cases nofile.lib]
} -result {1 {pair_load: no Liberty at CASES/nofile.lib}}

test pair_load-5.1 {every limit of the check is a ratio of the output-stage bench's mismatch tests, for every drawn cell with two outputs} -body {
    source [file join $root benches output_stage.tcl]
    set errors {}
    dict for {subject description} $output_stage::subjects {
        if {"mismatch" ni [dict get $description tests]} {
            continue
        }
        if {![dict exists $library::pair_load_ratios $subject]} {
            lappend errors "$subject has no limit"
        } elseif {[dict get $library::pair_load_ratios $subject] ni $output_stage::ratios} {
            lappend errors "$subject: [dict get $library::pair_load_ratios $subject]"
        }
    }
    list [dict size $library::pair_load_ratios] $errors
} -result {8 {}}

test pair_load-5.2 {a cell without a pair-load limit fails} -setup {
    set kept $library::pair_load_ratios
} -body {
    set text [string map {dcvs_spl_1 dcvs_spl_3} [read_file [file join $cases hand.spef]]]
    set lib [string map {dcvs_spl_1 dcvs_spl_3} [read_file $liberty]]
    lassign [check [makeFile $text no_limit.spef] [makeFile $lib no_limit.lib]] status output
    list $status [verdict $output]
} -result {1 {pair_load: char/library.tcl gives no pair-load limit of dcvs_spl_3, the cell of drive}}

test pair_load-6.1 {make pairs finds every pair of the routed block within its limit at both corners} -body {
    set status [catch {exec make -s -C $root --no-print-directory pairs 2>@1} output]
    list $status [regexp -line {^pair_load: \d+ pairs within their limits} [lindex [split [string trim $output] \n] end]]
} -result {0 1}

cleanupTests
