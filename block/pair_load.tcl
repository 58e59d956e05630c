set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char library.tcl]
source [file join $root char parse.tcl]
source [file join $root block environment.tcl]

namespace eval pair_load {
    # the power of ten in F of each SPEF capacitance unit
    variable units {FF -15 PF -12 NF -9 UF -6}

    # header keywords that the check reads or passes over
    variable header {SPEF DESIGN DATE VENDOR PROGRAM VERSION DESIGN_FLOW DIVIDER DELIMITER BUS_DELIMITER T_UNIT C_UNIT R_UNIT L_UNIT}
}

# Capacitances are exact decimals, {integer exponent}, so that a pair at
# the limit compares as equal and not as one rounding step past it.
proc pair_load::decimal {text} {
    if {![regexp {^([-+]?)([0-9]*)(?:\.([0-9]*))?(?:[eE]([-+]?[0-9]+))?$} $text -> sign whole fraction exponent] \
            || "$whole$fraction" eq ""} {
        error "no number: $text"
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    if {$exponent eq ""} {
        set exponent 0
    }
    return [list [expr {$sign eq "-" ? -$digits : $digits}] [expr {[scan $exponent %d] - [string length $fraction]}]]
}

# two decimals on the smaller of their exponents: {first second exponent}
proc pair_load::align {first second} {
    lassign $first a p
    lassign $second b q
    set exponent [expr {min($p, $q)}]
    return [list [expr {$a * 10 ** ($p - $exponent)}] [expr {$b * 10 ** ($q - $exponent)}] $exponent]
}

proc pair_load::add {first second} {
    lassign [align $first $second] a b exponent
    return [list [expr {$a + $b}] $exponent]
}

proc pair_load::multiply {first second} {
    return [list [expr {[lindex $first 0] * [lindex $second 0]}] [expr {[lindex $first 1] + [lindex $second 1]}]]
}

# -1, 0 or 1 as the first decimal is less than, equal to or greater than the second
proc pair_load::compare {first second} {
    lassign [align $first $second] a b
    return [expr {$a < $b ? -1 : $a > $b ? 1 : 0}]
}

proc pair_load::real {value} {
    lassign $value integer exponent
    return [expr {double($integer) * 10.0 ** $exponent}]
}

proc pair_load::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Pins of every cell of a Liberty file, a dict of cell, pin and a dict of
# direction and, on an input, capacitance in F as a decimal.
proc pair_load::liberty {path} {
    set text [read_text $path Liberty]
    if {[catch {parse::liberty $text} tree]} {
        error "$path: $tree"
    }
    if {[llength $tree] != 1 || [lindex $tree 0 1] ne "library"} {
        error "$path holds no single library group"
    }
    set body [lindex $tree 0 3]
    if {[catch {parse::attribute $body capacitive_load_unit} unit]
            || ![regexp {^\s*([0-9.]+)\s*,\s*"?(ff|pf)"?\s*$} [string tolower $unit] -> scale prefix]} {
        error "$path gives no capacitive_load_unit in ff or pf"
    }
    set unit [multiply [decimal $scale] [list 1 [expr {$prefix eq "pf" ? -12 : -15}]]]

    set cells {}
    foreach cell [parse::groups $body cell] {
        set name [lindex $cell 2]
        foreach pin [parse::groups [lindex $cell 3] pin] {
            set pin_name [lindex $pin 2]
            if {[catch {parse::attribute [lindex $pin 3] direction} direction]} {
                error "$path: pin $pin_name of $name has no direction"
            }
            set record [dict create direction $direction]
            if {$direction eq "input"} {
                if {[catch {parse::attribute [lindex $pin 3] capacitance} value] || [catch {decimal $value} value]} {
                    error "$path: input $pin_name of $name has no capacitance"
                }
                dict set record capacitance [multiply $value $unit]
            }
            dict set cells $name $pin_name $record
        }
    }
    return $cells
}

# a name of the SPEF with its name map applied and escapes removed
proc pair_load::resolve {map name} {
    if {[regexp {^(\*[0-9]+)(.*)$} $name -> key rest]} {
        if {![dict exists $map $key]} {
            error "$key is not in the name map"
        }
        set name [dict get $map $key]$rest
    }
    return [string map {\\ {}} $name]
}

# A connection of a *CONN section: {kind name instance pin direction cell}.
# An instance pin is split at the delimiter, and its cell is given by *D.
proc pair_load::connection {map delimiter fields} {
    lassign $fields kind name direction
    if {$kind ni {*P *I} || $direction ni {I O B} || [llength $fields] < 3} {
        error "unread connection"
    }
    set cell ""
    set rest [lrange $fields 3 end]
    while {[llength $rest]} {
        set rest [lassign $rest key]
        switch -- $key {
            *C { set count 2 }
            *L { set count 1 }
            *S { set count 2 }
            *D { set count 1 }
            default { error "unread attribute $key" }
        }
        if {[llength $rest] < $count} {
            error "attribute $key without its values"
        }
        if {$key eq "*D"} {
            set cell [lindex $rest 0]
        } else {
            foreach value [lrange $rest 0 [expr {$count - 1}]] {
                decimal $value
            }
        }
        set rest [lrange $rest $count end]
    }
    set instance ""
    set pin ""
    if {$kind eq "*I"} {
        set split [string last $delimiter $name]
        if {$split <= 0} {
            error "instance pin $name has no delimiter $delimiter"
        }
        set instance [resolve $map [string range $name 0 [expr {$split - 1}]]]
        set pin [string range $name [expr {$split + 1}] end]
        set name $instance$delimiter$pin
    } else {
        set name [resolve $map $name]
    }
    return [dict create kind [string range $kind 1 end] name $name instance $instance pin $pin direction $direction cell $cell]
}

# The nets of a SPEF file: a dict of net and a dict of its total
# capacitance in F as a decimal and its connections. Every line must be
# read, and every net must end with *END.
proc pair_load::spef {path} {
    variable units
    variable header
    set lines [split [read_text $path SPEF] \n]
    if {![regexp {^\*SPEF\M} [lindex $lines 0]]} {
        error "$path: line 1 is no *SPEF header"
    }
    set map {}
    set nets {}
    set unit ""
    set delimiter ""
    set flow {}
    set section header
    set net ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} {
            continue
        }
        if {[catch {
            set fields [regexp -all -inline {\S+} $line]
            set keyword [lindex $fields 0]
            if {$net eq "" && $keyword eq "*D_NET"} {
                if {[llength $fields] ni {3 5} || ([llength $fields] == 5 && [lindex $fields 3] ne "*V")} {
                    error "unread *D_NET line"
                }
                if {$unit eq "" || $delimiter eq ""} {
                    error "*D_NET before *C_UNIT and *DELIMITER"
                }
                set net [resolve $map [lindex $fields 1]]
                if {[dict exists $nets $net]} {
                    error "a second *D_NET of $net"
                }
                dict set nets $net [dict create total [multiply [decimal [lindex $fields 2]] $unit] connections {} conn 0]
                set section net
            } elseif {$net ne "" && $keyword eq "*END" && [llength $fields] == 1} {
                if {![dict get $nets $net conn]} {
                    error "net $net has no *CONN section"
                }
                set net ""
                set section nets
            } elseif {$net ne "" && $keyword in {*CONN *CAP *RES}} {
                if {[llength $fields] != 1} {
                    error "unread section line"
                }
                if {$keyword eq "*CONN"} {
                    if {$section ne "net"} {
                        error "*CONN after $section"
                    }
                    dict set nets $net conn 1
                } elseif {![dict get $nets $net conn]} {
                    error "net $net has no *CONN section"
                }
                set section [string tolower [string range $keyword 1 end]]
            } elseif {$section eq "conn"} {
                set record [dict get $nets $net]
                dict lappend record connections [connection $map $delimiter $fields]
                dict set nets $net $record
            } elseif {$section in {cap res}} {
                set count [llength $fields]
                if {![string is integer -strict $keyword] || $count ni [expr {$section eq "cap" ? {3 4} : {4}}]} {
                    error "unread *[string toupper $section] line"
                }
                decimal [lindex $fields end]
            } elseif {$section eq "header" && [regexp {^\*([A-Z_]+)$} $keyword -> name] && $name in $header} {
                if {$name eq "C_UNIT"} {
                    lassign $fields -> scale prefix
                    if {[llength $fields] != 3 || ![dict exists $units $prefix]} {
                        error "unread *C_UNIT"
                    }
                    set unit [multiply [decimal $scale] [list 1 [dict get $units $prefix]]]
                } elseif {$name eq "DELIMITER"} {
                    set delimiter [lindex $fields 1]
                } elseif {$name eq "DESIGN_FLOW"} {
                    set flow [regexp -inline -all {"[^"]*"} $line]
                }
            } elseif {$section in {header map} && $keyword eq "*NAME_MAP" && [llength $fields] == 1} {
                set section map
            } elseif {$section eq "map" && [regexp {^\*[0-9]+$} $keyword] && [llength $fields] == 2} {
                dict set map $keyword [lindex $fields 1]
            } elseif {$section in {header map ports} && $keyword eq "*PORTS" && [llength $fields] == 1} {
                set section ports
            } elseif {$section ne "ports" || [lindex $fields 1] ni {I O B}} {
                error "unread line"
            }
        } message]} {
            error "$path, line $number: $message: [string range $line 0 60]"
        }
    }
    if {$net ne ""} {
        error "$path ends inside net $net, with no *END"
    }
    if {![dict size $nets]} {
        error "$path holds no *D_NET"
    }

    # A SPEF whose totals hold pin capacitance would count each sink twice.
    if {{"PIN_CAP NONE"} ni $flow} {
        error "$path does not state PIN_CAP NONE in *DESIGN_FLOW, so its totals may hold pin capacitance"
    }
    return $nets
}

# The load of every net in F as a decimal: its total capacitance and the
# capacitance of each instance pin that it drives, of connections that
# pairs has checked against the Liberty. A port adds nothing here.
proc pair_load::loads {nets cells} {
    set loads {}
    dict for {net record} $nets {
        set load [dict get $record total]
        foreach connection [dict get $record connections] {
            if {[dict get $connection kind] ne "I" || [dict get $connection direction] ne "I"} {
                continue
            }
            set pin [dict get $connection pin]
            set cell [dict get $connection cell]
            set load [add $load [dict get $cells $cell $pin capacitance]]
        }
        dict set loads $net $load
    }
    return $loads
}

# Every dual-rail pair of the block, the outputs P and P_N of one instance:
# a list of dicts of instance, cell, both pins, nets, loads in F as decimals
# and whether each net reaches a port. A net that reaches a port carries
# the port's load, a decimal in F, as well. Every signal pin of an instance
# that the SPEF names must lie on one of its nets, so that a file cut
# between two nets fails.
proc pair_load::pairs {nets cells port_load} {
    set instances {}
    set ports {}
    dict for {net record} $nets {
        foreach connection [dict get $record connections] {
            if {[dict get $connection kind] eq "P"} {
                dict set ports $net 1
                continue
            }
            set instance [dict get $connection instance]
            set cell [dict get $connection cell]
            if {$cell eq ""} {
                error "net $net: the SPEF gives no cell (*D) of instance $instance"
            }
            if {![dict exists $cells $cell]} {
                error "net $net: cell $cell of instance $instance is not in the Liberty"
            }
            if {[dict exists $instances $instance cell] && [dict get $instances $instance cell] ne $cell} {
                error "instance $instance is both $cell and [dict get $instances $instance cell]"
            }
            set pin [dict get $connection pin]
            if {![dict exists $cells $cell $pin]} {
                error "net $net: cell $cell has no pin $pin in the Liberty"
            }
            set direction [dict get {I input O output B inout} [dict get $connection direction]]
            if {[dict get $cells $cell $pin direction] ne $direction} {
                error "net $net: pin $pin of $instance is an $direction in the SPEF and an [dict get $cells $cell $pin direction] in the Liberty"
            }
            dict set instances $instance cell $cell
            dict set instances $instance pins $pin $net
        }
    }

    set loads [loads $nets $cells]
    set pairs {}
    foreach instance [lsort -dictionary [dict keys $instances]] {
        set cell [dict get $instances $instance cell]
        set connected [dict get $instances $instance pins]
        foreach pin [dict keys [dict get $cells $cell]] {
            if {![dict exists $connected $pin]} {
                error "pin $pin of instance $instance ($cell) is on no net of the SPEF"
            }
        }
        foreach pin [lsort [dict keys [dict get $cells $cell]]] {
            set partner ${pin}_N
            if {[dict get $cells $cell $pin direction] ne "output" || ![dict exists $cells $cell $partner]} {
                continue
            }
            set record [dict create instance $instance cell $cell pin $pin partner $partner]
            foreach side {pin partner} {
                set net [dict get $connected [dict get $record $side]]
                dict set record ${side}_net $net
                set load [dict get $loads $net]
                if {[dict exists $ports $net]} {
                    set load [add $load $port_load]
                }
                dict set record ${side}_load $load
                dict set record ${side}_port [dict exists $ports $net]
            }
            lappend pairs $record
        }
    }
    if {![llength $pairs]} {
        error "the SPEF holds no dual-rail pair"
    }
    return $pairs
}

# Whether a pair's larger load exceeds the limit times its smaller, and
# the ratio as a number. A rail with no load fails.
proc pair_load::judge {pair limit} {
    set first [dict get $pair pin_load]
    set second [dict get $pair partner_load]
    if {[compare $first $second] < 0} {
        lassign [list $first $second] second first
    }
    if {[compare $second {0 0}] <= 0} {
        error "a rail of [dict get $pair instance] carries no load"
    }
    set past [expr {[compare $first [multiply [decimal $limit] $second]] > 0}]
    return [list $past [expr {[real $first] / [real $second]}]]
}

proc pair_load::fail {message} {
    puts stderr "pair_load: $message"
    exit 1
}

proc pair_load::main {argv} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh block/pair_load.tcl SPEF LIBERTY"
    }
    lassign $argv spef liberty
    set port_load [multiply [decimal $environment::output_load] {1 -12}]
    if {[catch {pairs [spef $spef] [liberty $liberty] $port_load} pairs]} {
        fail $pairs
    }

    puts "pair-load limits of each cell from char/library.tcl, pin capacitance from $liberty, port load $environment::output_load pF from block/environment.tcl"
    puts [format "%-16s %-12s %-22s %9s %-22s %9s %7s %5s" instance cell output "load (fF)" partner "load (fF)" ratio limit]
    set past {}
    foreach pair $pairs {
        set cell [dict get $pair cell]
        if {![dict exists $library::pair_load_ratios $cell]} {
            fail "char/library.tcl gives no pair-load limit of $cell, the cell of [dict get $pair instance]"
        }
        set limit [dict get $library::pair_load_ratios $cell]
        if {[catch {judge $pair $limit} result]} {
            fail $result
        }
        lassign $result over ratio
        set columns [list [dict get $pair instance] [dict get $pair cell]]
        foreach side {pin partner} {
            lappend columns [dict get $pair ${side}_net][expr {[dict get $pair ${side}_port] ? " (port)" : ""}] \
                [format %.3f [expr {[real [dict get $pair ${side}_load]] * 1e15}]]
        }
        puts [format "%-16s %-12s %-22s %9s %-22s %9s %7.4f %5s" {*}$columns $ratio $limit]
        if {$over} {
            lappend past "[dict get $pair instance] at [format %.4f $ratio] over $limit"
        }
    }
    puts "a rail marked (port) leaves the block, and its port adds the block's output load"
    if {[llength $past]} {
        fail "[llength $past] of [llength $pairs] pairs past their limits: [join $past {, }]"
    }
    puts "pair_load: [llength $pairs] pairs within their limits"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pair_load::main $argv
}
