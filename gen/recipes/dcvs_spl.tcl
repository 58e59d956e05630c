namespace eval recipe {
    # The splitter is three static inverters. The X_N inverter and the
    # input inverter take A and share one diffusion, and the X inverter
    # takes the input inverter's output AN in a second diffusion. Each
    # role gives its fingers and their height for every drive.
    variable fingers {
        1 {x_n {2 narrow} input {1 narrow} x {2 narrow}}
        2 {x_n {2 wide} input {1 wide} x {2 wide}}
        4 {x_n {4 wide} input {1 wide} x {4 wide}}
    }
}

proc recipe::fingers {drive} {
    variable fingers
    if {![dict exists $fingers $drive]} {
        error "dcvs_spl has no drive $drive"
    }
    return [dict get $fingers $drive]
}

# Tiles and diffusion of a source column at x. Where the A pin passes
# above it, the column keeps one cut at each end, and a wide column then
# takes its full diffusion, because a step in height so near the gate
# breaks poly.7.
proc recipe::source_column {x height single} {
    set wires {}
    if {$height eq "wide" && !$single} {
        set tiles [list [list ncontact_wide $x 0] [list pcontact_wide $x 0]]
    } else {
        set tiles [list [list ncontact $x 0] [list pcontact $x 0]]
    }
    if {$height eq "wide" && $single} {
        lappend wires [list ndiffusion [expr {$x - 0.125}] [lindex $template::ndiff_wide 0] \
            [expr {$x + 0.125}] [lindex $template::ndiff_wide 1]]
        lappend wires [list pdiffusion [expr {$x - 0.125}] [lindex $template::pdiff_wide 0] \
            [expr {$x + 0.125}] [lindex $template::pdiff_wide 1]]
    }
    lappend tiles [list vgnd_strap $x 0] [list vpwr_strap $x 0]
    return [list $tiles $wires]
}

# tiles and li1 of a drain column at x, joining the nfet and pfet drains
proc recipe::drain_column {x height} {
    if {$height eq "wide"} {
        set tiles [list [list ncontact_wide $x 0] [list pcontact_wide $x 0]]
    } else {
        set tiles [list [list ncontact $x 0] [list pcontact $x 0]]
    }
    set wires [list [list locali [expr {$x - 0.085}] 0.385 [expr {$x + 0.085}] 3.05]]
    return [list $tiles $wires]
}

# tiles and poly of a gate at x, from the nfet's diffusion to the pfet's
proc recipe::gate {x height} {
    set suffix [expr {$height eq "wide" ? "_wide" : ""}]
    set top [lindex [set template::ndiff_$height] 1]
    set bottom [lindex [set template::pdiff_$height] 0]
    set tiles [list [list nfet$suffix $x 0] [list pfet$suffix $x 0]]
    set wires [list [list polysilicon [expr {$x - 0.075}] $top [expr {$x + 0.075}] $bottom]]
    return [list $tiles $wires]
}

# poly bar at the contact row from x1 to x2
proc recipe::poly_bar {x1 x2} {
    set y $template::poly_contact_y
    return [list polysilicon $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]]
}

proc recipe::plan {drive} {
    set roles [fingers $drive]
    lassign [dict get $roles x_n] x_n_count first_height
    lassign [dict get $roles input] input_count input_height
    lassign [dict get $roles x] x_count second_height
    if {$input_height ne $first_height} {
        error "the input inverter and the X_N inverter share a diffusion, so their fingers are of one height"
    }
    if {$input_count != 1 || $x_n_count % 2 || $x_count % 2} {
        error "dcvs_spl takes one input finger and an even number of output fingers"
    }
    set pitch $template::gate_pitch
    set y $template::poly_contact_y
    set tiles {}
    set wires {}

    # first diffusion: X_N fingers, then the input finger, with the sources
    # at the even contacts and the ends 0.215 um from their gates
    set x_n_columns {}
    for {set k 0} {$k <= $x_n_count} {incr k} {
        set gate_x [expr {$pitch * ($k + 1)}]
        lassign [gate $gate_x $first_height] gate_tiles gate_wires
        lappend tiles {*}$gate_tiles
        lappend wires {*}$gate_wires
        set contact_x [expr {$k == 0 ? 0.265 : $pitch * $k + 0.24}]
        if {$k % 2 == 0} {
            lassign [source_column $contact_x $first_height [expr {$k == 0}]] column_tiles column_wires
            lappend tiles {*}$column_tiles
            lappend wires {*}$column_wires
        } else {
            lassign [drain_column $contact_x $first_height] column_tiles column_wires
            lappend tiles {*}$column_tiles
            lappend wires {*}$column_wires
            lappend x_n_columns $contact_x
        }
    }
    set input_gate [expr {$pitch * ($x_n_count + 1)}]
    set an_x [expr {$input_gate + 0.215}]
    lassign [drain_column $an_x $first_height] column_tiles column_wires
    lappend tiles {*}$column_tiles
    lappend wires {*}$column_wires

    # A joins every gate of the first diffusion, and its contact stands
    # far enough from the left edge for the neighbour's nitride poly cut
    lappend tiles [list polycontact 0.33 $y]
    lappend wires [poly_bar 0.165 [expr {$input_gate + 0.075}]]
    lappend wires {locali 0.155 0.885 0.325 2.55}

    # second diffusion after a break of 0.27 um, its first gate on the next site
    set first_edge [expr {$an_x + 0.125 + 0.27}]
    set second_gate [expr {ceil(($first_edge + 0.125 + 0.215) / $pitch - 1e-9) * $pitch}]
    set x_columns {}
    for {set k 0} {$k <= $x_count} {incr k} {
        if {$k < $x_count} {
            lassign [gate [expr {$second_gate + $pitch * $k}] $second_height] gate_tiles gate_wires
            lappend tiles {*}$gate_tiles
            lappend wires {*}$gate_wires
        }
        if {$k == 0} {
            set contact_x [expr {$second_gate - 0.215}]
        } elseif {$k == $x_count} {
            set contact_x [expr {$second_gate + $pitch * ($k - 1) + 0.215}]
        } else {
            set contact_x [expr {$second_gate + $pitch * $k - 0.24}]
        }
        if {$k % 2 == 0} {
            lassign [source_column $contact_x $second_height 0] column_tiles column_wires
            lappend tiles {*}$column_tiles
            lappend wires {*}$column_wires
        } else {
            lassign [drain_column $contact_x $second_height] column_tiles column_wires
            lappend tiles {*}$column_tiles
            lappend wires {*}$column_wires
            lappend x_columns $contact_x
        }
    }
    set end_x $contact_x

    # AN reaches the second diffusion's gates through a contact over its
    # first source, which has no li1 between the diffusions
    set an_contact [expr {$second_gate - 0.215}]
    lappend tiles [list polycontact $an_contact $y]
    lappend wires [poly_bar [expr {$an_contact - 0.165}] [expr {$second_gate + $pitch * ($x_count - 1) + 0.075}]]
    lappend wires [list locali [expr {$an_x - 0.085}] [expr {$y - 0.085}] $an_contact [expr {$y + 0.085}]]

    # drains of one output join in li1 along the contact row
    foreach columns [list $x_n_columns $x_columns] {
        if {[llength $columns] > 1} {
            lappend wires [list locali [expr {[lindex $columns 0] - 0.085}] [expr {$y - 0.085}] \
                [expr {[lindex $columns end] + 0.085}] [expr {$y + 0.085}]]
        }
    }

    set sites [expr {int(ceil(($end_x + 0.125 + 0.14) / $pitch - 1e-9))}]
    set width [template::width $sites]
    set x_n_pin [lindex $x_n_columns 0]
    set x_pin [lindex $x_columns 0]
    set labels [list \
        {A locali 0.155 2.55 0.325 2.55} \
        [list X_N locali [expr {$x_n_pin - 0.085}] 0.385 [expr {$x_n_pin + 0.085}] 0.385] \
        [list X locali [expr {$x_pin - 0.085}] 0.385 [expr {$x_pin + 0.085}] 0.385]]

    set hints [template::implant_bands $width]
    return [dict create sites $sites tiles $tiles wires $wires labels $labels hints $hints]
}
