set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "function: $message"
    exit 1
}

source $root/block/netlist.tcl
set design eqcmp8
set bench $root/block/${design}_tb.v
set netlist $root/block/$design.v
set out $root/build/block
file mkdir $out
file delete $out/function.txt

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach path [list $bench $netlist] {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
}

# one model for each cell of the netlist
set channel [open $netlist]
set text [read $channel]
close $channel
set models {}
foreach cell [netlist_cells $text] {
    set model $root/verilog/$cell.v
    if {![file isfile $model]} {
        fail "no model for cell $cell, expected $model"
    }
    lappend models $model
}

# the models' specify delays apply only with -gspecify
if {[catch {exec iverilog -g2012 -gspecify -o $out/function.vvp $bench $netlist {*}$models 2>@1} message]} {
    fail "iverilog: $message"
}
set status [catch {exec vvp -n $out/function.vvp 2>@1} output]
set channel [open $out/function.log w]
puts $channel $output
close $channel

if {![regexp -line "^${design}_tb: (\\d+) checks, (\\d+) failed$" $output -> checks failed]} {
    fail "the bench gives no count of checks, see $out/function.log"
}
if {$status != 0 || $failed != 0 || $checks == 0} {
    set lines [lsearch -all -inline -regexp [split $output \n] {^FAIL }]
    fail "$failed of $checks checks failed, see $out/function.log\n[join [lrange $lines 0 4] \n]"
}

set channel [open $out/function.txt w]
puts $channel "checks $checks failed 0"
close $channel
puts "$design function: $checks checks passed"
