set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "no test files match $pattern"
    exit 1
}

# known misses: a test named in tests/misses fails without failing the run
set misses {}
set handle [open [file join $here misses] r]
foreach line [split [read $handle] \n] {
    if {[regexp {^(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
        dict set misses $name $reason
    }
}
close $handle

# Each test file runs in its own tclsh. A file that ends without tcltest's
# summary line counts as failed, so a crash never reads as a pass, and no
# test of the project is meant to be skipped, so a skipped one fails too.
set passed 0
set missed 0
set failed 0
set skipped 0
foreach file $files {
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $file]: no summary line, counted as one failure"
        incr failed
        continue
    }
    set failed_names {}
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failed_names $name
    }
    foreach name $failed_names {
        if {[dict exists $misses $name]} {
            puts "known miss $name: [dict get $misses $name]"
            incr missed
            incr f -1
        }
    }
    set prefix [file rootname [file tail $file]]-
    foreach name [dict keys $misses] {
        if {[string match $prefix* $name] && $name ni $failed_names} {
            puts "listed miss $name did not fail: take it off tests/misses"
            incr f
        }
    }
    incr passed $p
    incr skipped $s
    incr failed [expr {$f + $s}]
    if {$total == 0} {
        puts "[file tail $file]: ran no test, counted as one failure"
        incr failed
    }
}

puts "known misses: $missed"
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
