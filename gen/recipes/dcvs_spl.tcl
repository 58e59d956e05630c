namespace eval recipe {
    # The splitter is three static inverters. The X_N inverter and the
    # input inverter take A and share one diffusion, and the X inverter
    # takes the input inverter's output AN in a second diffusion. Each
    # role gives its fingers and their height for every drive.
    variable fingers {
        1 {x_n {2 narrow} input {1 narrow} x {2 narrow}}
        2 {x_n {2 wide} input {1 wide} x {2 wide}}
        4 {x_n {4 wide} input {2 wide} x {4 wide}}
    }

    # A's poly contact stands this far from the left edge, so that its
    # nitride poly cut keeps 0.135 um from the edge (npc.2 with the
    # mirrored neighbour)
    variable input_contact_x 0.33
}

proc recipe::fingers {drive} {
    variable fingers
    return [draw::fingers dcvs_spl $fingers $drive]
}

# Tiles of a source column. Where the A pin passes above it, the column
# keeps one cut at each end, and a wide column then takes its full
# diffusion, because a step in height so near the gate breaks poly.7.
proc recipe::source_column {x height single} {
    if {$height eq "wide" && $single} {
        draw::ncolumn $x narrow 1
        draw::pcolumn $x narrow 1
        set half [draw::contact_half]
        draw::diffusion n $x wide $half $half
        draw::diffusion p $x wide $half $half
    } else {
        draw::ncolumn $x $height 1
        draw::pcolumn $x $height 1
    }
}

proc recipe::drain_column {x height} {
    draw::ncolumn $x $height
    draw::pcolumn $x $height
    draw::drain_column $x
}

# The X_N fingers from the first site boundary, then the input fingers,
# with the sources at the even contacts. Returns the X_N drains, the last
# input gate, the input's drain AN and the diffusion's last column. One
# input finger ends the diffusion with AN, two share AN between them.
proc recipe::first_diffusion {count inputs height} {
    set pitch $template::gate_pitch
    set drains {}
    set last [expr {$count + $inputs}]
    for {set k 0} {$k <= $last} {incr k} {
        if {$k < $last} {
            draw::gate [expr {$pitch * ($k + 1)}] $height $height
        }
        if {$k == 0} {
            set column [expr {$template::diffusion_edge_clearance + [draw::contact_half]}]
        } elseif {$k == $last} {
            set column [expr {$pitch * $k + $template::contact_end_offset}]
        } else {
            set column [expr {$pitch * $k + $pitch / 2}]
        }
        if {$k % 2 == 0} {
            source_column $column $height [expr {$k == 0}]
        } elseif {$k > $count} {
            drain_column $column $height
            set an $column
        } else {
            drain_column $column $height
            lappend drains $column
        }
    }
    return [list $drains [expr {$pitch * $last}] $an $column]
}

# The X fingers after a break from the first diffusion's last column, from
# the first site whose gate leaves room for the break and an end contact,
# with sources at the even contacts.
# Returns the X drains, the first gate and the last column.
proc recipe::second_diffusion {end count height} {
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set edge [expr {$end + [draw::contact_half] + $template::diffusion_spacing}]
    set first [expr {ceil(($edge + [draw::contact_half] + $offset) / $pitch - 1e-9) * $pitch}]
    set drains {}
    for {set k 0} {$k <= $count} {incr k} {
        if {$k < $count} {
            draw::gate [expr {$first + $pitch * $k}] $height $height
        }
        if {$k == 0} {
            set column [expr {$first - $offset}]
        } elseif {$k == $count} {
            set column [expr {$first + $pitch * ($k - 1) + $offset}]
        } else {
            set column [expr {$first + $pitch * $k - $pitch / 2}]
        }
        if {$k % 2 == 0} {
            source_column $column $height 0
        } else {
            drain_column $column $height
            lappend drains $column
        }
    }
    return [list $drains $first $column]
}

proc recipe::plan {drive} {
    variable input_contact_x
    set roles [fingers $drive]
    lassign [dict get $roles x_n] x_n_count x_n_height
    lassign [dict get $roles input] input_count input_height
    lassign [dict get $roles x] x_count x_height
    if {$input_height ne $x_n_height} {
        error "the input inverter and the X_N inverter share a diffusion, so their fingers are of one height"
    }
    if {$input_count ni {1 2} || $x_n_count % 2 || $x_count % 2} {
        error "dcvs_spl takes one or two input fingers and an even number of output fingers"
    }
    set pitch $template::gate_pitch

    lassign [first_diffusion $x_n_count $input_count $x_n_height] x_n_drains input_gate an first_end
    lassign [second_diffusion $first_end $x_count $x_height] x_drains second_gate last_column

    # A joins every gate of the first diffusion, and its pin runs between
    # the contacts of the first source column
    draw::poly_contact $input_contact_x
    draw::gate_bar $input_contact_x $input_gate
    lassign [draw::between_contacts] pin_bottom pin_top
    draw::pin A [template::pin_x 0] $pin_bottom $pin_top top

    # AN reaches the second diffusion's gates through a contact over its
    # first source, which has no li1 between the diffusions
    set an_contact [expr {$second_gate - $template::contact_end_offset}]
    draw::poly_contact $an_contact
    draw::gate_bar $an_contact [expr {$second_gate + $pitch * ($x_count - 1)}]
    draw::li_bar [expr {$an - [draw::li_half]}] $an_contact

    # drains of one output join in li1 along the contact row
    draw::li_join $x_n_drains
    draw::li_join $x_drains

    draw::output_pin X_N [lindex $x_n_drains 0]
    draw::output_pin X [lindex $x_drains 0]
    return [draw::plan [draw::sites $last_column]]
}
