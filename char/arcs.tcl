namespace eval arcs {}

# value of a Liberty function for a dict of pin values
proc arcs::evaluate {function values} {
    set expression [string map {& && | ||} $function]
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
    if {[catch {expr $expression} value]} {
        error "cannot evaluate function $function: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# every assignment of 0 and 1 to the names, the first name changing slowest
proc arcs::states {names} {
    set states [list {}]
    foreach name $names {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $name 0]] [dict merge $state [dict create $name 1]]
        }
        set states $next
    }
    return $states
}

# Pin values of a state of the driven inputs, with each partner the
# complement. A switching input is not in its test's state, and neither is
# its partner then.
proc arcs::pins {cell state} {
    set values $state
    dict for {input partner} [dict get $cell complements] {
        if {[dict exists $state $input]} {
            dict set values $partner [expr {![dict get $state $input]}]
        }
    }
    return $values
}

# Every toggle of one driven input in one state of the others, with the
# outputs that follow it and their sense, and every output's level before.
proc arcs::toggles {cell} {
    set driven [dict get $cell inputs]
    set toggles {}
    foreach input $driven {
        set others [lsearch -all -inline -exact -not $driven $input]
        foreach state [states $others] {
            set low [pins $cell [dict merge $state [dict create $input 0]]]
            set high [pins $cell [dict merge $state [dict create $input 1]]]
            set outputs {}
            set levels {}
            dict for {output function} [dict get $cell outputs] {
                set before [evaluate $function $low]
                set after [evaluate $function $high]
                if {$before != $after} {
                    lappend outputs $output [expr {$after ? "positive_unate" : "negative_unate"}]
                }
                lappend levels $output $before
            }
            lappend toggles [dict create input $input state $state outputs $outputs levels $levels]
        }
    }
    return $toggles
}

# Each switching test toggles one driven input in one state of the others.
# It lists the outputs that follow the input, with their sense.
proc arcs::tests {cell} {
    set tests {}
    foreach toggle [toggles $cell] {
        if {[llength [dict get $toggle outputs]]} {
            lappend tests [dict remove $toggle levels]
        }
    }
    return $tests
}

# Each hidden test toggles one driven input in a state of the others in
# which no output follows it, for the input pin's own internal power.
proc arcs::hidden {cell} {
    set tests {}
    foreach toggle [toggles $cell] {
        if {![llength [dict get $toggle outputs]]} {
            lappend tests [dict remove $toggle outputs]
        }
    }
    return $tests
}
