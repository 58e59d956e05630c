# total of the per-layer lines of report_wire_length -summary, which lie
# between the first two rules
proc wire_length_total {report} {
    set total 0.0
    set layers 0
    set rules 0
    foreach line [split $report \n] {
        set line [string trim $line]
        if {[string match ---* $line]} {
            incr rules
        } elseif {$rules == 1} {
            if {![regexp {^(li1|met\d)\s+([\d.]+)um\s+\d+%$} $line -> layer length]} {
                error "unread line of the wire length report: $line"
            }
            set total [expr {$total + $length}]
            incr layers
        }
    }
    if {$rules != 2 || $layers == 0} {
        error "the wire length report gives no layer"
    }
    return $total
}
