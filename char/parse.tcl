namespace eval parse {}

# A Liberty file as a tree. Each group is {type arguments body}, where body
# is a list of groups and of {attribute name value} entries.
proc parse::liberty {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set position 0
    set groups [body $text position]
    if {[string trim [string range $text $position end]] ne ""} {
        error "unread text after the last group: [string range $text $position [expr {$position + 40}]]"
    }
    return $groups
}

proc parse::body {text positionName} {
    upvar $positionName position
    set items {}
    while 1 {
        regexp -start $position {\A\s*} $text space
        incr position [string length $space]
        if {$position >= [string length $text] || [string index $text $position] eq "\}"} {
            return $items
        }
        if {[regexp -start $position {\A([A-Za-z_][A-Za-z0-9_]*)\s*:\s*("[^"]*"|[^;"]*?)\s*;} $text match name value]} {
            lappend items [list attribute $name [string trim $value \"]]
            incr position [string length $match]
        } elseif {[regexp -start $position {\A([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*\{} $text match type arguments]} {
            incr position [string length $match]
            set inner [body $text position]
            if {[string index $text $position] ne "\}"} {
                error "group $type ($arguments) is not closed"
            }
            incr position
            lappend items [list group $type [string trim $arguments \"] $inner]
        } elseif {[regexp -start $position {\A([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*;} $text match name arguments]} {
            lappend items [list attribute $name $arguments]
            incr position [string length $match]
        } else {
            error "unread Liberty text: [string range $text $position [expr {$position + 40}]]"
        }
    }
}

# the groups of a type in a body
proc parse::groups {body type} {
    set found {}
    foreach item $body {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend found $item
        }
    }
    return $found
}

# the value of an attribute in a body, or an error
proc parse::attribute {body name} {
    foreach item $body {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no attribute $name"
}

# the numbers of a values or index attribute
proc parse::numbers {text} {
    return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $text]
}
