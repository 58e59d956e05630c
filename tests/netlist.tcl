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

# Fingers of each splitter role, as {role model} and {count width}. A role
# is told by its gate and the output net that its channel drives.
proc netlist::splitter_fingers {path} {
    set fingers {}
    foreach device [devices $path] {
        lassign $device name drain gate source body model width
        set channel [list $drain $source]
        if {$gate eq "A" && "X_N" in $channel} {
            set role x_n
        } elseif {$gate eq "A"} {
            set role input
        } elseif {"X" in $channel} {
            set role x
        } else {
            error "device $name of $path has no splitter role"
        }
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
