set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "timing: $message"
    exit 1
}

source $root/char/library.tcl
source $root/block/timing_report.tcl
set design eqcmp8
set out $root/build/block
set odb $out/$design.odb
set spef $out/$design.spef

source $root/block/environment.tcl
set input_slew $environment::input_slew
set output_load $environment::output_load

set libraries [lmap corner $library::corners {file join $root lib cecasc__$corner.lib}]
foreach path [concat $libraries $odb $spef] {
    if {![file isfile $path]} {
        fail "missing file $path"
    }
}

# libraries, routed block and parasitics
define_corners {*}$library::corners
foreach corner $library::corners library $libraries {
    read_liberty -corner $corner $library
}
read_db $odb
foreach corner $library::corners {
    read_spef -corner $corner $spef
}

# combinational paths from input to output ports
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

# worst path at each corner
set figures {}
foreach corner $library::corners {
    set report $out/timing_$corner.rpt
    report_checks -path_delay max -corner $corner -fields {slew cap input_pins} -digits 4 > $report
    set channel [open $report]
    set text [read $channel]
    close $channel
    if {[catch {timing_path $text} path]} {
        fail "$report: $path"
    }
    lappend figures [format "%s worst_path_ns %.4f from %s to %s" $corner \
        [dict get $path arrival] [dict get $path startpoint] [dict get $path endpoint]]
}

set channel [open $out/timing.txt w]
puts $channel [join $figures \n]
close $channel
puts [join $figures \n]
