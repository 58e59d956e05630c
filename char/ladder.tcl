namespace eval ladder {
    variable families {dcvs_spl {1 2 4} dcvs_and2 {1 2 4} dcvs_xor2 {1 2}}
}

# the Liberty of a file as a tree
proc ladder::liberty {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    if {[catch {parse::liberty $text} tree]} {
        error "$path: $tree"
    }
    if {[llength $tree] != 1 || [lindex $tree 0 1] ne "library"} {
        error "$path holds no single library group"
    }
    return $tree
}

# the numbers of an index or values attribute, one list for each quoted row
proc ladder::rows {text} {
    if {[string trim [regsub -all {"[^"]*"|,} $text {}]] ne ""} {
        error "unread table text: $text"
    }
    set rows {}
    foreach {-> row} [regexp -all -inline {"([^"]*)"} $text] {
        set numbers [split [string map {" " ""} $row] ,]
        foreach number $numbers {
            if {![string is double -strict $number]} {
                error "no number: $number"
            }
        }
        lappend rows $numbers
    }
    return $rows
}

# the index of a table, which must be one rising row
proc ladder::index {body name} {
    set rows [rows [parse::attribute $body $name]]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] < 2} {
        error "$name is not one row of two or more numbers"
    }
    set index [lindex $rows 0]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {!($high > $low)} {
            error "$name [join $index {, }] does not rise"
        }
    }
    return $index
}

# a delay table as a dict of slews, loads and rows of values
proc ladder::table {body type} {
    set groups [parse::groups $body $type]
    if {[llength $groups] != 1} {
        error "[llength $groups] $type tables, not one"
    }
    set table_body [lindex $groups 0 3]
    set slews [index $table_body index_1]
    set loads [index $table_body index_2]
    set rows [rows [parse::attribute $table_body values]]
    if {[llength $rows] != [llength $slews]} {
        error "$type has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$type has a row of [llength $row] values for [llength $loads] loads"
        }
    }
    return [dict create slews $slews loads $loads rows $rows]
}

# A cell's outputs, each with its max_capacitance and its arcs. The outputs
# are those of char/library.tcl, and each has at least one arc. An arc is
# named by its related pin, and where a pin has a positive and a negative
# unate arc to one output, as an exclusive-or has, by the pin and the sense.
proc ladder::cell {tree name} {
    set found {}
    foreach group [parse::groups [lindex $tree 0 3] cell] {
        if {[lindex $group 2] eq $name} {
            lappend found $group
        }
    }
    if {![llength $found]} {
        error "the library has no cell $name"
    } elseif {[llength $found] > 1} {
        error "the library has [llength $found] cells $name"
    }
    set body [lindex $found 0 3]

    set expected [lsort [dict keys [dict get [library::cell $name] outputs]]]
    set outputs {}
    foreach pin [parse::groups $body pin] {
        set pin_name [lindex $pin 2]
        set pin_body [lindex $pin 3]
        if {[catch {parse::attribute $pin_body direction} direction] || $direction ne "output"} {
            continue
        }
        if {[dict exists $outputs $pin_name]} {
            error "$name has the output $pin_name twice"
        }
        if {[catch {
            set limit [parse::attribute $pin_body max_capacitance]
            if {![string is double -strict $limit] || $limit <= 0} {
                error "max_capacitance $limit is no positive number"
            }
            set bodies {}
            foreach timing [parse::groups $pin_body timing] {
                set timing_body [lindex $timing 3]
                dict lappend bodies [parse::attribute $timing_body related_pin] $timing_body
            }
            set arcs {}
            dict for {related group} $bodies {
                set senses [lmap timing_body $group {
                    expr {[catch {parse::attribute $timing_body timing_sense} sense] ? "" : $sense}
                }]
                if {[llength $group] == 1} {
                    set names [list $related]
                } elseif {[llength $group] == 2 && [lsort $senses] eq {negative_unate positive_unate}} {
                    set names [lmap sense $senses {list $related $sense}]
                } else {
                    error "[llength $group] arcs from $related of the senses [join $senses {, }]"
                }
                foreach arc $names timing_body $group {
                    foreach type {cell_rise cell_fall} {
                        if {[catch {table $timing_body $type} table]} {
                            error "arc from [join $arc]: $table"
                        }
                        dict set arcs $arc $type $table
                    }
                }
            }
            if {![dict size $arcs]} {
                error "no timing arc"
            }
        } message]} {
            error "$name $pin_name: $message"
        }
        dict set outputs $pin_name [dict create max_capacitance $limit arcs $arcs]
    }
    if {[lsort [dict keys $outputs]] ne $expected} {
        error "$name has the outputs [lsort [dict keys $outputs]], not $expected"
    }
    return $outputs
}

# A row of the lower drive's table read at a load, linearly between its
# loads. A load outside the table is refused, because the ladder is judged
# against simulated delays only.
proc ladder::interpolate {loads row load} {
    if {$load < [lindex $loads 0] || $load > [lindex $loads end]} {
        error "load $load lies outside the lower drive's table, [lindex $loads 0] to [lindex $loads end], and is not extrapolated"
    }
    set exact [lsearch -exact -real $loads $load]
    if {$exact >= 0} {
        return [lindex $row $exact]
    }
    for {set j 0} {$load > [lindex $loads $j+1]} {incr j} {}
    set low [lindex $loads $j]
    set high [lindex $loads $j+1]
    set first [lindex $row $j]
    set second [lindex $row $j+1]
    return [expr {$first + ($load - $low) / ($high - $low) * ($second - $first)}]
}

# The points of one arc's table at which the higher drive is not faster. A
# table of which no load lies within the limit fails, as it judges nothing.
proc ladder::compare {lower higher limit} {
    set lower_slews [dict get $lower slews]
    set higher_slews [dict get $higher slews]
    if {[llength $lower_slews] != [llength $higher_slews]
            || 0 in [lmap a $lower_slews b $higher_slews {expr {$a == $b}}]} {
        error "the slews differ, [join $lower_slews {, }] against [join $higher_slews {, }]"
    }
    if {[lindex [dict get $higher loads] 0] > $limit} {
        error "no load of the higher drive's table lies within max_capacitance $limit"
    }
    set points {}
    foreach slew [dict get $higher slews] lower_row [dict get $lower rows] higher_row [dict get $higher rows] {
        foreach load [dict get $higher loads] delay $higher_row {
            if {$load > $limit} {
                continue
            }
            set reference [interpolate [dict get $lower loads] $lower_row $load]
            if {!($delay < $reference)} {
                lappend points [list $slew $load $reference $delay]
            }
        }
    }
    return $points
}

# Every point of a family at which a drive is not strictly faster than the
# next lower drive, at the loads of its own table up to the lower drive's
# max_capacitance. Each violation is a dict.
proc ladder::violations {tree family} {
    variable families
    if {![dict exists $families $family]} {
        error "no drive ladder for the family $family"
    }
    set drives [dict get $families $family]
    if {[catch {parse::attribute [lindex $tree 0 3] default_operating_conditions} corner]} {
        error "the library names no default_operating_conditions"
    }
    set cells {}
    foreach drive $drives {
        dict set cells $drive [cell $tree ${family}_$drive]
    }

    set violations {}
    foreach lower_drive [lrange $drives 0 end-1] higher_drive [lrange $drives 1 end] {
        set lower ${family}_$lower_drive
        set higher ${family}_$higher_drive
        set lower_outputs [dict get $cells $lower_drive]
        set higher_outputs [dict get $cells $higher_drive]
        dict for {output entry} $higher_outputs {
            set lower_arcs [dict get $lower_outputs $output arcs]
            set higher_arcs [dict get $entry arcs]
            foreach related [lsort -unique [concat [dict keys $lower_arcs] [dict keys $higher_arcs]]] {
                foreach {cell arcs} [list $lower $lower_arcs $higher $higher_arcs] {
                    if {![dict exists $arcs $related]} {
                        error "$cell has no arc from [join $related] to $output"
                    }
                }
                foreach type {cell_rise cell_fall} {
                    if {[catch {
                        compare [dict get $lower_arcs $related $type] [dict get $higher_arcs $related $type] \
                            [dict get $lower_outputs $output max_capacitance]
                    } points]} {
                        error "$higher against $lower, [join $related] to $output $type: $points"
                    }
                    foreach point $points {
                        lassign $point slew load lower_delay higher_delay
                        lappend violations [dict create lower $lower higher $higher corner $corner \
                            related $related output $output type $type slew $slew load $load \
                            lower_delay $lower_delay higher_delay $higher_delay]
                    }
                }
            }
        }
    }
    return $violations
}

# the violations of a family in the Liberty of a file
proc ladder::check {path family} {
    return [violations [liberty $path] $family]
}

# the violation in which the higher drive is slowest against the lower
proc ladder::worst {violations} {
    set worst {}
    foreach violation $violations {
        set excess [expr {[dict get $violation higher_delay] - [dict get $violation lower_delay]}]
        if {$worst eq "" || $excess > $largest} {
            set worst $violation
            set largest $excess
        }
    }
    return $worst
}

# a violation in ps and fF
proc ladder::line {violation} {
    dict with violation {
        return [format "%s against %s, %s, %s to %s %s, slew %g ps, load %g fF: %.3f ps against %.3f ps" \
            $higher $lower $corner [join $related] $output $type [expr {$slew * 1e3}] [expr {$load * 1e3}] \
            [expr {$higher_delay * 1e3}] [expr {$lower_delay * 1e3}]]
    }
}
