namespace eval measure {}

# Values of the named measurements in ngspice's output. Every name must
# appear once with a number, and a failed or missing measurement, a value
# that is no number and a nan are errors, never a zero.
proc measure::read {text names} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted $name 1
    }
    set values [dict create]
    set faults [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.?meas\s+\S+\s+(\S+)\s.*failed} $line -> name]} {
            dict set faults [string tolower $name] "measurement [string tolower $name] failed"
            continue
        }
        if {![regexp {^(\S+)\s*=\s*(\S*)(.*)$} $line -> name value rest] || ![dict exists $wanted $name]} {
            continue
        }
        if {[dict exists $values $name] || [dict exists $faults $name]} {
            dict set faults $name "measurement $name appears twice"
        } elseif {![string is double -strict $value] || [string match -nocase *nan* "$value$rest"]} {
            dict set faults $name "measurement $name has no number: [string trim $line]"
        } else {
            dict set values $name $value
        }
    }
    set errors {}
    foreach name $names {
        if {[dict exists $faults $name]} {
            lappend errors [dict get $faults $name]
        } elseif {![dict exists $values $name]} {
            lappend errors "measurement $name is missing"
        }
    }
    if {[llength $errors]} {
        error [join [lrange $errors 0 9] \n]
    }
    return $values
}

# an output that has not reached its rail by the next input edge means
# that the window was too short for the point
proc measure::check_settled {values measures vdd} {
    set errors {}
    dict for {name record} $measures {
        if {[dict get $record kind] ne "settled"} {
            continue
        }
        set target [expr {[dict get $record edge] eq "rise" ? $vdd : 0.0}]
        set value [dict get $values $name]
        if {abs($value - $target) > 0.02 * $vdd} {
            lappend errors "[dict get $record cell] [dict get $record output] is at $value V, not $target V, at the end of $name"
        }
    }
    if {[llength $errors]} {
        error [join [lrange $errors 0 9] \n]
    }
}
