set root [file normalize [file join [file dirname [info script]] ..]]
set cell [lindex $argv 0]
if {$cell eq ""} {
    puts stderr "usage: tclsh gen/magic_run.tcl CELL"
    exit 2
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
if {![file exists $rcfile]} {
    puts stderr "$cell: no magicrc at $rcfile"
    exit 1
}

set folder [file join $root build run $cell]
file delete -force $folder
file mkdir $folder
foreach dir {mag gds spice lef} {
    file delete -force [file join $root build $dir $cell.$dir]
}
cd $folder
set env(CELL) $cell
set env(CECASC_ROOT) $root

# Magic exits with 0 after many errors, so a run passes only with exit 0
# and PASS as the last line of its log.
set log [file join $folder magic.log]
set status [catch {
    exec magic -dnull -noconsole -rcfile $rcfile [file join $root gen assemble.tcl] \
        < /dev/null > $log 2>@1
} message]

set handle [open $log r]
set lines [split [string trimright [read $handle]] \n]
close $handle
set last [lindex $lines end]
if {$status != 0 || $last ne "PASS"} {
    foreach line $lines {
        if {[string match ERROR:* $line]} {
            puts stderr "$cell: $line"
        }
    }
    puts stderr "$cell: magic failed (last line '$last'), log in $log"
    exit 1
}

# Magic drops mask-hint boxes in some lists without a message, so the GDS
# is read back and every hint box must lie in its implant layer.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set gds [file join $root build gds $cell.gds]
if {[catch {exec $python [file join $root gen implants.py] check $gds hints.txt 2>@1} report]} {
    puts stderr "$cell: $report"
    foreach dir {mag gds spice lef} {
        file delete -force [file join $root build $dir $cell.$dir]
    }
    exit 1
}

puts "$cell: PASS"
