set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv path folder
if {$path eq "" || [llength $argv] > 2} {
    puts stderr "usage: tclsh checker/run.tcl CELL.mag \[FOLDER\]"
    exit 2
}
set path [file normalize $path]
if {$folder eq ""} {
    set name [file rootname [file tail $path]]
    if {[string first $root/ $path] == 0} {
        set name [string map {/ _} [file rootname [string range $path [string length $root/] end]]]
    }
    set folder [file join $root build check $name]
}
set folder [file normalize $folder]
if {[file dirname $path] eq $folder} {
    puts stderr "the run folder $folder holds the cell itself"
    exit 2
}

proc verdict {path report last status} {
    foreach line $report {
        puts $line
    }
    if {$status == 0 && $last eq "PASS"} {
        puts "$path: PASS"
        exit 0
    }
    puts "$path: FAIL"
    exit 1
}

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
if {![file exists $rcfile]} {
    verdict $path [list "ERROR: no magicrc at $rcfile"] "" 1
}
if {[auto_execok magic] eq ""} {
    verdict $path [list "ERROR: magic is not on the path"] "" 1
}

# Magic extracts into the run folder, so each check has its own. Only the
# checker's own files are removed from a folder that exists already.
file mkdir $folder
cd $folder
foreach file [list check.log loaded.mag [file rootname [file tail $path]].ext] {
    file delete -- $file
}
set env(CHECK_FILE) $path

# Magic exits with 0 after many errors, so a run passes only with exit 0
# and PASS as the last line of its report.
set log [file join $folder check.log]
set status [catch {
    exec magic -dnull -noconsole -rcfile $rcfile [file join $root checker check_cell.tcl] \
        < /dev/null > $log 2>@1
} message]
if {[catch {open $log r} handle]} {
    verdict $path [list "ERROR: magic did not run: $message"] "" 1
}
set lines [split [string trimright [read $handle]] \n]
close $handle
set start [lsearch -exact $lines "report of checker/check_cell.tcl"]
if {$start < 0} {
    verdict $path [list "ERROR: magic ended without a report, log in $log"] "" 1
}
set report [lrange $lines [expr {$start + 1}] end-1]
set last [lindex $lines end]
if {$last ni {PASS FAIL} || ($last eq "FAIL") != ($status != 0)} {
    lappend report "ERROR: magic ended with status $status and the last line '$last', log in $log"
}
verdict $path $report $last $status
