source [file join [file dirname [info script]] common.tcl]

proc run_bench {root {pdk ""}} {
    set command [list tclsh [file join $root benches clock_load.tcl]]
    if {$pdk ne ""} {
        set command [list env PDK_ROOT=$pdk {*}$command]
    }
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

test benches-1.1 {the clock-load bench prints every figure as a number} -body {
    lassign [run_bench $root] status output
    set names {}
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {
            lappend names $name
        }
    }
    list $status [lsort $names]
} -result {0 {dfxbp_charge_d0 dfxbp_charge_d1 dfxbp_clk_ff_d0 dfxbp_clk_ff_d1 dfxbp_q_d0 dfxbp_q_d1 saff_charge_d0 saff_charge_d1 saff_clk_ff_d0 saff_clk_ff_d1 saff_per_dfxbp_d0 saff_per_dfxbp_d1 saff_q_d0 saff_q_d1}}

test benches-1.2 {the bench fails without the kit} -body {
    lassign [run_bench $root [file join [temporaryDirectory] nokit]] status output
    list $status [string match {*cannot read*nokit*} $output]
} -result {1 1}

test benches-1.3 {a measure that ngspice cannot make fails the bench} -setup {
    set copy [makeDirectory bench_copy]
    file copy [file join $root benches] [file join $root char] $copy
    apply_patch $copy clock_load_window.patch
} -body {
    lassign [run_bench $copy] status output
    list $status [string match {*saff_charge_d0*} $output]
} -result {1 1}

cleanupTests
