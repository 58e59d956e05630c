set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {library arcs deck measure} {
    source [file join $root char $part.tcl]
}

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh char/run.tcl CORNER"
}
set name [lindex $argv 0]
if {[catch {library::corner $name} corner]} {
    fail $corner
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} {
    fail "cannot read $models"
}

# the netlists that signoff extract writes, which the arcs check simulates
set netlists {}
foreach cell [library::cell_names] {
    dict set netlists $cell [file join $root build extracted $cell.spice]
}
if {[catch {deck::write $corner $netlists $models} result]} {
    fail $result
}
lassign $result text measures

set folder [file join $root build char $name]
file delete -force $folder
file mkdir $folder
set handle [open [file join $folder char.sp] w]
puts $handle $text
close $handle

# ngspice reads .spiceinit from the folder it starts in. The kit's models
# need the hsa behaviour, and each session runs on one thread.
file link -symbolic [file join $folder models] [file dirname $models]
file link -symbolic [file join $folder cells] [file join $root build extracted]
set handle [open [file join $folder .spiceinit] w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $handle

cd $folder
set log [file join $folder char.log]
set started [clock milliseconds]
set status [catch {exec ngspice -b char.sp > $log 2>@1} message]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set handle [open $log r]
set output [read $handle]
close $handle
if {$status != 0} {
    fail "ngspice failed, log in $log"
}
set errors [regexp -all -inline -line -nocase {^.*\m(error|fatal)\M.*$} $output]
if {[llength $errors]} {
    fail "ngspice reported [lindex $errors 0], log in $log"
}
if {[catch {measure::read $output [dict keys $measures]} values]} {
    fail "$values\nlog in $log"
}
if {[catch {measure::check_settled $values $measures [dict get $corner vdd]} message]} {
    fail "$message\nlog in $log"
}

# one line for each measurement: its name, value and what it is
set handle [open [file join $folder measurements.txt] w]
dict for {measure record} $measures {
    puts $handle [list $measure [dict get $values $measure] $record]
}
close $handle

set handle [open [file join $folder session.txt] w]
puts $handle [format "ngspice session of %d measurements in %.1f s" [dict size $measures] $seconds]
close $handle
