# the geometric mean of each pair of neighbours of an index
proc midpoints {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {!($low > 0 && $high > $low)} {
            error "index $index is not positive and rising"
        }
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# the lower neighbour of a value in an index, and the fraction of the way
# to the next, which lies outside 0 to 1 beyond the ends as in OpenSTA
proc bracket {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last && $value > [lindex $index $i+1]} {incr i} {}
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {($value - $low) / ($high - $low)}]]
}

# a table of {slew load} and value read at a point between its indices,
# linearly in each index
proc bilinear {table slews loads slew load} {
    lassign [bracket $slews $slew] i x
    lassign [bracket $loads $load] j y
    set corners {}
    foreach point [list [list $i $j] [list [expr {$i + 1}] $j] [list $i [expr {$j + 1}]] [list [expr {$i + 1}] [expr {$j + 1}]]] {
        if {![dict exists $table $point]} {
            error "the table has no point at slew [lindex $point 0], load [lindex $point 1]"
        }
        lappend corners [dict get $table $point]
    }
    lassign $corners v00 v10 v01 v11
    return [expr {(1 - $x) * (1 - $y) * $v00 + $x * (1 - $y) * $v10 + (1 - $x) * $y * $v01 + $x * $y * $v11}]
}
