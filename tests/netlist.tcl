namespace eval netlist {}

# devices of an ext2spice netlist, each {name drain gate source body model width length}
proc netlist::devices {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices {}
    foreach line [split $text \n] {
        if {![string match {[Xx]*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 8 || ![regexp {\mw=([0-9.eE+-]+)} $line -> width]
                || ![regexp {\ml=([0-9.eE+-]+)} $line -> length]
                || ![string is double -strict $width] || ![string is double -strict $length]} {
            error "unparsed device line in $path: $line"
        }
        lassign $words name drain gate source body model
        lappend devices [list $name $drain $gate $source $body $model $width $length]
    }
    if {![llength $devices]} {
        error "no device in $path"
    }
    return $devices
}

# total width of each device role, a role being the model, the gate net and
# the two channel nets, with unlabelled nets taken as one internal net
proc netlist::role_widths {path} {
    set widths {}
    foreach device [devices $path] {
        lassign $device name drain gate source body model width
        set nets {}
        foreach net [list $gate $drain $source] {
            lappend nets [expr {[string match a_*# $net] ? "internal" : $net}]
        }
        set role "$model gate=[lindex $nets 0] channel=[lsort [lrange $nets 1 2]]"
        if {![dict exists $widths $role]} {
            dict set widths $role 0.0
        }
        dict set widths $role [expr {[dict get $widths $role] + $width}]
    }
    return $widths
}

# Fingers of each role of a netlist, as {role model} and {count width},
# with the role of a device given by the command prefix classify, called
# with the device.
proc netlist::fingers {path classify} {
    set fingers {}
    foreach device [devices $path] {
        lassign $device name drain gate source body model width
        set role [{*}$classify $device]
        set key [list $role $model]
        if {[dict exists $fingers $key]} {
            lassign [dict get $fingers $key] count known
            if {abs($known - $width) > 1e-9} {
                error "role $role of $path has fingers of $known and $width um"
            }
            dict set fingers $key [list [incr count] $width]
        } else {
            dict set fingers $key [list 1 $width]
        }
    }
    return $fingers
}

# A splitter role is told by its gate and the output net that its channel drives.
proc netlist::splitter_role {path device} {
    lassign $device name drain gate source
    set channel [list $drain $source]
    if {$gate eq "A" && "X_N" in $channel} {
        return x_n
    } elseif {$gate eq "A"} {
        return input
    } elseif {"X" in $channel} {
        return x
    }
    error "device $name of $path has no splitter role"
}

proc netlist::splitter_fingers {path} {
    return [fingers $path [list netlist::splitter_role $path]]
}

# An and2 tree device is told by its input gate, an output inverter by
# the output in its channel, and a cross-coupled pfet by the core node that
# it pulls up. set_n is the gate of X's inverter and reset_n that of X_N's.
proc netlist::and2_role {path nodes device} {
    lassign $device name drain gate source body model
    set channel [list $drain $source]
    if {$gate in {A B A_N B_N}} {
        return [string tolower $gate]
    }
    foreach role {x x_n} node {X X_N} {
        if {$node in $channel} {
            return $role
        }
    }
    if {[string match *pfet* $model] && [dict get $nodes set_n] in $channel} {
        return set
    } elseif {[string match *pfet* $model] && [dict get $nodes reset_n] in $channel} {
        return reset
    }
    error "device $name of $path has no and2 role"
}

# the gate of the devices whose channel holds a net, which must be one
proc netlist::driver_gate {devices net path} {
    set gates {}
    foreach device $devices {
        lassign $device name drain gate source
        if {$net in [list $drain $source] && $gate ni {A B A_N B_N} && [string match *nfet* [lindex $device 5]]} {
            lappend gates $gate
        }
    }
    set gates [lsort -unique $gates]
    if {[llength $gates] != 1} {
        error "$path has no single inverter driving $net, its nfets have gates [list $gates]"
    }
    return [lindex $gates 0]
}

proc netlist::and2_fingers {path} {
    set devices [devices $path]
    set nodes {}
    dict set nodes set_n [driver_gate $devices X $path]
    dict set nodes reset_n [driver_gate $devices X_N $path]
    return [fingers $path [list netlist::and2_role $path $nodes]]
}

# differences between declared and counted fingers, both as from splitter_fingers
proc netlist::finger_errors {declared counted} {
    set errors {}
    foreach key [lsort -unique [concat [dict keys $declared] [dict keys $counted]]] {
        if {![dict exists $declared $key]} {
            lappend errors "$key is built but not declared"
        } elseif {![dict exists $counted $key]} {
            lappend errors "$key is declared but not built"
        } else {
            lassign [dict get $declared $key] want_count want_width
            lassign [dict get $counted $key] count width
            if {$count != $want_count || abs($width - $want_width) > 1e-9} {
                lappend errors "$key has $count fingers of $width um, declared $want_count of $want_width um"
            }
        }
    }
    return $errors
}

# roles of stepped whose width is not factor times that of base
proc netlist::stepping_errors {base stepped factor} {
    set errors {}
    foreach role [lsort -unique [concat [dict keys $base] [dict keys $stepped]]] {
        if {![dict exists $base $role] || ![dict exists $stepped $role]} {
            lappend errors "$role is in one netlist only"
            continue
        }
        set want [expr {$factor * [dict get $base $role]}]
        set have [dict get $stepped $role]
        if {abs($have - $want) > 1e-6 * $want} {
            lappend errors "$role: [format %.3f $have] um, expected [format %.3f $want] um"
        }
    }
    return $errors
}

# devices that are not the 01v8 fets at the template's length and at least its width
proc netlist::device_errors {devices min_width length} {
    set errors {}
    foreach device $devices {
        lassign $device name drain gate source body model width device_length
        if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
            lappend errors "$name is $model"
        }
        if {$width < $min_width - 1e-9} {
            lappend errors "$name is $width um wide"
        }
        if {abs($device_length - $length) > 1e-9} {
            lappend errors "$name is $device_length um long"
        }
    }
    return $errors
}
