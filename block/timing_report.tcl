# The worst path of a report of report_checks with the fields slew, cap
# and input_pins: its startpoint, endpoint, data arrival time in ns and
# its cell arcs, each with the input's slew and the output's load.
proc timing_path {report} {
    if {![regexp -line {^Startpoint: (\S+)} $report -> startpoint]} {
        error "the timing report has no startpoint"
    }
    if {![regexp -line {^Endpoint: (\S+)} $report -> endpoint]} {
        error "the timing report has no endpoint"
    }
    if {![regexp -line {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $report]} {
        error "the timing report has no columns Cap, Slew, Delay and Time"
    }

    # the path runs from the rule under the columns to the arrival time or
    # to the first empty line
    set number {-?\d+\.\d+}
    set arrival {}
    set pins {}
    set inside 0
    foreach line [split $report \n] {
        if {!$inside} {
            set inside [string match ---* [string trim $line]]
            continue
        }
        if {[regexp "^\\s*($number)\\s+data arrival time\\s*\$" $line -> arrival] || [string trim $line] eq ""} {
            break
        }
        if {[regexp "^\\s*(?:$number\\s+)+clock (?:\\S+ \\((?:rise|fall) edge\\)|network delay \\((?:ideal|propagated)\\))\\s*\$" $line]
                || [regexp "^\\s*$number\\s+$number\\s+\[v^\]\\s+input external delay\\s*\$" $line]} {
            continue
        }
        if {[regexp "^\\s*(?:($number)\\s+)?($number)\\s+($number)\\s+($number)\\s+(\[v^\])\\s+(\\S+)\\s+\\((\\S+)\\)\\s*\$" $line \
                -> load slew delay time edge pin cell]} {
            lappend pins [dict create pin $pin cell $cell edge $edge slew $slew load $load delay $delay time $time]
            continue
        }
        error "unread line of the timing report: [string trim $line]"
    }
    if {$arrival eq ""} {
        error "the timing report has no data arrival time"
    }
    if {![llength $pins]} {
        error "the timing report holds no pin of the path"
    }

    # an arc is an instance's input pin followed by its output pin
    set arcs {}
    set previous {}
    foreach pin $pins {
        set cell [dict get $pin cell]
        if {$cell ni {in out} && [llength $previous]
                && [file dirname [dict get $previous pin]] eq [file dirname [dict get $pin pin]]} {
            if {[dict get $pin load] eq ""} {
                error "the timing report gives no load on [dict get $pin pin]"
            }
            lappend arcs [dict create instance [file dirname [dict get $pin pin]] cell $cell \
                from [file tail [dict get $previous pin]] to [file tail [dict get $pin pin]] \
                edge [dict get $pin edge] slew [dict get $previous slew] load [dict get $pin load] \
                delay [dict get $pin delay]]
        }
        set previous $pin
    }
    if {[dict get [lindex $pins end] time] != $arrival} {
        error "the last pin of the timing report arrives at [dict get [lindex $pins end] time], not at the data arrival time $arrival"
    }
    return [dict create startpoint $startpoint endpoint $endpoint arrival $arrival arcs $arcs]
}
