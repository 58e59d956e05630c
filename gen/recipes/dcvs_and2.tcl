namespace eval recipe {
    # The core's set_n node is pulled low by A in series with B, and its
    # reset_n node by A_N in parallel with B_N. A cross-coupled pfet pulls
    # each node high. Each node drives a buffer of two inverters, the first
    # inverter and the output stage, and X comes from reset_n, X_N from
    # set_n. Each role gives its fingers and their height for every drive,
    # an inverter the heights of its nfets and its pfets. A tree finger is
    # one series stack or one parallel device.
    variable fingers {
        1 {tree {1 wide} cross {1 narrow} inverter {1 narrow narrow} output {2 narrow narrow}}
        2 {tree {2 wide} cross {2 narrow} inverter {1 wide wide} output {2 wide wide}}
        4 {tree {2 wide} cross {2 narrow} inverter {1 wide wide} output {4 wide wide}}
    }

    # Gate contacts of the trees, which have no pfets above them, stand in
    # two rows, so that a contact beside a gate of another input clears its
    # poly. The gates of reset_n's side join on the upper row, which passes
    # under set_n's column to a contact on the parallel tree's first column.
    variable lower_row 1.505
    variable upper_row 2.0

    # A contact beside a gate stands off it by one of these, so that its
    # poly clears the next gate or its li1 clears the next column.
    variable contact_inset 0.1
    variable contact_offset 0.125

    # met1 tracks of the two core nets. set_n and the parallel tree's
    # columns run on the lower one, reset_n's gate route on the upper one,
    # and neither takes a via1 of a pin.
    variable lower_track 1
    variable upper_track 7

    # B's pin in the two-finger series tree reaches this met1 track
    variable b_pin_track 4
}

proc recipe::fingers {drive} {
    variable fingers
    return [draw::fingers dcvs_and2 $fingers $drive]
}

# the lowest y of a pin that passes over a tree's n contact column
proc recipe::tree_pin_bottom {height} {
    return [expr {[lindex [draw::ncontact_li $height] 1] + $template::li_spacing}]
}

# The series tree, nfets only, from the gate at x. One finger runs from
# VGND through B and A to set_n. Two fingers share their B contact and end
# in set_n on both sides. Returns the set_n columns and the last gate.
proc recipe::series_tree {x count height} {
    variable lower_row
    variable upper_row
    variable contact_inset
    variable contact_offset
    variable b_pin_track
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set pin_bottom [tree_pin_bottom $height]
    lassign [draw::between_contacts] low_pin high_pin
    if {$count == 1} {
        set b $x
        set a [expr {$x + $pitch}]
        draw::nfet $b $height $lower_row
        draw::nfet $a $height $upper_row
        draw::ncolumn [expr {$b - $offset}] $height 1
        set set_n [expr {$a + $offset}]
        draw::ncolumn $set_n $height

        # B's contact stands left of its gate, A's left of its own, each
        # over its pin, and the rows keep A's contact clear of B's poly
        draw::poly_contact [expr {$b - $contact_inset}] $lower_row
        draw::pin B [expr {$b - $pitch / 2}] $pin_bottom $high_pin top
        draw::poly_contact [expr {$a - $contact_offset}] $upper_row
        draw::pin A [expr {$a - $pitch / 2}] $low_pin $high_pin bottom
        return [list [list $set_n] $a]
    }
    if {$count == 2} {
        lassign [list $x [expr {$x + $pitch}] [expr {$x + 2 * $pitch}] [expr {$x + 3 * $pitch}]] a1 b1 b2 a2
        foreach gate [list $a1 $a2] {
            draw::nfet $gate $height $upper_row
        }
        foreach gate [list $b1 $b2] {
            draw::nfet $gate $height $lower_row
        }
        set columns [list [expr {$a1 - $offset}] [expr {$a2 + $offset}]]
        foreach column $columns {
            draw::ncolumn $column $height
        }
        set ground [expr {$b1 + $pitch / 2}]
        draw::ncolumn $ground $height 1

        # B's contact joins both B gates over the ground column, and the
        # two A contacts are joined in li1 above B's pin, which reaches an
        # mcon centred on its met1 track
        draw::poly_contact $ground $lower_row
        draw::poly_bar [expr {$b1 - [draw::gate_half]}] [expr {$b2 + [draw::gate_half]}] $lower_row
        set pin_top [expr {[template::track_y $b_pin_track] + [draw::li_half]}]
        draw::pin B $ground $pin_bottom $pin_top bottom
        set bar [expr {$pin_top + $template::li_spacing + [draw::li_half]}]
        draw::poly_contact [expr {$a1 + $contact_offset}] $upper_row
        draw::poly_contact [expr {$a2 - $contact_offset}] $upper_row
        draw::li_bar [expr {$a1 + $contact_offset - [draw::li_half]}] [expr {$a2 - $contact_offset + [draw::li_half]}] $bar
        draw::pin A [expr {$a1 + $pitch / 2}] $low_pin [expr {$bar + [draw::li_half]}] bottom
        return [list $columns $a2]
    }
    error "dcvs_and2 takes one or two series fingers, not $count"
}

# The parallel tree, nfets only, from a reset_n column at x. One finger
# of each input ends in a second reset_n column, two fingers of each input
# end in two more. Returns the reset_n columns, the last column and the
# riser, the li1 above the first column that holds the contact of
# reset_n's gates on the upper row. With one finger the riser stands left
# of the column, one li1 width and space beyond the li1 that ends at clear.
proc recipe::parallel_tree {x count height clear} {
    variable lower_row
    variable upper_row
    variable contact_inset
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set pin_bottom [tree_pin_bottom $height]
    set high_pin [lindex [draw::between_contacts] 1]
    draw::ncolumn $x $height
    set columns [list $x]
    if {$count == 1} {
        set a_n [expr {$x + $offset}]
        set b_n [expr {$a_n + $pitch}]
        set ground [expr {$a_n + $pitch / 2}]
        set last [expr {$b_n + $offset}]
        draw::nfet $a_n $height $lower_row
        draw::nfet $b_n $height $upper_row
        draw::ncolumn $ground $height 1
        draw::ncolumn $last $height
        lappend columns $last

        # A_N's contact stands on its gate, clear of B_N's poly, and the
        # first column's li1 steps left of it. B_N's contact stands right of
        # its gate, clear of A_N's pin.
        draw::poly_contact $a_n $lower_row
        lassign [draw::extent polycontact locali] pad_x1 pad_bottom pad_x2 pad_top
        draw::rect locali [expr {$a_n - [draw::li_half]}] [expr {$lower_row + $pad_bottom}] $ground [expr {$lower_row + $pad_top}]
        draw::pin A_N $ground $pin_bottom $high_pin top
        draw::poly_contact [expr {$b_n + $contact_inset}] $upper_row
        draw::pin B_N [expr {$b_n + $pitch / 2}] $pin_bottom $high_pin bottom
        set riser [expr {$clear + $template::li_spacing + [draw::li_half]}]
        set top [lindex [draw::ncontact_li $height] 1]
        draw::rect locali [expr {$riser - [draw::li_half]}] [expr {$top - $template::pin_width}] [expr {$x + [draw::li_half]}] $top
        return [list $columns $last $riser]
    }
    if {$count == 2} {
        set shift [expr {$offset - $pitch / 2}]
        set column [expr {$x + $shift}]
        foreach name {A_N B_N} {
            set one [expr {$column + $pitch / 2}]
            set two [expr {$one + $pitch}]
            set ground [expr {$one + $pitch / 2}]
            draw::nfet $one $height $lower_row
            draw::nfet $two $height $lower_row
            draw::ncolumn $ground $height 1
            draw::poly_contact $ground $lower_row
            draw::poly_bar [expr {$one - [draw::gate_half]}] [expr {$two + [draw::gate_half]}] $lower_row
            draw::pin $name $ground $pin_bottom $high_pin top
            set column [expr {$two + $pitch / 2}]
            if {$name eq "A_N"} {
                draw::ncolumn $column $height
                lappend columns $column
            }
        }
        set last [expr {$column + $shift}]
        draw::ncolumn $last $height
        lappend columns $last
        return [list $columns $last $x]
    }
    error "dcvs_and2 takes one or two parallel fingers, not $count"
}

# The cross-coupled pfet of one node and the first inverter of the other
# node's buffer, gated together by the node. The pfets run from gate x,
# left of the inverter on set_n's side and right of it on reset_n's, and
# their columns alternate between the node's drains and VPWR, with the
# inverter's source on the column next to it. Returns the pfet drains, the
# inverter's gate and the source column beside it.
proc recipe::pfets_and_inverter {side x cross inverter} {
    lassign $cross cross_count cross_height
    lassign $inverter inverter_count inverter_n inverter_p
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set below [expr {$template::poly_contact_y - [draw::gate_half]}]
    set drains {}
    set source {}
    set inverter_gate [expr {$side eq "set" ? $x + $cross_count * $pitch : $x}]
    for {set k 0} {$k <= $cross_count} {incr k} {
        if {$side eq "set"} {
            set column [expr {$k == 0 ? $x - $offset : $x + ($k - 1) * $pitch + $pitch / 2}]
            set pfet_gate [expr {$x + $k * $pitch}]
            set drain [expr {($cross_count - $k) % 2}]
            set beside [expr {$k == $cross_count}]
        } else {
            set column [expr {$x + $pitch / 2 + $k * $pitch}]
            if {$k == $cross_count} {
                set column [expr {$column + $offset - $pitch / 2}]
            }
            set pfet_gate [expr {$x + ($k + 1) * $pitch}]
            set drain [expr {$k % 2}]
            set beside [expr {$k == 0}]
        }
        if {$k < $cross_count} {
            draw::pfet $pfet_gate $cross_height $below
        }
        if {$drain} {
            draw::pcolumn $column $cross_height
            lappend drains $column
        } elseif {$beside} {
            draw::ncolumn $column $inverter_n 1
            if {$inverter_p ne $cross_height} {
                draw::step_column p $column [expr {$side eq "set" ? "right" : "left"}]
            } else {
                draw::pcolumn $column $inverter_p 1
            }
        } else {
            draw::pcolumn $column $cross_height 1
        }
        if {!$drain && $source eq ""} {
            set source $column
        }
    }
    draw::gate $inverter_gate $inverter_n $inverter_p
    return [list $drains $inverter_gate $source]
}

# The inverter's drain column, at its end of the diffusion.
proc recipe::inverter_drain {x inverter} {
    lassign $inverter count n_height p_height
    draw::ncolumn $x $n_height
    draw::pcolumn $x $p_height
    draw::drain_column $x
}

# Fingers of an output stage from the gate at x, each with the column to
# its right, sources on odd fingers and the drains joined in li1 along the
# contact row. The last column stands last_offset from its gate. Returns
# the drain columns, the last column and the last gate.
proc recipe::output_fingers {x count n_height p_height last_offset} {
    set pitch $template::gate_pitch
    set drains {}
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$x + $k * $pitch}]
        draw::gate $gate $n_height $p_height
        set column [expr {$gate + ($k == $count - 1 ? $last_offset : $pitch / 2)}]
        set source [expr {$k % 2}]
        draw::ncolumn $column $n_height $source
        draw::pcolumn $column $p_height $source
        if {!$source} {
            draw::drain_column $column
            lappend drains $column
        }
    }
    draw::li_join $drains
    return [list $drains $column $gate]
}

# The output stages of X_N and of X after a break, which share a source
# column. Each gate bar has its contact over the stage's outer source
# column, and the first inverters' drains reach the bars in li1. Returns
# the drains of X_N and of X, the contact of X's bar and the last gate.
proc recipe::output_stages {set_inverter output} {
    lassign $output count n_height p_height
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset
    set outer [expr {$set_inverter + 2 * $pitch - $offset}]
    draw::ncolumn $outer $n_height 1
    draw::pcolumn $outer $p_height 1
    draw::poly_contact $outer
    draw::li_bar [expr {$set_inverter + $offset - [draw::li_half]}] $outer
    lassign [output_fingers [expr {$outer + $offset}] $count $n_height $p_height [expr {$pitch / 2}]] \
        x_n_drains shared last_gate
    draw::gate_bar $outer $last_gate
    set first_gate [expr {$shared + $pitch / 2}]
    lassign [output_fingers $first_gate $count $n_height $p_height $offset] x_drains reset_pad last_gate
    draw::poly_contact $reset_pad
    draw::gate_bar $reset_pad $first_gate
    return [list $x_n_drains $x_drains $reset_pad $last_gate]
}

proc recipe::plan {drive} {
    variable upper_row
    set pitch $template::gate_pitch
    set offset $template::contact_end_offset

    set roles [fingers $drive]
    lassign [dict get $roles tree] tree_count tree_height
    set cross [dict get $roles cross]
    set inverter [dict get $roles inverter]
    set output [dict get $roles output]
    if {[lindex $output 0] % 2 || [lindex $inverter 0] != 1 || [lindex $cross 1] ne "narrow"} {
        error "dcvs_and2 takes an even number of output fingers, one inverter finger and narrow cross-coupled fingers"
    }

    lassign [series_tree $pitch $tree_count $tree_height] set_columns last_gate

    # P_RESET and the first inverter of X_N, gated by set_n
    lassign [pfets_and_inverter set [expr {$last_gate + 2 * $pitch}] $cross $inverter] \
        reset_drains set_inverter set_pad
    inverter_drain [expr {$set_inverter + $offset}] $inverter
    draw::poly_contact $set_pad
    draw::gate_bar $set_pad $set_inverter

    lassign [output_stages $set_inverter $output] x_n_drains x_drains reset_pad last_gate

    # the first inverter of X and P_SET, gated by reset_n
    set reset_inverter [expr {$last_gate + 2 * $pitch}]
    set reset_buffer [expr {$reset_inverter - $offset}]
    inverter_drain $reset_buffer $inverter
    draw::li_bar $reset_pad [expr {$reset_buffer + [draw::li_half]}]
    lassign [pfets_and_inverter reset $reset_inverter $cross $inverter] set_drains - -
    set last_gate [expr {$reset_inverter + [lindex $cross 0] * $pitch}]
    draw::poly_bar [expr {$reset_inverter - [draw::gate_half]}] [expr {$last_gate + [draw::gate_half]}]

    # Parallel tree after a break. reset_n's gates reach their contact over
    # the tree's first column on the upper row, from the last P_SET gate
    # under set_n's column, and clear of the tree's gates on the lower row.
    set tree_first [expr {$last_gate + 2 * $pitch - $offset}]
    lassign [parallel_tree $tree_first $tree_count $tree_height [expr {$last_gate + $offset + [draw::li_half]}]] \
        tree_columns last_column riser
    draw::poly_contact $riser $upper_row
    draw::gate_bar $riser $last_gate $upper_row

    core_routes $set_columns $set_drains $set_pad $reset_drains $tree_columns $riser $tree_height

    draw::output_pin X_N [lindex $x_n_drains 0]
    draw::output_pin X [lindex $x_drains 0]
    return [draw::plan [draw::sites $last_column]]
}

# set_n joins its tree columns and P_SET's drains on the lower track, and
# its last tree column reaches the gate contact of P_RESET and the first
# inverter of X_N in li1 along the contact row. reset_n joins its tree
# columns on the lower track beyond set_n, and the first tree column,
# P_RESET's drains and the reset_n gate contact on the upper track.
proc recipe::core_routes {set_columns set_drains set_pad reset_drains tree_columns riser tree_height} {
    variable lower_track
    variable upper_track
    set y $template::poly_contact_y
    set cross_bottom [lindex [draw::pcontact_li narrow] 0]

    set low [template::track_y $lower_track]
    foreach x $set_columns {
        draw::mcon $x $lower_track
    }
    draw::li_column [lindex $set_columns end] [lindex [draw::ncontact_li narrow] 0] [expr {$y + [draw::li_half]}]
    draw::li_bar [lindex $set_columns end] [expr {$set_pad + [draw::li_half]}]
    foreach x $set_drains {
        draw::li_column $x [expr {$low - [draw::li_half]}] $cross_bottom
        draw::mcon $x $lower_track
    }
    draw::met1 [lindex $set_columns 0] [lindex $set_drains end] $lower_track

    foreach x $tree_columns {
        draw::mcon $x $lower_track
    }
    if {[llength $tree_columns] > 1} {
        draw::met1 [lindex $tree_columns 0] [lindex $tree_columns end] $lower_track
    }
    set high [template::track_y $upper_track]
    draw::li_column $riser [expr {[lindex [draw::ncontact_li $tree_height] 1] - $template::pin_width}] [expr {$high + [draw::li_half]}]
    draw::mcon $riser $upper_track
    foreach x $reset_drains {
        draw::li_column $x [expr {$high - [draw::li_half]}] $cross_bottom
        draw::mcon $x $upper_track
    }
    draw::met1 [lindex $reset_drains 0] $riser $upper_track
}
