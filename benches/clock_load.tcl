set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char measure.tcl]
source [file join $root char session.tcl]
set bench [file join $root benches clock_load.sp]
set folder [file join $root build benches clock_load]
set corner tt
set vdd 1.8
set temperature 25

proc fail {message} {
    puts stderr "clock_load: $message"
    exit 1
}

# tools and kit files
if {[catch {session::models} models]} {
    fail $models
}
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $bench $kit_cells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# run deck with its header
set handle [open $bench r]
set lines [split [read $handle] \n]
close $handle
set header [list \
    ".lib \"$models\" $corner" \
    ".include \"$kit_cells\"" \
    ".param vdd=$vdd" \
    ".temp $temperature"]
set text [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
set figures [session::measurements $text]
if {[llength $figures] == 0} {
    fail "$bench has no .meas line"
}

# One ngspice session. ngspice reports a measure outside the run as from=
# nan with a value of 0, and the reader fails a nan anywhere on the line.
file delete -force $folder
if {[catch {session::simulate $folder clock_load $text {}} result]} {
    fail $result
}
set values [lindex $result 0]
foreach name $figures {
    puts "$name = [dict get $values $name]"
}
