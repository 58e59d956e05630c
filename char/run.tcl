set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {library arcs deck measure session} {
    source [file join $root char $part.tcl]
}

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

if {[catch {session::inputs $argv char/run.tcl} result]} {
    fail $result
}
lassign $result corner models netlists
set name [dict get $corner name]

if {[catch {deck::write $corner $netlists $models} result]} {
    fail $result
}
lassign $result text measures

set folder [file join $root build char $name]
if {[catch {session::run $folder char $text $measures $corner $models [file join $root build extracted]} result]} {
    fail $result
}
lassign $result values seconds

# one line for each measurement: its name, value and what it is
set handle [open [file join $folder measurements.txt] w]
dict for {measure record} $measures {
    puts $handle [list $measure [dict get $values $measure] $record]
}
close $handle

set handle [open [file join $folder session.txt] w]
puts $handle [format "ngspice session of %d measurements in %.1f s" [dict size $measures] $seconds]
close $handle
