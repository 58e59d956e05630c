set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {library arcs deck measure liberty interpolate session} {
    source [file join $root char $part.tcl]
}

proc fail {message} {
    puts stderr "midpoints: $message"
    exit 1
}

if {[catch {session::inputs $argv char/midpoints.tcl} result]} {
    fail $result
}
lassign $result corner models netlists
set name [dict get $corner name]

# the tables of the library
set table_file [file join $root build char $name measurements.txt]
if {![file readable $table_file]} {
    fail "cannot read $table_file, run make lib first"
}
if {[catch {liberty::read_measurements $table_file} table_measurements]} {
    fail $table_measurements
}
set table_slews $library::slews
set table_loads $library::loads

# the deck at the midpoints
if {[catch {
    set library::slews [midpoints $table_slews]
    set library::loads [midpoints $table_loads]
} message]} {
    fail $message
}
if {[catch {deck::write $corner $netlists $models} result]} {
    fail $result
}
lassign $result text measures

set folder [file join $root build char midpoints $name]
if {[catch {session::run $folder midpoints $text $measures $corner $models [file join $root build extracted]} result]} {
    fail $result
}
lassign $result values seconds
set midpoint_measurements {}
set handle [open [file join $folder measurements.txt] w]
dict for {measure record} $measures {
    set value [dict get $values $measure]
    puts $handle [list $measure $value $record]
    dict set midpoint_measurements $measure [list $value $record]
}
close $handle

# every arc at every midpoint, the table read there against ngspice
set slew_count [llength $library::slews]
set load_count [llength $library::loads]
set comparisons {}
foreach cell [library::cell_names] {
    set description [library::cell $cell]
    set scale [dict get $description load_scale]
    set cell_table_loads [lmap load $table_loads {expr {$load * $scale}}]
    set arcs {}
    foreach test [arcs::tests $description] {
        foreach {output sense} [dict get $test outputs] {
            dict set arcs [list [dict get $test input] $output $sense] 1
        }
    }
    foreach arc [dict keys $arcs] {
        lassign $arc input output sense
        foreach kind {delay transition} {
            foreach edge {rise fall} {
                set match [dict create cell $cell input $input output $output sense $sense kind $kind edge $edge]
                set table [liberty::collect $table_measurements $match]
                set simulated [liberty::collect $midpoint_measurements $match]
                for {set i 0} {$i < $slew_count} {incr i} {
                    for {set j 0} {$j < $load_count} {incr j} {
                        set where "$cell $input to $output $kind $edge at midpoint slew $i, load $j"
                        if {![dict exists $simulated [list $i $j]]} {
                            fail "no simulated $where"
                        }
                        set value [dict get $simulated [list $i $j]]
                        if {$value == 0} {
                            fail "simulated $where is zero"
                        }
                        set slew [lindex $library::slews $i]
                        set load [expr {[lindex $library::loads $j] * $scale}]
                        if {[catch {bilinear $table $table_slews $cell_table_loads $slew $load} interpolated]} {
                            fail "$where: $interpolated in $table_file"
                        }
                        lappend comparisons [dict create cell $cell input $input output $output sense $sense \
                            kind $kind edge $edge slew $i load $j simulated $value interpolated $interpolated]
                    }
                }
            }
        }
    }
}
if {![llength $comparisons]} {
    fail "no arc to compare"
}

# largest errors of each kind, and where
set summary {}
set grid {}
foreach comparison $comparisons {
    set interpolated [dict get $comparison interpolated]
    set simulated [dict get $comparison simulated]
    set error [expr {abs($interpolated - $simulated) * 1e12}]
    set relative [expr {abs($interpolated / $simulated - 1) * 100}]
    set kind [dict get $comparison kind]
    set point [list [dict get $comparison slew] [dict get $comparison load]]
    if {![dict exists $summary $kind]} {
        dict set summary $kind [dict create points 0 beyond 0 error -1 relative -1]
    }
    set figures [dict get $summary $kind]
    dict incr figures points
    if {$relative > 5 && $error > 2} {
        dict incr figures beyond
    }
    if {$error > [dict get $figures error]} {
        dict set figures error $error
        dict set figures error_at $comparison
    }
    if {$relative > [dict get $figures relative]} {
        dict set figures relative $relative
        dict set figures relative_at $comparison
    }
    dict set summary $kind $figures
    if {![dict exists $grid $kind $point] || $relative > [dict get $grid $kind $point]} {
        dict set grid $kind $point $relative
    }
}

# an arc at a midpoint, for the report
proc place {comparison} {
    set cell [dict get $comparison cell]
    set scale [dict get [library::cell $cell] load_scale]
    return [format "%s %s to %s %s %s at %.4f ns and %.5f pF, table %.2f ps, ngspice %.2f ps" \
        $cell [dict get $comparison input] [dict get $comparison output] [dict get $comparison sense] [dict get $comparison edge] \
        [lindex $library::slews [dict get $comparison slew]] \
        [expr {[lindex $library::loads [dict get $comparison load]] * $scale}] \
        [expr {[dict get $comparison interpolated] * 1e12}] [expr {[dict get $comparison simulated] * 1e12}]]
}

set lines [list "midpoints of $name, the $slew_count by $load_count geometric means between the table points" \
    [format "ngspice session of %d measurements in %.1f s" [dict size $measures] $seconds] "" \
    [format "%-11s %7s %16s %18s %22s" kind points "largest error" "largest relative" "beyond 5 % and 2 ps"]]
dict for {kind figures} $summary {
    lappend lines [format "%-11s %7d %13.2f ps %16.2f %% %22d" $kind \
        [dict get $figures points] [dict get $figures error] [dict get $figures relative] [dict get $figures beyond]]
}
dict for {kind figures} $summary {
    lappend lines "" "largest $kind error, [place [dict get $figures error_at]]" \
        "largest relative $kind error, [place [dict get $figures relative_at]]"
}
dict for {kind points} $grid {
    set header [format "%-9s" "slew ns"]
    foreach load $library::loads {
        append header [format " %8.5f" $load]
    }
    lappend lines "" "largest relative $kind error in %, by slew and index load in pF" $header
    for {set i 0} {$i < $slew_count} {incr i} {
        set row [format "%-9.4f" [lindex $library::slews $i]]
        for {set j 0} {$j < $load_count} {incr j} {
            append row [format " %8.2f" [dict get $points [list $i $j]]]
        }
        lappend lines $row
    }
}

set report [join $lines \n]
puts $report
set handle [open [file join $folder report.txt] w]
puts $handle $report
close $handle
